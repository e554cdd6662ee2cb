import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER_VDD = {"slow": 1.71, "tt": 1.8, "fast": 1.89}


def corner_value(expression, vdd):
    """A deck parameter of the form {vdd < 1.75 ? a : (vdd > 1.85 ? b : c)} at one supply."""
    found = re.fullmatch(r"\{vdd < 1\.75 \? (\S+) : \(vdd > 1\.85 \? (\S+) : (\S+)\)\}", expression)
    if not found:
        raise ValueError(f"not a corner choice: {expression}")
    low, high, middle = (float(value) for value in found.groups())
    return low if vdd < 1.75 else (high if vdd > 1.85 else middle)


def deck_parameter(text, name):
    found = re.search(r"^\.param (?:.* )?%s=(\{[^}]*\})" % name, text, re.M)
    if not found:
        raise ValueError(f"no parameter {name}")
    return found.group(1)


def test_corner_value_picks_each_branch():
    expression = "{vdd < 1.75 ? 1 : (vdd > 1.85 ? 3 : 2)}"
    assert [corner_value(expression, vdd) for vdd in (1.71, 1.8, 1.89)] == [1, 2, 3]


def test_garbled_corner_choice_fails():
    with pytest.raises(ValueError):
        corner_value("{vdd < 1.75 ? 1 : 0}", 1.8)
    with pytest.raises(ValueError):
        deck_parameter(".param early=3\n", "code")


@pytest.mark.parametrize("corner", sorted(CORNER_VDD))
def test_balance_runs_at_gains_code(corner):
    deck = (ROOT / "benches/balance.sp").read_text()
    params = (ROOT / "tests/cases/make_params" / f"{corner}.txt").read_text()
    picked = re.search(r"^tpul_code (\d+)$", params, re.M)
    assert picked, f"no tpul_code in the {corner} parameter file"
    assert corner_value(deck_parameter(deck, "code"), CORNER_VDD[corner]) == int(picked.group(1))
