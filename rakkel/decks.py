"""Deck pieces shared by the loop benches."""

import numbers

import math

import numpy as np

from .spice import ROOT

CONTROLLER_LIBRARY = ROOT / "build/cosim/rakkel_ctrl_cosim.so"

# d_cosim takes each vector most significant bit first
CONTROLLER_INPUTS = ["ref", "rst_n", "fb", "sat_hi", "sat_lo",
                     "code5", "code4", "code3", "code2", "code1", "code0"]
CONTROLLER_OUTPUTS = ["ring_rst", "div_rst", "load", "hold", "psel1", "psel0",
                      "msel2", "msel1", "msel0", "band2", "band1", "band0",
                      "preset5", "preset4", "preset3", "preset2", "preset1", "preset0",
                      "locked", "fb_active",
                      "code_seen5", "code_seen4", "code_seen3", "code_seen2",
                      "code_seen1", "code_seen0"]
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


def controller(vdd, op_n, op_band, op_preset, p_acq, p_lock):
    """d_cosim controller with its bridges and output drivers."""
    if not CONTROLLER_LIBRARY.exists():
        raise FileNotFoundError(f"{CONTROLLER_LIBRARY} is not built: run make cosim")
    config = (bits(op_n, 3) + bits(op_band, 3) + bits(op_preset, 6)
              + bits(p_acq, 2) + bits(p_lock, 2))
    ties = [f"tie{k}" for k in range(len(config))]
    lines = [
        "* controller through d_cosim",
        BRIDGES.format(low=0.4 * vdd, high=0.6 * vdd, vdd=vdd),
        f".model controller_model d_cosim simulation=\"{CONTROLLER_LIBRARY}\"",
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


def oscillator_fit(vtail_points, freq_points, delay_s, vdd, start_error=0.0, ratio=16):
    """Ring and divider fitted to their benches, as one quadrature oscillator at f/N.

    The state (x, y) turns at 2*pi*f(vtail)/N and fb is high while y > 0. While
    div_rst is high the state is held at the angle that puts the first rising
    edge N ring cycles, the divider's delay and the start error after release,
    and every later edge keeps that offset. Counting at f/N keeps the phase
    accurate over microseconds. Delay lines and hard switches in this model
    made trap ring and the time step collapse, so every switch here is smooth.
    """
    table = ", ".join(f"{v:.6g}, {f / ratio:.6g}" for v, f in zip(vtail_points, freq_points))
    nominal = 2 * math.pi * float(np.median(freq_points)) / ratio
    angle = -nominal * (delay_s + start_error)
    if not -math.pi < angle < 0:
        raise ValueError(f"divider delay and start error of {delay_s + start_error:.3g} s "
                         "exceed half an fb period")
    half = vdd / 2
    return f"""\
* fitted oscillator and divider by {ratio}
bfrequency fb_rate 0 v = {{pwl(v(vtail), {table})}}
brun run 0 v = {{0.5 * (1 - tanh(40 * (v(ring_rst) - {half})))}}
bheld held 0 v = {{0.5 * (1 + tanh(40 * (v(div_rst) - {half})))}}
bquadrature_x 0 osc_x i = {{-6.283185307 * v(fb_rate) * v(run) * (1 - v(held)) * v(osc_y)
+ + 1e9 * v(held) * ({math.cos(angle):.9f} - v(osc_x))}}
bquadrature_y 0 osc_y i = {{6.283185307 * v(fb_rate) * v(run) * (1 - v(held)) * v(osc_x)
+ + 1e9 * v(held) * ({math.sin(angle):.9f} - v(osc_y))}}
cquadrature_x osc_x 0 1
cquadrature_y osc_y 0 1
rquadrature_x osc_x 0 1e12
rquadrature_y osc_y 0 1e12
bedge fb_raw 0 v = {{{half} * (1 + tanh(2000 * v(osc_y)))}}
xfb_driver fb fb_raw VDD VSS sg13g2_buf_2
"""
