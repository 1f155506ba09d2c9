"""Deck pieces of the drawn ring's bench."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_bench)

from rakkel.spice import SimulationError  # noqa: E402


class FakeContext:
    vdd = 1.2

    def includes(self, *blocks):
        return "".join(f'.include "{ROOT / "spice" / (block + ".spice")}"\n' for block in blocks)


def test_deck_takes_the_ring_from_the_cell_netlist(monkeypatch, tmp_path):
    for cell in ring_bench.DAC_CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(ring_bench, "NETLISTS", tmp_path)
    deck = ring_bench.circuit(FakeContext())
    assert "spice/ring.spice" not in deck
    for cell in ring_bench.DAC_CELLS:
        assert f'{tmp_path / cell}.spice' in deck
    assert "xring vtail iref_sw ring_rst ck vdd 0 ring" in deck


def test_missing_dac_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ring_bench, "NETLISTS", tmp_path)
    with pytest.raises(SimulationError):
        ring_bench.circuit(FakeContext())


def test_deck_without_the_ring_include_fails(monkeypatch):
    monkeypatch.setattr(ring_bench.ringdac, "circuit", lambda ctx: "* no ring here\n")
    with pytest.raises(SimulationError):
        ring_bench.circuit(FakeContext())
