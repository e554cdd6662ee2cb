import math

import numpy as np
import pytest

from benches import measure
from model import noise_budget as nb


# integration

def test_flat_density_over_a_decade_range_gives_the_hand_figure():
    # L = -100 dBc/Hz from 10 kHz to 10 MHz: 2 x 1e-10 x 9.99e6 rad^2, over 2 pi 3.2 GHz
    f = nb.integration_grid()
    s_phi = nb.phase_psd_from_dbc(np.full_like(f, -100.0))
    expected = math.sqrt(2e-10 * (10e6 - 10e3)) / (2 * math.pi * 3.2e9)
    assert expected == pytest.approx(2.2234e-12, rel=1e-4)
    assert nb.rms_jitter(f, s_phi) == pytest.approx(expected, rel=1e-9)


def test_flat_density_over_one_decade():
    # -110 dBc/Hz from 1 to 10 MHz: sqrt(2e-11 x 9e6) = 13.4 mrad, 0.667 ps at 3.2 GHz
    f = nb.integration_grid((1e6, 10e6))
    s_phi = nb.phase_psd_from_dbc(np.full_like(f, -110.0))
    assert nb.rms_jitter(f, s_phi) == pytest.approx(0.66728e-12, rel=1e-4)


def test_falling_density_integrates_exactly():
    f = np.logspace(4, 7, 31)
    s_phi = 1e-2 / f ** 2
    assert nb.phase_variance(f, s_phi) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 1e7), rel=1e-9)
    s_phi = 1e-6 / f
    assert nb.phase_variance(f, s_phi) == pytest.approx(1e-6 * math.log(1e3), rel=1e-9)


def test_ssb_is_half_the_phase_density():
    assert nb.ssb_dbc(2e-12) == pytest.approx(-120.0)
    assert nb.phase_psd_from_dbc(-120.0) == pytest.approx(2e-12)


def test_reference_floor_is_carried_to_the_oscillator():
    # -150 dBc/Hz at 100 MHz is 30.1 dB higher at 3.2 GHz
    assert nb.ssb_dbc(nb.reference_input()) == pytest.approx(-150 + 20 * math.log10(32), abs=1e-9)


def test_sampled_white_error():
    assert nb.sampled_white(1e-4) == pytest.approx(2e-12)


@pytest.mark.parametrize("psd", [np.array([1e-12, -1e-13, 1e-12]), np.array([1e-12, np.nan, 1e-12])])
def test_bad_density_fails(psd):
    with pytest.raises(nb.NoiseError):
        nb.phase_variance(np.array([1e4, 1e5, 1e6]), psd)


# loop shaping

def first_order():
    return nb.Loop(kpd=10e-6, kvco=50e6, r=8e3, c1=0, c2=0, delay=0)


def test_first_order_loop_corner():
    loop = first_order()
    corner = 10e-6 * 8e3 * 50e6
    assert corner == pytest.approx(4e6)
    assert loop.bandwidth() == pytest.approx(corner, rel=2e-3)
    assert abs(loop.high_pass(corner)) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert abs(loop.low_pass(corner)) ** 2 == pytest.approx(0.5, rel=1e-9)


def test_first_order_low_pass_of_a_flat_input():
    loop = first_order()
    f = nb.integration_grid()
    out = nb.shaped(loop, f, {}, {"flat": np.full_like(f, 1e-12)})["flat"]
    corner = 4e6
    expected = 1e-12 * corner * (math.atan(10e6 / corner) - math.atan(10e3 / corner))
    assert nb.phase_variance(f, out) == pytest.approx(expected, rel=1e-4)


def test_planned_loop_bandwidth():
    # plan: 12.5 uA/rad, 40 MHz/V, 5.5 kohm, 46 pF, 2.9 pF, 3 ns gives 4.2 MHz
    loop = nb.Loop(12.5e-6, 40e6, 5.5e3, 46e-12, 2.9e-12, 3e-9)
    assert loop.bandwidth() == pytest.approx(4.2e6, rel=0.02)


def test_shaping_sends_each_side_through_its_own_transfer():
    loop = first_order()
    f = np.array([1e5, 4e6, 1e8])
    for first, second in (("a", "b"), ("b", "a")):
        out = nb.shaped(loop, f, {first: np.ones(3)}, {second: 2 * np.ones(3)})
        assert out[first] == pytest.approx(np.abs(loop.high_pass(f)) ** 2)
        assert out[second] == pytest.approx(2 * np.abs(loop.low_pass(f)) ** 2)
    assert out["b"][0] < 0.01 and out["a"][0] > 1.9


def test_detector_gain_from_the_plan():
    # 12.5 uA/rad of the 3.2 GHz oscillator is 2.513 fC/ps at the same code, or 5/8 of it measured at n = 5
    params = {"kd_fc_ps": 2.5133, "gain_tpul": 3, "tpul_code": 3, "tpul_quarter": 156.25e-12}
    assert nb.detector_gain(params) == pytest.approx(12.5e-6, rel=1e-4)
    params.update(kd_fc_ps=2.5133 * 5 / 8, gain_tpul=0)
    assert nb.detector_gain(params) == pytest.approx(12.5e-6, rel=1e-4)
    params["tpul_code"] = 7
    assert nb.detector_gain(params) == pytest.approx(12.5e-6 * 12 / 8, rel=1e-4)


def test_loop_takes_the_gains_of_the_core():
    params = {"kd_fc_ps": 2.5133, "gain_tpul": 3, "tpul_code": 3, "tpul_quarter": 156.25e-12, "kvco": 60e6,
              "kvco_loop_mhz_v": 50.0, "kvco_static_mhz_v": 60.0, "osc_lag_ns": 2.0, "lf_r": 5.5e3,
              "lf_c1": 46e-12, "lf_c2": 2.9e-12, "loop_delay": 3e-9}
    loop = nb.Loop.from_params(params)
    assert loop.kvco == pytest.approx(50e6)
    assert loop.lag == pytest.approx(2e-9)
    assert nb.held_slope({"held_slope_mv_ps": 4.5}) == pytest.approx(4.5e9)
    # at the lag's pole (79.6 MHz) the open loop is 3 dB down and turned by 45 degrees
    plain = nb.Loop(loop.kpd, loop.kvco, 5.5e3, 46e-12, 2.9e-12, 3e-9)
    pole = 1 / (2 * math.pi * 2e-9)
    ratio = loop.open_loop(pole) / plain.open_loop(pole)
    assert np.angle(ratio) == pytest.approx(-math.pi / 4, rel=1e-9)
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_gains_from_the_gain_file_when_the_parameter_file_has_none(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("\n".join(f"{key} 1.0" for key in nb.PARAMETER_KEYS) + "\n")
    with pytest.raises(nb.NoiseError, match="kd_fc_ps"):
        nb.read_params(path)
    gains = {key: 2.0 for key in nb.GAIN_KEYS}
    assert nb.read_params(path, gains)["kd_fc_ps"] == 2.0
    with pytest.raises(nb.NoiseError, match="positive"):
        nb.read_params(path, dict(gains, kd_fc_ps=-1.0))


def test_the_decks_read_the_fits_without_gains(tmp_path):
    path = tmp_path / "fits.txt"
    path.write_text("\n".join(f"{key} 1.0" for key in nb.PARAMETER_KEYS) + "\n")
    assert "kd_fc_ps" not in nb.read_params(path, need_gains=False)
    path.write_text("\n".join(f"{key} 1.0" for key in nb.PARAMETER_KEYS[1:]) + "\n")
    with pytest.raises(nb.NoiseError, match=nb.PARAMETER_KEYS[0]):
        nb.read_params(path, need_gains=False)


# sums and picks

def test_total_is_the_same_sum_in_both_orders():
    forward = {"osc": 0.3e-12, "pump": 0.4e-12}
    backward = {"pump": 0.4e-12, "osc": 0.3e-12}
    assert nb.total_jitter(forward) == pytest.approx(0.5e-12)
    assert nb.total_jitter(backward) == pytest.approx(0.5e-12)
    assert nb.largest_source(forward) == "pump"
    assert nb.largest_source(backward) == "pump"


def test_missing_contribution_fails():
    with pytest.raises(nb.NoiseError):
        nb.total_jitter({})
    with pytest.raises(nb.NoiseError):
        nb.total_jitter({"osc": float("nan")})


# oscillator sensitivity

def test_constant_sensitivity_passes_near_dc_noise():
    f = np.array([1e5, 1e6])
    freq = np.array([1e3, 1e6, 1e10])
    gamma = np.full(8, 2e11)
    psd = np.full((8, 3), 1e-22)
    s_phi = nb.oscillator_psd({"n": gamma}, {"n": psd}, f, freq)
    assert s_phi == pytest.approx((2e11) ** 2 * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-9)


def test_sinusoidal_sensitivity_passes_half_its_square_of_white_noise():
    f = np.array([1e5, 1e6])
    freq = np.array([1e3, 1e6, 1e10])
    x = 2 * np.pi * np.arange(16) / 16
    gamma = 3e11 * np.cos(x)
    psd = np.full((16, 3), 1e-22)
    s_phi = nb.oscillator_psd({"n": gamma}, {"n": psd}, f, freq)
    assert s_phi == pytest.approx((3e11) ** 2 / 2 * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-9)
    assert nb.harmonic_psd({"n": gamma}, {"n": psd}, f, freq) == pytest.approx(s_phi, rel=1e-9)


def test_kick_fit_recovers_steps_and_their_sign():
    period = 312.5e-12
    kicks = nb.kick_schedule(2e-9, period)
    truth = np.array([(0.3 if k % 2 else -0.5) * 1e-12 * (1 + k / 40) for k in range(len(kicks))])
    n = np.arange(int((kicks[-1][0] - 0.5e-9) / period) + 12)
    rises = 0.5e-9 + n * period * (1 + 2e-5 * (n / n[-1]) ** 2)
    for (moment, _, _), step in zip(kicks, truth):
        rises = rises + step * (rises > moment + nb.KICK_WIDTH / 2)
    steps, phases, fitted = nb.phase_steps(rises, kicks, period)
    # a later crossing is a phase lag
    assert steps == pytest.approx(-2 * math.pi * truth / period, rel=1e-3, abs=1e-6)
    assert fitted == pytest.approx(period, rel=1e-4)
    # one kick to the next moves 1/24 of a cycle, give or take the first kick's own step
    assert phases[1] - phases[0] == pytest.approx(2 * math.pi / nb.KICKS_TANK, abs=0.02)


def test_kick_fit_needs_crossings():
    with pytest.raises(nb.NoiseError):
        nb.phase_steps(np.arange(5) * 312.5e-12, nb.kick_schedule(1e-9, 312.5e-12), 312.5e-12)


def test_kick_source_carries_the_charge():
    line = nb.kick_source("ik", "osc_p", [(1e-9, "osc_p", 40e-15), (2e-9, "osc_p", -40e-15)])
    words = line.split("pwl(")[1].rstrip(")").split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(0.0, abs=1e-20)
    first = points[points[:, 0] < 1.5e-9]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(40e-15, rel=1e-6)


# spur

def test_spur_of_the_planned_ripple():
    # 5 mV peak at 40 MHz/V is -60 dBc
    assert nb.spur_dbc(40e6, 5e-3) == pytest.approx(-60.0, abs=1e-9)


def test_ripple_peak_of_a_known_wave_with_a_staircase():
    time = np.linspace(0, 30e-9, 30001)
    wave = 0.9 + 2e-3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 1e-3 * time / 10e-9
    peak, slope = nb.ripple_peak(time, wave, (5e-9, 25e-9))
    assert peak == pytest.approx(2e-3, rel=1e-3)
    assert slope * 10e-9 == pytest.approx(1e-3, rel=1e-3)


def test_ripple_window_must_be_whole_periods_and_covered():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(nb.NoiseError):
        nb.ripple_peak(time, np.zeros_like(time), (5e-9, 20e-9 + 3e-9))
    with pytest.raises(nb.NoiseError):
        nb.ripple_peak(time, np.zeros_like(time), (25e-9, 45e-9))


def test_pm_sideband_against_the_spectrum_of_a_modulated_carrier():
    # 3.2 GHz carrier, its timing swung by 0.5 ps peak at 100 MHz: J1(beta) / J0(beta) with beta = 2 pi f dt
    peak = 0.5e-12
    time = np.arange(4096) * 10e-9 / 4096
    wave = np.cos(2 * np.pi * 3.2e9 * (time - peak * np.sin(2 * np.pi * 100e6 * time)))
    spectrum = np.abs(np.fft.rfft(wave))
    assert nb.pm_sideband_dbc(peak) == pytest.approx(20 * math.log10(spectrum[33] / spectrum[32]), abs=0.01)
    assert nb.pm_sideband_dbc(peak) == pytest.approx(-45.97, abs=0.01)


def test_pm_sideband_needs_a_positive_timing():
    for peak in (0.0, -1e-12, float("nan")):
        with pytest.raises(nb.NoiseError):
            nb.pm_sideband_dbc(peak)


def test_spur_terms_add_as_amplitudes_in_either_order():
    expected = 20 * math.log10(1e-3 + 1e-4)
    assert nb.amplitude_sum_dbc(-60.0, -80.0) == pytest.approx(expected, abs=1e-9)
    assert nb.amplitude_sum_dbc(-80.0, -60.0) == pytest.approx(expected, abs=1e-9)
    assert nb.amplitude_sum_dbc(-70.0, -70.0) == pytest.approx(-70.0 + 20 * math.log10(2), abs=1e-9)
    for terms in ((), (-60.0, float("nan")), (-60.0, float("inf"))):
        with pytest.raises(nb.NoiseError):
            nb.amplitude_sum_dbc(*terms)


def test_fundamental_keeps_the_phase_and_ignores_the_second_harmonic():
    time = np.linspace(0, 30e-9, 30001)
    wave = 3e-3 * np.sin(2 * np.pi * 100e6 * time - 0.5) + 5e-3 * np.sin(2 * np.pi * 200e6 * time) + 2e-3 * time / 10e-9
    phasor, slope = nb.fundamental(time, wave, (5e-9, 25e-9))
    assert phasor == pytest.approx(3e-3 * np.exp(-1j * (0.5 + math.pi / 2)), abs=1e-6)
    assert slope * 10e-9 == pytest.approx(2e-3, rel=1e-3)
    inverted, _ = nb.fundamental(time, -wave, (5e-9, 25e-9))
    assert inverted == pytest.approx(-phasor, abs=1e-9)


def tanks(lag, stop=27e-9, step=1e-12, period=1 / 3.2e9):
    """Columns of a kick-back run: the quiet tank a clean sine, the kicked one the same sine crossing lag(t) later."""
    time = np.arange(0, stop, step)
    quiet = 0.6 * np.sin(2 * np.pi * time / period)
    kicked = 0.6 * np.sin(2 * np.pi * (time - lag(time)) / period)
    return {"time": time, "v(xclock_kicked.osc_p)": 0.6 + kicked / 2, "v(xclock_kicked.osc_n)": 0.6 - kicked / 2,
            "v(xclock_quiet.osc_p)": 0.6 + quiet / 2, "v(xclock_quiet.osc_n)": 0.6 - quiet / 2}


def test_kick_timing_of_a_sinusoid_with_a_trend():
    waves = tanks(lambda t: 0.2e-12 * np.sin(2 * np.pi * 100e6 * t + 0.7) + 0.05e-12 * t / 10e-9)
    peak, step = nb.kick_timing(waves)
    assert peak * 1e12 == pytest.approx(0.2, rel=0.01)
    assert step * 1e12 == pytest.approx(0.05, rel=0.01)


def test_kick_timing_of_a_staircase_keeps_its_sign():
    # a 3 fs step at each reference edge, the edges midway between crossings: a sawtooth of 3 fs / pi
    edges = 4.21875e-9 + 10e-9 * np.arange(3)
    waves = tanks(lambda t: 3e-15 * np.sum(t[:, None] > edges[None, :], axis=1))
    peak, step = nb.kick_timing(waves)
    assert peak * 1e15 == pytest.approx(3 / math.pi, rel=0.01)
    assert step * 1e15 == pytest.approx(3, rel=0.01)
    swapped = dict(waves)
    for node in ("osc_p", "osc_n"):
        swapped[f"v(xclock_kicked.{node})"] = waves[f"v(xclock_quiet.{node})"]
        swapped[f"v(xclock_quiet.{node})"] = waves[f"v(xclock_kicked.{node})"]
    assert nb.kick_timing(swapped)[1] * 1e15 == pytest.approx(-3, rel=0.01)


def test_kick_timing_at_the_second_harmonic_reads_nothing():
    waves = tanks(lambda t: 0.2e-12 * np.sin(2 * np.pi * 200e6 * t))
    assert nb.kick_timing(waves)[0] * 1e12 < 1e-3 * 0.2


def test_tanks_half_a_period_apart_fail():
    waves = tanks(lambda t: np.full_like(t, 0.5 / 3.2e9))
    with pytest.raises(nb.NoiseError):
        nb.kick_timing(waves)


def write_wrdata(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_kick_timing_from_a_written_run(tmp_path):
    path = tmp_path / "spur_kick.txt"
    write_wrdata(path, tanks(lambda t: 0.2e-12 * np.sin(2 * np.pi * 100e6 * t), step=2e-12))
    assert nb.kick_timing(measure.read_wrdata(path))[0] * 1e12 == pytest.approx(0.2, rel=0.01)


def test_missing_or_garbled_kick_run_fails(tmp_path):
    waves = tanks(lambda t: 0.2e-12 * np.sin(2 * np.pi * 100e6 * t), step=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    write_wrdata(garbled, waves)
    text = garbled.read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    without = {name: value for name, value in waves.items() if name != "v(xclock_quiet.osc_n)"}
    with pytest.raises(nb.NoiseError):
        nb.kick_timing(without)
    short = {name: value[waves["time"] < 20e-9] for name, value in waves.items()}
    with pytest.raises(nb.NoiseError):
        nb.kick_timing(short)
    still = dict(waves, **{f"v(xclock_kicked.{node})": np.full_like(waves["time"], 0.6) for node in ("osc_p", "osc_n")})
    with pytest.raises(nb.NoiseError):
        nb.kick_timing(still)


def test_zero_net_shift_by_the_secant():
    # 4 uA net, 3 uA with the edge 5 ps later: zero at 20 ps; a pump of the other sign moves it the other way
    assert nb.zero_net_shift(4e-6, 3e-6, 5e-12) * 1e12 == pytest.approx(20)
    assert nb.zero_net_shift(-4e-6, -3e-6, 5e-12) * 1e12 == pytest.approx(20)
    assert nb.zero_net_shift(4e-6, 5e-6, 5e-12) * 1e12 == pytest.approx(-20)
    for first, second in ((1e-6, 1e-6), (float("nan"), 1e-6), (10e-6, 9.9e-6)):
        with pytest.raises(nb.NoiseError):
            nb.zero_net_shift(first, second, 5e-12)


def held_waves(pump_between, helper, pulse_current, width=1.2e-9, stop=37e-9, step=1e-12):
    """Columns of a held run: edges at 7.5, 17.505 and 27.51 ns, each pulse 2 ns after its edge. The ammeters read
    the current into each block, the opposite of the current onto vctrl."""
    time = np.arange(0, stop, step)
    edges = (7.5e-9, 17.505e-9, 27.51e-9)
    ref = np.zeros_like(time)
    pulse = np.zeros_like(time)
    pump = np.full_like(time, pump_between)
    for edge, current in zip(edges, pulse_current):
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.8
        inside = (time >= edge + 2e-9) & (time < edge + 2e-9 + width)
        pulse[inside] = 1.8
        pump[inside] = current
    return {"time": time, "i(vam_pump)": -pump, "i(vam_helper)": np.full_like(time, -helper),
            "i(vam_filter)": np.zeros_like(time), "v(ref)": ref, "v(xp.pulse_n)": pulse}


def test_held_cycles_read_the_steady_current_and_the_net():
    cycles = nb.held_cycles(held_waves(0.02e-6, 0.01e-6, (5e-6, -5e-6, 5e-6)), 1.8)
    assert [cycle["edge"] * 1e9 for cycle in cycles] == pytest.approx([7.5, 17.505, 27.51], abs=2e-3)
    for cycle, sign in zip(cycles, (1, -1, 1)):
        assert cycle["steady"] * 1e6 == pytest.approx(0.03, rel=1e-3)
        assert cycle["net"] * 1e6 == pytest.approx(0.03 * 8.8 / 10 + sign * 5 * 0.12 + 0.01 * 0.12, rel=1e-3)


def test_held_run_without_its_pulse_or_a_column_fails():
    waves = held_waves(0.02e-6, 0.01e-6, (5e-6, -5e-6, 5e-6))
    with pytest.raises(nb.NoiseError):
        nb.held_cycles(dict(waves, **{"v(xp.pulse_n)": np.zeros_like(waves["time"])}), 1.8)
    with pytest.raises(nb.NoiseError):
        nb.held_cycles({name: value for name, value in waves.items() if name != "i(vam_helper)"}, 1.8)
    with pytest.raises(nb.NoiseError):
        nb.held_cycles({name: value[waves["time"] < 30e-9] for name, value in waves.items()}, 1.8)


# .noise output and parameter files

NOISE_HEADER = ("frequency onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8 onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8.id "
                "onoise_r.xbias.xr1.x0.rbody onoise_r.xbias.xr1.x0.rbody_thermal onoise_spectrum")


def write_noise(path, rows):
    path.write_text(NOISE_HEADER + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_noise_output_is_read_by_device(tmp_path):
    path = tmp_path / "ok.txt"
    write_noise(path, [[1e3, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9], [1e4, 3e-10, 3e-10, 4e-10, 4e-10, 5e-10]])
    freq, devices = nb.read_noise(path)
    assert list(freq) == [1e3, 1e4]
    assert devices["xosc.xm1"] == pytest.approx([9e-18, 9e-20])
    assert devices["xbias.xr1"] == pytest.approx([16e-18, 16e-20])
    groups = nb.grouped(devices, nb.OSCILLATOR_RULES, "osc_tank")
    assert set(groups) == {"osc_pair", "bias_tail"}


def test_noise_output_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "sum.txt"
    write_noise(path, [[1e3, 3e-9, 3e-9, 4e-9, 4e-9, 9e-9], [1e4, 3e-10, 3e-10, 4e-10, 4e-10, 5e-10]])
    with pytest.raises(nb.NoiseError):
        nb.read_noise(path)


def test_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(NOISE_HEADER + "\n1e3 3e-9 3e-9 4e-9 4e-9 5e-9\n1e4 3e-10 oops 4e-10 4e-10 5e-10\n")
    with pytest.raises(measure.MeasureError):
        nb.read_noise(path)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        nb.read_noise(tmp_path / "absent.txt")


def test_transient_output_is_not_noise(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(vctrl)\n0 0.9\n1e-12 0.9\n2e-12 0.9\n")
    with pytest.raises(nb.NoiseError):
        nb.read_noise(path)


def test_device_paths():
    assert nb.device_path("onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8") == "xosc.xm1"
    assert nb.device_path("onoise_r.xosc.xr30.x0.rbody") == "xosc.xr30"
    assert nb.device_path("onoise_r.xcoil.r1") == "xcoil"


def test_parameter_file(tmp_path):
    text = "\n".join(f"{key} 1.0" for key in nb.PARAMETER_KEYS + nb.GAIN_KEYS)
    good = tmp_path / "tt.txt"
    good.write_text("# comment\n" + text + "  # trailing\n")
    assert nb.read_params(good)["kvco"] == 1.0
    assert nb.params_path(tmp_path, "tt") == good
    (tmp_path / "garbled.txt").write_text(text + "\nkvco sixty\n")
    with pytest.raises(nb.NoiseError):
        nb.read_params(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("vdd 1.8\n")
    with pytest.raises(nb.NoiseError):
        nb.read_params(tmp_path / "short.txt")
    with pytest.raises(nb.NoiseError):
        nb.read_params(tmp_path / "absent.txt")


def test_hand_estimates_read_and_lock_point():
    params = nb.read_params("tests/cases/noise_params/tt.txt")
    assert nb.lock_voltage(params) == pytest.approx(0.5 + 0.2 * 10 / 13.4, abs=1e-3)
    assert nb.lock_voltage(nb.read_params("tests/cases/noise_params/slow.txt")) is None


# ngspice runs of .noise

NOISE_DECK = """* divider noise
v1 in 0 dc 0{ac}
r1 in out 1k
r2 out 0 1k
{option}
.control
noise v(out) v1 dec 2 1k 1e4 1
setplot noise1
.endc
.end
"""


def test_noise_deck_runs_on_sparse(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(NOISE_DECK.format(ac=" ac 1", option=""))
    assert "Using SPARSE" in nb.run_noise_deck(deck)


@pytest.mark.parametrize("ac, option", [(" ac 1", ".option klu"), ("", "")])
def test_noise_deck_on_klu_or_without_input_fails(tmp_path, ac, option):
    deck = tmp_path / "bad.sp"
    deck.write_text(NOISE_DECK.format(ac=ac, option=option))
    with pytest.raises(SystemExit):
        nb.run_noise_deck(deck)


def free_waves(amplitude, phase, vctrl_slope, c1_slope, edges=4, stop=47e-9, step=1e-12):
    time = np.arange(0, stop, step)
    ref = np.zeros_like(time)
    for k in range(edges):
        ref[(time >= 7.4e-9 + k * 10e-9) & (time < 12.4e-9 + k * 10e-9)] = 1.8
    vctrl = 1.0 + amplitude * np.sin(2 * np.pi * 100e6 * time + phase) + vctrl_slope * time
    return {"time": time, "v(vctrl)": vctrl, "v(xlf.c1)": 1.0 + c1_slope * time, "v(ref)": ref}


def test_lock_ripple_reads_the_component_and_the_net_charge():
    # 0.1 mV at 100 MHz; c1 = 40 pF rising 1 uV and c2 = 3 pF rising 10 uV a cycle: 70 aF a cycle
    waves = free_waves(0.1e-3, 0.3, 10e-6 / 10e-9, 1e-6 / 10e-9)
    phasor, each, net = nb.lock_ripple(waves, 1.8, 40e-12, 3e-12)
    assert phasor * 1e3 == pytest.approx(0.1 * np.exp(-1j * (math.pi / 2 - 0.3)), abs=1e-4)
    assert [peak * 1e3 for peak in each] == pytest.approx([0.1, 0.1], rel=1e-3)
    assert net * 1e18 == pytest.approx(70, rel=1e-3)


def test_free_run_short_of_edges_or_columns_fails():
    with pytest.raises(nb.NoiseError):
        nb.lock_ripple(free_waves(0.1e-3, 0.3, 0, 0, edges=3), 1.8, 40e-12, 3e-12)
    waves = free_waves(0.1e-3, 0.3, 0, 0)
    with pytest.raises(nb.NoiseError):
        nb.lock_ripple({name: value for name, value in waves.items() if name != "v(xlf.c1)"}, 1.8, 40e-12, 3e-12)
    with pytest.raises(nb.NoiseError):
        nb.lock_ripple({name: value[waves["time"] < 40e-9] for name, value in waves.items()}, 1.8, 40e-12, 3e-12)


def test_ripple_at_zero_net_on_the_line_through_two_runs():
    # nets of +0.6 and -0.2 fC: zero three quarters of the way from the first run to the second, in either order
    first, second = (1e-4 + 2e-5j, 0.6e-15), (0.6e-4 - 2e-5j, -0.2e-15)
    assert nb.at_zero_net(first, second) * 1e4 == pytest.approx(0.7 - 0.1j, abs=1e-9)
    assert nb.at_zero_net(second, first) * 1e4 == pytest.approx(0.7 - 0.1j, abs=1e-9)
    for bad in ((0.6e-4, 0.6e-15), (0.6e-4, 0.5e-15), (0.6e-4, float("nan"))):
        with pytest.raises(nb.NoiseError):
            nb.at_zero_net(first, bad)
