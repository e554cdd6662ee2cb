import math
import re

import numpy as np
import pytest

from benches import deck, fit

L_TANK = 2e-9
C0 = 1.13e-12
CSTEP = 23e-15
CVAR = [22e-15, 11e-15, 0.0, -8e-15, -13e-15]


def lc(band, index):
    return 1 / (2 * math.pi * math.sqrt(L_TANK * (C0 + band * CSTEP + CVAR[index])))


def measured(bands):
    return {(band, v): lc(band, k) for band in bands for k, v in enumerate(fit.VCTRL_POINTS)}


# band table

def test_tank_fit_recovers_a_known_lc_curve():
    found = fit.fit_tank(measured([0, 5, 6, 7, 15]), L_TANK)
    assert found["c0"] == pytest.approx(C0, rel=1e-9)
    assert found["cstep"] == pytest.approx(CSTEP, rel=1e-7)
    assert found["cvar"] == pytest.approx(CVAR, abs=1e-22)
    assert fit.tank_frequency(found, 11, 1) == pytest.approx(lc(11, 1), rel=1e-10)


def test_tank_fit_from_the_end_bands_alone():
    found = fit.fit_tank(measured([0, 15]), L_TANK)
    assert fit.tank_frequency(found, 6, 3) == pytest.approx(lc(6, 3), rel=1e-10)


def test_band_table_keeps_measured_bands_and_fills_the_rest():
    points = measured([0, 15])
    points[(0, 0.9)] *= 1.001
    found = fit.fit_tank(points, L_TANK)
    table, sources = fit.band_table(found, points)
    assert sources[0] == "measured" and sources[15] == "measured" and sources[7] == "fitted"
    assert table[0][2] == points[(0, 0.9)]
    assert len(table) == 16 and all(len(row) == 5 for row in table.values())


@pytest.mark.parametrize("band", [0, 15])
def test_fit_error_is_the_largest_in_either_band(band):
    points = measured([0, 7, 15])
    points[(band, 1.1)] *= 1.002
    points[(15 - band, 0.5)] *= 1.0005
    error = fit.fit_error(fit.fit_tank(points, L_TANK), points)
    assert 0.001 < error < 0.002


def test_tank_fit_needs_two_bands():
    with pytest.raises(fit.FitError):
        fit.fit_tank(measured([7]), L_TANK)


def table_with_targets(targets):
    """Bands with a 100 MHz/V slope whose 3.2 GHz points sit at the given voltages."""
    return {band: [3.2e9 + 100e6 * (v - vt) for v in fit.VCTRL_POINTS] for band, vt in targets.items()}


@pytest.mark.parametrize("targets, band", [
    ({3: 0.70, 4: 0.95, 5: 1.20}, 4),
    ({3: 1.20, 4: 0.85, 5: 0.70}, 4),
    ({3: 0.50, 4: 1.30, 5: 1.00}, 5),
])
def test_preset_is_nearest_the_middle_within_the_window(targets, band):
    assert fit.choose_preset(table_with_targets(targets))[0] == band


def test_preset_fails_when_no_band_holds_the_target_in_the_window():
    with pytest.raises(fit.FitError):
        fit.choose_preset(table_with_targets({0: 0.52, 1: 1.28}))


# pushing and picks

def test_pushing_sign_and_factor():
    assert fit.pushing(3.199e9, 3.201e9, 0.05) == pytest.approx(20e6)
    assert fit.pushing(101e-12, 99e-12, 0.05) == pytest.approx(-20e-12)


@pytest.mark.parametrize("widths", [[2.42e-9, 2.51e-9], [2.51e-9, 2.42e-9]])
def test_narrowest_side_of_the_dead_zone(widths):
    assert fit.narrowest(widths) == 2.42e-9


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_in_either_order(order):
    trials = [(-4e-3, False), (4e-3, True), (0.0, True), (-2e-3, False), (-1e-3, True), (-1.5e-3, False)]
    assert fit.threshold(trials[::order]) == pytest.approx(-1.25e-3)


@pytest.mark.parametrize("trials", [[], [(1.0, True), (2.0, True)], [(1.0, True), (2.0, False)]])
def test_threshold_fails_without_a_clean_flip(trials):
    with pytest.raises(fit.FitError):
        fit.threshold(trials)


def test_current_per_quarter():
    quarters = [5, 5, 8, 8, 12, 12]
    assert fit.current_per_quarter(quarters, [20e-6 * n for n in quarters]) == pytest.approx(20e-6)


# waveform measurements

def sine(f, delay=0.0, stop=8e-9, step=1e-12, amplitude=0.5):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * f * (time - delay))


def test_frequency_of_a_sine():
    time, wave = sine(3.2e9)
    assert fit.frequency(time, wave) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_fails_on_a_stopped_oscillator():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.frequency(time, np.zeros_like(time))


def test_edge_delay_and_swing():
    time, osc = sine(3.2e9)
    _, clock = sine(1.6e9, delay=40e-12, amplitude=0.24)
    assert fit.edge_delay(time, osc, clock) == pytest.approx(40e-12, abs=0.1e-12)
    assert fit.peak(clock) == pytest.approx(0.24, rel=1e-4)
    # a rising-only target one half period of the source later reads as such
    _, out = sine(3.2e9, delay=-40e-12)
    assert fit.edge_delay(time, osc, out, "rise") == pytest.approx(1 / 3.2e9 - 40e-12, abs=0.1e-12)


def test_falling_slope_of_a_sine():
    time, wave = sine(1.6e9, amplitude=0.25)
    assert fit.falling_slope(time, wave) == pytest.approx(-2 * math.pi * 1.6e9 * 0.25, rel=1e-3)


def test_trace_back_through_a_ripple_chain():
    clock = np.arange(20) * 625e-12
    first = clock[::2] + 90e-12
    second = first[::2] + 110e-12
    fb = second[1:] + 200e-12
    assert fit.trace_back(fb[2], [second, first, clock], 625e-12) == pytest.approx(400e-12)


def test_trace_back_fails_on_a_missing_edge():
    with pytest.raises(fit.FitError):
        fit.trace_back(5e-9, [np.array([1e-9])], 625e-12)


def test_sampler_slope_known_and_sign():
    errors = np.array([12, 2, -8, -18, -28, -38, -90]) * 1e-12
    held = 4.5e9 * (errors + 13e-12)
    # a compressed far point must stay out of the fit
    held[-1] = -0.1
    assert fit.sampler_slope(errors, held, 35e-12) == pytest.approx(4.5e9)
    assert fit.sampler_slope(errors[::-1], held[::-1], 35e-12) == pytest.approx(4.5e9)
    assert fit.sampler_slope(errors, -held, 35e-12) == pytest.approx(-4.5e9)


@pytest.mark.parametrize("held", [[0.1, 0.2, 0.3], [0.1, -0.1, 0.1]])
def test_sampler_slope_fails_without_one_zero(held):
    with pytest.raises(fit.FitError):
        fit.sampler_slope(np.array([10, 0, -10]) * 1e-12, np.array(held), 35e-12)


def sampler_waves(slope, supply=1.8, delay=40e-12, stop=46e-9, first=fit.SWEEP_FIRST, period=fit.SWEEP_PERIOD):
    time = np.arange(0, stop, 1e-12)
    source = -0.5 * np.sin(2 * math.pi * 1.6e9 * time)
    edges = first + period * np.arange(int((stop - first) / period) + 1)
    ref = np.zeros_like(time)
    track = np.full_like(time, supply)
    held = np.zeros_like(time)
    for edge in edges:
        ref[(time >= edge) & (time < edge + period / 2)] = 1.8
        track[(time >= edge + delay) & (time < edge + period / 2)] = 0.0
        cross = round(edge * 1.6e9) / 1.6e9
        # the held zero sits near the third edge of the sweep
        held[time >= edge] = slope * (cross - edge - 97e-12)
    return {"time": time, "v(ref)": ref, "v(xs.track)": track, "source_diff": source, "i_diff": 0.9 * source,
            "held": held}


def test_sampler_figures_from_known_waves():
    runs = {"zero": sampler_waves(0.0, stop=7.2e-9, first=4.8e-9), "sweep": sampler_waves(4.5e9),
            "low": sampler_waves(0.0, 1.75, 44e-12, 7.2e-9, 4.8e-9), "high": sampler_waves(0.0, 1.85, 42e-12, 7.2e-9, 4.8e-9)}
    runs["zero"]["held"][:] = -2e-3
    input_slope = -0.9 * 0.5 * 2 * math.pi * 1.6e9
    found = fit.sampler_figures(runs, 1.8, 1.1 * input_slope)
    assert found["slope"] == pytest.approx(1.1 * 4.5e9, rel=2e-3)
    assert found["kick_offset"] == -2e-3
    assert found["clock_delay"] == pytest.approx(40e-12, abs=1.5e-12)
    assert found["push_clk"] == pytest.approx(-20e-12, abs=1.5e-12)


def test_div16_delay_through_the_stages():
    time = np.arange(0, 45e-9, 2e-12)
    clock = np.sin(2 * math.pi * 1.6e9 * time)

    def square(rises, width):
        wave = np.zeros_like(time)
        for rise in rises:
            wave[(time >= rise) & (time < rise + width)] = 1.8
        return wave

    i_rises = np.arange(1, 72) / 1.6e9
    ck1 = i_rises + 150e-12
    stages, previous = {}, ck1
    for k in range(1, 5):
        rises = previous[::2] + 100e-12
        stages[k] = rises
        previous = rises
    fb = stages[4][stages[4] > 8e-9] + 60e-12
    run = {"time": time, "i_diff": clock, "v(xdut.ck1)": square(ck1, 300e-12), "v(fb)": square(fb, 4e-9)}
    run.update({f"v(xdut.s{k})": square(stages[k], 312.5e-12 * 2 ** k) for k in range(1, 5)})
    assert fit.div16_delay(run, 1.8) == pytest.approx(610e-12, abs=3e-12)


def test_window_mean():
    time = np.linspace(0, 20e-9, 2001)
    value = np.where((time > 9e-9) & (time < 11e-9), 100e-6, 0.0)
    assert fit.window_mean(time, value, 7e-9, 17e-9) == pytest.approx(20e-6, rel=1e-2)
    with pytest.raises(fit.FitError):
        fit.window_mean(time, value, 7e-9, 27e-9)


def test_pump_figures_from_known_pulses():
    time = np.linspace(0, 27.5e-9, 27501)
    ref = np.where((time % 10e-9 > 7.5e-9) | (time < 0), 1.8, 0.0)
    pulse = np.zeros_like(time)
    current = np.zeros_like(time)
    for edge, width, amps in ((7.5e-9, 1.25e-9, 40e-6), (17.5e-9, 0.78e-9, -40e-6)):
        inside = (time > edge + 1.97e-9) & (time < edge + 1.97e-9 + width)
        pulse[inside], current[inside] = 1.8, amps
    found = fit.pump_figures({"time": time, "v(ref)": ref, "v(xp.pulse_n)": pulse, "i(vctl)": current}, 1.8, 2)
    assert found[0]["start"] == pytest.approx(1.97e-9, abs=2e-12)
    assert found[0]["width"] == pytest.approx(1.25e-9, abs=2e-12)
    assert found[1]["width"] == pytest.approx(0.78e-9, abs=2e-12)
    assert found[0]["current"] == pytest.approx(5e-6, rel=1e-2)
    assert found[1]["current"] == pytest.approx(-40e-6 * 0.078, rel=1e-2)
    with pytest.raises(fit.FitError):
        fit.pump_figures({"time": time, "v(ref)": ref, "v(xp.pulse_n)": pulse, "i(vctl)": current}, 1.8, 3)


def test_steps_hold_each_level_for_a_cycle():
    assert fit.steps([0.77, 0.73, 0.75], 7.8e-9) == ("pwl(0 0.77000 1.7800e-08 0.77000 1.7850e-08 0.73000 "
                                                      "2.7800e-08 0.73000 2.7850e-08 0.75000)")


def test_filter_elements_of_a_known_network():
    r, c1, c2, omega = 5.5e3, 46e-12, 2.9e-12, 2 * math.pi * 1e6
    branch = r + 1 / (1j * omega * c1)
    impedance = 1 / (1j * omega * c2 + 1 / branch)
    v_ctrl = -1.0 * impedance
    v_c1 = v_ctrl / branch / (1j * omega * c1)
    found = fit.filter_elements(omega, v_ctrl, v_c1, -1.0)
    assert found == pytest.approx((r, c1, c2), rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.filter_elements(omega, v_ctrl, v_c1, 1.0)


# missing or garbled ngspice output

def test_waves_fail_on_missing_and_garbled_files(tmp_path):
    class Env:
        folder = tmp_path

    with pytest.raises(fit.FitError):
        fit.waves(Env, "tank1_b00_v05")
    (tmp_path / "tank1_b00_v05.txt").write_text("time osc_diff\n1e-9 0.1\n2e-9 oops\n3e-9 0.2\n")
    with pytest.raises(fit.FitError):
        fit.waves(Env, "tank1_b00_v05")


@pytest.mark.parametrize("text", ["", "cmp_trial = 1e-3\n", "cmp_trial = 1e-3 maybe\n"])
def test_trials_fail_on_missing_or_garbled_lines(text):
    with pytest.raises(fit.FitError):
        fit.trials(text, "cmp_trial")


def test_trials_read():
    assert fit.trials("cmp_trial = -4e-3 0\ncmp_trial = 4e-3 1\n", "cmp_trial") == [(-4e-3, False), (4e-3, True)]


def test_a_failed_deck_stops_the_fit(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    def run(*args, **kwargs):
        (tmp_path / "pfd.log").write_text("Initial Transient Solution\npfd_trial_0 = 2e-9 1\n")
        return Done()

    class Env:
        folder = tmp_path

    monkeypatch.setattr(deck.subprocess, "run", run)
    with pytest.raises(SystemExit):
        fit.run_deck(Env, "pfd", "* deck\n.control\n.endc\n.end\n")


GAINS = "gain_band 6\ngain_tpul 3\nkd_fc_ps 1.89\nheld_slope_mv_ps 4.51\nkvco_loop_mhz_v 47\nosc_lag_ns 2\nkvco_static_mhz_v 55\n"


def test_gains_read_back(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("# Written by benches/gain.py\n" + GAINS)
    gains = fit.read_gains(path)
    assert gains["kd_fc_ps"] == 1.89 and gains["kvco_loop_mhz_v"] == 47 and gains["gain_tpul"] == 3
    assert gains["osc_lag_ns"] == 2 and gains["path"] == path


@pytest.mark.parametrize("body, message", [
    (GAINS.replace("kd_fc_ps 1.89\n", ""), "no kd_fc_ps"),
    (GAINS.replace("held_slope_mv_ps 4.51", "held_slope_mv_ps 4.51mV"), "no held_slope_mv_ps|garbled"),
    (GAINS.replace("kd_fc_ps 1.89", "kd_fc_ps -1.89"), "positive"),
    (GAINS.replace("osc_lag_ns 2", "osc_lag_ns -2"), "negative"),
    (GAINS.replace("gain_tpul 3", "gain_tpul 8"), "out of range"),
    (GAINS.replace("gain_tpul 3", "gain_tpul 2.5"), "out of range"),
])
def test_gains_refuse_a_bad_file(tmp_path, body, message):
    path = tmp_path / "gain.txt"
    path.write_text(body)
    with pytest.raises(fit.FitError, match=message):
        fit.read_gains(path)
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_gains(tmp_path / "absent.txt")
