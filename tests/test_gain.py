import math

import numpy as np
import pytest

from benches import gain, measure

PS = 1e-12
FC = 1e-15


# charge of each reference period

def test_period_charges_of_a_known_pulse_train():
    time = np.linspace(0, 40e-9, 40001)
    edges = np.array([5e-9, 15e-9, 25e-9])
    # 10 uA for 1 ns after each edge, 20 uA after the second
    current = np.zeros_like(time)
    for k, edge in enumerate(edges):
        current[(time >= edge + 1e-9) & (time < edge + 2e-9)] = 10e-6 * (2 if k == 1 else 1)
    charges = gain.period_charges(time, current, edges)
    assert charges == pytest.approx([10 * FC, 20 * FC, 10 * FC], rel=2e-3)


def test_period_charges_refuse_a_period_outside_the_run():
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(gain.GainError):
        gain.period_charges(time, np.zeros_like(time), [5e-9])


# charge against timing error

def test_detector_gain_reads_a_known_line_of_both_signs():
    errors = np.array([0, 20, 20, -20, -20, 10, -10]) * PS
    charges = 1.7 * FC / PS * errors + 3 * FC
    slope, intercept, r = gain.positive_gain(errors, charges, "charge")
    assert slope * 1e3 == pytest.approx(1.7, rel=1e-9)
    assert intercept == pytest.approx(3 * FC, rel=1e-6)
    assert r == pytest.approx(1.0)
    # half the charge must read half the gain
    assert gain.positive_gain(errors, charges / 2, "charge")[0] * 1e3 == pytest.approx(0.85, rel=1e-9)


def test_detector_gain_fails_on_a_swapped_sign():
    errors = np.array([-20, -10, 0, 10, 20]) * PS
    with pytest.raises(gain.GainError, match="wrong sign"):
        gain.positive_gain(errors, -1.7 * FC / PS * errors, "charge")


def test_detector_gain_needs_errors_of_both_signs():
    errors = np.array([2, 10, 20]) * PS
    with pytest.raises(gain.GainError, match="both signs"):
        gain.positive_gain(errors, 1.7 * FC / PS * errors, "charge")


def test_detector_gain_refuses_scatter_and_garbled_input():
    errors = np.array([-20, -10, 0, 10, 20]) * PS
    with pytest.raises(gain.GainError, match="not a line"):
        gain.positive_gain(errors, np.array([0, 30, -30, 30, 5]) * FC, "charge")
    with pytest.raises(gain.GainError):
        gain.positive_gain(errors, np.array([0, 1, math.nan, 3, 4]) * FC, "charge")
    with pytest.raises(gain.GainError):
        gain.positive_gain(errors[:2], errors[:2], "charge")
    with pytest.raises(gain.GainError):
        gain.positive_gain(errors, errors[:4], "charge")


def test_pulse_windows_find_one_pulse_an_edge():
    time = np.linspace(0, 30e-9, 30001)
    pulse = np.where(((time > 7e-9) & (time < 7.8e-9)) | ((time > 17e-9) & (time < 17.8e-9)), 1.8, 0.0)
    windows = gain.pulse_windows(time, pulse, 1.8, [5e-9, 15e-9])
    assert [end - begin for begin, end in windows] == pytest.approx([0.8e-9, 0.8e-9], abs=3e-12)
    with pytest.raises(gain.GainError):
        gain.pulse_windows(time, pulse, 1.8, [25e-9])


# oscillator gain through a lag

def step_response(kvco, tau, drift=0.0):
    """A clock whose frequency follows a stepped vctrl through a known lag, and that vctrl."""
    step = 1e-15
    time = np.arange(0, 36e-9, step * 1000)
    at = [2e-9, 13e-9, 24e-9]
    vctrl = np.full_like(time, 0.75)
    for when, level in zip(at, (0.79, 0.71, 0.75)):
        vctrl[time >= when] = level
    lag = measure.lagged(time, vctrl, tau)(time)
    freq = 3.2e9 + kvco * (lag - 0.75) + drift * (time - time.mean()) * 1e9
    phase = np.concatenate([[0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))])
    diff = np.sin(2 * math.pi * phase)
    return time, diff, vctrl


@pytest.mark.parametrize("kvco, tau", [(55e6, 2.7e-9), (30e6, 0.5e-9), (60e6, 6e-9)])
def test_lag_fit_reads_a_known_gain_and_lag(kvco, tau):
    time, diff, vctrl = step_response(kvco, tau, drift=0.02e6)
    mid, freq = measure.period_frequencies(time, diff, 0, time[-1])
    found = gain.lag_fit(mid, freq, time, vctrl)
    assert found["gain"] == pytest.approx(kvco, rel=0.02)
    assert found["tau"] == pytest.approx(tau, rel=0.05)
    assert found["drift"] == pytest.approx(0.02e6, rel=0.2)


def test_lag_fit_sees_a_falling_gain():
    time, diff, vctrl = step_response(-55e6, 2e-9)
    mid, freq = measure.period_frequencies(time, diff, 0, time[-1])
    assert gain.lag_fit(mid, freq, time, vctrl)["gain"] == pytest.approx(-55e6, rel=0.02)


def test_lag_fit_refuses_a_flat_vctrl_and_garbled_input():
    time, diff, vctrl = step_response(55e6, 2e-9)
    mid, freq = measure.period_frequencies(time, diff, 0, time[-1])
    with pytest.raises(gain.GainError, match="never steps"):
        gain.lag_fit(mid, freq, time, np.full_like(vctrl, 0.75))
    with pytest.raises(gain.GainError):
        gain.lag_fit(mid[:5], freq[:5], time, vctrl)
    bad = freq.copy()
    bad[3] = math.nan
    with pytest.raises(gain.GainError):
        gain.lag_fit(mid, bad, time, vctrl)
    with pytest.raises(gain.GainError, match="outside"):
        gain.lag_fit(mid + 5e-9, freq, time, vctrl)


def test_static_slope_of_a_quadratic():
    points = [0.66, 0.74, 0.82]
    freqs = [3.2e9 + 55e6 * (v - 0.74) - 5e6 * (v - 0.74) ** 2 for v in points]
    assert gain.static_slope(points, freqs, 0.74) == pytest.approx(55e6, rel=1e-9)
    assert gain.static_slope(points, freqs, 0.84) == pytest.approx(54e6, rel=1e-9)
    with pytest.raises(gain.GainError):
        gain.static_slope(points[:2], freqs[:2], 0.74)


# the gain file

def values():
    return {"gain_band": 6, "gain_tpul": 0, "kd_fc_ps": 1.18, "held_slope_mv_ps": 4.1, "kvco_loop_mhz_v": 48.0,
            "osc_lag_ns": 2.7, "kvco_static_mhz_v": 55.3}


def test_gain_file_has_its_header_and_keys():
    text = gain.gain_file_text("tt", values())
    lines = text.splitlines()
    assert lines[0].startswith("# Written by benches/gain.py") and "tt" in lines[0]
    keys = dict(line.split() for line in lines[1:])
    assert keys["gain_band"] == "6" and keys["gain_tpul"] == "0"
    assert float(keys["kd_fc_ps"]) == pytest.approx(1.18)
    assert float(keys["osc_lag_ns"]) == pytest.approx(2.7)


def test_gain_file_refuses_a_missing_or_bad_value():
    partial = values()
    del partial["osc_lag_ns"]
    with pytest.raises(gain.GainError, match="osc_lag_ns"):
        gain.gain_file_text("tt", partial)
    bad = values()
    bad["kd_fc_ps"] = math.nan
    with pytest.raises(gain.GainError):
        gain.gain_file_text("tt", bad)


def test_fitted_values_predict_the_block_gain(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("pump_gm 0.0005\nsampler_slope 4e+09\ntpul_quarter 1.5e-10\nlf_r 5000\n")
    found = gain.fitted_values(path, 1)
    assert found["width"] == pytest.approx(0.9e-9)
    assert found["kd"] * 1e3 == pytest.approx(0.0005 * 4e9 * 0.9e-9 * 1e3)
    path.write_text("pump_gm 0.0005\nsampler_slope x\n")
    with pytest.raises(SystemExit):
        gain.fitted_values(path, 1)


def test_clear_of_edges_drops_periods_near_an_edge():
    mid = np.array([1.0, 4.9, 5.5, 6.4, 7.0]) * 1e-9
    keep = gain.clear_of_edges(mid, [5e-9])
    assert list(keep) == [True, False, False, False, True]
    assert all(gain.clear_of_edges(mid, []))


def test_window_integral_of_a_ramp_and_an_empty_window():
    time = np.linspace(0, 1e-9, 11)
    assert gain.window_integral(time, time * 1e9, 0.25e-9, 0.75e-9) == pytest.approx(0.25e-9, rel=1e-9)
    with pytest.raises(gain.GainError):
        gain.window_integral(time, time, 0.5e-9, 0.5e-9)
