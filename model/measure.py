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
