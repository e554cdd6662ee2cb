import re
from pathlib import Path
from types import SimpleNamespace

from benches import gain

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pump.sp"

# A vector of a device inside a subcircuit, such as @m.xp.xmpb.msky130_fd_pr__pfet_01v8[id]. An extracted netlist
# renumbers the devices of the sampler and the pump, so the benches probe their nets only.
DEVICE_PROBE = re.compile(r"@\w+\.[\w.]+\[\w+\]", re.I)


def device_probes(text):
    return DEVICE_PROBE.findall(text)


def test_device_probes_are_found_and_nodes_and_sources_are_not():
    text = ("save all @m.xp.xmpb.msky130_fd_pr__pfet_01v8[id]\n"
            "let i = @M.XCORE.XPUMP.XMSX.MSKY130_FD_PR__NFET_01V8[ID]\n"
            "wrdata w.txt v(xcore.xpump.dump) v(xp.pulse_n) i(vctl) vctl#branch\n"
            "alter @vref_in[pulse] = [ 0 1.8 1n 50p 50p 4.95n 10n ]\n")
    assert device_probes(text) == ["@m.xp.xmpb.msky130_fd_pr__pfet_01v8[id]",
                                   "@M.XCORE.XPUMP.XMSX.MSKY130_FD_PR__NFET_01V8[ID]"]


def test_pump_bench_probes_no_device():
    text = BENCH.read_text()
    assert "echo \"power_mw = " in text
    assert device_probes(text) == []


def test_every_bench_deck_probes_no_device():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert BENCH in decks
    assert {deck.name: device_probes(deck.read_text()) for deck in decks} == {deck.name: [] for deck in decks}


def test_gain_deck_probes_no_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = SimpleNamespace(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path, vdd=1.8, corner="tt")
    text = gain.gain_deck(env, 6, 3, 0.9, (80e-12, 0.9)).read_text()
    assert "v(xcore.xpump.dump)" in text
    assert device_probes(text) == []


# the view that the noise budget names

def test_drawn_cells_are_the_extracted_ones_in_order():
    from benches.deck import drawn_cells
    text = ("* The cells of bench blocks\n* pump, extracted by Magic\n.subckt pump a b\n.ends\n"
            "* comparator\n.subckt comparator a b\n.ends\n* sampler, extracted by Magic\n.subckt sampler a\n.ends\n")
    assert drawn_cells(text) == ["pump", "sampler"]
    assert drawn_cells("* sampler\n.subckt sampler a\n.ends\n") == []
    assert drawn_cells("") == []


def test_spur_view_names_the_drawn_blocks():
    from benches.deck import view_words
    assert view_words([]) == "the schematic"
    assert view_words(["sampler", "pump"]) == "the extracted sampler and pump and the other blocks' schematics"
