"""Deck pieces shared by the loop benches."""

import numbers

import numpy as np

from .spice import ROOT

CONTROLLER_LIBRARY = ROOT / "build/cosim/rakkel_ctrl_cosim.so"
# same controller with an 8-cycle settle, for decks that start with the bias settled
CONTROLLER_LOOP_LIBRARY = ROOT / "build/cosim/rakkel_ctrl_loop.so"
# and with a 96-cycle settle, for the run from power-up through lock
CONTROLLER_TURN_LIBRARY = ROOT / "build/cosim/rakkel_ctrl_turn.so"

# fitted divider's output: bridge ramp, and the kit buffer's delay into the detector (typ)
FB_RAMP = 10e-12
FB_SEGMENTS = 16
FB_BUFFER_DELAY = 40e-12

# d_cosim takes each vector most significant bit first
CONTROLLER_INPUTS = ["ref", "rst_n", "fb", "sat_hi", "sat_lo",
                     "code5", "code4", "code3", "code2", "code1", "code0"]
CONTROLLER_OUTPUTS = ["ring_rst", "div_rst", "load", "hold", "psel1", "psel0",
                      "msel2", "msel1", "msel0", "band2", "band1", "band0",
                      "preset5", "preset4", "preset3", "preset2", "preset1", "preset0",
                      "locked", "fb_active",
                      "code_seen5", "code_seen4", "code_seen3", "code_seen2",
                      "code_seen1", "code_seen0", "bypass_static", "bypass_band"]
# outputs that drive the PLL, each through a kit buffer
DRIVEN = CONTROLLER_OUTPUTS[:18]

BRIDGES = """\
.model bridge_in adc_bridge(in_low={low} in_high={high} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p)
.model tie_high d_pullup
.model tie_low d_pulldown
"""


def bits(value, width):
    if not isinstance(value, numbers.Integral) or not 0 <= value < 1 << width:
        raise ValueError(f"{value!r} does not fit in {width} bits")
    return [(value >> k) & 1 for k in reversed(range(width))]


def controller(vdd, op_n, op_band, op_preset, p_lock, library=CONTROLLER_LIBRARY):
    """d_cosim controller with its bridges and output drivers, started on OP0 by its straps."""
    if not library.exists():
        raise FileNotFoundError(f"{library} is not built: run make cosim")
    config = bits(op_n, 3) + bits(op_band, 3) + bits(op_preset, 6) + bits(p_lock, 2)
    ties = [f"tie{k}" for k in range(len(config))]
    lines = [
        "* controller through d_cosim",
        BRIDGES.format(low=0.4 * vdd, high=0.6 * vdd, vdd=vdd),
        # 100 ps from REF to the outputs, as a flop's clock to Q; XSPICE's default is 1 ns
        f".model controller_model d_cosim simulation=\"{library}\" delay=100p",
    ]
    for tie, level in zip(ties, config):
        lines.append(f"a{tie} {tie} {'tie_high' if level else 'tie_low'}")
    analog_in = " ".join(CONTROLLER_INPUTS)
    digital_in = " ".join(f"ci_{name}" for name in CONTROLLER_INPUTS)
    lines.append(f"actrl_in [{analog_in}] [{digital_in}] bridge_in")
    digital_out = " ".join(f"co_{name}" for name in CONTROLLER_OUTPUTS)
    lines.append(f"actrl [{digital_in} {' '.join(ties)}] [{digital_out}] controller_model")
    lines.append(f"actrl_out [{' '.join(f'co_{n}' for n in CONTROLLER_OUTPUTS)}] "
                 f"[{' '.join(f'ca_{n}' for n in CONTROLLER_OUTPUTS)}] bridge_out")
    lines.append("* output drivers")
    for name in DRIVEN:
        lines.append(f"xdrive_{name} {name} ca_{name} VDD VSS sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def static_control(vdd, values):
    """Control lines held by the controller in lock, through the same drivers."""
    lines = ["* control lines held in lock"]
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f"vset_{name} ca_{name} 0 {value}")
        else:
            lines.append(f"vset_{name} ca_{name} 0 {vdd if value else 0}")
        lines.append(f"xdrive_{name} {name} ca_{name} VDD VSS sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def oscillator_fit(vtail_points, freq_points, delay_s, vdd, release_delay, ratio=16, init_phase=0.0):
    """Ring and divider fitted to their benches, for the settling run.

    An XSPICE oscillator runs at the fitted f(vtail) and a ripple counter of T
    flip-flops divides it by 16. XSPICE schedules both as events, so every fb edge
    falls at its own time, where a behavioural-source oscillator put its edges on
    the solver's grid. The counter is held at 8 while div_rst is high, so its
    first rising edge comes 16 ck edges after release, and the release reaches it
    later by release_delay. init_phase (degrees) moves every ring edge earlier by
    that share of a cycle, which places the ring's edges against REF.
    """
    if ratio != 16:
        raise ValueError("the fitted divider is a four-stage ripple counter, N = 16 only")
    if release_delay < 1e-12:
        raise ValueError(f"release delay {release_delay:.3g} s is not positive")
    if not 0 <= init_phase < 360:
        raise ValueError(f"initial phase {init_phase!r} is not within 0 to 360 degrees")
    # ck to fb through the last flop, the bridge's half ramp and the kit buffer
    last_delay = delay_s - 5e-12 - FB_SEGMENTS * FB_RAMP / 2 - FB_BUFFER_DELAY
    if last_delay < 1e-12:
        raise ValueError(f"divider delay {delay_s:.3g} s is shorter than the model's own path")
    taps = " ".join(f"fit_q4_{k}" for k in range(FB_SEGMENTS))
    segments = [f"fit_segment{k}" for k in range(FB_SEGMENTS)]
    staggers = "".join(
        f"afit_stagger{k} fit_q4 fit_q4_{k} fit_stagger{k}\n"
        f".model fit_stagger{k} d_buffer(rise_delay={1e-12 + k * FB_RAMP:.6g}"
        f" fall_delay={1e-12 + k * FB_RAMP:.6g})\n" for k in range(FB_SEGMENTS))
    controls = " ".join(f"{v:.6g}" for v in vtail_points)
    frequencies = " ".join(f"{f:.6g}" for f in freq_points)
    return f"""\
* fitted ring and divider by {ratio}
aring_fit vtail ck_fit ring_fit
.model ring_fit d_osc(cntl_array=[{controls}] freq_array=[{frequencies}]
+ duty_cycle=0.5 init_phase={init_phase:.6g} rise_delay=1e-12 fall_delay=1e-12)
afit_rst_in [div_rst] [fit_rst_now] fit_in
afit_rst fit_rst_now fit_rst fit_release
afit_high fit_high fit_tie_high
afit_low fit_low fit_tie_low
afit_div1 fit_high ck_fit fit_low fit_rst fit_q1 fit_q1_n fit_flop
afit_div2 fit_high fit_q1_n fit_low fit_rst fit_q2 fit_q2_n fit_flop
afit_div3 fit_high fit_q2_n fit_low fit_rst fit_q3 fit_q3_n fit_flop
afit_div4 fit_high fit_q3_n fit_rst fit_low fit_q4 fit_q4_n fit_last
* fb_raw rises in {FB_SEGMENTS} segments of {FB_RAMP * 1e12:g} ps, each ending on a breakpoint, so the solver follows it
{staggers}afit_out [{taps}] [{' '.join(segments)}] fit_out
bfit_raw fb_raw 0 v = {{({' + '.join(f'v({n})' for n in segments)}) / {FB_SEGMENTS}}}
.model fit_in adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)
.model fit_release d_buffer(rise_delay=1e-12 fall_delay={release_delay:.6g})
.model fit_tie_high d_pullup
.model fit_tie_low d_pulldown
.model fit_flop d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model fit_last d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={last_delay:.6g} fall_delay={last_delay:.6g})
.model fit_out dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise={FB_RAMP:g} t_fall={FB_RAMP:g})
xfb_driver fb fb_raw VDD VSS sg13g2_buf_2
"""
