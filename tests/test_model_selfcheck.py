import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import phase_model as pm

CASES = Path(__file__).resolve().parent / "cases"
TT = Path(__file__).resolve().parent / "cases" / "model_params_handover_tt.txt"
IDEAL = CASES / "model_params_ideal.txt"


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    pm.build(path)
    return path


def test_step_settles_on_the_static_point(workdir):
    params = pm.read_params(TT)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    errors = pm.step_response(TT, workdir, 20e-12, v_lock, band, tpul, 300)

    # the first sample reads back as asked, and the pump's offset current, which runs up the oscillator,
    # leaves it ahead at the end (negative error)
    assert errors[0] == pytest.approx(20e-12, rel=1e-6)
    held = params["pump_offset"] * pm.T_REF / (pm.detector_conductance(params) * pm.pulse_width(params, tpul))
    assert errors[-1] == pytest.approx(-held / pm.held_slope(params), rel=0.005)
    assert errors[-1] < 0
    assert abs(errors[40]) < abs(errors[0]) / 4


def with_lines(tmp_path, source, **values):
    """A copy of a parameter file with some keys set again"""
    lines = [line for line in source.read_text().splitlines() if line.split(" ")[0] not in values]
    path = tmp_path / f"{source.stem}_{'_'.join(values)}.txt"
    path.write_text("\n".join(lines + [f"{key} {value}" for key, value in values.items()]) + "\n")
    return path


@pytest.mark.parametrize("lag_ns", [0, 2.5])
def test_plant_follows_the_sampled_loop_equations(workdir, tmp_path, lag_ns):
    path = with_lines(tmp_path, IDEAL, osc_lag_ns=lag_ns)
    params = pm.read_params(path)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    binary = pm.build(workdir)
    data = pm.run_scenario(binary, params, workdir, 80, band=band, tpul=tpul, vctrl_start=f"{v_lock:.9f}",
                           start_error=2e-12)
    linear = pm.linear_step(params, pm.loop_kvco(params, band, v_lock), tpul, 2e-12, 80)
    assert data["timing_error"][0] == pytest.approx(2e-12, rel=1e-6)
    assert np.max(np.abs(data["timing_error"] - linear)) < 0.01 * 2e-12
    assert min(linear) < -0.1e-12


def test_lag_and_loop_gain_change_the_response(workdir, tmp_path):
    params = pm.read_params(IDEAL)
    band, tpul = params["preset_band"], params["tpul_code"]
    kvco = pm.loop_kvco(params, band, pm.vctrl_for(params, band, pm.F_OSC))
    plain = np.array(pm.linear_step(params, kvco, tpul, 2e-12, 40))
    lagged = np.array(pm.linear_step(dict(params, osc_lag_ns=2.5), kvco, tpul, 2e-12, 40))
    assert np.max(np.abs(lagged - plain)) > 0.02 * 2e-12

    # the oscillator's gain on the 10 ns scale at half the static slope halves K_pd Kvco in the plant too
    half = pm.read_params(with_lines(tmp_path, IDEAL, kvco_loop_mhz_v=params["kvco_static_mhz_v"] / 2))
    v_lock = pm.vctrl_for(half, band, pm.F_OSC)
    assert pm.loop_kvco(half, band, v_lock) == pytest.approx(kvco / 2, rel=1e-9)
    data = pm.run_scenario(pm.build(workdir), half, workdir, 80, band=band, tpul=tpul, vctrl_start=f"{v_lock:.9f}",
                           start_error=2e-12)
    linear = pm.linear_step(half, kvco / 2, tpul, 2e-12, 80)
    assert np.max(np.abs(data["timing_error"] - linear)) < 0.01 * 2e-12


def test_acquisition_ends_on_the_known_lock_point(workdir):
    params = pm.read_params(TT)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    start = pm.vctrl_for(params, band, pm.F_OSC + 16e6)
    binary = pm.build(workdir)
    data = pm.run_scenario(binary, params, workdir, 800, band=band, tpul=tpul, vctrl_start=f"{start:.9f}",
                           start_error=100e-12)
    assert data["report"]["fb_edges"] == pytest.approx(800, abs=40)
    assert data["timing_error"][-1] == pytest.approx(pm.static_error(params, tpul), abs=0.01e-12)
    assert data["vctrl"][-1] == pytest.approx(v_lock, abs=2e-3)
    assert data["com_q"][:50].any() and not data["com_q"][-200:].any()
    assert pm.lock_cycle(data["timing_error"], data["passed"]) is not None


def test_fb_and_clk25_edges_in_lock(workdir):
    params = pm.read_params(TT)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    report = pm.run_plant(pm.build(workdir), params, cycles=200, band=band, tpul=tpul,
                          vctrl_start=f"{v_lock:.9f}", start_error=f"{pm.static_error(params, tpul):.6e}")
    assert report["fb_edges"] == 200
    assert report["clk25_edges"] == 50


def test_plant_refuses_bad_parameter_files(workdir, tmp_path):
    binary = pm.build(workdir)
    for name in ("model_params_garbled.txt", "model_params_missing.txt"):
        params = {"path": CASES / name}
        with pytest.raises(pm.ModelError):
            pm.run_plant(binary, params, cycles=3)
    with pytest.raises(pm.ModelError):
        pm.run_plant(binary, {"path": tmp_path / "absent.txt"}, cycles=3)


def test_icarus_gives_the_same_cycles(workdir, tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog not found"
    compiled = tmp_path / "plant.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "plant_bench", "-o", str(compiled)] + [str(s) for s in pm.SOURCES],
                   check=True)
    params = pm.read_params(TT)
    args = [f"+params={TT}", f"+band={params['preset_band']}", f"+tpul={params['tpul_code']}",
            "+vctrl_start=0.8", "+start_error=50e-12", "+cycles=60", f"+trace={tmp_path / 'icarus.txt'}"]
    subprocess.run([vvp, "-n", str(compiled)] + args, check=True, capture_output=True)
    icarus = pm.read_trace(tmp_path / "icarus.txt", 60)
    verilator = pm.run_scenario(pm.build(workdir), params, workdir, 60, band=params["preset_band"],
                                tpul=params["tpul_code"], vctrl_start=0.8, start_error=50e-12)
    assert np.max(np.abs(icarus["timing_error"] - verilator["timing_error"])) < 1e-15


# hand-over at the dead-zone edge: tt from -16 MHz, or the band's end short of it, with fb 469 ps late, first
# sample a quarter period early
def edge_case(workdir, params, sign=-1, offset=6, phase=16):
    band = params["preset_band"]
    ends = [pm.band_frequency(params, band, params["vctrl_points"][k]) for k in (0, 4)]
    target = min(max(pm.F_OSC + sign * pm.LOCK_FREQUENCY_ERROR, min(ends)), max(ends))
    start = pm.vctrl_for(params, band, target)
    period = 1 / pm.F_I
    return pm.run_scenario(pm.build(workdir), params, workdir, pm.LOCK_CYCLES, band=band, tpul=params["tpul_code"],
                           dzac_en=1, n0=4, vctrl_start=f"{start:.9f}",
                           start_error=f"{(phase / pm.LOCK_PHASES - 0.5) * period:.6e}",
                           fb_offset=f"{offset / pm.LOCK_OFFSETS * period:.6e}")


def with_release(tmp_path, tdz_release):
    lines = [line for line in TT.read_text().splitlines() if not line.startswith("tdz_release")]
    path = tmp_path / f"tt_release_{tdz_release:.4g}.txt"
    path.write_text("\n".join(lines + [f"tdz_release {tdz_release:.6e}"]) + "\n")
    return pm.read_params(path)


def test_handover_at_the_gate_edge_locks(workdir):
    params = pm.read_params(TT)
    data = edge_case(workdir, params)
    cycle = pm.lock_cycle(data["timing_error"], data["passed"])
    assert cycle is not None and cycle * pm.T_REF < 3e-6
    assert not data["en"][cycle:].any()


def test_without_hysteresis_the_gate_edge_chatters(workdir, tmp_path):
    params = with_release(tmp_path, pm.read_params(TT)["tdz"] - 1e-12)
    data = edge_case(workdir, params)
    assert pm.lock_cycle(data["timing_error"], data["passed"]) is None
    assert data["passed"][-200:].sum() >= 5
    assert not data["en"][-200:].all()


def test_release_inside_the_hold_range_sticks(workdir, tmp_path):
    # tdz / 2 lies inside I_sspd,max T_ref / I_fll, so the sampler holds a point with en high and the helper on
    tt = pm.read_params(TT)
    data = edge_case(workdir, with_release(tmp_path, tt["tdz"] / 2), sign=1, offset=0)
    assert pm.lock_cycle(data["timing_error"], data["passed"]) is None
    assert data["en"][-200:].all() and data["passed"][-200:].all()
    assert np.all(np.abs(data["timing_error"][-200:]) > 20e-12)


def test_plant_refuses_a_file_without_its_gains(workdir, tmp_path):
    binary = pm.build(workdir)
    for key in ("kd_fc_ps", "held_slope_mv_ps", "osc_lag_ns"):
        path = tmp_path / f"without_{key}.txt"
        path.write_text("".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith(key)))
        with pytest.raises(pm.ModelError):
            pm.run_plant(binary, {"path": path}, cycles=3)
    path = with_lines(tmp_path, IDEAL, held_slope_mv_ps=-4.7)
    with pytest.raises(pm.ModelError):
        pm.run_plant(binary, {"path": path}, cycles=3)


@pytest.mark.parametrize("offset, drift", [(1e6, 0.0), (-1e6, 0.0), (0.0, 2e13)])
def test_oscillator_drift_moves_the_open_loop_phase(workdir, offset, drift):
    # with the pump off the oscillator's own offset and drift are all that move the timing error:
    # -(offset t + drift t^2 / 2) / F_OSC, negative with the oscillator ahead
    params = pm.read_params(IDEAL)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    data = pm.run_scenario(pm.build(workdir), params, workdir, 12, band=band, tpul=tpul, vctrl_start=f"{v_lock:.9f}",
                           start_error=0, pump_en=0, osc_offset=offset, osc_drift=drift)
    times = np.arange(12) * pm.T_REF
    expected = -(offset * times + drift * times ** 2 / 2) / pm.F_OSC
    assert not data["en"].any()
    assert np.max(np.abs(data["timing_error"] - expected)) < 0.02 * np.max(np.abs(expected))
