#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the Verilator bench around the plant at every corner."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests/cases/logic_tables"
CORNERS = ("tt", "slow", "fast")
TARGET_HZ = 3.2e9
TOOLS = ("iverilog", "vvp", "verilator", "make", "c++")

# the preset band's 3.2 GHz point across the varactor's range, 50 mV apart
SWEEP_VOLTS = tuple(round(0.5 + 0.05 * k, 2) for k in range(17))

# case names; case_shapes gives each one's change of the tuning table
CASES = (
    "edge_0", "edge_half", "edge_1", "none_low", "none_high", "reset_search",
    "fb_stop_search", "fb_stop_fine", "fb_stop_gain", "fb_stop_track", "fb_dead",
    "ref_stop_search", "ref_stop_fine", "ref_stop_gain", "ref_stop_track",
    "sign_fast", "sign_slow", "registers", "gain_6", "gain_8", "gain_12",
    "miss_25_fastest", "miss_25_slowest", "threshold_inside", "threshold_outside",
    *(f"sweep_{volts:.2f}" for volts in SWEEP_VOLTS),
)

# stops inside a calibration count run at mid-code gain, so that the code does not sit on a count's edge
REPEAT_CASES = ("fb_stop_search", "fb_stop_fine", "fb_stop_gain", "ref_stop_search", "ref_stop_fine", "ref_stop_gain")

# 0.6 V to 1.2 V difference of two 4,096-cycle counts a Hz/V of oscillator gain
COUNTS_PER_HZ_PER_V = 0.6 * 4096 * 40e-9 / 32

# fine step: 1,024 clk25 cycles of fb, 4,096 counts at 3.2 GHz
FINE_COUNTS_PER_HZ = 1024 * 40e-9 / 32
FINE_TARGET = 4096

# the threshold cases put band 0 this many counts inside and outside the fine step's threshold
THRESHOLD_MARGIN = 3.0

# n of each gain case and its count difference, mid-way in the range that picks n (216 to 254, 165 to 186, 121 or
# less)
GAIN_CASES = {6: 235.0, 8: 175.5, 12: 107.0}

BAND_KEY = re.compile(r"band_(\d+)_f_(\d+)$")


class BenchError(Exception):
    pass


def name_values(path):
    """(line number, name, value text) of a generated file, where every line is 'name value' or a comment."""
    found = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value', got {raw!r}")
        found.append((number, *fields))
    return found


def read_params(path):
    """Parameter file as a dict of numbers, with the tuning table whole."""
    params = {}
    for number, name, value in name_values(path):
        try:
            params[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: {value!r} is not a number") from None
    table(params, path)
    return params


def table(params, source="parameters"):
    """Tuning table as (volts, freq[band][point]), checked for 16 bands at five vctrl points."""
    try:
        volts = [params[f"vctrl_{k}"] for k in range(5)]
        freq = [[params[f"band_{b}_f_{k}"] for k in range(5)] for b in range(16)]
    except KeyError as missing:
        raise BenchError(f"{source}: no {missing.args[0]}") from None
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise BenchError(f"{source}: vctrl points do not rise")
    if any(value <= 0 for row in freq for value in row):
        raise BenchError(f"{source}: a band frequency is not positive")
    return volts, freq


def at_volts(volts, row, v):
    """Linear interpolation of one band's curve."""
    for k in range(4):
        if v <= volts[k + 1] or k == 3:
            return row[k] + (row[k + 1] - row[k]) * (v - volts[k]) / (volts[k + 1] - volts[k])
    raise AssertionError


def case_shapes(params):
    """(scale, slope) of each case: every band frequency is scaled, and its distance from the band's
    0.9 V point is multiplied by slope first, which moves the target against the bands and sets the gain."""
    volts, freq = table(params)
    f09 = [at_volts(volts, row, 0.9) for row in freq]
    band = int(params.get("preset_band", min(range(16), key=lambda b: abs(f09[b] - TARGET_HZ))))
    band = min(max(band, 1), 14)
    step = f09[band - 1] - f09[band]
    if step <= 0:
        raise BenchError("band frequencies do not fall with the band code")
    chord = (at_volts(volts, freq[band], 1.2) - at_volts(volts, freq[band], 0.6)) / 0.6
    if chord <= 0:
        raise BenchError("the preset band's frequency does not rise with vctrl")
    on_band = TARGET_HZ / f09[band]
    shapes = {
        "edge_0": (on_band, 1.0),
        "edge_half": (TARGET_HZ / (f09[band] + 0.5 * step), 1.0),
        "edge_1": (TARGET_HZ / (f09[band] + step), 1.0),
        "none_low": (0.99 * TARGET_HZ / max(max(row) for row in freq), 1.0),
        "none_high": (1.01 * TARGET_HZ / min(min(row) for row in freq), 1.0),
        "sign_fast": (TARGET_HZ / (f09[band] - 0.3 * step), 1.0),
        "sign_slow": (TARGET_HZ / (f09[band] + 0.3 * step), 1.0),
    }
    # gain cases: the count difference in the middle of the pulse code's range
    for n, difference in GAIN_CASES.items():
        gain = difference / COUNTS_PER_HZ_PER_V / on_band
        shapes[f"gain_{n}"] = (on_band, gain / chord)
    for name in REPEAT_CASES:
        shapes[name] = shapes["gain_8"]

    # 3.2 GHz past the fastest and the slowest band by 25 counts
    shapes["miss_25_fastest"] = ((FINE_TARGET - 25) / (f09[0] * FINE_COUNTS_PER_HZ), 1.0)
    shapes["miss_25_slowest"] = ((FINE_TARGET + 25) / (f09[15] * FINE_COUNTS_PER_HZ), 1.0)

    # Past band 0 by the threshold of bands 0 and 1 less or more the margin. With the scale s, band 0 counts
    # s k f0 and the threshold is s k (f0 - f1) / 2 + 2, so s k (1.5 f0 - 0.5 f1) = 4,096 - 2 +- margin.
    pair = (1.5 * f09[0] - 0.5 * f09[1]) * FINE_COUNTS_PER_HZ
    shapes["threshold_inside"] = ((FINE_TARGET - 2 + THRESHOLD_MARGIN) / pair, 1.0)
    shapes["threshold_outside"] = ((FINE_TARGET - 2 - THRESHOLD_MARGIN) / pair, 1.0)

    for point in SWEEP_VOLTS:
        shapes[f"sweep_{point:.2f}"] = (TARGET_HZ / at_volts(volts, freq[band], point), 1.0)
    for name in CASES:
        shapes.setdefault(name, (on_band, 1.0))
    return shapes


def gain_lines(source):
    """The `key value` lines of the corner's gain file beside a parameter file, which the plant needs too."""
    path = Path(source).with_name(Path(source).stem + ".gain.txt")
    if not path.is_file():
        raise BenchError(f"{path}: no gain file; run make params")
    lines = [f"{name} {value}" for _, name, value in name_values(path)]
    if not lines:
        raise BenchError(f"{path}: no gains")
    return [f"# loop gains from {path.name}", *lines]


def write_case(source, destination, scale, slope=1.0):
    """Copy of a parameter file with the tuning table reshaped as case_shapes says, other lines as they are, and
    the corner's gain file after it."""
    volts, freq = table(read_params(source), source)
    f09 = [at_volts(volts, row, 0.9) for row in freq]
    lines = [f"# {Path(source).name} with each band's distance from its 0.9 V point times {slope:.9f} "
             f"and every band frequency times {scale:.9f}, for the logic bench"]
    for raw in Path(source).read_text().splitlines():
        fields = raw.split("#", 1)[0].split()
        match = BAND_KEY.match(fields[0]) if len(fields) == 2 else None
        if match:
            center = f09[int(match.group(1))]
            lines.append(f"{fields[0]} {scale * (center + slope * (float(fields[1]) - center)):.9e}")
        elif len(fields) == 2 and fields[0] == "kvco":
            lines.append(f"kvco {float(fields[1]) * scale * slope:.9e}")
        else:
            lines.append(raw)
    lines += gain_lines(source)
    Path(destination).write_text("\n".join(lines) + "\n")


def parse_reset(text):
    """Unknown output bits from the reset test's log; it must have checked something and finished."""
    counts = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    checks = re.findall(r"(?m)^checks = (\d+)$", text)
    if len(counts) != 1 or len(checks) != 1:
        raise BenchError("reset test: expected one unknown_outputs and one checks line")
    if int(checks[0]) == 0:
        raise BenchError("reset test: no checks made")
    return int(counts[0])


def parse_case(text):
    """(failures, result lines) of one bench case; the count must agree with its FAIL lines."""
    if re.search(r"(?m)^(%Error|%Fatal|\[\d+\] %Fatal)", text):
        raise BenchError("bench case stopped on an error")
    totals = re.findall(r"(?m)^failures = (\d+)$", text)
    results = re.findall(r"(?m)^(?:PASS|FAIL) \S+ .*$", text)
    if len(totals) != 1:
        raise BenchError(f"bench case: expected one failures line, found {len(totals)}")
    if not results:
        raise BenchError("bench case: no check results")
    failed = sum(line.startswith("FAIL") for line in results)
    if failed != int(totals[0]):
        raise BenchError(f"bench case: {totals[0]} failures reported, {failed} FAIL lines")
    return failed, results


def run(command, cwd, log):
    """Run a tool; a non-zero exit is a failed run."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def reset_test(work):
    run(["iverilog", "-g2012", "-o", str(work / "reset.vvp"), str(ROOT / "rtl/hydrel_ctrl.sv"),
         str(ROOT / "tb/reset_test.sv")], work, work / "reset_build.log")
    return parse_reset(run(["vvp", "-n", str(work / "reset.vvp")], work, work / "reset_test.log"))


def build_bench(work, plant):
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--timescale", "1ns/1ps",
         "--top-module", "logic_bench", "-Mdir", str(work / "obj"), "-o", "logic_bench",
         str(ROOT / "rtl/hydrel_ctrl.sv"), str(plant), str(ROOT / "tb/logic_bench.sv")],
        work, work / "bench_build.log")
    return work / "obj" / "logic_bench"


def cold_start(work, plant, corner_params):
    """Reset, calibration and lock of hydrel_model at each corner, with the model's own assertions.

    A run that does not lock, or ends in cal_fail, or trips an assertion, counts as one failure each.
    """
    run(["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "cold_start", "-Mdir", str(work / "cold_obj"), "-o", "cold_start",
         str(ROOT / "rtl/hydrel_ctrl.sv"), str(plant), str(ROOT / "tb/cold_start.sv")],
        work, work / "cold_build.log")
    failures, lines = 0, []
    for corner, path in corner_params.items():
        merged = work / f"{corner}_cold_params.txt"
        merged.write_text(Path(path).read_text() + "\n" + "\n".join(gain_lines(path)) + "\n")
        text = run([str(work / "cold_obj" / "cold_start"), f"+params={merged}"], work, work / f"{corner}_cold.log")
        found = parse_cold_start(text)
        failed = (not found["locked"]) + found["cal_fail"] + (found["assertion_failures"] > 0)
        failures += failed
        lines.append(f"{'FAIL' if failed else 'PASS'} {corner} cold_start: locked {found['locked']} at "
                     f"{found['lock_us']:.1f} us, band {found['band']}, tpul {found['tpul']}, "
                     f"{found['assertion_failures']} assertion failures")
    return failures, lines


def parse_cold_start(text):
    found = {}
    for key in ("locked", "cal_fail", "band", "tpul"):
        match = re.search(rf"(?m)^cold_start: {key} = (\d+)$", text)
        if not match:
            raise BenchError(f"cold start: {key} was not printed")
        found[key] = int(match[1])
    match = re.search(r"(?m)^cold_start: lock_us = ([0-9.]+)$", text)
    asserted = re.search(r"(?m)^model: assertion_failures = (\d+)$", text)
    if not match or not asserted:
        raise BenchError("cold start: lock time or assertion count was not printed")
    found["lock_us"] = float(match[1])
    found["assertion_failures"] = int(asserted[1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", default=str(ROOT / "model/hydrel_model.sv"), help="SystemVerilog of hydrel_plant")
    parser.add_argument("--params", default=str(TABLES),
                        help="folder of tt.txt, slow.txt, fast.txt and their .gain.txt")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: a temporary one)")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated subset of the cases")
    args = parser.parse_args(argv)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"run_logic: not installed: {', '.join(missing)}", file=sys.stderr)
        return 2
    cases = args.cases.split(",")
    unknown_cases = sorted(set(cases) - set(CASES))
    if unknown_cases:
        print(f"run_logic: unknown cases {unknown_cases}", file=sys.stderr)
        return 2

    work = Path(args.work or tempfile.mkdtemp(prefix="hydrel_logic_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        plant = Path(args.plant)
        if not plant.is_file():
            raise BenchError(f"no plant model at {plant}")
        corner_params = {corner: Path(args.params) / f"{corner}.txt" for corner in CORNERS}
        parsed = {corner: read_params(path) for corner, path in corner_params.items()}

        unknown = reset_test(work)
        print(f"reset test: {unknown} unknown output bits")

        binary = build_bench(work, plant)
        failures = 0
        for corner in CORNERS:
            shapes = case_shapes(parsed[corner])
            for case in cases:
                case_file = work / f"{corner}_{case}.txt"
                write_case(corner_params[corner], case_file, *shapes[case])
                text = run([str(binary), f"+params={case_file}", f"+case={case}", f"+corner={corner}"], work,
                           work / f"{corner}_{case}.log")
                failed, results = parse_case(text)
                failures += failed
                for line in results:
                    print(line)

        failed, results = cold_start(work, plant, corner_params)
        failures += failed
        for line in results:
            print(line)
    except (BenchError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tools used {usage.ru_utime + usage.ru_stime:.1f} CPU seconds in {work}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
