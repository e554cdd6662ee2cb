#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hydrel.toml"
LIMITS = ROOT / "signoff/hydrel.limits.toml"
OUT = ROOT / "build/crossings"

# corners that the three signoff corners do not reach
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high",
     "about": "slow transistors and passives, 1.71 V, -40 C"},
    {"name": "fast_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "about": "fast transistors and passives, 1.71 V, 125 C"},
    {"name": "slow_low_rc", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "about": "slow transistors, low resistors and capacitors, 1.71 V, 125 C"},
    {"name": "fast_high_rc", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high",
     "about": "fast transistors, high resistors and capacitors, 1.89 V, -40 C"},
]

FIGURE_LINE = re.compile(r"(?m)^(\S+) (\S+): (.*)$")
ROW_LINE = re.compile(r"(?m)^row (\S+), ([^:]+): (.*)$")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def deck_benches(config):
    """Every bench of the project that is a plain deck: the shortest bench of each block."""
    return [bench for bench in config["bench"] if "deck" in bench]


def crossing_config(config, limits):
    """A configuration with the crossings as its corners, the deck benches, and the rows they print.

    Rows keep the specification's limits. Mismatch samples and corner lists are dropped, since each crossing is
    one run of the nominal circuit.
    """
    benches = deck_benches(config)
    names = {bench["name"] for bench in benches}
    parts = ['kind = "models"', 'kit = "sky130"', "",
             "[models]", 'no_liberty = "block benches at the range\'s crossings"', "",
             "[library]"]
    parts += [f"{key} = {toml_value(value)}" for key, value in config["library"].items()]
    parts += ["", "[spice]"]
    parts += [f"{key} = {toml_value(value)}" for key, value in config["spice"].items()]
    for corner in CROSSINGS:
        parts += ["", "[[corner]]"]
        parts += [f"{key} = {toml_value(value)}" for key, value in corner.items() if key != "about"]
    for bench in benches:
        parts += ["", "[[bench]]"]
        parts += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    rows = [row for row in limits.get("spec", []) + config.get("spec", [])
            if row["figure"].split(".")[0] in names and not row.get("stretch")]
    for row in rows:
        parts += ["", "[[spec]]"]
        parts += [f"{key} = {toml_value(value)}" for key, value in row.items()
                  if key in ("name", "figure", "min", "max", "unit", "about")]
    return "\n".join(parts) + "\n"


CUT_LINE = re.compile(r"^(\S+) and (\d+) more$")


def figure_value(text):
    """One printed figure: a number, or the range 'low..high' of a vector.

    signoff sim cuts a long line after some figures and ends it with 'X and N more'; that keeps X and the count of
    figures left out.
    """
    cut = CUT_LINE.match(text)
    if cut:
        return (float(cut[1]), int(cut[2]))
    low, dots, high = text.partition("..")
    if dots:
        return (float(low), float(high))
    return float(text)


def show(value):
    if isinstance(value, tuple) and isinstance(value[1], int):
        return f"{value[0]:g}, and {value[1]} more figures not printed"
    if isinstance(value, tuple):
        return f"{value[0]:g}..{value[1]:g}"
    return f"{value:g}"


def parse_figures(text, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    for found in FIGURE_LINE.finditer(text):
        if found[1] == bench and found[2] == corner:
            figures = {}
            for pair in found[3].split(", "):
                key, _, value = pair.partition("=")
                if not key or not value:
                    raise ValueError(f"unparsed figure '{pair}' of {bench} at {corner}")
                figures[key] = figure_value(value)
            return figures
    raise ValueError(f"no figures of {bench} at {corner}")


def row_verdicts(text):
    """signoff's verdict on each row that a bench prints, as `signoff sim` gave it."""
    return [(found[1], found[2], found[3]) for found in ROW_LINE.finditer(text)]


def simulate(config_path, bench):
    """One bench at every crossing in one `signoff sim`, which runs the corners side by side and judges the rows."""
    start = time.time()
    done = subprocess.run(["signoff", "sim", str(config_path.relative_to(ROOT)), bench],
                          cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    (OUT / f"{bench}.txt").write_text(done.stdout + done.stderr)
    results = []
    for corner in CROSSINGS:
        try:
            figures = parse_figures(done.stdout, bench, corner["name"])
            error = "" if done.returncode == 0 else f"exit {done.returncode}"
        except ValueError as problem:
            figures, error = {}, f"{problem} (exit {done.returncode})"
        results.append({"bench": bench, "corner": corner["name"], "figures": figures, "error": error,
                        "seconds": seconds, "log": done.stdout[-2000:] + done.stderr[-2000:]})
    return results, row_verdicts(done.stdout)


def report(results, verdicts, benches):
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "Each block's bench was run once at the crossings below, which the three signoff corners do not reach. "
        "The runs are schematic, made by `make crossings` (`benches/crossings.py`), one `signoff sim` a bench on a "
        "configuration with these crossings as its corners, one nominal run each with no mismatch samples. The "
        "rows of the specification that a bench prints carry the verdict that `signoff sim` printed; the other "
        "figures are recorded, not judged.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner['about']} |" for corner in CROSSINGS]
    lines += ["", "## Rows", "", "| Row | Verdict | signoff's text |", "|---|---|---|"]
    if not verdicts:
        raise SystemExit("crossings: signoff sim printed no row verdict")
    lines += [f"| {name} | {status} | {text} |" for name, status, text in verdicts]
    lines += ["", "## Benches", "", "| Bench | Crossing | Outcome | Wall s, all crossings | Figures |", "|---|---|---|---|---|"]
    for bench in benches:
        for corner in CROSSINGS:
            found = results[(bench, corner["name"])]
            outcome = f"failed: {found['error']}" if found["error"] else "ran"
            shown = ", ".join(f"{key}={show(value)}" for key, value in found["figures"].items())
            lines.append(f"| {bench} | {corner['name']} | {outcome} | {found['seconds']:.0f} | {shown} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.md"))
    args = parser.parse_args()
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    config_path = OUT / "crossings.toml"
    config_path.write_text(crossing_config(config, limits))

    benches = [bench["name"] for bench in deck_benches(config)]
    done, verdicts = [], []
    for bench in benches:
        found, rows = simulate(config_path, bench)
        done += found
        verdicts += rows
    results = {(found["bench"], found["corner"]): found for found in done}
    for found in done:
        if found["error"]:
            print(f"crossings: {found['bench']} at {found['corner']}: {found['error']}\n{found['log']}",
                  file=sys.stderr)
    Path(args.doc).write_text(report(results, verdicts, benches))
    failed = sum(bool(found["error"]) for found in done)
    print(f"crossings: {len(done)} bench runs, {failed} failed; rows {sum(v[1].startswith('met') for v in verdicts)} "
          f"of {len(verdicts)} met; written to {args.doc}")


if __name__ == "__main__":
    main()
