#!/usr/bin/env python3
"""Bias start-up bench: supply ramp with the real loads, settling of the three currents."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.spice import Context, SimulationError, bench_main, emit, positive_result, read_wrdata  # noqa: E402

CELLS = ["bias_core", "dac_band", "dac_fine", "dac_tail"]
REFERENCE_PERIOD = 20e-9
NOMINAL = {"iref_dac": 20e-6, "iref_sw": 20e-6, "iref_mod": 10e-6}
OUTPUTS = list(NOMINAL)
TOLERANCE = 0.02
RAMPS = (1e-6, 10e-6)
AFTER_RAMP = 6e-6
# The controller releases the reference filters' bypass three REF edges after ring_rst, which it
# holds for 256 cycles. The bench releases it that long after the supply reaches its final value.
RELEASE_CYCLES = 259
RELEASE_WINDOW = 100e-9
# a quarter of an LSB at 800 MHz, through the ring's 8.2 MHz per mV on vtail at typ
RELEASE_LIMIT_UV = 88

# core mirrors, then the output mirrors to the dac, ring and detector
MIRRORS = ["xm3", "xm5", "xm12", "xm14", "xm16"]


def circuit(ctx, title, supply, bypass="0"):
    lines = [f"* {title}", ctx.includes("bias", "dac"),
             f"vdd vdd 0 {supply}",
             "xbias out_dac out_sw out_mod vdd 0 bias",
             "",
             "* current probes",
             "vprobe_dac out_dac iref_dac 0",
             "vprobe_sw out_sw iref_sw 0",
             "vprobe_mod out_mod iref_mod 0",
             "",
             "* loads: dac input, ring and detector input diodes; the band filter's bypass follows ref_bypass",
             "xdac iref_dac band2 band1 band0 code5 code4 code3 code2 code1 code0 up dn ref_bypass ref_bypass vtail vdd 0 dac",
             "xload_sw iref_sw iref_sw 0 0 sg13_lv_nmos w=4u l=1u",
             "xload_mod iref_mod iref_mod 0 0 sg13_lv_nmos w=4u l=1u",
             "xring1 0 vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
             "xring2 0 vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
             "xring3 0 vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
             "",
             "* dac controls held low through kit buffers",
             "vlow low 0 0"]
    for bit in ["band2", "band1", "band0", "code5", "code4", "code3", "code2", "code1", "code0", "up", "dn"]:
        lines.append(f"xbuf_{bit} {bit} low vdd 0 sg13g2_buf_1")
    lines += ["", "* reference filter bypass", f"vref_bypass ref_bypass_level 0 {bypass}",
              "xbuf_ref_bypass ref_bypass ref_bypass_level vdd 0 sg13g2_buf_1"]
    return lines


def release_time(ramp):
    return ramp + RELEASE_CYCLES * REFERENCE_PERIOD


def deck(ctx, ramp, wave):
    stop = ramp + AFTER_RAMP
    release = release_time(ramp)
    # the bypass's buffer runs from the ramping supply, so its input follows it until the release
    bypass = f"pwl(0 0 {ramp:g} {ctx.vdd:g} {release:g} {ctx.vdd:g} {release + 50e-12:g} 0)"
    lines = circuit(ctx, "bias start-up", f"pwl(0 0 {ramp:g} {ctx.vdd:g})", bypass)
    lines += ["",
              ".control",
              "set noaskquit",
              f"tran 1n {stop:g} 0 {ramp / 500:g}",
              "let i_dac = i(vprobe_dac)",
              "let i_sw = i(vprobe_sw)",
              "let i_mod = i(vprobe_mod)",
              f"wrdata {wave} i_dac i_sw i_mod v(vdd) v(vtail) v(xdac.xband.input) v(xdac.xband.input_quiet)",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def settle_time(time, currents, supply, vdd, nominals, tolerance=TOLERANCE):
    """Time from VDD at 95 % until every current stays within tolerance of its final value."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    currents = [np.asarray(current, dtype=float) for current in currents]
    if len(currents) != len(nominals):
        raise SimulationError(f"{len(currents)} currents but {len(nominals)} nominal values")
    for wave in [time, supply] + currents:
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise SimulationError("start-up waveforms are garbled")
    above = np.nonzero(supply >= 0.95 * vdd)[0]
    if above.size == 0:
        raise SimulationError("VDD never reached 95 %")
    t95 = time[above[0]]
    tail = time > time[-1] - 100e-9
    last_out = t95
    finals = []
    for current, nominal in zip(currents, nominals):
        final = current[tail].mean()
        finals.append(final)
        if final < 0.25 * nominal:
            raise SimulationError(f"bias did not start: {final * 1e6:.3g} uA against {nominal * 1e6:.3g} uA")
        outside = np.nonzero(np.abs(current - final) > tolerance * final)[0]
        if outside.size:
            last_out = max(last_out, time[outside[-1]])
    if last_out > time[-1] - 150e-9:
        raise SimulationError("bias currents still moving at the end of the run")
    return last_out - t95, finals


SETTLE_LIMIT_CYCLES = 64


def operating_point_deck(ctx):
    """V_SD and V_DSsat of the bias core's PMOS mirrors, from the model's own operating point."""
    lines = circuit(ctx, "bias operating point", f"{ctx.vdd:g}")
    lines += ["", ".control", "set noaskquit", "op"]
    # PSP gives a PMOS's vds and vdss as positive source-to-drain values
    for device in MIRRORS:
        model = f"@n.xbias.xcore.{device}.nsg13_lv_pmos"
        for quantity, name in (("vds", "vsd"), ("vdss", "vdss")):
            lines += [f"let {device}_{name} = {model}[{quantity}]", f"print {device}_{name}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def triode_margins(results, devices=MIRRORS):
    """V_SD less V_DSsat of each device, in V."""
    margins = {}
    for device in devices:
        vsd, vdss = (positive_result(results, f"{device}_{kind}", "a source-to-drain voltage")
                     for kind in ("vsd", "vdss"))
        margins[device] = vsd - vdss
    if not margins:
        raise SimulationError("no mirror to judge")
    return margins


def smallest_margin(margins):
    """The device closest to triode and its margin."""
    if not margins:
        raise SimulationError("no mirror to judge")
    device = min(margins, key=margins.get)
    return device, margins[device]


def release_step(time, vtail, release, window=RELEASE_WINDOW):
    """Change of vtail from the window before the bypass's release to the last window of the run, in V."""
    time, vtail = np.asarray(time, dtype=float), np.asarray(vtail, dtype=float)
    if time.shape != vtail.shape or time.size < 2 or not np.all(np.isfinite(vtail)):
        raise SimulationError("vtail waveform is garbled")
    before = (time >= release - window) & (time < release)
    after = time > time[-1] - window
    if not before.any() or not after.any() or time[-1] - window <= release:
        raise SimulationError("the run does not cover a window on each side of the release")
    return vtail[after].mean() - vtail[before].mean()


def main():
    ctx = Context("bias", CELLS)

    # mirrors against triode at the operating point
    results = ctx.run("bias_op", operating_point_deck(ctx))
    margins = triode_margins(results)
    for device, margin in margins.items():
        print(f"{device.upper()}: V_SD {results[device + '_vsd']:.4f} V, "
              f"V_DSsat {results[device + '_vdss']:.4f} V, margin {1e3 * margin:.1f} mV")
    device, margin = smallest_margin(margins)
    emit("mirror_triode_margin_mv", 1e3 * margin)
    print(f"mirror_triode_margin_mv is set by {device.upper()}")

    for ramp in RAMPS:
        tag = f"{round(ramp * 1e6)}us"
        wave = f"ramp_{tag}.txt"
        ctx.run(f"bias_{tag}", deck(ctx, ramp, wave))
        time, (i_dac, i_sw, i_mod, supply, vtail, filter_in, filter_out) = read_wrdata(ctx.dir / wave, 7)
        currents = [i_dac, i_sw, i_mod]
        settle, finals = settle_time(time, currents, supply, ctx.vdd, [NOMINAL[name] for name in OUTPUTS])
        suffix = "" if ramp == RAMPS[0] else f"_{tag}"
        emit(f"settle_cycles{suffix}", settle / REFERENCE_PERIOD)
        # the controller holds the ring for 256 cycles, four times this limit
        if settle / REFERENCE_PERIOD > SETTLE_LIMIT_CYCLES:
            raise SimulationError(f"bias settles in {settle / REFERENCE_PERIOD:.1f} cycles, "
                                  f"over {SETTLE_LIMIT_CYCLES}")
        # the filter charged through its bypass, and the release's step on the master node
        release = release_time(ramp)
        before = (time >= release - RELEASE_WINDOW) & (time < release)
        emit(f"filter_offset_uv{suffix}", 1e6 * np.abs(filter_in[before] - filter_out[before]).max())
        step = release_step(time, vtail, release)
        emit(f"release_vtail_uv{suffix}", 1e6 * step)
        if abs(step) * 1e6 > RELEASE_LIMIT_UV:
            raise SimulationError(f"the bypass release moves vtail by {1e6 * step:.1f} uV, "
                                  f"over {RELEASE_LIMIT_UV} uV")
        if ramp == RAMPS[0]:
            for name, final in zip(OUTPUTS, finals):
                emit(f"{name}_ua", final * 1e6)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "bias")
