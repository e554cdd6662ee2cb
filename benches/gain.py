#!/usr/bin/env python3
"""Hydrel loop gains inside the core: detector charge per picosecond and the oscillator's gain on the 10 ns scale."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches.deck import (CORE_DIFFERENCES, READ_DELAY, REF_PULSE, T_REF, Environment,  # noqa: E402
                          calibration_reading, child_cpu_minutes, common_lines, control_head, core_instance, fit_choice,
                          key_values, logic_source, printed, read_curve, reference_source, run_ngspice, stop_lines,
                          stop_marks, tank_start)

# The first edge is placed on the I crossing and its held sample read, as the loop bench calibrates. The others
# are placed at these errors from where that reading puts the pump's balance, which is where the loop locks.
EDGE_ERRORS = (0.0, 20e-12, -10e-12, 0.0, 10e-12, -20e-12)
FIRST_EDGE = 8e-9
# each edge is placed from two I periods read just before this stop, clear of the last edge's falling kick
PLACE_LEAD = 2.2e-9
PLACE_SPAN = 2.1e-9
# a reference period's charge is counted from just before its edge
WINDOW_LEAD = 0.5e-9
# vctrl steps about its start once the reference is stopped; each level is held for one segment
STEP = 0.04
STEP_LEVELS = (1, -1)
STEP_SEGMENT = 11e-9
STEP_RAMP = 100e-12
# the lag fit starts this long before the first step
FIT_LEAD = 2e-9
LAG_LIMITS = (1e-12, 40e-9)

PUMP = "xcore.xpump"
OSC = "xcore.xclock.xosc"
NODES = ["v(ref)", "v(xcore.i_p)", "v(xcore.i_n)", "v(xcore.si_p)", "v(xcore.si_n)", "v(vctrl)",
         "v(xcore.xclock.osc_p)", "v(xcore.xclock.osc_n)", f"v({PUMP}.pulse_n)", f"v({PUMP}.xa)",
         f"v({PUMP}.cs)", f"v({PUMP}.dump)", f"v({PUMP}.pg)", f"v({PUMP}.pa)", "v(xcore.xsampler.track)",
         f"v({OSC}.gateap)", f"v({OSC}.gatean)", f"v({OSC}.wellp)", f"v({OSC}.welln)", "v(xcore.vvar)"]


class GainError(Exception):
    pass


# timeline

def edge_times():
    return [FIRST_EDGE + k * T_REF for k in range(len(EDGE_ERRORS))]


def reference_off():
    """After the last edge's falling edge, when the reference is stopped."""
    return edge_times()[-1] + T_REF / 2 + 1e-9


def stop_list():
    """Where the run stops: before each edge is placed, then to stop the reference."""
    return [at - PLACE_LEAD for at in edge_times()] + [reference_off()]


def step_times():
    first = edge_times()[-1] + T_REF
    return [first + k * STEP_SEGMENT for k in range(len(STEP_LEVELS))]


def stop_time():
    return step_times()[-1] + STEP_SEGMENT


def vctrl_wave(vstart):
    points = [(0.0, vstart)]
    level = vstart
    for at, sign in zip(step_times(), STEP_LEVELS):
        points += [(at, level), (at + STEP_RAMP, vstart + sign * STEP)]
        level = vstart + sign * STEP
    return "pwl(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in points) + ")"


# deck

def placement_lines(vdd, ref_delay):
    """Stops before each edge, which is then placed from the I crossing extrapolated to it.

    The first edge goes on the crossing. Its held sample, read as an error with the crossing's slope, moves every
    later edge, so that their errors are taken about the pump's balance.
    """
    pulse = f"@vref_in[pulse] = [ 0 {vdd} $&{{}} {REF_PULSE} ]"
    lines = [*stop_lines(stop_list()), "run"]
    for k, (at, error) in enumerate(zip(edge_times(), EDGE_ERRORS)):
        start = at - PLACE_LEAD - PLACE_SPAN
        lines += [
            f"* edge {k}",
            *CORE_DIFFERENCES,
            f"meas tran fall_a{k} when i_diff=0 fall=1 from={start:.4e}",
            f"meas tran fall_b{k} when i_diff=0 fall=3 from={start:.4e}",
            f"let period{k} = (fall_b{k} - fall_a{k}) / 2",
            f"let cross{k} = fall_b{k} + floor(({at:.4e} - fall_b{k}) / period{k} + 0.5) * period{k}",
        ]
        if k == 0:
            lines += [f"let td0 = cross0 - {ref_delay:.4e}"]
        else:
            if k == 1:
                lines += [*calibration_reading(vdd), "print cal_edge cal_error"]
            lines += [f"let edge{k} = cross{k} - (cross0 - cal_edge) - ({error:.4e} - cal_error)",
                      f"let td{k} = edge{k} - (cal_edge - td0)"]
        lines += [f"print cross{k} td{k}", "alter " + pulse.format(f"td{k}"), "resume"]
    # a delay beyond the run stops the reference
    lines += ["* reference off", f"alter @vref_in[pulse] = [ 0 {vdd} 1 {REF_PULSE} ]", "resume"]
    return lines


def gain_deck(env, band, tpul, vstart, start):
    ref_delay, common_mode = start
    nets = {"pump_en": "vdd_core", "fll_on": "0", "dzac_en": "0", "div_rst": "div_rst"}
    stop = stop_time()
    saved = [*NODES, "vctl#branch"]
    body = [
        f"* Hydrel loop gains in the core, band {band}, tpul {tpul}, loop opened",
        *common_lines(env, "transistor"),
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"vctl vctrl 0 {vctrl_wave(vstart)}",
        *reference_source(FIRST_EDGE, ref_delay),
        *stop_marks(stop_list()),
        *logic_source("div_rst", 1, FIRST_EDGE - 2e-9),
        core_instance(band, tpul, nets),
        f".ic v(xcore.xlf.c1)={vstart:.4f} {tank_start(common_mode)}",
        ".save " + " ".join(saved),
        f".tran 5p {stop:.4e} 0 5p",
        *control_head(),
        *placement_lines(env.vdd, ref_delay),
        *CORE_DIFFERENCES,
        "let i_hold = i(vctl)",
        "wrdata gain_waves.txt " + " ".join(["i_diff", "si_diff", "i_hold", *NODES]),
        ".endc",
        ".end",
    ]
    deck = env.folder / "gain.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


# measurements

def period_charges(time, current, edges, lead=WINDOW_LEAD, period=T_REF):
    """Charge of a current over one reference period from just before each edge."""
    charges = []
    for edge in edges:
        start, stop = edge - lead, edge - lead + period
        if start < time[0] or stop > time[-1]:
            raise GainError(f"the period from {start * 1e9:.3f} ns is outside the run")
        charges.append(window_integral(time, current, start, stop))
    return np.array(charges)


def window_integral(time, value, start, stop):
    if not start < stop:
        raise GainError("an empty integration window")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    total = float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2))
    if not math.isfinite(total):
        raise GainError("an integral is not finite")
    return total


def line_fit(errors, values, spread=5e-12):
    """Slope, intercept and correlation of values against timing errors of both signs."""
    errors, values = np.asarray(errors, dtype=float), np.asarray(values, dtype=float)
    if len(errors) < 3 or len(errors) != len(values):
        raise GainError(f"{len(errors)} errors and {len(values)} values, at least three pairs needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(values))):
        raise GainError("an error or value is not finite")
    if errors.max() < spread or errors.min() > -spread:
        raise GainError("the timing errors do not reach both signs")
    slope, intercept = np.polyfit(errors, values, 1)
    if np.ptp(values) == 0:
        raise GainError("the values do not move with the error")
    r = float(np.corrcoef(errors, values)[0, 1])
    return float(slope), float(intercept), r


def positive_gain(errors, values, name, least_r=0.9):
    """A slope that must be positive (a late I crossing puts charge onto vctrl) and clearly linear."""
    slope, intercept, r = line_fit(errors, values)
    if slope <= 0:
        raise GainError(f"{name} has the wrong sign ({slope:.4g}): an edge or a sign is swapped")
    if r < least_r:
        raise GainError(f"{name} is not a line against the error (r = {r:.3f})")
    return slope, intercept, r


def pulse_windows(time, pulse, vdd, edges):
    """Start and end of the single pump pulse after each edge, from the pulse's rising and falling crossings."""
    rises = measure.crossings(time, pulse, vdd / 2, "rise")
    falls = measure.crossings(time, pulse, vdd / 2, "fall")
    windows = []
    for edge in edges:
        begin = rises[(rises > edge) & (rises < edge + T_REF / 2)]
        end = falls[(falls > edge) & (falls < edge + T_REF / 2)]
        if len(begin) != 1 or len(end) != 1 or end[0] <= begin[0]:
            raise GainError(f"no single pump pulse after the edge at {edge * 1e9:.3f} ns")
        windows.append((float(begin[0]), float(end[0])))
    return windows


def lag_fit(mid, freq, time, vctrl, limits=LAG_LIMITS):
    """Gain, lag, frequency offset, drift and rms residual of freq = f0 + K lag(vctrl) + drift t.

    The lag is searched on a log grid and refined by golden section; the rest is linear least squares.
    """
    mid, freq = np.asarray(mid, dtype=float), np.asarray(freq, dtype=float)
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if len(mid) < 10 or len(mid) != len(freq) or len(time) < 2 or len(time) != len(vctrl):
        raise GainError("too few or unequal samples for the lag fit")
    if not all(np.all(np.isfinite(a)) for a in (mid, freq, time, vctrl)):
        raise GainError("a sample of the lag fit is not finite")
    if mid[0] < time[0] or mid[-1] > time[-1]:
        raise GainError("an oscillator period lies outside the vctrl waveform")
    if np.ptp(vctrl) == 0:
        raise GainError("vctrl never steps")
    centre = float(np.mean(mid))

    def solve(tau):
        shaped = measure.lagged(time, vctrl, tau)(mid)
        basis = np.column_stack([np.ones_like(mid), shaped - vctrl[0], (mid - centre) * 1e9])
        terms, *_ = np.linalg.lstsq(basis, freq, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ terms - freq) ** 2)))
        return residual, terms

    taus = np.geomspace(*limits, 40)
    residuals = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(residuals))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    tau = (low + high) / 2
    residual, (f0, gain, drift) = solve(tau)
    return {"gain": float(gain), "tau": float(tau), "f0": float(f0), "drift": float(drift),
            "residual": residual}


def static_slope(points, freqs, at):
    """Slope of the quadratic through the curve's points, at a vctrl."""
    if len(points) < 3 or len(points) != len(freqs):
        raise GainError("the static curve needs three points")
    terms = np.polyfit(points, freqs, 2)
    return float(np.polyval(np.polyder(terms), at))


def gain_file_text(corner, values):
    """The gain file: origin, then one key and value a line."""
    keys = ("gain_band", "gain_tpul", "kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "osc_lag_ns",
            "kvco_static_mhz_v")
    missing = [key for key in keys if key not in values]
    if missing:
        raise GainError(f"the gain file lacks {', '.join(missing)}")
    lines = [f"# Written by benches/gain.py on the whole core at {corner}"]
    for key in keys:
        value = values[key]
        if isinstance(value, int):
            lines.append(f"{key} {value}")
        elif not math.isfinite(value):
            raise GainError(f"{key} is not finite")
        else:
            lines.append(f"{key} {value:.5g}")
    return "\n".join(lines) + "\n"


# figures of one run

def detector_figures(waves, vdd, edges):
    time = waves["time"]
    falls = measure.crossings(time, waves["i_diff"], 0.0, "fall")
    errors = measure.timing_errors(edges, falls)
    held = np.interp(edges + READ_DELAY, time, waves["si_diff"])
    charges = period_charges(time, waves["i_hold"], edges)
    return {"errors": errors, "held": held, "charges": charges}


def loss_split(waves, vdd, edges, found, fitted):
    """Where the charge goes between the held sample and vctrl, each part as a slope against the error."""
    time = waves["time"]
    errors = found["errors"]
    windows = pulse_windows(time, waves[f"v({PUMP}.pulse_n)"], vdd, edges)
    widths = np.array([end - begin for begin, end in windows])
    area = np.array([window_integral(time, waves["si_diff"], begin, end) for begin, end in windows])
    before = np.array([np.interp(begin - 20e-12, time, waves["si_diff"]) for begin, _ in windows])
    in_pulse = np.array([window_integral(time, waves["i_hold"], begin, end) for begin, end in windows])

    held_slope = positive_gain(errors, found["held"], "the held sample")[0]
    split = {
        "width_ns": float(np.mean(widths)) * 1e9,
        "width_fit_ns": fitted["width"] * 1e9,
        "held_slope": held_slope,
        "before_pulse_slope": line_fit(errors, before)[0],
        "pulse_area_slope": line_fit(errors, area)[0],
        "in_pulse_slope": line_fit(errors, in_pulse)[0],
    }
    # held differential averaged over the pulse, against the sample read before it
    split["droop_ratio"] = split["pulse_area_slope"] / (held_slope * float(np.mean(widths)))
    split["width_ratio"] = float(np.mean(widths)) / fitted["width"]
    split["held_ratio"] = held_slope / fitted["sampler_slope"]
    kd = found["kd"]
    split["conductance_ratio"] = kd / (fitted["pump_gm"] * split["pulse_area_slope"])
    # the servo's memory: charge of a cycle against its own error and the one before
    basis = np.column_stack([np.ones(len(errors) - 1), errors[1:], errors[:-1]])
    terms, *_ = np.linalg.lstsq(basis, found["charges"][1:], rcond=None)
    split["own_slope"], split["previous_slope"] = float(terms[1]), float(terms[2])
    return split


def clear_of_edges(mid, edges, before=0.3e-9, after=1.5e-9):
    """Periods clear of reference edges, whose kick through the sampler moves the I clock and the tank."""
    keep = np.ones(len(mid), dtype=bool)
    for edge in edges:
        keep &= ~((mid > edge - before) & (mid < edge + after))
    return keep


def oscillator_figures(waves, vstart, vdd):
    time = waves["time"]
    osc = waves["v(xcore.xclock.osc_p)"] - waves["v(xcore.xclock.osc_n)"]
    start = step_times()[0] - FIT_LEAD
    mid, freq = measure.period_frequencies(time, osc, start, time[-1])
    keep = clear_of_edges(mid, measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"))
    inside = time >= start - 1e-9
    fit = lag_fit(mid[keep], freq[keep], time[inside], waves["v(vctrl)"][inside])

    # the varactors' gate-to-well voltage, each period's mean, against the vctrl step
    drive = ((waves[f"v({OSC}.welln)"] - waves[f"v({OSC}.gateap)"])
             + (waves[f"v({OSC}.wellp)"] - waves[f"v({OSC}.gatean)"])) / 2
    rises = measure.crossings(time, osc, 0.0, "rise")
    rises = rises[rises >= start]
    means = np.array([window_integral(time, drive, a, b) / (b - a) for a, b in zip(rises[:-1], rises[1:])])
    steps = step_times()
    means, mid = means[keep], mid[keep]
    settled = means[mid < steps[0]][-8:].mean()
    reach = []
    for at, sign in zip(steps, STEP_LEVELS):
        late = (mid > at + STEP_SEGMENT - 1.5e-9) & (mid < at + STEP_SEGMENT)
        early = (mid > at + 0.5e-9) & (mid < at + 1.5e-9)
        level = means[late].mean()
        reach.append((at, sign, level, means[early].mean()))
    fit["drive_reach"] = []
    previous = settled
    for at, sign, level, early in reach:
        moved = (level - previous)
        fit["drive_reach"].append((moved, early - previous))
        previous = level
    # the varactors' gate node behind its 5.6 kOhm feed, at the end of the first step
    gate = (waves[f"v({OSC}.gateap)"] + waves[f"v({OSC}.gatean)"]) / 2
    well = (waves[f"v({OSC}.wellp)"] + waves[f"v({OSC}.welln)"]) / 2
    first, second = steps[0], steps[1]
    gate_before = cycle_mean(time, gate, rises, first - 1.5e-9, first)
    well_before = cycle_mean(time, well, rises, first - 1.5e-9, first)
    fit["gate_move"] = cycle_mean(time, gate, rises, second - 1.5e-9, second) - gate_before
    fit["well_move"] = cycle_mean(time, well, rises, second - 1.5e-9, second) - well_before
    fit["gate_peak"] = max(cycle_mean(time, gate, rises, first + k * 0.5e-9, first + (k + 2) * 0.5e-9)
                           - gate_before for k in range(16))
    fit["mid"], fit["freq"] = mid, freq
    return fit


def cycle_mean(time, value, rises, start, stop):
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise GainError("fewer than two oscillator periods for a mean")
    return window_integral(time, value, inside[0], inside[-1]) / (inside[-1] - inside[0])


def fitted_values(path, tpul):
    keys = key_values(path.read_text())
    try:
        values = {name: float(keys[name]) for name in ("pump_gm", "sampler_slope", "tpul_quarter", "lf_r")}
    except (KeyError, ValueError):
        raise SystemExit(f"gain: {path} lacks pump_gm, sampler_slope, tpul_quarter or lf_r") from None
    values["width"] = (tpul + 5) * values["tpul_quarter"]
    values["kd"] = values["pump_gm"] * values["sampler_slope"] * values["width"]
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="the block fits' parameter file")
    parser.add_argument("--curve", type=Path, required=True, help="the preset band's curve on the whole core")
    args = parser.parse_args()
    env = Environment()
    path = args.params
    band, tpul = fit_choice(path)
    curve_band, points, freqs, (vstart, _), start, _ = read_curve(args.curve.read_text())
    if curve_band != band:
        raise SystemExit(f"gain: the curve is of band {curve_band}, the preset is {band}")
    fitted = fitted_values(path, tpul)
    print(f"gain_band = {band}")
    print(f"gain_tpul = {tpul}")
    print(f"vctrl_v = {vstart:.4f}")

    deck = gain_deck(env, band, tpul, vstart, start)
    text, minutes = run_ngspice(deck, deck.with_suffix(".log"))
    for k in range(len(EDGE_ERRORS)):
        printed(text, f"td{k}")
    balance = printed(text, "cal_error")
    try:
        waves = measure.read_wrdata(env.folder / "gain_waves.txt")
        edges = measure.crossings(waves["time"], waves["v(ref)"], env.vdd / 2, "rise")
        edges = edges[edges < reference_off()]
        if len(edges) != len(EDGE_ERRORS):
            raise GainError(f"{len(edges)} reference edges, {len(EDGE_ERRORS)} placed")
        # the first edge calibrates the placing and stays out of the fits
        found = {key: value[1:] for key, value in detector_figures(waves, env.vdd, edges).items()}
        # errors about the pump's balance, where the calibration's reading puts it
        found["errors"] = found["errors"] + balance
        kd, offset, r = positive_gain(found["errors"], found["charges"], "the charge onto vctrl")
        near = np.abs(np.array(EDGE_ERRORS[1:])) <= 10e-12
        kd_local = positive_gain(found["errors"][near], found["charges"][near], "the charge near balance")[0]
        found["kd"] = kd
        split = loss_split(waves, env.vdd, edges[1:], found, fitted)
        osc = oscillator_figures(waves, vstart, env.vdd)
    except (measure.MeasureError, GainError) as error:
        raise SystemExit(f"gain: {error}") from None
    kvco_static = static_slope(points, freqs, vstart)
    if osc["gain"] <= 0 or kvco_static <= 0:
        raise SystemExit(f"gain: the oscillator gain {osc['gain']:.4g} Hz/V has the wrong sign")

    kd_fc_ps = kd * 1e3
    for k, (error, charge, held) in enumerate(zip(found["errors"], found["charges"], found["held"]), start=1):
        print(f"edge{k}: error {error * 1e12:+.2f} ps, charge {charge * 1e15:+.2f} fC, held {held * 1e3:+.2f} mV",
              file=sys.stderr)
    print(f"kd_fc_ps = {kd_fc_ps:.4f}")
    print(f"kd_fit_fc_ps = {fitted['kd'] * 1e3:.4f}")
    print(f"kd_ratio = {kd / fitted['kd']:.4f}")
    print(f"kd_local_fc_ps = {kd_local * 1e3:.4f}")
    print(f"kd_local_ratio = {kd_local / fitted['kd']:.4f}")
    print(f"balance_offset_ps = {balance * 1e12:.2f}")
    print(f"kd_line_r = {r:.5f}")
    print(f"kd_offset_fc = {offset * 1e15:.3f}")
    print(f"held_slope_mv_ps = {split['held_slope'] * 1e-9:.4f}")
    print(f"held_slope_fit_mv_ps = {fitted['sampler_slope'] * 1e-9:.4f}")
    print(f"held_ratio = {split['held_ratio']:.4f}")
    # kd R: the area of vctrl's proportional step per picosecond of error, mV ns/ps
    print(f"kd_r = {kd_fc_ps * fitted['lf_r'] * 1e-3:.4f}")
    print(f"pulse_width_ns = {split['width_ns']:.4f}")
    print(f"pulse_width_fit_ns = {split['width_fit_ns']:.4f}")
    print(f"width_ratio = {split['width_ratio']:.4f}")
    print(f"before_pulse_slope_mv_ps = {split['before_pulse_slope'] * 1e-9:.4f}")
    print(f"droop_ratio = {split['droop_ratio']:.4f}")
    print(f"conductance_ratio = {split['conductance_ratio']:.4f}")
    print(f"in_pulse_fc_ps = {split['in_pulse_slope'] * 1e3:.4f}")
    print(f"pump_gm_fit_ms = {fitted['pump_gm'] * 1e3:.4f}")
    print(f"own_cycle_fc_ps = {split['own_slope'] * 1e3:.4f}")
    print(f"previous_cycle_fc_ps = {split['previous_slope'] * 1e3:.4f}")

    print(f"kvco_loop_mhz_v = {osc['gain'] / 1e6:.3f}")
    print(f"osc_lag_ns = {osc['tau'] * 1e9:.4f}")
    print(f"kvco_static_mhz_v = {kvco_static / 1e6:.3f}")
    print(f"kvco_ratio = {osc['gain'] / kvco_static:.4f}")
    print(f"osc_fit_residual_mhz = {osc['residual'] / 1e6:.4f}")
    print(f"osc_drift_mhz_ns = {osc['drift'] / 1e6:.4f}")
    for k, (moved, early) in enumerate(osc["drive_reach"]):
        print(f"step{k}: varactor drive moved {moved * 1e3:+.2f} mV by the segment's end, {early * 1e3:+.2f} mV "
              f"0.5 to 1.5 ns after the step", file=sys.stderr)
    print(f"varactor_drive_reach = {osc['drive_reach'][0][0] / STEP:.4f}")
    print(f"varactor_gate_move_mv = {osc['gate_move'] * 1e3:.3f}")
    print(f"varactor_gate_peak_mv = {osc['gate_peak'] * 1e3:.3f}")
    print(f"varactor_well_move_mv = {osc['well_move'] * 1e3:.3f}")
    print(f"deck_cpu_min = {minutes:.2f}")

    values = {"gain_band": band, "gain_tpul": tpul, "kd_fc_ps": kd_fc_ps, "held_slope_mv_ps": split["held_slope"] * 1e-9,
              "kvco_loop_mhz_v": osc["gain"] / 1e6, "osc_lag_ns": osc["tau"] * 1e9,
              "kvco_static_mhz_v": kvco_static / 1e6}
    (env.folder / "gain.txt").write_text(gain_file_text(env.corner, values))
    print(f"bench_cpu_min = {child_cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
