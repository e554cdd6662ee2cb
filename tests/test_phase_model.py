import math
from pathlib import Path

import numpy as np
import pytest

from model import phase_model as pm

CASES = Path(__file__).resolve().parent / "cases"
MADE_TT = CASES / "make_params" / "tt.txt"


@pytest.fixture
def tt(tmp_path):
    """The tt parameter file of make params with the test's gain file after it"""
    path = tmp_path / "tt_with_gains.txt"
    path.write_text(MADE_TT.read_text() + "\n" + (CASES / "gain_tt.txt").read_text())
    return path


def planned(**values):
    """The planned design: 12.5 uA/rad at n = 8 (2.513 fC/ps), 40 MHz/V, the planned filter and a 3 ns delay"""
    params = dict(lf_r=5.5e3, lf_c1=46e-12, lf_c2=2.9e-12, loop_delay=3e-9, tpul_quarter=156.25e-12, div_delay=0.0,
                  kd_fc_ps=12.5e-6 * 2 * math.pi * 3.2e9 * 10e-9 * 1e3, gain_tpul=3, held_slope_mv_ps=4.5,
                  kvco_loop_mhz_v=40.0, kvco_static_mhz_v=40.0, osc_lag_ns=0.0)
    params.update(values)
    return params


def second_order(fn, zeta, freqs):
    """Type-II loop L(s) = wn^2 (1 + 2 zeta s / wn) / s^2 and its closed loop"""
    wn = 2 * math.pi * fn
    s = 2j * math.pi * np.asarray(freqs)
    open_loop = wn**2 * (1 + 2 * zeta * s / wn) / s**2
    return open_loop, open_loop / (1 + open_loop)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_textbook_second_order(zeta):
    fn = 1e6
    freqs = np.logspace(3, 8, 4000)
    figures = pm.loop_figures(freqs, *second_order(fn, zeta, freqs))

    x = 2 * zeta**2 + math.sqrt(4 * zeta**4 + 1)
    crossover = fn * math.sqrt(x)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(x)))
    bandwidth = fn * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.005)
    assert figures["peaking_db"] > 0


def test_sampled_loop_reproduces_the_planned_design():
    # 12.5 uA/rad and 40 MHz/V with the planned filter and 3 ns delay: 2.6 MHz, 60 degrees, 4.2 MHz, 1.6 dB
    params = planned()
    figures = pm.sampled_loop(params, 40e6, 3)
    assert figures["crossover_hz"] == pytest.approx(2.6e6, rel=0.03)
    assert figures["phase_margin_deg"] == pytest.approx(60, abs=1.5)
    assert figures["bandwidth_hz"] == pytest.approx(4.2e6, rel=0.03)
    assert figures["peaking_db"] == pytest.approx(1.6, abs=0.2)
    assert pm.detector_gain(params, 3) == pytest.approx(12.5e-6, rel=1e-9)
    assert pm.gain_ratio(params, 40e6, 3) == pytest.approx(500e-6 / (pm.NOMINAL_KPD * pm.NOMINAL_KVCO) * 1e6)

    # more gain, wider loop; a longer delay costs margin
    assert pm.sampled_loop(params, 54e6, 3)["bandwidth_hz"] > figures["bandwidth_hz"] * 1.25
    params["loop_delay"] = 6e-9
    assert pm.sampled_loop(params, 40e6, 3)["phase_margin_deg"] < figures["phase_margin_deg"] - 2


def test_loop_figures_refuse_bad_input():
    freqs = np.logspace(3, 8, 400)
    open_loop, transfer = second_order(1e6, 0.7, freqs)
    with pytest.raises(pm.ModelError):
        pm.loop_figures(freqs[::-1], open_loop[::-1], transfer[::-1])
    with pytest.raises(pm.ModelError):
        pm.loop_figures(freqs, open_loop * 1e-9, transfer)
    with pytest.raises(pm.ModelError):
        pm.loop_figures(freqs[:300], open_loop[:300], transfer[:300] * 0 + 1)


def test_lock_cycle_decay_and_relapse():
    decay = 100e-12 * 0.9 ** np.arange(300)
    assert pm.lock_cycle(decay) == 29
    assert pm.lock_cycle(-decay) == 29

    # within 5 ps at cycle 10, out again at 20, back for good at 25
    errors = np.full(300, 1e-12)
    errors[:10] = 50e-12
    errors[20:25] = -6e-12
    assert pm.lock_cycle(errors) == 25

    passed = np.zeros(300, dtype=bool)
    passed[40] = True
    assert pm.lock_cycle(errors, passed) == 41


def test_lock_cycle_unlocked():
    errors = np.full(300, 1e-12)
    errors[-1] = 5.1e-12
    assert pm.lock_cycle(errors) is None
    errors = np.full(300, 1e-12)
    errors[:150] = 20e-12
    assert pm.lock_cycle(errors, hold=200) is None
    assert pm.lock_cycle(errors, hold=100) == 150


def test_worst_lock_time_both_orders():
    runs = [10, 250, 30]
    assert pm.worst_lock_time(runs) == pytest.approx(2.5e-6)
    assert pm.worst_lock_time(runs[::-1]) == pytest.approx(2.5e-6)
    assert pm.worst_lock_time([10, None, 30]) == math.inf
    assert pm.worst_lock_time([None, 10, 30]) == math.inf


def bandwidth_sweep(megahertz):
    """A vctrl sweep from 0.5 V up with the given bandwidths"""
    return [(0.5 + 0.1 * k, 1.0, {"bandwidth_hz": value * 1e6}) for k, value in enumerate(megahertz)]


@pytest.mark.parametrize("megahertz, worst", [
    # the lowest is 7% above 3 MHz, the highest 17% below 6 MHz
    ([3.2, 4.1, 4.6, 5.0], 3.2),
    # the lowest is 30% above 3 MHz, the highest 3% below 6 MHz
    ([3.9, 4.4, 5.2, 5.8], 5.8),
    # 0.5 MHz above 3 MHz is a wider margin (17%) than 0.8 MHz below 6 MHz (13%)
    ([3.5, 4.2, 4.8, 5.2], 5.2),
    # outside the window on either side
    ([2.4, 3.5, 5.9], 2.4),
    ([3.1, 4.5, 6.7], 6.7),
])
def test_worst_bandwidth_at_either_end_of_the_sweep(megahertz, worst):
    # the worst point first at one end of the sweep, then at the other
    for values in (megahertz, megahertz[::-1]):
        picked = pm.worst_bandwidth(bandwidth_sweep(values))
        assert picked[2]["bandwidth_hz"] == pytest.approx(worst * 1e6)
        assert picked[0] == pytest.approx(0.5 + 0.1 * values.index(worst))


def test_worst_bandwidth_refuses_garbage():
    with pytest.raises(pm.ModelError):
        pm.worst_bandwidth([])
    with pytest.raises(pm.ModelError):
        pm.worst_bandwidth(bandwidth_sweep([3.5, float("nan"), 5.0]))


def test_lock_cycle_refuses_garbage():
    with pytest.raises(pm.ModelError):
        pm.lock_cycle([])
    with pytest.raises(pm.ModelError):
        pm.lock_cycle([1e-12, float("nan"), 1e-12])
    with pytest.raises(pm.ModelError):
        pm.lock_cycle([1e-12, 1e-12], passed=[False])


def test_parameter_file_faults(tmp_path):
    with pytest.raises(pm.ModelError, match="no parameter file"):
        pm.read_params(tmp_path / "absent.txt")
    with pytest.raises(pm.ModelError, match="garbled"):
        pm.read_params(CASES / "model_params_garbled.txt")
    with pytest.raises(pm.ModelError, match="band_9_f_3"):
        pm.read_params(CASES / "model_params_missing.txt")
    with pytest.raises(pm.ModelError):
        pm.figures(CASES / "model_params_missing.txt", tmp_path)


def test_band_curve_through_its_points(tt):
    params = pm.read_params(tt)
    for band in (0, 6, 15):
        for k, v in enumerate(params["vctrl_points"]):
            assert pm.band_frequency(params, band, v) == pytest.approx(params["curves"][band][k], rel=1e-12)
    v = pm.vctrl_for(params, params["preset_band"], 3.2e9)
    assert pm.band_frequency(params, params["preset_band"], v) == pytest.approx(3.2e9, rel=1e-9)
    # slope by difference against the analytic one
    h = 1e-5
    slope = (pm.curve_value(params, 6, 0.8 + h) - pm.curve_value(params, 6, 0.8 - h)) / (2 * h)
    assert pm.curve_slope(params, 6, 0.8) == pytest.approx(slope, rel=1e-6)


def test_helper_rules_planned_values():
    # I_sspd,max 25 uA at n = 8, hold range 1.5625 ns (1.875 ns with the 20% margin), quarter period 156.25 ps
    # (187.5 ps with it)
    params = planned(ifll_per_n=20e-6, tdz=2.5e-9, tdz_release=2.25e-9)
    assert pm.sspd_max(params, 3) == pytest.approx(25e-6, rel=1e-9)
    assert pm.helper_ratio(params) == pytest.approx((6.4, 1.2 / 0.225, 8.0))
    weak, release, gap = pm.helper_rules(params)
    assert weak == pytest.approx(0.25)
    assert release == pytest.approx(2.25 / 1.875 - 1)
    assert gap == pytest.approx(0.25 / 0.1875 - 1)
    params["ifll_per_n"] = 30e-6
    weak, release, gap = pm.helper_rules(params)
    assert weak < 0 < release
    params.update(ifll_per_n=20e-6, tdz_release=1.25e-9)
    weak, release, gap = pm.helper_rules(params)
    assert release < 0 < gap
    params["tdz_release"] = 2.4e-9
    weak, release, gap = pm.helper_rules(params)
    assert gap < 0 < release


def test_release_threshold_must_lie_inside_the_dead_zone(tmp_path, tt):
    lines = tt.read_text().splitlines()
    for value in ("2.5e-09", "3e-09", "0"):
        path = tmp_path / "release.txt"
        path.write_text("\n".join(line if not line.startswith("tdz_release") else f"tdz_release {value}"
                                  for line in lines) + "\n")
        with pytest.raises(pm.ModelError, match="tdz_release"):
            pm.read_params(path)
    path.write_text("\n".join(line for line in lines if not line.startswith("tdz_release")) + "\n")
    with pytest.raises(pm.ModelError, match="tdz_release"):
        pm.read_params(path)


def straight_band(low_hz, high_hz):
    """Parameters whose band 0 runs straight from low_hz at 0.5 V to high_hz at 1.3 V."""
    points = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    curve = low_hz + (high_hz - low_hz) * (points - 0.5) / 0.8
    return {"vdd": 1.8, "vctrl_points": points, "curves": np.array([curve] * 16)}


def test_both_starts_where_the_band_reaches_them():
    # 40 MHz/V through 3.2 GHz at 0.9 V: +-16 MHz at 0.5 and 1.3 V
    starts = pm.reachable_starts(straight_band(3.184e9, 3.216e9), 0)
    assert starts == pytest.approx([1.3, 0.5], abs=1e-6)


def test_one_start_where_the_band_ends_short_of_it(capsys):
    # 40 MHz/V from 3.19 GHz at 0.5 V: +16 MHz sits at 1.15 V, -16 MHz would need 0.35 V, below the measured range
    params = straight_band(3.19e9, 3.222e9)
    assert pm.reachable_starts(params, 0) == pytest.approx([1.15], abs=1e-6)
    assert pm.dropped_starts(pm.reachable_starts(params, 0)) == pm.LOCK_PHASES * pm.LOCK_OFFSETS
    assert "left out" in capsys.readouterr().err
    # and the mirror: -16 MHz at 0.65 V, +16 MHz beyond 1.3 V
    params = straight_band(3.178e9, 3.21e9)
    assert pm.reachable_starts(params, 0) == pytest.approx([0.65], abs=1e-6)
    assert pm.dropped_starts(pm.reachable_starts(params, 0)) == pm.LOCK_PHASES * pm.LOCK_OFFSETS
    assert pm.dropped_starts(pm.reachable_starts(straight_band(3.184e9, 3.216e9), 0)) == 0


def test_curve_held_at_its_ends():
    params = straight_band(3.19e9, 3.222e9)
    assert pm.band_frequency(params, 0, 0.2) == pytest.approx(3.19e9, rel=1e-12)
    assert pm.band_frequency(params, 0, 1.6) == pytest.approx(3.222e9, rel=1e-12)
    assert pm.band_frequency(params, 0, 0.9) == pytest.approx(3.206e9, rel=1e-12)
    with pytest.raises(pm.ModelError):
        pm.vctrl_for(params, 0, 3.186e9)


def test_no_start_fails():
    with pytest.raises(pm.ModelError):
        pm.reachable_starts(straight_band(3.0e9, 3.0001e9), 0)


def test_product_window_edges_meet_the_limits():
    # the planned filter on a straight 40 MHz/V band: the low edge gives 3 MHz at the range's weakest point, the
    # high edge 6 MHz or 50 degrees at its strongest
    params = dict(planned(), **straight_band(3.184e9, 3.216e9), preset_band=0)
    low, high = pm.product_window(params, 3)
    assert low < 500e-6 * 1e6 < high
    at_low = pm.loop_at_product(params, low, 3)
    assert min(entry["bandwidth_hz"] for entry in at_low) == pytest.approx(3e6, rel=0.01)
    at_high = pm.loop_at_product(params, high, 3)
    assert (max(entry["bandwidth_hz"] for entry in at_high) == pytest.approx(6e6, rel=0.01)
            or min(entry["phase_margin_deg"] for entry in at_high) == pytest.approx(50, abs=0.3))
    # C1/C2 = 8 costs margin, so the window's top comes down to where 50 degrees holds
    assert pm.product_window(pm.with_filter_ratio(params, 8.0), 3)[1] < 0.8 * high
