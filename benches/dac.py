#!/usr/bin/env python3
"""DAC bench: fine steps, band ratios, proportional step and tail time constant."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.spice import Context, SimulationError, bench_main, emit, parallel_runs, read_wrdata  # noqa: E402

CELLS = ["bias_core", "dac_band", "dac_fine", "dac_tail"]
BITS = ["band2", "band1", "band0", "code5", "code4", "code3", "code2", "code1", "code0", "up", "dn"]
STEP_AT = 20e-9
STOP = 320e-9
DC_DECKS = 4


def circuit(ctx):
    lines = ["* dac bench", ctx.includes("bias", "dac"),
             f"vdd vdd 0 {ctx.vdd:g}",
             f"vlogic logic 0 {ctx.vdd:g}",
             "xbias iref_dac iref_sw iref_mod vdd 0 bias",
             "xdac iref_dac band2 band1 band0 code5 code4 code3 code2 code1 code0 up dn ref_bypass ref_bypass vtail vdd 0 dac",
             "",
             "* ring and detector inputs on the other bias outputs",
             "xload_sw iref_sw iref_sw 0 0 sg13_lv_nmos w=4u l=1u",
             "xload_mod iref_mod iref_mod 0 0 sg13_lv_nmos w=4u l=1u",
             "",
             "* reference filters charged at the operating point, bypass open",
             "vref_bypass ref_bypass_level 0 dc 0",
             "xbuf_ref_bypass ref_bypass ref_bypass_level logic 0 sg13g2_buf_1",
             "",
             "* control bits through kit buffers"]
    for bit in BITS:
        if bit == "up":
            # the static level plus a step for the time constant runs
            lines += ["vup_static up_level up_step dc 0",
                      f"vup_step up_step 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 100e-12:g} {ctx.vdd:g})",
                      "xbuf_up up up_level logic 0 sg13g2_buf_1"]
        else:
            lines += [f"v{bit} {bit}_level 0 dc 0",
                      f"xbuf_{bit} {bit} {bit}_level logic 0 sg13g2_buf_1"]
    lines += ["",
              "* ring tail gates",
              "vtailnode tailnode 0 0.3",
              "xring1 tailnode vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
              "xring2 tailnode vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
              "xring3 tailnode vtail 0 0 sg13_lv_nmos w=144u l=0.5u ng=24",
              "",
              "* master current copy",
              "vread read 0 0.6",
              "xread read vtail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4",
              ""]
    return "\n".join(lines)


def set_bits(vdd, band, code, up=0, dn=0):
    levels = {"band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
              "up": up, "dn": dn}
    for k in range(6):
        levels[f"code{k}"] = code >> k & 1
    out = []
    for bit, level in levels.items():
        source = "vup_static" if bit == "up" else f"v{bit}"
        out.append(f"alter {source} dc = {level * vdd:g}")
    return out


def dc_point(vdd, name, band, code, up=0, dn=0, extra=()):
    return set_bits(vdd, band, code, up, dn) + list(extra) + [
        "op",
        f"let {name} = -i(vread)",
        f"print {name}",
    ]


def dc_groups(vdd):
    """Operating points, each group of lines standing alone, since a group may go to any deck."""
    groups = []
    for band in range(8):
        groups.append(dc_point(vdd, f"im_b{band}_c0", band, 0))
    for band in (0, 7):
        for code in range(1, 64):
            groups.append(dc_point(vdd, f"im_b{band}_c{code}", band, code))
    groups.append(dc_point(vdd, "im_b0_c0_up", 0, 0, up=1))
    groups.append(dc_point(vdd, "im_b0_c0_dn", 0, 0, dn=1))
    groups.append(dc_point(vdd, "im_b7_c63_up", 7, 63, up=1))
    groups.append(dc_point(vdd, "im_b7_c63_dn", 7, 63, dn=1))

    # power, tail voltage and master current at both ends
    for band, code in ((0, 0), (7, 63)):
        groups.append(set_bits(vdd, band, code) + [
            "op",
            f"let power_b{band}_c{code} = -i(vdd) * {vdd:g}",
            f"let vtail_b{band}_c{code} = v(vtail)",
            f"let imaster_b{band}_c{code} = @n.xdac.xtail.xm14.nsg13_lv_nmos[ids]",
            f"print power_b{band}_c{code}",
            f"print vtail_b{band}_c{code}",
            f"print imaster_b{band}_c{code}"])

    # supply sensitivity at mid code
    for band in (0, 7):
        groups.append(dc_point(vdd, f"im_b{band}_c32_nominal", band, 32)
                      + dc_point(vdd, f"im_b{band}_c32_high", band, 32, extra=[f"alter vdd dc = {vdd * 1.01:g}"])
                      + [f"alter vdd dc = {vdd:g}"])
    return groups


def control_dc(groups):
    lines = [".control", "set noaskquit"]
    for group in groups:
        lines += group
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def control_step(ctx, band, code, wave):
    lines = [".control", "set noaskquit"]
    lines += set_bits(ctx.vdd, band, code)
    lines += [f"tran 0.1n {STOP:g} 0 0.5n",
              "let im = -i(vread)",
              f"wrdata {wave} im",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def need(results, name):
    if name not in results:
        raise SimulationError(f"no value for {name}")
    return results[name]


def fine_figures(currents):
    """DNL extremes and span of one band's 64 codes."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (64,):
        raise SimulationError(f"expected 64 codes, got {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise SimulationError("fine DAC currents hold NaN or infinite values")
    lsb = (currents[63] - currents[0]) / 63
    if lsb <= 0:
        raise SimulationError("fine DAC does not rise with code")
    dnl = np.diff(currents) / lsb - 1
    return dnl.min(), dnl.max(), 100 * (currents[63] / currents[0] - 1)


def time_constant(time, current, step_at):
    """Time from the step to 63.2 % of the settled change."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise SimulationError("step waveform is garbled")
    before = current[(time > step_at - 10e-9) & (time < step_at)]
    after = current[time > time[-1] - 10e-9]
    if before.size == 0 or after.size == 0:
        raise SimulationError("step waveform too short")
    start, final = before.mean(), after.mean()
    change = final - start
    if abs(change) < 1e-9:
        raise SimulationError("no current step after up")
    if abs(after[-1] - after[0]) > 0.02 * abs(change):
        raise SimulationError("current still moving at the end of the step run")
    level = start + 0.632 * change
    rel = (current - level) * np.sign(change)
    index = np.nonzero((rel >= 0) & (time > step_at))[0]
    if index.size == 0:
        raise SimulationError("current never reached 63 % of its step")
    k = index[0]
    t = time[k - 1] + (time[k] - time[k - 1]) * (-rel[k - 1]) / (rel[k] - rel[k - 1])
    return t - step_at


def step_run(ctx, base, band, code):
    wave = f"step_b{band}.txt"
    ctx.run(f"dac_step_b{band}", base + control_step(ctx, band, code, wave))
    time, (current,) = read_wrdata(ctx.dir / wave, 1)
    return time_constant(time, current, STEP_AT)


def main():
    ctx = Context("dac", CELLS)
    base = circuit(ctx)

    # every operating point starts from scratch, so the points split into decks that run at once
    groups = dc_groups(ctx.vdd)
    count = parallel_runs(DC_DECKS)
    results = {}
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = [pool.submit(ctx.run, f"dac_dc{k}", base + control_dc(groups[k::count])) for k in range(count)]
        steps = {band: pool.submit(step_run, ctx, base, band, code) for band, code in ((0, 0), (7, 63))}
        for run in runs:
            results.update(run.result())
        taus = {band: run.result() for band, run in steps.items()}

    dnl_low, dnl_high = [], []
    for band in (0, 7):
        currents = [need(results, f"im_b{band}_c{code}") for code in range(64)]
        low, high, span = fine_figures(currents)
        dnl_low.append(low)
        dnl_high.append(high)
        emit(f"fine_span_b{band}_pct", span)
    emit("dnl_min_lsb", min(dnl_low))
    emit("dnl_max_lsb", max(dnl_high))

    band_currents = [need(results, f"im_b{band}_c0") for band in range(8)]
    ratios = np.array(band_currents[1:]) / np.array(band_currents[:-1])
    emit("band_ratio_min", ratios.min())
    emit("band_ratio_max", ratios.max())

    i0 = need(results, "im_b0_c0")
    emit("alpha_up", need(results, "im_b0_c0_up") / i0 - 1)
    emit("alpha_dn", 1 - need(results, "im_b0_c0_dn") / i0)
    i7 = need(results, "im_b7_c63")
    emit("alpha_up_b7", need(results, "im_b7_c63_up") / i7 - 1)
    emit("alpha_dn_b7", 1 - need(results, "im_b7_c63_dn") / i7)

    for band, tau in taus.items():
        emit(f"tau_b{band}_ns", 1e9 * tau)

    emit("im_b0c0_ua", 1e6 * i0)
    emit("im_b7c63_ua", 1e6 * i7)
    emit("imaster_b0c0_ua", 1e6 * need(results, "imaster_b0_c0"))
    emit("imaster_b7c63_ua", 1e6 * need(results, "imaster_b7_c63"))
    emit("vtail_b0c0_v", need(results, "vtail_b0_c0"))
    emit("vtail_b7c63_v", need(results, "vtail_b7_c63"))
    emit("power_mw", 1e3 * max(need(results, "power_b0_c0"), need(results, "power_b7_c63")))
    for band in (0, 7):
        mid = need(results, f"im_b{band}_c32_nominal")
        emit(f"supply_b{band}_pct_per_pct", 100 * (need(results, f"im_b{band}_c32_high") / mid - 1))
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "dac")
