import re
from pathlib import Path

import pytest

# layout/ring.tcl keeps the schematic sizes

ROOT = Path(__file__).resolve().parent.parent
SIZE_KEYS = {
    ("ring_stage", "XMtail"): "stage_tail", ("ring_stage", "XMcascode"): "stage_cascode",
    ("ring_stage", "XMinp"): "stage_pair", ("ring_stage", "XMinn"): "stage_pair",
    ("ring_stage", "XMdiode_n"): "stage_diode", ("ring_stage", "XMdiode_p"): "stage_diode",
    ("ring_stage", "XMload_n"): "stage_load", ("ring_stage", "XMload_p"): "stage_load",
    ("ring_stage", "XMreset"): "stage_reset", ("ring_stage", "XMdummy"): "stage_reset",
    ("ring_stage", "XCout_p"): "stage_cap", ("ring_stage", "XCout_n"): "stage_cap",
    ("ring_replica", "XMref"): "rep_ref", ("ring_replica", "XMswing"): "rep_swing",
    ("ring_replica", "XRswing"): "rep_rswing", ("ring_replica", "XMcas_sink"): "rep_cas_sink",
    ("ring_replica", "XMcas_diode"): "rep_cas_diode", ("ring_replica", "XMcas_source"): "rep_cas_source",
    ("ring_replica", "XMcas_bias"): "rep_cas_bias", ("ring_replica", "XCcas"): "rep_ccas",
    ("ring_replica", "XMtail"): "rep_tail", ("ring_replica", "XMcascode"): "rep_cascode",
    ("ring_replica", "XMon"): "rep_on", ("ring_replica", "XMdiode"): "rep_diode",
    ("ring_replica", "XMload"): "rep_load", ("ring_replica", "XMshift_rep"): "rep_shift",
    ("ring_replica", "XMshift_ref"): "rep_shift", ("ring_replica", "XMsink_rep"): "rep_sink",
    ("ring_replica", "XMsink_ref"): "rep_sink", ("ring_replica", "XMamp_tail"): "rep_amp_tail",
    ("ring_replica", "XMamp_rep"): "rep_amp_pair", ("ring_replica", "XMamp_ref"): "rep_amp_pair",
    ("ring_replica", "XMamp_diode"): "rep_amp_mirror", ("ring_replica", "XMamp_out"): "rep_amp_mirror",
    ("ring_replica", "XCcomp"): "rep_ccomp",
    ("ring_buffer", "XMtail"): "buf_tail", ("ring_buffer", "XMinp"): "buf_pair",
    ("ring_buffer", "XMinn"): "buf_pair", ("ring_buffer", "XMmirror"): "buf_mirror",
    ("ring_buffer", "XMout"): "buf_mirror", ("ring_buffer", "XMsquare_n"): "buf_square_n",
    ("ring_buffer", "XMsquare_p"): "buf_square_p",
}


def script_sizes(text):
    sizes = {}
    for key, values in re.findall(r"^set size\((\w+)\)\s+\{([^}]*)\}", text, re.M):
        sizes[key] = [float(v) for v in values.split()]
    return sizes


def netlist_sizes(text):
    """Device name to [W, L, ng, m] in um, or [W, L] for a resistor or capacitor."""
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][:2].upper() not in ("XM", "XR", "XC"):
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        value = [float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))]
        if fields[0][:2].upper() == "XM":
            value += [float(params.get("ng", 1)), float(params.get("m", 1))]
        devices[fields[0]] = value
    return devices


def size_mismatches(script_text, netlists):
    sizes = script_sizes(script_text)
    wrong = []
    for (cell, device), key in SIZE_KEYS.items():
        if key not in sizes:
            wrong.append(f"{key}: not in the script")
            continue
        drawn = netlists[cell].get(device)
        if drawn is None or drawn != sizes[key]:
            wrong.append(f"{cell} {device}: schematic {drawn}, script {key} = {sizes[key]}")
    return wrong


def test_sizes_follow_the_schematic():
    netlists = {}
    # the drawn ring is the first cut, whose stage, replica and buffer are kept beside the layout
    for cell, folder in (("ring_stage", "build/layout/first_cut"), ("ring_replica", "build/layout/first_cut"),
                         ("ring_buffer", "build/layout/first_cut")):
        path = ROOT / folder / f"{cell}.spice"
        # make test builds the netlists first; a missing one is a failure, not a skip
        assert path.exists(), f"{path} not built (make netlists layout)"
        netlists[cell] = netlist_sizes(path.read_text())
    assert size_mismatches((ROOT / "layout/ring.tcl").read_text(), netlists) == []


def test_size_check_catches_a_resized_device():
    script = "set size(stage_pair) {60 0.26 8 1}\n"
    netlists = {"ring_stage": netlist_sizes(
        "XMinp outn inp tail VSS sg13_lv_nmos w=60u l=0.26u ng=8 m=1\n"
        "XMinn outp inn tail VSS sg13_lv_nmos w=66u l=0.26u ng=8 m=1\n")}
    pairs = {k: v for k, v in SIZE_KEYS.items() if v == "stage_pair"}
    wrong = [w for w in size_mismatches(script, netlists) if "stage_pair" in w and "not in" not in w]
    assert len(pairs) == 2
    assert wrong == ["ring_stage XMinn: schematic [66.0, 0.26, 8.0, 1.0], script stage_pair = [60.0, 0.26, 8.0, 1.0]"]


def test_device_without_width_fails():
    with pytest.raises(KeyError):
        netlist_sizes("XMinp outn inp tail VSS sg13_lv_nmos l=0.26u ng=8 m=1\n")
