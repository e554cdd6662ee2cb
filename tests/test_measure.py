import math

import numpy as np
import pytest

from benches import measure

F_I = 1.6e9
T_REF = 10e-9
VDD = 1.8
AMPLITUDE = 0.5


def loop_waves(errors, step=2e-12, first_edge=2e-9):
    """A reference and an I clock whose falling crossings come errors[k] after reference edge k.

    The held I is the I clock sampled at each reference edge and held for the cycle.
    """
    cycles = len(errors)
    time = np.arange(0, first_edge + (cycles - 1) * T_REF + 3e-9, step)
    edges = first_edge + T_REF * np.arange(cycles)
    # 50 ps reference edges centred on each edge time
    centred = (time - first_edge + T_REF / 2) % T_REF - T_REF / 2
    ref = VDD * np.clip(0.5 + centred / 50e-12, 0, 1)
    ref[time < first_edge - T_REF / 2] = 0.0

    # each cycle's offset holds from half a cycle before its edge to half a cycle after
    cycle = np.clip(np.floor((time - first_edge) / T_REF + 0.5).astype(int), 0, cycles - 1)
    offsets = np.asarray(errors)[cycle]
    phase = 2 * math.pi * F_I * (time - offsets - first_edge) + math.pi / 2
    i_diff = AMPLITUDE * np.cos(phase)

    held = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        value = AMPLITUDE * math.cos(2 * math.pi * F_I * (edge - first_edge - error) + math.pi / 2)
        held[time >= edge] = value
    return time, ref, i_diff, held


def test_crossings_known_times():
    time = np.linspace(0.5e-9, 3.5e-9, 3001)
    value = np.sin(2 * math.pi * 0.5e9 * time)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    assert rises == pytest.approx([2e-9], abs=1e-13)
    assert falls == pytest.approx([1e-9, 3e-9], abs=1e-13)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


def test_sampler_error_known_step():
    errors = np.full(5, 20e-12)
    time, ref, i_diff, held = loop_waves(errors)
    edges, sampled = measure.sampler_errors(time, ref, i_diff, held, VDD, 0.9e-9)
    assert len(edges) == 5
    # a factor of 2 or a wrong sign is far outside this
    assert sampled == pytest.approx(errors, abs=0.3e-12)


def test_sampler_error_sign_follows_the_crossing():
    errors = np.array([-30e-12, 15e-12])
    time, ref, i_diff, held = loop_waves(errors)
    _, sampled = measure.sampler_errors(time, ref, i_diff, held, VDD, 0.9e-9)
    assert sampled[0] < 0 < sampled[1]
    assert sampled == pytest.approx(errors, abs=0.5e-12)


def test_timing_error_known_step():
    errors = np.array([20e-12, 10e-12, -5e-12])
    time, ref, i_diff, _ = loop_waves(errors)
    edges = measure.crossings(time, ref, VDD / 2, "rise")
    falls = measure.crossings(time, i_diff, 0.0, "fall")
    assert measure.timing_errors(edges, falls) == pytest.approx(errors, abs=0.2e-12)


def test_timing_error_unwraps_past_half_cycle():
    errors = np.linspace(250e-12, 420e-12, 6)
    time, ref, i_diff, _ = loop_waves(errors)
    edges = measure.crossings(time, ref, VDD / 2, "rise")
    falls = measure.crossings(time, i_diff, 0.0, "fall")
    unwrapped = measure.timing_errors(edges, falls)
    # the last cycles lie beyond 312 ps; wrapped they would read about -205 ps
    assert unwrapped == pytest.approx(errors, abs=0.2e-12)


def test_timing_error_fails_on_missing_crossings():
    edges = T_REF * np.arange(1, 4)
    falls = np.array([edges[0] - 10e-12])
    with pytest.raises(measure.MeasureError):
        measure.timing_errors(edges, falls)


def test_lock_error_reads_a_slow_tail():
    cycles = np.arange(1, 41)
    tail = 20e-12 * np.exp(-cycles / 30.0)
    figure, valid = measure.lock_error(tail, tail, np.zeros(40, bool), 0)
    assert valid
    assert figure == pytest.approx(tail[30], rel=1e-9)


def test_lock_error_takes_the_larger_reading_in_both_orders():
    flat = np.zeros(40)
    spread = np.zeros(40)
    spread[35] = 8e-12
    big = np.zeros(40)
    big[32] = -6e-12
    figure, _ = measure.lock_error(big, spread, np.zeros(40, bool), 0)
    assert figure == pytest.approx(8e-12)
    big[32] = -9e-12
    figure, _ = measure.lock_error(big, spread, np.zeros(40, bool), 0)
    assert figure == pytest.approx(9e-12)
    figure, _ = measure.lock_error(flat, flat, np.zeros(40, bool), 0)
    assert figure == 0


def test_lock_error_is_void_with_com_q_or_a_passed_pulse():
    errors = np.zeros(40)
    com_q = np.zeros(40, bool)
    com_q[33] = True
    assert measure.lock_error(errors, errors, com_q, 0)[1] is False
    assert measure.lock_error(errors, errors, np.zeros(40, bool), 1)[1] is False
    # com_q high before the window does not void it
    early = np.zeros(40, bool)
    early[5] = True
    assert measure.lock_error(errors, errors, early, 0)[1] is True


def test_lock_error_needs_forty_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_error(np.zeros(39), np.zeros(39), np.zeros(39, bool), 0)


def test_high_in_cycles_and_pulses():
    time = np.linspace(0, 30e-9, 3001)
    signal = np.where((time > 12e-9) & (time < 13e-9), VDD, 0.0)
    edges = np.array([0.0, 10e-9, 20e-9])
    assert list(measure.high_in_cycles(time, signal, edges, VDD)) == [False, True, False]
    assert measure.pulses(time, signal, VDD, 0, 30e-9) == 1
    assert measure.pulses(time, signal, VDD, 13e-9, 30e-9) == 0


def test_average_power_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(time, current, VDD, 0, 4e-9) == pytest.approx(1.8e-3, rel=1e-6)
    assert measure.average_power(time, current, VDD, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-6)
    # a source that takes power reads negative
    assert measure.average_power(time, -current, VDD, 0, 10e-9) < 0


def test_average_power_window_outside_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros(11), VDD, 5e-9, 20e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(vctrl)\n 0.0 0.0 0.9\n 1e-12 0.1 0.9\n 2e-12 0.2 0.91\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(ref)", "v(vctrl)"]
    assert waves["v(vctrl)"][2] == pytest.approx(0.91)


@pytest.mark.parametrize("text", [
    " time v(ref)\n 0 0\n 1e-12 oops\n 2e-12 0\n",
    " time v(ref)\n 0 0\n 1e-12\n 2e-12 0\n",
    " time v(ref)\n 0 0\n 2e-12 0\n 1e-12 0\n",
    " time v(ref)\n 0 nan\n 1e-12 0\n 2e-12 0\n",
    " time v(ref)\n",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_sampler_errors_fail_without_i_clock():
    time = np.linspace(0, 20e-9, 2001)
    ref = np.where((time % T_REF) < T_REF / 2, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sampler_errors(time, ref, np.full_like(time, 0.3), np.zeros_like(time), VDD, 0.9e-9)


F_OSC = 3.2e9


def test_frequency_known_clock():
    time = np.arange(0, 5e-9, 2e-12)
    diff = np.sin(2 * math.pi * F_OSC * time + 0.3)
    assert measure.frequency(time, diff, 1e-9, 4e-9) == pytest.approx(F_OSC, rel=1e-5)


def test_frequency_fails_without_crossings():
    time = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 0.2), 1e-9, 4e-9)


def test_period_frequencies_need_a_clock():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.period_frequencies(time, np.ones_like(time), 0, time[-1])


def test_clock_phase_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    diff = np.sin(2 * math.pi * F_OSC * time + 1.0)
    at = np.array([1e-9, 1.05e-9, 2e-9])
    phase = measure.clock_phase(time, diff, at)
    # rising crossings count as 0 and falling ones as pi; the first crossing here is a fall at 106 ps
    expected = 2 * math.pi * F_OSC * at + 1.0
    assert phase == pytest.approx(expected, abs=2e-3)


def test_clock_phase_fails_outside_the_crossings():
    time = np.arange(0, 3e-9, 1e-12)
    diff = np.sin(2 * math.pi * F_OSC * time + 1.0)
    with pytest.raises(measure.MeasureError):
        measure.clock_phase(time, diff, [0.05e-9])


def test_clock_phase_fails_on_a_garbled_clock():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.clock_phase(time, np.full_like(time, 0.4), [1e-9])


def test_harmonic_fit_known_terms():
    theta = np.linspace(0, 6 * math.pi, 900)
    value = 0.68 + 0.45 * np.cos(theta) - 0.2 * np.sin(theta) + 0.08 * np.sin(3 * theta)
    mean, terms, residual = measure.harmonic_fit(theta, value, (1, 3))
    assert mean == pytest.approx(0.68, abs=1e-9)
    assert terms[1] == pytest.approx((0.45, -0.2), abs=1e-9)
    assert terms[3] == pytest.approx((0.0, 0.08), abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("theta, value", [(np.arange(4.0), np.arange(4.0)),
                                          (np.arange(40.0), np.arange(39.0)),
                                          (np.arange(40.0), np.r_[np.arange(39.0), np.nan])])
def test_harmonic_fit_fails_on_short_or_garbled_input(theta, value):
    with pytest.raises(measure.MeasureError):
        measure.harmonic_fit(theta, value, (1, 3))


def counting_waves(cycles_per_period, fb_per_period, f_ref=1e8, step=2e-12):
    """An oscillator with the given whole cycles in each reference period, and fb rising as asked."""
    edges = 1e-9 + np.arange(len(cycles_per_period) + 1) / f_ref
    time = np.arange(0, edges[-1] + 1e-9, step)
    knots = np.concatenate([[0.0], np.cumsum(cycles_per_period)]) + 0.25
    cycles = np.interp(time, edges, knots, left=None, right=None)
    before, after = time < edges[0], time > edges[-1]
    slope_first = cycles_per_period[0] * f_ref
    slope_last = cycles_per_period[-1] * f_ref
    cycles[before] = knots[0] - (edges[0] - time[before]) * slope_first
    cycles[after] = knots[-1] + (time[after] - edges[-1]) * slope_last
    osc = np.sin(2 * math.pi * cycles)
    fb = np.zeros_like(time)
    for start, count in zip(edges[:-1], fb_per_period):
        for k in range(count):
            at = start + (k + 1) * 2e-9
            fb[(time >= at) & (time < at + 1e-9)] = VDD
    return time, osc, fb, edges


def test_cycle_counts_and_count_error_in_lock():
    time, osc, fb, edges = counting_waves([32, 32, 32], [1, 1, 1])
    cycles, fb_edges = measure.cycle_counts(time, osc, fb, edges, VDD)
    assert list(cycles) == [32, 32, 32]
    assert list(fb_edges) == [1, 1, 1]
    assert measure.count_error(cycles, fb_edges) == 0


def test_cycle_counts_sees_an_extra_cycle():
    time, osc, fb, edges = counting_waves([32, 33, 32], [1, 1, 1])
    cycles, fb_edges = measure.cycle_counts(time, osc, fb, edges, VDD)
    assert list(cycles) == [32, 33, 32]
    assert measure.count_error(cycles, fb_edges) == 1


def test_count_error_takes_the_worst_period_in_both_orders():
    assert measure.count_error([31, 34], [1, 1]) == 2
    assert measure.count_error([34, 31], [1, 1]) == 2
    # a missing or doubled fb edge is a whole fb period
    assert measure.count_error([32, 32], [1, 0]) == 32
    assert measure.count_error([32, 32], [2, 1]) == 32


@pytest.mark.parametrize("cycles, fb", [([], []), ([32, 32], [1])])
def test_count_error_fails_on_missing_counts(cycles, fb):
    with pytest.raises(measure.MeasureError):
        measure.count_error(cycles, fb)


def test_correction_sign_known_cases():
    shrinking = [10e-12, 8e-12, 6e-12]
    assert measure.correction_sign_ok(shrinking, [0.67, 0.671, 0.672], 48e6)
    # vctrl moving the wrong way, or the error growing, fails
    assert not measure.correction_sign_ok(shrinking, [0.67, 0.669, 0.668], 48e6)
    assert not measure.correction_sign_ok(shrinking[::-1], [0.67, 0.671, 0.672], 48e6)
    # a negative step wants vctrl down; a negative tuning gain flips the way
    assert measure.correction_sign_ok([-10e-12, -7e-12], [0.67, 0.668], 48e6)
    assert measure.correction_sign_ok(shrinking, [0.67, 0.669, 0.668], -48e6)
    assert not measure.correction_sign_ok(shrinking, [0.67, 0.67, 0.67], 48e6)


@pytest.mark.parametrize("errors, vctrl", [([10e-12], [0.67]), ([0.0, 1e-12], [0.67, 0.68]),
                                           ([10e-12, np.nan], [0.67, 0.68])])
def test_correction_sign_fails_on_missing_or_garbled(errors, vctrl):
    with pytest.raises(measure.MeasureError):
        measure.correction_sign_ok(errors, vctrl, 48e6)


def test_model_error_known_answer():
    transistor = [10e-12, 6e-12, 3e-12]
    model = [10e-12, 5e-12, 3.5e-12]
    assert measure.model_error_pct(transistor, model) == pytest.approx(10.0)
    # a negative step is a share of its size
    assert measure.model_error_pct([-10e-12, -6e-12], [-10e-12, -8e-12]) == pytest.approx(20.0)


def test_model_error_takes_the_largest_difference_in_both_orders():
    transistor = [20e-12, 10e-12, 5e-12, 2e-12]
    early = [20e-12, 14e-12, 5.5e-12, 2e-12]
    late = [20e-12, 10.5e-12, 5e-12, 6e-12]
    assert measure.model_error_pct(transistor, early) == pytest.approx(20.0)
    assert measure.model_error_pct(transistor, late) == pytest.approx(20.0)
    late[3] = 5e-12
    assert measure.model_error_pct(transistor, late) == pytest.approx(15.0)


@pytest.mark.parametrize("transistor, model", [([], []), ([10e-12, 5e-12], [10e-12]), ([0.0, 1e-12], [0.0, 1e-12]),
                                               ([10e-12, np.nan], [10e-12, 5e-12])])
def test_model_error_fails_on_missing_or_garbled(transistor, model):
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(transistor, model)


def test_edge_after_reference_known_answer():
    edges = [10e-9, 20e-9, 30e-9, 40e-9]
    assert measure.edge_after_reference(edges, 31.53e-9)[0] == 2
    assert measure.edge_after_reference(edges, 31.53e-9)[1] == pytest.approx(1.53e-9, abs=1e-15)
    assert measure.edge_after_reference(edges, 20e-9) == (1, 0.0)
    assert measure.edge_after_reference(edges, 48.6e-9)[0] == 3


@pytest.mark.parametrize("edges, at", [([], 1e-9), ([10e-9, 20e-9], 5e-9), ([20e-9, 10e-9], 15e-9),
                                       ([10e-9, float("nan")], 15e-9), ([10e-9, 20e-9], float("nan"))])
def test_edge_after_reference_fails_on_missing_or_garbled(edges, at):
    with pytest.raises(measure.MeasureError):
        measure.edge_after_reference(edges, at)
