"""Detector and counter at P = 1: errors of alternating sign must move the code up and down."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
if not os.environ.get("SIGNOFF_HEADER"):
    os.environ.setdefault("RAKKEL_CORNER", "slow")
import detector  # noqa: E402
from rakkel.spice import Context, SimulationError, bench_main, emit, read_wrdata  # noqa: E402

CELLS = detector.CELLS + ["cnt_bit", "cnt_carry"]
PRESET = 32
# error magnitudes above the dead zone; the signs alternate every cycle
MARGINS_PS = [10, 100, 100, 10, 10, 10, 100, 100]
CODES = [f"code{k}" for k in range(6)]
PROBES = ["modify", "dir"] + CODES


def deck(ctx, ref_edges, fb_edges, stop):
    vdd = ctx.vdd
    if detector.uses_bias():
        blocks = ("bias", "detector", "counter")
        current = ("xbias iref_dac iref_sw iref_mod VDD 0 bias\n"
                   "XMdac iref_dac iref_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
                   "XMsw iref_sw iref_sw 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1\n")
    else:
        blocks = ("detector", "counter")
        current = "Imod VDD iref_mod 10u\n"
    width = detector.REF_PERIOD / 2
    presets = " ".join("one" if (PRESET >> k) & 1 else "zero" for k in range(5, -1, -1))
    probes = " ".join(f"v({p})" for p in PROBES)
    return f"""* detector and counter bench
{ctx.includes(*blocks)}
Vsupply VDD 0 {vdd}
{current}
* inputs through kit buffers
Vref ref_source 0 PWL({detector.pwl(ref_edges, width, vdd)})
Vfb fb_source 0 PWL({detector.pwl(fb_edges, width, vdd)})
Vhold hold_source 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vload load_source 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
xbuf_ref ref ref_source VDD 0 sg13g2_buf_2
xbuf_fb fb fb_source VDD 0 sg13g2_buf_2
xbuf_hold hold hold_source VDD 0 sg13g2_buf_1
xbuf_load load load_source VDD 0 sg13g2_buf_1
xbuf_one one VDD VDD 0 sg13g2_buf_1
xbuf_zero zero 0 VDD 0 sg13g2_buf_1

xdet ref fb hold iref_mod up dn modify dir VDD 0 detector
* P = 1, preset {PRESET}
xcounter modify dir zero zero {presets} load code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD 0 counter

* DAC switch inputs on up and dn, controller buffers on the flags
xload_up1 nc_up1 up VDD 0 sg13g2_inv_1
xload_up2 nc_up2 up VDD 0 sg13g2_inv_1
xload_up3 nc_up3 up VDD 0 sg13g2_inv_1
xload_up4 nc_up4 up VDD 0 sg13g2_inv_1
xload_dn1 nc_dn1 dn VDD 0 sg13g2_inv_1
xload_dn2 nc_dn2 dn VDD 0 sg13g2_inv_1
xload_dn3 nc_dn3 dn VDD 0 sg13g2_inv_1
xload_dn4 nc_dn4 dn VDD 0 sg13g2_inv_1
xload_sat_hi nc_hi sat_hi VDD 0 sg13g2_buf_1
xload_sat_lo nc_lo sat_lo VDD 0 sg13g2_buf_1

.options method=trap trtol=1 abstol=1e-11 rshunt=1e12
.control
tran 100p {stop:.6e} 0 {detector.TMAX}
wrdata waves.txt {probes}
.endc
.end
"""


def code_at(time, wave, vdd, t):
    return sum((1 << k) for k in range(6) if detector.value_at(time, wave[f"code{k}"], t) > vdd / 2)


def main():
    cells = CELLS + (["bias_core"] if detector.uses_bias() else [])
    ctx = Context("detector_counter", cells=cells)
    dead_up, dead_dn = detector.bisect(ctx)
    ref, fb, signs = [], [], []
    for k, margin in enumerate(MARGINS_PS):
        up = k % 2 == 0
        error = ((dead_up if up else dead_dn) + margin) * 1e-12
        edge = detector.FIRST_EDGE + k * detector.REF_PERIOD
        ref.append(edge)
        fb.append(edge + error if up else edge - error)
        signs.append(1 if up else -1)
    stop = detector.FIRST_EDGE + len(MARGINS_PS) * detector.REF_PERIOD
    ctx.run("alternation", deck(ctx, ref, fb, stop))
    time, columns = read_wrdata(ctx.dir / "waves.txt", len(PROBES))
    wave = dict(zip(PROBES, columns))
    if time[-1] < stop * 0.999:
        raise SimulationError(f"alternation: transient ended at {time[-1]:.3e}")
    code = code_at(time, wave, ctx.vdd, detector.FIRST_EDGE - 0.1e-9)
    if code != PRESET:
        raise SimulationError(f"code {code} after load, expected {PRESET}")
    good = 0
    for k, sign in enumerate(signs):
        after = code_at(time, wave, ctx.vdd, detector.FIRST_EDGE + (k + 1) * detector.REF_PERIOD - 0.1e-9)
        pulses = len(detector.falls(time, wave["modify"], ctx.vdd / 2, ref[k] - 1e-9, ref[k] - 1e-9 + detector.REF_PERIOD))
        print(f"cycle {k}: error {sign * MARGINS_PS[k]:+d} ps over the dead zone, pulses {pulses}, code {code} -> {after}")
        if after - code == sign:
            good += 1
        code = after
    emit("dead_zone_up_ps", dead_up)
    emit("dead_zone_dn_ps", dead_dn)
    emit("cycles", len(signs))
    emit("cycles_ok", good)
    emit("alternations_ok", 1 if good == len(signs) else 0)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "detector_counter")
