#!/usr/bin/env python3
"""Hydrel loop characterisation: decks of hydrel_core built from signoff's header and netlist, and their figures."""

import argparse
import math
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import corner_runs, measure  # noqa: E402
from benches.deck import (CORE_DIFFERENCES, F_TARGET, OSC_KICK, READ_DELAY, REF_PULSE, REF_RAMP, T_I,  # noqa: E402
                          T_REF, Environment, calibration_reading, child_cpu_minutes, common_lines, control_head,
                          core_instance, drawn_cells, fit_choice, lock_point, logic_source, printed, read_curve,
                          reference_source, run_ngspice, stop_lines, stop_marks, tank_start, view_words)
from model import phase_model  # noqa: E402

CYCLES = 40
TRANSISTOR_CYCLES = 10

# The curve's points sit around the preset band's last known 3.2 GHz point on the whole core, the lock point last,
# and a lock point outside them moves the points once more. The curve reads its lock point a little off when its
# centre is off (0.7295 V centred at 0.78 V, 0.7425 V centred at 0.7295 V at tt), so each centre is the point
# that the curve read back on these circuits (the curve bench of the PMOS-pair pump and held divider slope: 1.034,
# 0.7245 and 1.007 V, each from a second deck after the first missed).
LOCK_GUESS = {"tt": 1.034, "slow": 0.7245, "fast": 1.007}
CURVE_OFFSETS = (0.0, -0.08, 0.08)
CURVE_VOLTS = (0.5, 0.7, 0.9, 1.1, 1.3)
CURVE_FIRST = 18e-9
# The varactor wells follow vctrl through their feed resistors with a time constant near 2.7 ns, so a point is
# read four time constants after its step.
CURVE_SEGMENT = 14e-9
CURVE_MEASURE = 2.8e-9
CURVE_EDGE = 4e-9
# The tank reaches full swing within 0.5 ns of its kick, so a 3 ns run gives its common mode.
OSC_GUESS_CM = 0.8
CM_WINDOW = (0.8e-9, 3e-9)
START_WINDOW = (4e-9, 7.7e-9)
OUTPUT_CAPACITANCE = 20e-15
INJECTION = 20e-6
INJECTION_TIME = 2.5e-9

PROBES = ["v(ref)", "i_diff", "si_diff", "v(com_q)", "v(xcore.passed)", "v(xcore.en)", "v(fb)", "v(vctrl)",
          "i(vcore)"]
OSC_PROBES = ["v(xcore.xclock.osc_p)", "v(xcore.xclock.osc_n)"]


def curve_points(centre):
    return [round(min(1.3, max(0.5, centre + offset)), 4) for offset in CURVE_OFFSETS]


def curve_deck(env, lines, band, points, name, common_mode, stop=None):
    """hydrel_core with its loop opened by its own controls and vctrl driven on the loop filter's node.

    pump_en, fll_on and dzac_en stay low and the preset is off. The first point is the lock guess and runs long,
    because the tank's AC-coupled bias nodes settle with a time constant of about 5 ns after start-up; the
    others follow as small steps. After the last point a small current drawn from i_p gives the divider's
    output resistance.
    """
    stop = stop or CURVE_FIRST + (len(points) - 1) * CURVE_SEGMENT
    wave = [f"0 {points[0]}"]
    for index, volts in enumerate(points[1:]):
        at = CURVE_FIRST + index * CURVE_SEGMENT
        wave += [f"{at:.4e} {points[index]}", f"{at + 100e-12:.4e} {volts}"]
    probes = [*OSC_PROBES, "v(xcore.i_p)", "v(xcore.i_n)", "v(xcore.q_p)", "v(xcore.q_n)", "v(fb)", "v(ref)",
              "v(xcore.ref_buf)", "v(xcore.xclock.xdiv16.rst)", "v(out_p)", "v(out_n)", "v(xcore.ib_osc)",
              "v(xcore.ib_div)", "v(xcore.ib_buf)", "i(vctl)"]
    nets = {"pump_en": "0", "fll_on": "0", "dzac_en": "0", "div_rst": "div_rst"}
    body = [
        f"* Hydrel tuning curve of band {band} on the whole core",
        *lines,
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"vctl vctrl 0 pwl({' '.join(wave)})",
        *reference_source(CURVE_EDGE),
        *logic_source("div_rst", 1, CURVE_EDGE - 2e-9),
        core_instance(band, 0, nets),
        # a bench probe on the divider's output node, connected by its hierarchical name
        f"iprobe xcore.i_p 0 pwl(0 0 {stop:.4e} 0 {stop + 50e-12:.4e} {INJECTION:.3e})",
        f".ic {tank_start(common_mode)}",
        f".tran 5p {stop + INJECTION_TIME:.4e}",
        *control_head(),
        "run",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck, stop


def curve_windows(count):
    """Measuring window of each point: the end of the long first one, then each step's settled part."""
    windows = [(CURVE_FIRST - CURVE_MEASURE, CURVE_FIRST)]
    for index in range(1, count):
        end = CURVE_FIRST + index * CURVE_SEGMENT
        windows.append((end - CURVE_MEASURE, end))
    return windows


def mean_over_cycles(time, value, rises, start, stop):
    """Mean of a waveform over the whole clock cycles between start and stop."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two clock edges for a cycle mean")
    grid = np.linspace(inside[0], inside[-1], 4001)
    return float(np.mean(np.interp(grid, time, value)))


def fit_clock(waves, count, stop, vdd):
    """Frequency at each point and the behavioural clock path's fit, from one curve run."""
    lengths = {len(value) for value in waves.values()}
    if len(lengths) != 1 or not all(np.all(np.isfinite(value)) for value in waves.values()):
        raise measure.MeasureError("the curve run's waveforms differ in length or hold a value that is not finite")
    time = waves["time"]
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    i_diff = waves["v(xcore.i_p)"] - waves["v(xcore.i_n)"]
    q_diff = waves["v(xcore.q_p)"] - waves["v(xcore.q_n)"]
    windows = curve_windows(count)
    freqs = [measure.frequency(time, osc, start, end) for start, end in windows]

    # what is left of the start-up drift at the first point, as a frequency step over its window
    first, end = windows[0]
    middle = 0.5 * (first + end)
    drift = measure.frequency(time, osc, middle, end) - measure.frequency(time, osc, first, middle)

    # divider shape against half the oscillator phase, at the first point (clear of reference edges)
    start, end = windows[0]
    inside = (time >= start) & (time <= end)
    theta = measure.clock_phase(time, osc, time[inside]) / 2
    fit = {}
    for name, diff, common in (("i", i_diff, waves["v(xcore.i_p)"] + waves["v(xcore.i_n)"]),
                               ("q", q_diff, waves["v(xcore.q_p)"] + waves["v(xcore.q_n)"])):
        _, odd, residual = measure.harmonic_fit(theta, diff[inside], (1, 3, 5))
        cm, even, _ = measure.harmonic_fit(theta, common[inside] / 2, (2,))
        fit[f"{name}_cm"] = cm
        fit[f"{name}_c2"], fit[f"{name}_s2"] = even[2]
        for order in (1, 3, 5):
            fit[f"{name}_a{order}"], fit[f"{name}_b{order}"] = odd[order]
        fit[f"{name}_residual"] = residual
    out_diff = (waves["v(out_p)"] - waves["v(out_n)"])[inside]
    out_cm, _, _ = measure.harmonic_fit(theta, (waves["v(out_p)"] + waves["v(out_n)"])[inside] / 2, ())
    _, out_terms, _ = measure.harmonic_fit(theta, out_diff, (2,))
    cosine, sine = out_terms[2]
    fit["out_cm"], fit["out_peak"], fit["out_phase"] = out_cm, math.hypot(cosine, sine), math.atan2(sine, cosine)
    fit["drift"] = drift

    # osc crossing to the next falling I crossing
    osc_rises = measure.crossings(time, osc, 0.0, "rise")
    osc_falls = measure.crossings(time, osc, 0.0, "fall")
    osc_edges = np.sort(np.concatenate([osc_rises, osc_falls]))
    i_falls = measure.crossings(time, i_diff, 0.0, "fall")
    i_falls = i_falls[(i_falls >= start) & (i_falls <= end)]
    before = osc_edges[np.searchsorted(osc_edges, i_falls) - 1]
    fit["div_delay"] = float(np.mean(i_falls - before))
    fit["div_swing"] = math.hypot(fit["i_a1"], fit["i_b1"])

    # output resistance from the current drawn after the last point
    i_rises = measure.crossings(time, i_diff, 0.0, "rise")
    held = mean_over_cycles(time, waves["v(xcore.i_p)"], i_rises, stop - 1.5e-9, stop)
    loaded = mean_over_cycles(time, waves["v(xcore.i_p)"], i_rises, stop + 0.6e-9, time[-1])
    fit["rout"] = (held - loaded) / INJECTION
    # DC current that the open core puts on vctrl at the first point (+ charges vctrl), from the operating point
    fit["vctrl_current"] = float(waves["i(vctl)"][0])
    if not 10 < fit["rout"] < 10e3:
        raise measure.MeasureError(f"divider output resistance {fit['rout']:.1f} ohm is not credible")

    # divide by 16: reset release, trigger edge and delay
    ref_rises = measure.crossings(time, waves["v(xcore.ref_buf)"], vdd / 2, "rise")
    released = ref_rises[ref_rises > CURVE_EDGE - 0.5e-9][0]
    reset_falls = measure.crossings(time, waves["v(xcore.xclock.xdiv16.rst)"], vdd / 2, "fall")
    fb_rises = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if len(reset_falls) == 0 or len(fb_rises) == 0:
        raise measure.MeasureError("the divide-by-16 was not released or fb did not rise")
    reset_fall = reset_falls[0]
    fb_low = measure.crossings(time, waves["v(fb)"], 0.2 * vdd, "rise")[0]
    fb_high = measure.crossings(time, waves["v(fb)"], 0.8 * vdd, "rise")[0]
    fit["fb_edge"] = (fb_high - fb_low) / 0.6
    trigger = i_rises[i_rises < fb_rises[0] - fit["fb_edge"] / 2 - 10e-12][-1]
    fit["div16_delay"] = fb_rises[0] - trigger
    counted = np.count_nonzero((i_rises > reset_fall) & (i_rises <= trigger + 1e-12))
    fit["div16_count"] = (17 - counted) % 16
    fit["sync_delay"] = reset_fall - released
    # the reference source's ramp start to the buffered edge, which the loop decks place their edges by
    fit["ref_delay"] = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")[0] - (CURVE_EDGE - REF_RAMP)
    fit["fb_release"] = fb_rises[0] - released
    bias = [np.mean(waves[f"v(xcore.{pin})"][inside]) for pin in ("ib_osc", "ib_div", "ib_buf")]
    fit["rbias"] = (vdd - float(np.mean(bias))) / 20e-6
    fit["osc_cm"] = float(np.mean((waves["v(xcore.xclock.osc_p)"] + waves["v(xcore.xclock.osc_n)"])[inside])) / 2
    return freqs, fit


def quadratic_lock(volts, freqs):
    """vctrl for 3.2 GHz and the Kvco there, from a quadratic through the points; None when the band misses it.

    The slope is the quadratic's at the lock point, so the pulse code does not jump between the chords on
    either side of it.
    """
    bracket = lock_point(volts, freqs)
    if bracket is None:
        return None
    centre = float(np.mean(volts))
    terms = np.polyfit(np.array(volts) - centre, np.array(freqs) - F_TARGET, min(2, len(volts) - 1))
    roots = [root.real + centre for root in np.roots(terms) if abs(root.imag) < 1e-12]
    if not roots:
        return None
    vlock = min(roots, key=lambda root: abs(root - bracket[0]))
    kvco = float(np.polyval(np.polyder(terms), vlock - centre))
    return float(vlock), kvco


def next_centre(volts, freqs):
    """Where a curve that misses 3.2 GHz says the lock point lies, by its end slope."""
    order = np.argsort(volts)
    v, f = np.array(volts)[order], np.array(freqs)[order]
    end = 0 if F_TARGET < f.min() else -1
    pair = slice(0, 2) if end == 0 else slice(-2, None)
    slope = np.diff(f[pair])[0] / np.diff(v[pair])[0]
    return float(v[end] + (F_TARGET - f[end]) / slope)


def clock_fit_values(fit, volts, freqs, vstart, vdd):
    """Global parameters of the behavioural clock path, by name."""
    x = np.array(volts) - vstart
    degree = min(2, len(volts) - 1)
    terms = np.polyfit(x, np.array(freqs), degree)[::-1]
    terms = [*terms, 0.0, 0.0][:3]
    values = {"clk_vdd": vdd, "clk_f0": F_TARGET, "clk_v0": vstart, "clk_fa": terms[0], "clk_fb": terms[1],
              "clk_fc": terms[2], "clk_rout": fit["rout"], "clk_cout": OUTPUT_CAPACITANCE,
              "clk_rbias": fit["rbias"],
              "clk_out_cm": fit["out_cm"], "clk_out_peak": fit["out_peak"], "clk_out_phase": fit["out_phase"],
              "clk_sync_delay": fit["sync_delay"], "clk_div16_count": fit["div16_count"],
              "clk_div16_delay": max(5e-12, fit["div16_delay"] - fit["fb_edge"] / 2 - 4e-12),
              "clk_fb_edge": fit["fb_edge"], "clk_rfb": 100.0}
    for name in ("i", "q"):
        for key in ("cm", "c2", "s2", "a1", "b1", "a3", "b3", "a5", "b5"):
            values[f"clk_{name}_{key}"] = fit[f"{name}_{key}"]
    return {key: str(int(value)) if key == "clk_div16_count" else f"{value:.9e}" for key, value in values.items()}


def curve_file_text(corner, band, points, freqs, found, start, clock):
    """The curve file: the band's points on the whole core, its lock point and the behavioural clock's fit."""
    vstart, kvco = found
    ref_delay, common_mode = start
    lines = [f"# Written by benches/loop.py curve on the whole core at {corner}",
             f"band {band}", f"vctrl_start {vstart:.6f}", f"kvco {kvco:.6e}", f"ref_delay {ref_delay:.4e}",
             f"osc_cm {common_mode:.4f}"]
    for number, (volts, freq) in enumerate(zip(points, freqs)):
        lines += [f"curve_v{number} {volts}", f"curve_f{number} {freq:.6e}"]
    lines += [f"{name} {value}" for name, value in clock.items()]
    return "\n".join(lines) + "\n"


def tank_common_mode(env, lines, band, points):
    """The tank's common mode as it oscillates, from a short run kicked about the operating point's guess."""
    deck, _ = curve_deck(env, lines, band, points, "tank_start", OSC_GUESS_CM, CM_WINDOW[1])
    _, minutes = run_ngspice(deck, deck.with_suffix(".log"))
    waves = measure.read_wrdata(deck.with_suffix(".txt"))
    common = (waves["v(xcore.xclock.osc_p)"] + waves["v(xcore.xclock.osc_n)"]) / 2
    inside = (waves["time"] >= CM_WINDOW[0]) & (waves["time"] <= CM_WINDOW[1])
    return float(np.mean(common[inside])), minutes


def tuning_curve(env, band):
    lines = common_lines(env, "transistor")
    centre = LOCK_GUESS[env.corner]
    common_mode, minutes = tank_common_mode(env, lines, band, curve_points(centre))
    for attempt in range(3):
        points = curve_points(centre)
        name = f"curve{band}_{attempt}"
        deck, stop = curve_deck(env, lines, band, points, name, common_mode)
        _, spent = run_ngspice(deck, deck.with_suffix(".log"))
        minutes += spent
        waves = measure.read_wrdata(deck.with_suffix(".txt"))
        freqs, fit = fit_clock(waves, len(points), stop, env.vdd)
        fit["start_cm"] = common_mode
        found = quadratic_lock(points, freqs)
        if found is not None:
            return band, points, freqs, fit, found, minutes
        print(f"band {band} spans {min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz at {points} V",
              file=sys.stderr)
        wanted = next_centre(points, freqs)
        if 0.5 <= wanted <= 1.3:
            centre = wanted
        else:
            # a higher code switches more capacitance in and tunes lower
            band += 1 if min(freqs) > F_TARGET else -1
    raise SystemExit(f"loop: no band near the preset reaches 3.2 GHz at {env.corner}")


# A loop deck places its reference inside the run. The first edge calibrates the sampler's reading against the I
# crossing while vctrl is still held at its start, so the pump's answer goes into the hold. The loop's first edge
# follows about 10 ns later, placed from that reading, and vctrl is released shortly before it.
CAL_EDGE = 8e-9
FIRST_EDGE = 18e-9
# a calibration step beyond the sampler's linear range would read wrong, so larger steps calibrate at 20 ps
CAL_STEP = 20e-12
# Each reference edge kicks the I clock through the sampler, so the period is read two cycles clear of the edges.
PERIOD_WINDOWS = ((CAL_EDGE - 2.4e-9, CAL_EDGE - 0.8e-9), (FIRST_EDGE - 4.2e-9, FIRST_EDGE - 2e-9))


def placement_control(vdd, step, ref_delay):
    """Control lines that stop twice before the loop starts, place the reference edges, and release vctrl."""
    (cal_from, cal_stop), (loop_from, loop_stop) = PERIOD_WINDOWS
    cal_step = min(step, CAL_STEP)
    pulse = f"@vref_in[pulse] = [ 0 {vdd} $&{{}} {REF_PULSE} ]"
    return [
        *stop_lines([cal_stop, loop_stop]),
        "run",

        "* calibration edge, placed by the crossing alone",
        "let i_diff = v(xcore.i_p) - v(xcore.i_n)",
        f"meas tran cal_fall_a when i_diff=0 fall=1 from={cal_from:.4e}",
        f"meas tran cal_fall_b when i_diff=0 fall=2 from={cal_from:.4e}",
        "let cal_period = cal_fall_b - cal_fall_a",
        f"let cal_cross = cal_fall_b + floor(({CAL_EDGE:.4e} - cal_fall_b) / cal_period + 0.5) * cal_period",
        f"let cal_td = cal_cross - {cal_step:.4e} - {ref_delay:.4e}",
        "alter " + pulse.format("cal_td"),
        "resume",

        "* the sampler's reading of it",
        *CORE_DIFFERENCES,
        *calibration_reading(vdd),

        "* loop edge: the same offset from its crossing, moved by what the reading missed",
        f"meas tran loop_fall_a when i_diff=0 fall=1 from={loop_from:.4e}",
        f"meas tran loop_fall_b when i_diff=0 fall=3 from={loop_from:.4e}",
        "let loop_period = (loop_fall_b - loop_fall_a) / 2",
        f"let loop_cross = loop_fall_b + floor((cal_cross + {T_REF:.4e} - loop_fall_b) / loop_period + 0.5)"
        " * loop_period",
        f"let loop_edge = loop_cross - (cal_cross - cal_edge) - ({step:.4e} - cal_error)",
        "let loop_td = loop_edge - (cal_edge - cal_td)",
        "print cal_period cal_cross cal_edge cal_error loop_period loop_cross loop_edge",
        "alter " + pulse.format("loop_td"),
        "alter vhold_ctl dc=0",
        "resume",
    ]


def close_enables():
    """The enables as the logic raises them at CLOSE: all three from one of its flip-flops on the core's clk25, on
    the first clk25 edge after the loop's first reference edge, which the op's clk25 phase picks."""
    nets = {"pump_en": "enable", "fll_on": "enable", "dzac_en": "enable", "div_rst": "div_rst"}
    return nets, [*logic_source("rst_n", 0, 1e-9),
                  *logic_source("close", 0, FIRST_EDGE + 1e-9),
                  "xenable clk25 close rst_n 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__dfrtp_1"]


def close_saves():
    """The vectors that the CLOSE deck reads, alone, since the 40-cycle deck keeps every node in about 4 GB"""
    return ["save v(ref) v(xcore.i_p) v(xcore.i_n) v(xcore.si_p) v(xcore.si_n) v(com_q) v(xcore.passed) v(xcore.en) "
            "v(fb) v(vctrl) vcore#branch v(enable) " + " ".join(OSC_PROBES)]


def loop_deck(env, lines, clock_kind, band, tpul, vstart, step, start, stop, name, probes=(), close=False):
    ref_delay, common_mode = start
    nets = {"pump_en": "vdd_core", "fll_on": "fll_on", "dzac_en": "dzac_en", "div_rst": "div_rst"}
    # The controller and the helper come on 2 ns after the loop's first edge, and the helper's PFD arms on that
    # cycle's falling reference edge.
    enables = [*logic_source("dzac_en", 0, FIRST_EDGE + 2e-9), *logic_source("fll_on", 0, FIRST_EDGE + 2e-9)]
    if close:
        nets, enables = close_enables()
    if clock_kind == "transistor":
        start_state = tank_start(common_mode)
        max_step = "5p"
    else:
        # The behavioural oscillator's phase integrator has no DC path. Without a 3.2 GHz tank the step can be
        # 12.5 ps (50 a 1.6 GHz cycle), and truncation control still refines it at each sample, where the
        # first sampled error agreed with a 5 ps run to 0.01 ps at tt.
        start_state = "v(xcore.xclock.phase)=0"
        max_step = "12.5p"
    body = [
        f"* Hydrel closed loop from a phase step, band {band}, {clock_kind} clock path",
        *lines,
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        *reference_source(CAL_EDGE, ref_delay),
        *stop_marks([window[1] for window in PERIOD_WINDOWS]),
        # the ÷16 reset released on the calibration edge
        *logic_source("div_rst", 1, CAL_EDGE - 2e-9),
        *enables,
        # vctrl held at its start through the oscillator's start-up, released by the control lines
        f"vvctrl_hold vctrl_hold 0 dc {vstart:.4f}",
        f"vhold_ctl hold_ctl 0 dc {env.vdd}",
        "shold vctrl vctrl_hold hold_ctl 0 bench_hold",
        ".model bench_hold sw(vt=0.9 vh=0.1 ron=10 roff=1e12)",
        core_instance(band, tpul, nets),
        f".ic v(vctrl)={vstart:.4f} v(xcore.xlf.c1)={vstart:.4f} {start_state}",
        f".tran 5p {stop:.4e} 0 {max_step}",
        *control_head(),
        *(close_saves() if close else ()),
        *placement_control(env.vdd, step, ref_delay),
        *CORE_DIFFERENCES,
        f"wrdata {name}.txt " + " ".join([*PROBES, *probes]),
        ".endc",
        ".end",
    ]
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def from_time(waves, start):
    """The waveforms from a time on."""
    keep = waves["time"] >= start
    return {key: value[keep] for key, value in waves.items()}


def loop_run(env, clock_kind, fit_file, band, tpul, vstart, step, start, cycles, name, close=False):
    """One deck: the reference placed in the run for the step, then the given reference cycles of the loop."""
    lines = common_lines(env, clock_kind, fit_file)
    probes = OSC_PROBES if clock_kind == "transistor" else ()
    if close:
        probes = (*probes, "v(enable)")
    stop = FIRST_EDGE + T_I / 2 + cycles * T_REF + 1e-9
    deck = loop_deck(env, lines, clock_kind, band, tpul, vstart, step, start, stop, name, probes, close)
    text, minutes = run_ngspice(deck, deck.with_suffix(".log"))
    placed = {key: printed(text, key) for key in ("cal_edge", "cal_error", "loop_edge")}
    waves = measure.read_wrdata(env.folder / f"{name}.txt")
    print(f"{name}_cal_error_ps = {placed['cal_error'] * 1e12:.2f}")
    return {"waves": from_time(waves, placed["loop_edge"] - 2e-9), "opening": waves, "minutes": minutes,
            "first_edge": placed["loop_edge"]}


def loop_figures(env, waves, cycles=None):
    cycles = CYCLES if cycles is None else cycles
    time, vdd = waves["time"], env.vdd
    edges, sampler = measure.sampler_errors(time, waves["v(ref)"], waves["i_diff"], waves["si_diff"], vdd,
                                            READ_DELAY)
    falls = measure.crossings(time, waves["i_diff"], 0.0, "fall")
    timing = measure.timing_errors(edges, falls)
    com_q = measure.high_in_cycles(time, waves["v(com_q)"], edges, vdd)
    fb_rises = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if len(fb_rises) == 0:
        raise SystemExit("loop: fb never rose")
    fb_offset = fb_rises[0] - edges[np.abs(edges - fb_rises[0]).argmin()]
    found = {
        "sampler": sampler, "timing": timing, "com_q": com_q, "edges": edges, "fb_offset": fb_offset,
        "passed_total": measure.pulses(time, waves["v(xcore.passed)"], vdd, time[0], time[-1]),
        "en_high": measure.high_in_cycles(time, waves["v(xcore.en)"], edges, vdd),
    }
    if cycles >= 10 + 1:
        window_start, window_stop = edges[cycles - 10], edges[cycles - 10] + 10 * T_REF
        passed = measure.pulses(time, waves["v(xcore.passed)"], vdd, window_start, window_stop)
        found["lock_error"], found["valid"] = measure.lock_error(sampler, timing, com_q, passed, cycles - 9,
                                                                 cycles)
        found["power"] = measure.average_power(time, waves["i(vcore)"], vdd, window_start, window_stop)
    return found


def write_cycles(path, found):
    rows = ["cycle,edge_ns,sampler_ps,timing_ps,com_q,en"]
    for k, edge in enumerate(found["edges"]):
        rows.append(f"{k + 1},{edge * 1e9:.4f},{found['sampler'][k] * 1e12:.3f},{found['timing'][k] * 1e12:.3f},"
                    f"{int(found['com_q'][k])},{int(found['en_high'][k])}")
    path.write_text("\n".join(rows) + "\n")


def write_transistor_cycles(path, errors, vctrl, band, tpul):
    """Per-cycle sampler error (s) and vctrl just before each edge; row 1 holds the first error and the start."""
    rows = ["cycle,sampler_error_s,vctrl_v,band,tpul"]
    for k, (error, volts) in enumerate(zip(errors, vctrl)):
        rows.append(f"{k + 1},{error:.6e},{volts:.6f},{band},{tpul}")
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
    plt.close(fig)


def print_curve(band, points, freqs, fit, found, minutes):
    vstart, kvco = found
    print(f"preset_band = {band}")
    for number, (v, f) in enumerate(sorted(zip(points, freqs))):
        print(f"curve_v{number} = {v}")
        print(f"curve_f{number}_ghz = {f / 1e9:.5f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_start_v = {vstart:.4f}")
    # The points are read after the oscillator's start-up drift has mostly died away, so what is left of it
    # bounds how far vstart can sit from the settled 3.2 GHz point.
    offset = fit["drift"] / kvco
    print(f"vctrl_start_offset_mv = {offset * 1e3:.2f}")
    if abs(offset) > 0.02:
        print(f"vctrl start may sit {offset * 1e3:.1f} mV from the band's 3.2 GHz point, over 20 mV",
              file=sys.stderr)
    print(f"div_swing_mv = {fit['div_swing'] * 1e3:.1f}")
    print(f"div_cm_v = {fit['i_cm']:.4f}")
    print(f"div_shape_residual_mv = {max(fit['i_residual'], fit['q_residual']) * 1e3:.2f}")
    print(f"div_rout_ohm = {fit['rout']:.1f}")
    print(f"ref_delay_ps = {fit['ref_delay'] * 1e12:.1f}")
    print(f"tank_cm_start_v = {fit['start_cm']:.4f}")
    print(f"tank_cm_v = {fit['osc_cm']:.4f}")
    print(f"div_delay_ps = {fit['div_delay'] * 1e12:.1f}")
    print(f"div16_delay_ps = {fit['div16_delay'] * 1e12:.1f}")
    print(f"div16_release_ps = {fit['fb_release'] * 1e12:.1f}")
    print(f"vctrl_open_current_na = {fit['vctrl_current'] * 1e9:.2f}")
    print(f"curve_cpu_min = {minutes:.2f}")


def startup_offset(env, opening):
    """Oscillator frequency minus 3.2 GHz before the first edge of a transistor loop deck, still in start-up."""
    waves = opening
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    edge = measure.crossings(waves["time"], waves["v(ref)"], env.vdd / 2, "rise")[0]
    frequency = measure.frequency(waves["time"], osc, START_WINDOW[0], min(START_WINDOW[1], edge - 0.3e-9))
    return frequency - F_TARGET


def check_kick(waves):
    """The tank's differential at the first time point, which a transient operating point leaves at rest."""
    kick = float(waves["v(xcore.xclock.osc_p)"][0] - waves["v(xcore.xclock.osc_n)"][0])
    print(f"transistor_start_kick_v = {kick:.4f}")
    if abs(kick - OSC_KICK) > 0.2 * OSC_KICK:
        print(f"the tank started at {kick:.4f} V, not kicked by {OSC_KICK} V: the operating point dropped the .ic",
              file=sys.stderr)
    return kick


def view(env):
    """The view of this run's netlist, for plot titles."""
    return view_words(drawn_cells(env.netlist.read_text()))


def settling_figures(env, run, band):
    found = loop_figures(env, run["waves"])
    write_cycles(env.folder / "cycles.csv", found)
    plot_lock(env.folder / "lock_transient.png", run["waves"], found,
              f"settling run, {env.corner}, band {band}, behavioural oscillator and dividers, on {view(env)}")
    print(f"step_ps = {found['sampler'][0] * 1e12:.2f}")
    print(f"settling_fb_offset_ps = {found['fb_offset'] * 1e12:.1f}")
    print(f"passed_total = {found['passed_total']}")
    print(f"en_cycles = {int(np.count_nonzero(found['en_high']))}")
    print(f"settling_final_vctrl_v = {run['waves']['v(vctrl)'][-1]:.4f}")
    print_lock_error(found)
    print(f"settling_cpu_min = {run['minutes']:.2f}")


def transistor_figures(env, run, band, tpul, vstart, kvco):
    waves, vdd = run["waves"], env.vdd
    found = loop_figures(env, waves, TRANSISTOR_CYCLES)
    edges = found["edges"][:TRANSISTOR_CYCLES + 1]
    errors = found["sampler"][:TRANSISTOR_CYCLES]
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    cycles, fb_edges = measure.cycle_counts(waves["time"], osc, waves["v(fb)"], edges, vdd)
    vctrl = np.interp(edges - 0.1e-9, waves["time"], waves["v(vctrl)"])
    power = measure.average_power(waves["time"], waves["i(vcore)"], vdd, edges[0], edges[-1])
    write_transistor_cycles(env.folder / "transistor_cycles.csv", errors, vctrl[:TRANSISTOR_CYCLES], band, tpul)
    shown = {key: value[:TRANSISTOR_CYCLES] for key, value in found.items()
             if key in ("sampler", "timing", "edges")}
    plot_lock(env.folder / "transistor_cycles.png", waves, shown,
              f"ten transistor cycles in lock, {env.corner}, band {band}, on {view(env)}")
    print(f"transistor_step_ps = {errors[0] * 1e12:.2f}")
    print(f"transistor_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"transistor_vctrl_move_mv = {(vctrl[-1] - vctrl[0]) * 1e3:.2f}")
    print(f"transistor_osc_cycles_min = {int(cycles.min())}")
    print(f"transistor_osc_cycles_max = {int(cycles.max())}")
    print(f"transistor_fb_offset_ps = {found['fb_offset'] * 1e12:.1f}")
    print(f"transistor_count_error = {measure.count_error(cycles, fb_edges)}")
    print(f"transistor_sign_ok = {int(measure.correction_sign_ok(errors, vctrl, kvco))}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"transistor_cpu_min = {run['minutes']:.2f}")
    return edges


def print_lock_error(found):
    print(f"lock_error_raw_ps = {found['lock_error'] * 1e12:.3f}")
    print(f"lock_valid = {int(found['valid'])}")
    if found["valid"]:
        print(f"lock_error_ps = {found['lock_error'] * 1e12:.3f}")
    else:
        print("lock error void: com_q rose or a helper pulse passed in the last ten cycles", file=sys.stderr)


def core_curve_params(fitted, band, points, freqs, folder):
    """The fit's parameter file with the band's curve taken from this bench's own curve on the whole core.

    A megahertz between the fit's bare tank and the core moves the phase 5 ps a cycle, so the model runs on the
    quadratic through the core's points, which its quartic then follows exactly.
    """
    curve = np.polyfit(points, freqs, 2)
    lines = []
    for line in fitted.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(f"band_{band}_f_"):
            volts = CURVE_VOLTS[int(key.rsplit("_", 1)[1])]
            line = f"{key} {np.polyval(curve, volts):.6e}"
        lines.append(line)
    lines.insert(1, f"# band {band}: the loop bench's curve on the whole core, quadratic through {len(points)} points")
    path = folder / "params_core_curve.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def compare_with_model(params, workdir, errors, vctrl, band, tpul, drift=(0.0, 0.0)):
    """The model's sampler error of each cycle from the transistors' first one and their vctrl, and the largest
    difference in percent of that first error. Both sequences count a positive error as the oscillator behind,
    and the model starts from the held sample that the first error stands for, read back the same way. drift is
    the transistor oscillator's own offset (Hz) at the first edge and drift (Hz/s), which the model then carries."""
    try:
        model = phase_model.step_response(params, workdir, float(errors[0]), float(vctrl), band, tpul, len(errors),
                                          osc_offset=drift[0], osc_drift=drift[1])
    except phase_model.ModelError as error:
        raise SystemExit(f"loop: model: {error}") from None
    return measure.model_error_pct(errors, model), model


def oscillator_drift(params, waves, edges, vstart):
    """The transistor oscillator's frequency less the model's oscillator at the deck's own vctrl, over the cycles
    from the first edge to the last, as a line: offset (Hz) at the first edge, drift (Hz/s) and rms residual (Hz).

    The model's oscillator is the band's curve about its value at vstart, scaled by the gain on the 10 ns scale
    over the static slope, and driven by vctrl behind the oscillator's lag, as the plant holds it. What is left
    is the deck's start-up drift (the tank's AC-coupled bias nodes recovering from the kick), which the loop
    does not cause and the model does not carry."""
    time = waves["time"]
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    try:
        mid, freq = measure.period_frequencies(time, osc, edges[0], edges[-1])
    except measure.MeasureError as error:
        raise SystemExit(f"loop: oscillator drift: {error}") from None
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(waves["v(vctrl)"]))):
        raise SystemExit("loop: oscillator drift: a frequency or vctrl sample is not finite")
    band = params["preset_band"]
    shaped = measure.lagged(time, waves["v(vctrl)"], params["osc_lag_ns"] * 1e-9)(mid)
    anchor = phase_model.band_frequency(params, band, vstart)
    model = np.array([anchor + phase_model.kvco_ratio(params) * (phase_model.band_frequency(params, band, v) - anchor)
                      for v in shaped])
    basis = np.column_stack([np.ones_like(mid), mid - edges[0]])
    (offset, drift), *_ = np.linalg.lstsq(basis, freq - model, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ (offset, drift) - (freq - model)) ** 2)))
    return float(offset), float(drift), rms


def model_comparison(env, fitted, band, tpul, points, freqs, waves, edges):
    """The phase-domain model from the transistor cycles' first sampled error and vctrl, cycle against cycle, with
    the transistor oscillator's start-up drift carried into the model; the figure without it is printed beside.
    fitted is this run's parameter file with the core's loop gains."""
    params = core_curve_params(fitted, band, points, freqs, env.folder)
    rows = np.genfromtxt(env.folder / "transistor_cycles.csv", delimiter=",", names=True)
    errors, vctrl = rows["sampler_error_s"], rows["vctrl_v"]
    offset, drift, rms = oscillator_drift(phase_model.read_params(params), waves, edges, float(vctrl[0]))
    print(f"transistor_osc_offset_mhz = {offset / 1e6:.4f}")
    print(f"transistor_osc_drift_mhz_us = {drift / 1e12:.4f}")
    print(f"transistor_osc_drift_rms_mhz = {rms / 1e6:.4f}")
    bare, _ = compare_with_model(params, env.folder / "hydrel_model", errors, vctrl[0], band, tpul)
    percent, model = compare_with_model(params, env.folder / "hydrel_model", errors, vctrl[0], band, tpul,
                                        drift=(offset, drift))
    for k, (ours, theirs) in enumerate(zip(errors, model)):
        print(f"model_cycle{k + 1}_ps = {theirs * 1e12:.3f} (transistors {ours * 1e12:.3f})", file=sys.stderr)
    print(f"model_last_error_ps = {model[-1] * 1e12:.3f}")
    print(f"model_error_no_drift_pct = {bare:.2f}")
    print(f"model_error_pct = {percent:.2f}")


def corner_start(env):
    """Block fits, then the preset band's curve on the whole core, both made in this run."""
    try:
        params, curve = corner_runs.fits_and_curve(env)
    except corner_runs.RunError as error:
        raise SystemExit(f"loop: {error}") from None
    return params, curve


def main_curve(env, band):
    """A band's curve on the whole core and the behavioural clock's fit, into curve.txt."""
    curve_band, points, freqs, fit, found, curve_minutes = tuning_curve(env, band)
    print_curve(curve_band, points, freqs, fit, found, curve_minutes)
    if curve_band != band:
        raise SystemExit(f"loop: the curve moved to band {curve_band} from band {band}")
    clock = clock_fit_values(fit, points, freqs, found[0], env.vdd)
    text = curve_file_text(env.corner, band, points, freqs, found, (fit["ref_delay"], fit["osc_cm"]), clock)
    (env.folder / "curve.txt").write_text(text)


def main_loop(env):
    began = clock.monotonic()
    params, curve = corner_start(env)
    band, tpul = fit_choice(params)
    curve_band, points, freqs, found, start, fit_lines = read_curve(curve.read_text())
    if curve_band != band:
        raise SystemExit(f"loop: the curve is of band {curve_band}, the preset is {band}")
    vstart, kvco = found
    print(f"preset_band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"tpul = {tpul}")
    fit_file = env.folder / "clock_fit.spice"
    fit_file.write_text("\n".join(fit_lines) + "\n")

    # The settling run, the transistor cycles and the core's loop gains are independent, so they run as three
    # single-threaded ngspice processes side by side. HYDREL_LOOP_JOBS=1 runs them one after the other.
    jobs = int(os.environ.get("HYDREL_LOOP_JOBS", "3"))
    with ThreadPoolExecutor(max_workers=max(1, min(3, jobs))) as pool:
        settling = pool.submit(loop_run, env, "model", fit_file, band, tpul, vstart, 20e-12, start, CYCLES,
                               "settling")
        transistor = pool.submit(loop_run, env, "transistor", None, band, tpul, vstart, 10e-12,
                                 start, TRANSISTOR_CYCLES, "transistor")
        gains = pool.submit(corner_runs.core_gains, env, params, curve)
        try:
            transistor, settling, gains = transistor.result(), settling.result(), gains.result()
        except corner_runs.RunError as error:
            raise SystemExit(f"loop: {error}") from None
    try:
        fitted = corner_runs.with_gains(params, gains, env.folder / "params.txt")
    except (corner_runs.RunError, ValueError) as error:
        raise SystemExit(f"loop: {error}") from None

    print(f"transistor_startup_offset_mhz = {startup_offset(env, transistor['opening']) / 1e6:.3f}")
    check_kick(transistor["opening"])
    settling_figures(env, settling, band)
    edges = transistor_figures(env, transistor, band, tpul, vstart, kvco)
    model_comparison(env, fitted, band, tpul, points, freqs, transistor["waves"], edges)
    print(f"bench_cpu_min = {child_cpu_minutes():.2f}")
    print(f"bench_wall_min = {(clock.monotonic() - began) / 60:.2f}")


def main_full(env, step, name, title, close=False, cycles=CYCLES):
    params, curve = corner_start(env)
    preset, tpul = fit_choice(params)
    band, points, freqs, found, start, _ = read_curve(curve.read_text())
    if band != preset:
        raise SystemExit(f"loop: the curve is of band {band}, the preset is {preset}")
    vstart = found[0]
    print(f"preset_band = {band}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"tpul = {tpul}")
    run = loop_run(env, "transistor", None, band, tpul, vstart, step, start, cycles, name, close)
    found = loop_figures(env, run["waves"], cycles)
    found["waves"] = run["waves"]
    write_cycles(env.folder / "cycles.csv", found)
    plot_lock(env.folder / f"{name}.png", run["waves"], found,
              title.format(corner=env.corner, band=band, view=view(env)))
    print(f"step_ps = {found['sampler'][0] * 1e12:.2f}")
    print(f"fb_offset_ps = {found['fb_offset'] * 1e12:.1f}")
    print(f"passed_total = {found['passed_total']}")
    print(f"deck_cpu_min = {run['minutes']:.2f}")
    return found


def main_loop_full(env):
    found = main_full(env, 20e-12, "loop_full", "whole transistor loop, {corner}, band {band}, on {view}")
    print(f"power_mw = {found['power'] * 1e3:.3f}")
    print(f"en_cycles = {int(np.count_nonzero(found['en_high']))}")
    print_lock_error(found)
    print(f"bench_cpu_min = {child_cpu_minutes():.2f}")


# The CLOSE hand-over on the whole core: the divider is released on the calibration edge, the loop's first sample
# reads CLOSE_STEP, and the logic's flip-flop raises the enables on a later clk25 edge. A step of +100 ps puts fb
# 80 ps later in the divider's window than the loop bench's start does, on the side where the logic's enables
# used to come first.
CLOSE_STEP = 100e-12
# The pump comes on with the enables, and from its start the phase error takes longer than the loop bench's 40
# cycles to settle, so the run is twice as long.
CLOSE_CYCLES = 80
# locked: over the last ten cycles, com_q low, no helper pulse, en low, 32 cycles in every period, and an error
# under a tenth of the sampler's half-range
CLOSE_LOCKED = 15e-12


def main_close(env):
    found = main_full(env, CLOSE_STEP, "close", "CLOSE hand-over on transistors, {corner}, band {band}, on {view}",
                      close=True, cycles=CLOSE_CYCLES)
    waves, edges, vdd = found["waves"], found["edges"], env.vdd
    enables = measure.crossings(waves["time"], waves["v(enable)"], vdd / 2, "rise")
    if len(enables) != 1:
        raise SystemExit(f"loop: the enables rose {len(enables)} times")
    cycle, after = measure.edge_after_reference(edges, float(enables[0]))
    fb_rises = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")
    fb_after = fb_rises[fb_rises >= edges[cycle]]
    if len(fb_after) == 0:
        raise SystemExit("loop: no fb edge after the enables")
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    cycles, fb_edges = measure.cycle_counts(waves["time"], osc, waves["v(fb)"], edges[CLOSE_CYCLES - 10:CLOSE_CYCLES + 1],
                                             vdd)
    count_error = measure.count_error(cycles, fb_edges)
    en_late = int(np.count_nonzero(found["en_high"][CLOSE_CYCLES - 10:CLOSE_CYCLES]))
    locked = (found["valid"] and en_late == 0 and count_error == 0 and found["lock_error"] < CLOSE_LOCKED)
    print(f"close_enable_cycle = {cycle + 1}")
    print(f"close_enable_ns = {after * 1e9:.3f}")
    print(f"close_fb_ns = {(fb_after[0] - edges[cycle]) * 1e9:.3f}")
    print(f"en_cycles = {int(np.count_nonzero(found['en_high']))}")
    print(f"close_en_cycles_last_ten = {en_late}")
    print(f"close_count_error_last_ten = {count_error}")
    print(f"close_vctrl_min_v = {float(np.min(waves['v(vctrl)'])):.4f}")
    print(f"close_final_vctrl_v = {float(waves['v(vctrl)'][-1]):.4f}")
    print(f"final_error_ps = {found['sampler'][-1] * 1e12:.2f}")
    print_lock_error(found)
    print(f"close_locked = {int(locked)}")
    print(f"bench_cpu_min = {child_cpu_minutes():.2f}")


def main_region2(env):
    found = main_full(env, 250e-12, "region2",
                      "transistor loop from a 250 ps step, {corner}, band {band}, on {view}")
    en = found["en_high"]
    rose = bool(np.any(en))
    cleared = rose and not en[-1]
    print(f"en_rose = {int(rose)}")
    print(f"helper_pulses = {found['passed_total']}")
    print(f"en_cleared = {int(cleared)}")
    print(f"final_error_ps = {found['sampler'][-1] * 1e12:.2f}")
    print(f"bench_cpu_min = {child_cpu_minutes():.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["curve", "loop", "loop_full", "region2", "close"])
    parser.add_argument("--band", type=int, choices=range(16), help="the band of the curve")
    args = parser.parse_args()
    env = Environment()
    if args.job == "curve":
        if args.band is None:
            raise SystemExit("loop: the curve needs --band")
        main_curve(env, args.band)
        return
    {"loop": main_loop, "loop_full": main_loop_full, "region2": main_region2, "close": main_close}[args.job](env)


if __name__ == "__main__":
    main()
