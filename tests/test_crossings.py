import pytest

from benches import crossings


def test_figures_of_the_named_bench_and_corner():
    text = ("pfd tt: tdz_ns=2.5\n"
            "pfd slow_cold: tdz_ns=2.47, power_uw=36.1, up_dn_sign_ok=1\n"
            "Not a sign-off.\n")
    found = crossings.parse_figures(text, "pfd", "slow_cold")
    assert found == {"tdz_ns": 2.47, "power_uw": 36.1, "up_dn_sign_ok": 1.0}


def test_vector_figures_are_ranges():
    text = "balance slow_cold: offset_ua=0.41, inet_ua=-0.41..0.38\n"
    found = crossings.parse_figures(text, "balance", "slow_cold")
    assert found == {"offset_ua": 0.41, "inet_ua": (-0.41, 0.38)}
    assert crossings.show(found["inet_ua"]) == "-0.41..0.38"
    with pytest.raises(ValueError):
        crossings.parse_figures("balance slow_cold: inet_ua=-0.41..\n", "balance", "slow_cold")


def test_a_cut_line_keeps_its_last_figure_and_the_count_left_out():
    found = crossings.parse_figures("osc fast_hot: f_mhz=52.278 and 87 more, f_low_ghz=3.07\n", "osc", "fast_hot")
    assert found == {"f_mhz": (52.278, 87), "f_low_ghz": 3.07}
    assert crossings.show(found["f_mhz"]) == "52.278, and 87 more figures not printed"
    with pytest.raises(ValueError):
        crossings.parse_figures("osc fast_hot: f_mhz=52.278 and many more\n", "osc", "fast_hot")


def test_missing_bench_line_fails():
    with pytest.raises(ValueError):
        crossings.parse_figures("pfd tt: tdz_ns=2.5\n", "pfd", "fast_hot")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.parse_figures("pfd fast_hot: tdz_ns=2.5, power_uw\n", "pfd", "fast_hot")
    with pytest.raises(ValueError):
        crossings.parse_figures("pfd fast_hot: tdz_ns=abc\n", "pfd", "fast_hot")


def test_crossing_configuration_keeps_limits_and_drops_samples():
    config = {"library": {"cells": ["osc"]}, "spice": {"options": "num_threads=1"},
              "bench": [{"name": "osc", "deck": "benches/osc.sp"},
                        {"name": "loop", "command": "python3 benches/loop.py loop"}]}
    limits = {"spec": [{"name": "range_low", "figure": "osc.f_low_ghz", "max": 3.12, "unit": "GHz"},
                       {"name": "duty", "figure": "buffer.duty_pct", "min": 47, "samples": 20},
                       {"name": "power", "figure": "loop.power_mw", "max": 36}]}
    text = crossings.crossing_config(config, limits)
    assert "max = 3.12" in text
    assert "loop.power_mw" not in text and "samples" not in text
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)


def test_row_verdicts_as_printed():
    text = ("helper slow_cold: direction_ok=1\n"
            "row helper_direction, met on the schematic: 1 (at least 1) at slow_cold; 4 values from 1 to 1\n"
            "row balance_offset, missed on the schematic: 2.84 uA (at most 0.2) at slow_low_rc\n")
    assert crossings.row_verdicts(text) == [
        ("helper_direction", "met on the schematic", "1 (at least 1) at slow_cold; 4 values from 1 to 1"),
        ("balance_offset", "missed on the schematic", "2.84 uA (at most 0.2) at slow_low_rc")]
    assert crossings.row_verdicts("helper tt: direction_ok=1\n") == []


def test_report_without_row_verdicts_fails():
    with pytest.raises(SystemExit):
        crossings.report({}, [], [])
