"""Waveform measurements of the transistor loop: edges, lock error and supply power."""

import math
from pathlib import Path

import numpy as np

F_SAMPLED = 1.6e9
HALF_CYCLE = 0.5 / F_SAMPLED


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def slope_at(time, value, at):
    """dv/dt at the given times, from the neighbouring samples."""
    index = np.clip(np.searchsorted(time, at), 1, len(time) - 1)
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


def sampler_errors(time, ref, i_diff, held_diff, vdd, read_delay):
    """Sampler error of each cycle in seconds: the held I sample over the slope of the falling I crossing.

    A positive error means that the I crossing came after the reference edge (oscillator behind), which the pump
    answers with current into vctrl.
    """
    edges = crossings(time, ref, vdd / 2, "rise")
    edges = edges[edges + read_delay < time[-1]]
    if len(edges) == 0:
        raise MeasureError("no reference edge")
    falls = crossings(time, i_diff, 0.0, "fall")
    if len(falls) == 0:
        raise MeasureError("the I clock never crosses zero")
    nearest = falls[np.abs(falls[None, :] - edges[:, None]).argmin(axis=1)]
    slopes = slope_at(time, i_diff, nearest)
    if np.any(slopes >= 0):
        raise MeasureError("a falling I crossing has no falling slope")
    held = np.interp(edges + read_delay, time, held_diff)
    return edges, held / -slopes


def timing_errors(edges, falls):
    """Falling I crossing minus the reference edge, unwrapped to within half a cycle of the previous cycle."""
    if len(falls) == 0:
        raise MeasureError("the I clock never crosses zero")
    errors, previous = [], 0.0
    for edge in edges:
        target = edge + previous
        cross = falls[np.abs(falls - target).argmin()]
        error = cross - edge
        if abs(error - previous) > HALF_CYCLE * 1.0001:
            raise MeasureError(f"no I crossing within half a cycle of the last error at {edge * 1e9:.3f} ns")
        errors.append(error)
        previous = error
    return np.array(errors)


def lock_error(sampler, timing, com_q_high, passed_count, first=31, last=40):
    """The lock figure over cycles first..last (counted from 1), in seconds, and whether it is valid.

    It is the larger of the largest sampler error and the peak-to-peak timing error. It is void when com_q
    was high or a helper pulse passed in those cycles.
    """
    if len(sampler) < last or len(timing) < last:
        raise MeasureError(f"only {min(len(sampler), len(timing))} cycles, {last} needed")
    window = slice(first - 1, last)
    largest = float(np.max(np.abs(sampler[window])))
    spread = float(np.ptp(timing[window]))
    valid = not any(com_q_high[window]) and passed_count == 0
    return max(largest, spread), valid


def edge_after_reference(edges, at):
    """The reference cycle (counted from 0) that holds a time, and how long after its edge the time falls."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0 or not (np.all(np.isfinite(edges)) and math.isfinite(at)):
        raise MeasureError("no reference edges, or an edge or time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the reference edges do not increase")
    if at < edges[0]:
        raise MeasureError(f"{at:.4e} s comes before the first reference edge")
    cycle = int(np.searchsorted(edges, at, side="right") - 1)
    return cycle, float(at - edges[cycle])


def high_in_cycles(time, signal, edges, vdd):
    """Whether a logic signal was high at any point of each reference cycle."""
    flags = []
    for start, stop in zip(edges, [*edges[1:], time[-1]]):
        inside = (time >= start) & (time < stop)
        flags.append(bool(np.any(signal[inside] > vdd / 2)))
    return np.array(flags)


def pulses(time, signal, vdd, start, stop):
    """Rising edges of a logic signal between start and stop."""
    rises = crossings(time, signal, vdd / 2, "rise")
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def average_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop, in watts.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers power reads negative.
    """
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window {start} to {stop} is outside the run")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, supply_current)
    charge = np.trapezoid(i, t)
    power = -vdd * charge / (stop - start)
    if not math.isfinite(power):
        raise MeasureError("power is not finite")
    return power


def frequency(time, diff, start, stop):
    """Mean frequency of a differential clock from its rising zero crossings between start and stop."""
    rises = crossings(time, diff, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise MeasureError(f"fewer than three rising crossings between {start:.3e} and {stop:.3e} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def period_frequencies(time, diff, start, stop):
    """Middle time and frequency of each oscillator period between start and stop, from rising crossings."""
    rises = crossings(time, diff, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 10:
        raise MeasureError(f"{len(rises)} oscillator periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises)


def lagged(time, value, tau, grid_step=2e-12):
    """value through 1/(1 + s tau) at the given times, started settled at the first value."""
    grid = np.arange(time[0], time[-1] + grid_step, grid_step)
    x = np.interp(grid, time, value)
    if tau <= grid_step:
        return lambda at: np.interp(at, grid, x)
    a = math.exp(-grid_step / tau)
    y = np.empty_like(x)
    y[0] = x[0]
    for k in range(1, len(x)):
        y[k] = a * y[k - 1] + (1 - a) * x[k]
    return lambda at: np.interp(at, grid, y)


def clock_phase(time, diff, at):
    """Unwrapped phase in radians of a differential clock at the given times.

    Rising zero crossings are 0 and falling ones pi (modulo 2 pi), and the phase is interpolated between them.
    """
    rises = crossings(time, diff, 0.0, "rise")
    falls = crossings(time, diff, 0.0, "fall")
    events = np.concatenate([rises, falls])
    kinds = np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])
    order = np.argsort(events)
    events, kinds = events[order], kinds[order]
    if len(events) < 2:
        raise MeasureError("the clock crosses zero fewer than twice")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("the clock's rising and falling crossings do not alternate")
    at = np.asarray(at, dtype=float)
    if np.any(at < events[0]) or np.any(at > events[-1]):
        raise MeasureError("a phase is wanted outside the clock's crossings")
    phases = math.pi * (np.arange(len(events)) + kinds[0])
    return np.interp(at, events, phases)


def harmonic_fit(theta, value, orders):
    """Least-squares mean and cosine and sine terms of the given harmonic orders of theta.

    Returns the mean, a dict order -> (cos, sin) and the rms residual.
    """
    theta, value = np.asarray(theta, dtype=float), np.asarray(value, dtype=float)
    if len(theta) != len(value) or len(theta) < 2 * len(orders) + 2:
        raise MeasureError("too few or unequal samples for a harmonic fit")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample of a harmonic fit is not finite")
    columns = [np.ones_like(theta)]
    for order in orders:
        columns += [np.cos(order * theta), np.sin(order * theta)]
    basis = np.column_stack(columns)
    terms, *_ = np.linalg.lstsq(basis, value, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ terms - value) ** 2)))
    harmonics = {order: (float(terms[1 + 2 * k]), float(terms[2 + 2 * k])) for k, order in enumerate(orders)}
    return float(terms[0]), harmonics, residual


def cycle_counts(time, osc_diff, fb, edges, vdd):
    """Whole oscillator cycles and fb rising edges in each reference period between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two reference edges")
    phase = clock_phase(time, osc_diff, edges)
    cycles = np.rint(np.diff(phase) / (2 * math.pi)).astype(int)
    rises = crossings(time, fb, vdd / 2, "rise")
    fb_counts = np.array([np.count_nonzero((rises >= start) & (rises < stop))
                          for start, stop in zip(edges[:-1], edges[1:])])
    return cycles, fb_counts


def count_error(osc_cycles, fb_edges, ratio=32):
    """Largest departure from ratio oscillator cycles in any reference period, in oscillator cycles.

    A missing or extra fb edge is a whole fb period, ratio cycles.
    """
    osc_cycles, fb_edges = np.asarray(osc_cycles), np.asarray(fb_edges)
    if len(osc_cycles) == 0 or len(osc_cycles) != len(fb_edges):
        raise MeasureError("no reference periods, or unequal cycle and fb counts")
    departures = np.maximum(np.abs(osc_cycles - ratio), ratio * np.abs(fb_edges - 1))
    return int(np.max(departures))


def correction_sign_ok(errors, vctrl, kvco):
    """Whether the error shrinks from the first cycle to the last and vctrl moves the way that cuts it.

    A positive error (oscillator behind) wants a faster oscillator, so vctrl must move with the sign of kvco.
    """
    errors, vctrl = np.asarray(errors, dtype=float), np.asarray(vctrl, dtype=float)
    if len(errors) < 2 or len(vctrl) < 2 or kvco == 0:
        raise MeasureError("fewer than two cycles, or no tuning gain")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("an error or vctrl sample is not finite")
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so no correction can be judged")
    shrinks = abs(errors[-1]) < abs(errors[0])
    moved = vctrl[-1] - vctrl[0]
    right_way = moved != 0 and np.sign(moved) == np.sign(errors[0]) * np.sign(kvco)
    return bool(shrinks and right_way)


def model_error_pct(transistor_errors, model_errors):
    """Largest per-cycle difference of two sampler-error sequences, in percent of the first transistor error."""
    transistor = np.asarray(transistor_errors, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    if len(transistor) == 0 or len(transistor) != len(model):
        raise MeasureError(f"error sequences of {len(transistor)} and {len(model)} cycles")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("an error in the sequences is not finite")
    if transistor[0] == 0:
        raise MeasureError("the first transistor error is zero")
    return float(100 * np.max(np.abs(transistor - model)) / abs(transistor[0]))
