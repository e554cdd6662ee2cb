#!/usr/bin/env python3
"""Hydrel characterisation: transistor decks built from signoff's header and netlist, and their figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE = ROOT / "spice/hydrel_core.spice"

F_TARGET = 3.2e9
T_REF = 10e-9
READ_DELAY = 0.9e-9
FIRST_EDGE = 8e-9
SAMPLER_DELAY = 20e-12
CYCLES = 40

# preset band of each corner, from the osc bench's tuning curves
PRESET_BAND = {"tt": 6, "slow": 2, "fast": 12}
CURVE_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)

# codes at CLOSE: n0 = 4, no preset; tpul follows the measured Kvco
CODES = {"n0_0": 0, "n0_1": 0, "n0_2": 1, "preset": 0, "psel0": 1, "psel1": 0, "pd": 0}
KVCO_NOMINAL = 40e6
PULSE_NOMINAL = 8

PROBES = ["v(ref)", "i_diff", "si_diff", "v(com_q)", "v(xcore.passed)", "v(xcore.en)", "v(fb)", "v(vctrl)",
          "i(vcore)"]


class Environment:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"characterise: not run by signoff, {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]


def kit_cells_for(netlist_text, wanted):
    """The kit's standard-cell subcircuits that the core uses and the cells' netlist lacks."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    text = KIT_CELLS.read_text()
    parts = []
    for name in wanted:
        if name.lower() in have:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise SystemExit(f"characterise: {name} is not in the kit's netlist")
        parts.append(match[0])
    return "\n".join(parts)


def common_lines(env):
    core = CORE.read_text()
    netlist = env.netlist.read_text()
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", core)) | {"sky130_fd_sc_hd__clkbuf_4",
                                                                           "sky130_fd_sc_hd__inv_2"})
    (env.folder / "kit_cells.spice").write_text(kit_cells_for(netlist, wanted) + "\n")
    return [f".include {env.header}", f".include {env.netlist}", f".include {env.folder / 'kit_cells.spice'}",
            f".include {CORE}"]


def tie(value):
    return "vdd_core" if value else "0"


def pulse_code(kvco):
    """The tpul code that brings K_pd Kvco nearest nominal, as the sequencer's GAIN step picks it."""
    quarters = min(12, max(5, round(PULSE_NOMINAL * KVCO_NOMINAL / kvco)))
    return quarters - 5


def core_instance(band, tpul, close_codes):
    codes = dict(CODES, **close_codes)
    codes.update({f"tpul{k}": tpul >> k & 1 for k in range(3)})
    bits = [tie(band >> k & 1) for k in range(4)]
    ports = ["ref", *bits, tie(codes["tpul0"]), tie(codes["tpul1"]), tie(codes["tpul2"]),
             codes["pump_en_net"], codes["fll_on_net"], codes["dzac_en_net"],
             tie(codes["n0_0"]), tie(codes["n0_1"]), tie(codes["n0_2"]),
             tie(codes["preset"]), tie(codes["psel0"]), tie(codes["psel1"]),
             codes["div_rst_net"], tie(codes["pd"]), "out_p", "out_n", "com_q", "com_i", "fb", "clk25",
             "vctrl", "vdd_core", "0"]
    return "xcore " + " ".join(ports) + " hydrel_core"


def logic_source(name, start, change_at):
    """A logic control that starts at 0 or 1 and flips once, through a kit inverter so it has a real edge."""
    before, after = ("0", "{vdd}") if start else ("{vdd}", "0")
    wave = f"pwl(0 {before} {change_at:.4e} {before} {change_at + 50e-12:.4e} {after})"
    return [f"v{name}_in {name}_in 0 {wave}",
            f"x{name}_drv {name}_in 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__inv_2"]


def reference_source(first_edge):
    """100 MHz reference, 50 ps edges, through a kit clock buffer."""
    return [f"vref_in ref_in 0 pulse(0 {{vdd}} {first_edge - 80e-12:.6e} 50p 50p 4.95n 10n)",
            "xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_4"]


OVERFLOW_ON_OP = re.compile(r"(?m)^Error: .* out of range for \S+\n\s+in line b\.\S+\n")


def run_ngspice(deck, log):
    command = ["ngspice", "-b", "-o", str(log), str(deck)]
    done = subprocess.run(command, cwd=deck.parent, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    # The varactor model's cosh and products overflow on some gmin or source steps of an operating point. Those
    # steps are rejected and stepping goes on, so such a line is dropped where the operating point then completed.
    checked = re.sub(r"(?s)Direct Linear Solver.*?Initial Transient Solution",
                     lambda part: OVERFLOW_ON_OP.sub("", part[0]), text)
    bad = re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", checked)
    if done.returncode != 0 or bad or "Initial Transient Solution" not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"characterise: ngspice failed on {deck.name} (exit {done.returncode})\n{tail}")
    return text


def printed(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise SystemExit(f"characterise: {name} was not printed")
    value = float(match[1])
    if not math.isfinite(value):
        raise SystemExit(f"characterise: {name} is not finite")
    return value


def tank_instances(band):
    """The blocks that load the tank and the I/Q clock, wired as in the core, with the loop left open."""
    bits = " ".join(tie(band >> k & 1) for k in range(4))
    return [
        "xbias 0 ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vdd_core 0 bias",
        f"xosc osc_p osc_n ct vctrl vvar {bits} ib_osc vdd_core 0 osc",
        "xcoil osc_p osc_n ct coil",
        "xbuf osc_p osc_n out_p out_n ib_buf vdd_core 0 outbuf",
        "xdiv osc_p osc_n ib_div i_p i_n q_p q_n vdd_core 0 div2",
        "xsampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd_core 0 sampler",
        "xdiv16 i_p i_n ref vdd_core fb vdd_core 0 div16",
    ]


def tuning_curve(env, band, lines):
    """Frequency of one band at a few vctrl points, with the blocks that load the tank, in one ngspice run."""
    deck = env.folder / f"curve{band}.sp"
    measures = []
    for index, volts in enumerate(CURVE_POINTS):
        measures += [f"alter vctl dc={volts}", "run",
                     "let d = v(osc_p) - v(osc_n)",
                     "meas tran tcyc trig d val=0 rise=20 targ d val=0 rise=55",
                     f"echo f_{index} = $&tcyc"]
    body = [
        f"* Hydrel tuning curve of band {band}",
        *lines,
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vctl vctrl 0 dc=0.9",
        *reference_source(FIRST_EDGE),
        *tank_instances(band),
        ".ic v(osc_p)=0.9 v(osc_n)=0.7",
        ".tran 5p 20n",
        ".option method=trap gmin=1e-11",
        ".control",
        "set num_threads=1",
        *measures,
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(body) + "\n")
    text = run_ngspice(deck, deck.with_suffix(".log"))
    periods = [printed(text, f"f_{index}") for index in range(len(CURVE_POINTS))]
    return list(CURVE_POINTS), [35 / period for period in periods]


def lock_point(volts, freqs):
    """vctrl for 3.2 GHz and the local Kvco, from the curve; None when the band misses it."""
    order = np.argsort(freqs)
    f, v = np.array(freqs)[order], np.array(volts)[order]
    if not f[0] <= F_TARGET <= f[-1]:
        return None
    segment = min(max(np.searchsorted(f, F_TARGET), 1), len(f) - 1)
    kvco = (f[segment] - f[segment - 1]) / (v[segment] - v[segment - 1])
    return float(np.interp(F_TARGET, f, v)), float(kvco)


def loop_deck(env, lines, band, tpul, vstart, first_edge, stop, name):
    close = {"pump_en_net": "vdd_core", "fll_on_net": "fll_on", "dzac_en_net": "dzac_en", "div_rst_net": "div_rst"}
    body = [
        f"* Hydrel closed loop from a phase step, band {band}",
        *lines,
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        *reference_source(first_edge),
        # The ÷16 reset is released on the first reference edge. The controller waits for the comparators' first
        # decision, since their latches start from an undecided operating point, and the helper comes on half a
        # cycle after the first edge.
        *logic_source("div_rst", 1, first_edge - 2e-9),
        *logic_source("dzac_en", 0, first_edge + 2e-9),
        *logic_source("fll_on", 0, first_edge + 5e-9),
        core_instance(band, tpul, close),
        f".ic v(vctrl)={vstart:.4f} v(xcore.xlf.c1)={vstart:.4f} v(xcore.osc_p)=0.85 v(xcore.osc_n)=0.75",
        f".tran 5p {stop:.4e}",
        # ten times the default gmin lets the operating point of the whole core converge at every corner
        ".option method=trap gmin=1e-11",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let i_diff = v(xcore.i_p) - v(xcore.i_n)",
        "let si_diff = v(xcore.si_p) - v(xcore.si_n)",
        f"wrdata {name}.txt " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def first_sample_error(waves, vdd):
    edges, errors = measure.sampler_errors(waves["time"], waves["v(ref)"], waves["i_diff"], waves["si_diff"], vdd,
                                           READ_DELAY)
    return edges[0], errors[0]


def place_reference(env, lines, band, tpul, vstart, step, trim=True):
    """Move the first reference edge until the first sample shows the wanted step.

    The oscillator runs the same way up to the first edge whatever its time, so the first run finds the falling
    I crossing and the later ones trim the sampler's own reading by secant steps. A step beyond the sampler's
    linear range is placed by the crossing alone.
    """
    first_edge, tried, error = FIRST_EDGE, [], None
    for attempt in range(5 if trim else 1):
        deck = loop_deck(env, lines, band, tpul, vstart, first_edge, first_edge + 1.5e-9, f"place{attempt}")
        run_ngspice(deck, deck.with_suffix(".log"))
        waves = measure.read_wrdata(deck.with_name(f"place{attempt}.txt"))
        if attempt == 0:
            edge = measure.crossings(waves["time"], waves["v(ref)"], env.vdd / 2, "rise")[0]
            falls = measure.crossings(waves["time"], waves["i_diff"], 0.0, "fall")
            cross = falls[np.abs(falls - edge - SAMPLER_DELAY).argmin()]
            first_edge += cross - step - SAMPLER_DELAY - edge
            continue
        _, error = first_sample_error(waves, env.vdd)
        tried.append((first_edge, error))
        if abs(error - step) < 4e-12:
            break
        # a later edge samples further down the falling crossing, which reads as a smaller error
        slope = -1.0
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            slope = min(-0.1, (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0]))
        first_edge += float(np.clip((step - error) / slope, -30e-12, 30e-12))
    return first_edge, error


def loop(env, step, cycles, name, trim=True):
    lines = common_lines(env)
    band = PRESET_BAND[env.corner]
    for _ in range(3):
        volts, freqs = tuning_curve(env, band, lines)
        found = lock_point(volts, freqs)
        if found is not None:
            break
        # a higher code switches more capacitance in and tunes lower
        print(f"band {band} spans {min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz", file=sys.stderr)
        band += 1 if min(freqs) > F_TARGET else -1
    else:
        raise SystemExit(f"characterise: no band near the preset reaches 3.2 GHz at {env.corner}")
    for number, (v, f) in enumerate(zip(volts, freqs)):
        print(f"curve_v{number} = {v}")
        print(f"curve_f{number}_ghz = {f / 1e9:.5f}")
    vstart, kvco = found
    tpul = pulse_code(kvco)
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"tpul = {tpul}")
    first_edge, _ = place_reference(env, lines, band, tpul, vstart, step, trim)
    stop = first_edge + cycles * T_REF + 1e-9
    deck = loop_deck(env, lines, band, tpul, vstart, first_edge, stop, name)
    before = cpu_minutes()
    run_ngspice(deck, deck.with_suffix(".log"))
    print(f"deck_cpu_min = {cpu_minutes() - before:.2f}")
    waves = measure.read_wrdata(env.folder / f"{name}.txt")
    return band, vstart, waves


def loop_figures(env, waves):
    time, vdd = waves["time"], env.vdd
    edges, sampler = measure.sampler_errors(time, waves["v(ref)"], waves["i_diff"], waves["si_diff"], vdd,
                                            READ_DELAY)
    falls = measure.crossings(time, waves["i_diff"], 0.0, "fall")
    timing = measure.timing_errors(edges, falls)
    com_q = measure.high_in_cycles(time, waves["v(com_q)"], edges, vdd)
    window_start, window_stop = edges[30], edges[30] + 10 * T_REF
    passed = measure.pulses(time, waves["v(xcore.passed)"], vdd, window_start, window_stop)
    figure, valid = measure.lock_error(sampler, timing, com_q, passed)
    power = measure.average_power(time, waves["i(vcore)"], vdd, window_start, window_stop)
    fb_rises = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if len(fb_rises) == 0:
        raise SystemExit("characterise: fb never rose")
    fb_offset = fb_rises[0] - edges[np.abs(edges - fb_rises[0]).argmin()]
    return {
        "sampler": sampler, "timing": timing, "com_q": com_q, "edges": edges,
        "lock_error": figure, "valid": valid, "passed_window": passed,
        "passed_total": measure.pulses(time, waves["v(xcore.passed)"], vdd, time[0], time[-1]),
        "en_high": measure.high_in_cycles(time, waves["v(xcore.en)"], edges, vdd),
        "power": power, "fb_offset": fb_offset,
    }


def write_cycles(path, found):
    rows = ["cycle,edge_ns,sampler_ps,timing_ps,com_q,en"]
    for k, edge in enumerate(found["edges"]):
        rows.append(f"{k + 1},{edge * 1e9:.4f},{found['sampler'][k] * 1e12:.3f},{found['timing'][k] * 1e12:.3f},"
                    f"{int(found['com_q'][k])},{int(found['en_high'][k])}")
    path.write_text("\n".join(rows) + "\n")


def plot_lock(path, waves, found, title):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    cycles = np.arange(1, len(found["sampler"]) + 1)
    top.plot(cycles, found["sampler"] * 1e12, "o-", ms=3, label="sampler error")
    top.plot(cycles, found["timing"] * 1e12, "s-", ms=3, label="crossing timing")
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("error (ps)")
    top.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    edge_cycles = np.interp(waves["time"], found["edges"], cycles)
    middle.plot(edge_cycles, waves["v(vctrl)"] * 1e3, lw=0.8)
    middle.set_ylabel("vctrl (mV)")
    bottom.plot(edge_cycles, waves["v(xcore.en)"], lw=0.8, label="en")
    bottom.plot(edge_cycles, waves["v(com_q)"] + 2.2, lw=0.8, label="com_q")
    bottom.plot(edge_cycles, waves["v(xcore.passed)"] + 4.4, lw=0.8, label="passed")
    bottom.set_yticks([])
    bottom.legend(fontsize=8, loc="upper right")
    bottom.set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def main_loop(env):
    band, vstart, waves = loop(env, 20e-12, CYCLES, "loop")
    found = loop_figures(env, waves)
    write_cycles(env.folder / "cycles.csv", found)
    plot_lock(env.folder / "lock_transient.png", waves, found,
              f"transistor loop, {env.corner}, band {band}, schematic")
    print(f"preset_band = {band}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"step_ps = {found['sampler'][0] * 1e12:.2f}")
    print(f"fb_offset_ps = {found['fb_offset'] * 1e12:.1f}")
    print(f"power_mw = {found['power'] * 1e3:.3f}")
    print(f"passed_total = {found['passed_total']}")
    print(f"en_cycles = {int(np.count_nonzero(found['en_high']))}")
    print(f"lock_error_raw_ps = {found['lock_error'] * 1e12:.3f}")
    print(f"lock_valid = {int(found['valid'])}")
    if found["valid"]:
        print(f"lock_error_ps = {found['lock_error'] * 1e12:.3f}")
    else:
        print("lock error void: com_q rose or a helper pulse passed in cycles 31 to 40", file=sys.stderr)
    print(f"bench_cpu_min = {cpu_minutes():.2f}")


def main_region2(env):
    band, vstart, waves = loop(env, 250e-12, CYCLES, "region2", trim=False)
    found = loop_figures(env, waves)
    write_cycles(env.folder / "cycles.csv", found)
    plot_lock(env.folder / "region2.png", waves, found,
              f"transistor loop from a 250 ps step, {env.corner}, band {band}, schematic")
    en = found["en_high"]
    rose = bool(np.any(en))
    cleared = rose and not en[-1]
    print(f"step_ps = {found['sampler'][0] * 1e12:.2f}")
    print(f"en_rose = {int(rose)}")
    print(f"helper_pulses = {found['passed_total']}")
    print(f"en_cleared = {int(cleared)}")
    print(f"final_error_ps = {found['sampler'][-1] * 1e12:.2f}")
    print(f"bench_cpu_min = {cpu_minutes():.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["loop", "region2"])
    args = parser.parse_args()
    env = Environment()
    {"loop": main_loop, "region2": main_region2}[args.job](env)


if __name__ == "__main__":
    main()
