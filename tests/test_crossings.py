import json

import pytest

from model import crossings


def test_figures_of_the_named_bench_and_corner():
    text = ("pfd tt: tdz_ns=2.5\n"
            "pfd slow_cold: tdz_ns=2.47, power_uw=36.1, up_dn_sign_ok=1\n"
            "Not a sign-off.\n")
    found = crossings.parse_figures(text, "pfd", "slow_cold")
    assert found == {"tdz_ns": 2.47, "power_uw": 36.1, "up_dn_sign_ok": 1.0}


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
                        {"name": "loop", "command": "python3 model/characterise.py loop"}]}
    limits = {"spec": [{"name": "range_low", "figure": "osc.f_low_ghz", "max": 3.12, "unit": "GHz"},
                       {"name": "duty", "figure": "buffer.duty_pct", "min": 47, "samples": 20},
                       {"name": "power", "figure": "loop.power_mw", "max": 36}]}
    text = crossings.crossing_config(config, limits)
    assert "max = 3.12" in text
    assert "loop.power_mw" not in text and "samples" not in text
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)


def test_report_without_spec_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(SystemExit):
        crossings.row_verdicts(path)
    with pytest.raises(SystemExit):
        crossings.row_verdicts(tmp_path / "absent.json")
