import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import deck, loop, measure


def test_lock_point_known_curve():
    volts = [0.5, 0.7, 0.9, 1.1, 1.3]
    freqs = [3.18e9 + 66e6 * (v - 0.5) for v in volts]
    vlock, kvco = deck.lock_point(volts, freqs)
    assert vlock == pytest.approx(0.5 + 20 / 66, abs=1e-6)
    assert kvco == pytest.approx(66e6, rel=1e-9)


def test_lock_point_takes_the_local_slope():
    volts = [0.5, 0.7, 0.9, 1.1, 1.3]
    freqs = [3.150e9, 3.170e9, 3.190e9, 3.210e9, 3.215e9]
    vlock, kvco = deck.lock_point(volts, freqs)
    assert vlock == pytest.approx(1.0, abs=1e-6)
    assert kvco == pytest.approx(100e6, rel=1e-9)
    # the same curve given from the top down
    vlock, kvco = deck.lock_point(volts[::-1], freqs[::-1])
    assert vlock == pytest.approx(1.0, abs=1e-6)
    assert kvco == pytest.approx(100e6, rel=1e-9)


def test_lock_point_misses_a_band_that_does_not_reach():
    assert deck.lock_point([0.5, 1.3], [3.21e9, 3.25e9]) is None
    assert deck.lock_point([0.5, 1.3], [3.15e9, 3.19e9]) is None


@pytest.mark.parametrize("kvco, code", [(57e6, 3), (76e6, 1), (91.2e6, 0), (150e6, 0), (38e6, 7), (30e6, 7), (60e6, 3)])
def test_pulse_code_brings_the_gain_to_nominal(kvco, code):
    assert deck.pulse_code(kvco) == code


def test_kit_cells_adds_only_what_is_missing():
    text = deck.kit_cells_for(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n",
                              ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_4"])
    assert ".subckt sky130_fd_sc_hd__buf_4" in text
    assert "sky130_fd_sc_hd__inv_2 " not in text


def test_kit_cells_fails_on_an_unknown_cell():
    with pytest.raises(SystemExit):
        deck.kit_cells_for("", ["sky130_fd_sc_hd__nokit_1"])


def fake_ngspice(tmp_path, monkeypatch, log_text, code=0):
    deck_file = tmp_path / "deck.sp"
    deck_file.write_text("* deck\n")
    log = tmp_path / "deck.log"

    def spawn(*args, **kwargs):
        log.write_text(log_text)
        return code, 60.0

    monkeypatch.setattr(deck, "spawn", spawn)
    return deck_file, log


OP_NOISE = ("Using SPARSE 1.3 as Direct Linear Solver\nNote: Starting dynamic gmin stepping\n"
            "Error: 788.961 out of range for cosh\n    in line b.xosc.xc43.bcg\n\n"
            "Error: 3.89186e+307, 8 out of range for *\n    in line b.xosc.xc43.bcg\n\n"
            "Note: True gmin stepping completed\n\nInitial Transient Solution\n")


def test_run_ngspice_passes_cosh_steps_of_a_completed_operating_point(tmp_path, monkeypatch):
    deck_file, log = fake_ngspice(tmp_path, monkeypatch, OP_NOISE + "f_0 = 1e-9\n")
    text, minutes = deck.run_ngspice(deck_file, log)
    assert "f_0" in text
    assert minutes == pytest.approx(1.0)


@pytest.mark.parametrize("tail", [
    "Error: 788.961 out of range for cosh\n    in line b.xosc.xc43.bcg\n",
    "doAnalyses: TRAN:  Timestep too small; time = 4e-11\n",
    "Error: measure  tcyc  trig(TRIG) : out of interval\n",
])
def test_run_ngspice_fails_on_errors_after_the_operating_point(tmp_path, monkeypatch, tail):
    deck_file, log = fake_ngspice(tmp_path, monkeypatch, OP_NOISE + tail)
    with pytest.raises(SystemExit):
        deck.run_ngspice(deck_file, log)


def test_run_ngspice_fails_without_an_operating_point(tmp_path, monkeypatch):
    deck_file, log = fake_ngspice(tmp_path, monkeypatch, "Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(SystemExit):
        deck.run_ngspice(deck_file, log)


START_FAILURE = ("Using SPARSE 1.3 as Direct Linear Solver\nNote: Transient op started\n\nInitial Transient Solution\n"
                 "No. of Data Rows : 0\ndoAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "
                 "\"ref\"\n\nrun simulation(s) aborted\n")


def scripted_ngspice(tmp_path, monkeypatch, logs, nodes=None):
    """A deck with the transient options whose runs write the given logs in turn; a power-up run writes nodes as its
    node file, or nothing where nodes is None."""
    deck_file = tmp_path / "deck.sp"
    deck_file.write_text(f"* deck\n{deck.TRANSIENT_OPTIONS}\nxcore a b core\n.ic v(a)=0.9\n.tran 5p 1n\n.control\n")
    log = tmp_path / "deck.log"
    runs = []

    def spawn(command, cwd, log_path=None, stop_on=None):
        ran = Path(command[-1])
        runs.append(ran.read_text())
        Path(command[command.index("-o") + 1]).write_text(logs[len(runs) - 1])
        if ran.name == "deck_up.sp" and nodes is not None:
            (tmp_path / "deck_up.ic").write_text(nodes)
        return 0, 30.0

    monkeypatch.setattr(deck, "spawn", spawn)
    return deck_file, log, runs


def test_run_ngspice_runs_a_failed_start_once_more_without_gmin_stepping(tmp_path, monkeypatch):
    deck_file, log, runs = scripted_ngspice(tmp_path, monkeypatch, [START_FAILURE, OP_NOISE + "f_0 = 1e-9\n"])
    text, minutes = deck.run_ngspice(deck_file, log)
    assert "f_0" in text and minutes == pytest.approx(1.0)
    assert deck.TRANSIENT_OPTIONS + "\n" in runs[0]
    assert deck.START_FALLBACK + "\n" in runs[1] and deck.TRANSIENT_OPTIONS + "\n" not in runs[1]
    assert "initial timepoint" in log.with_suffix(".first.log").read_text()


NODES = """* Intermediate Transient Solution
* Recorded at simulation time: 4e-09
.ic v(vdd_core) = 1.89
.ic v(a) = 0.7365
.ic v(xcore.m1#dbody) = 0.001
"""


def test_run_ngspice_starts_a_third_time_from_a_power_up(tmp_path, monkeypatch):
    deck_file, log, runs = scripted_ngspice(tmp_path, monkeypatch, [START_FAILURE, START_FAILURE, "powered up\n",
                                                                     OP_NOISE + "f_0 = 1e-9\n"], NODES)
    text, minutes = deck.run_ngspice(deck_file, log)
    assert "f_0" in text and minutes == pytest.approx(2.0)
    assert len(runs) == 4
    assert runs[2].endswith("tran 10p 4n uic\nwrnodev deck_up.ic\n.endc\n.end\n")
    assert ".ic " not in runs[2] and ".tran " not in runs[2] and "xcore a b core" in runs[2]
    assert deck.TRANSIENT_OPTIONS + "\n" in runs[3] and deck.START_FALLBACK not in runs[3]
    assert f".include {deck_file.with_suffix('.nodeset')}\n.tran 5p 1n" in runs[3]
    # the deck's own .ic keeps its node, and device-internal nodes are left out
    assert deck_file.with_suffix(".nodeset").read_text() == ".nodeset v(vdd_core)=1.89\n"
    assert "initial timepoint" in log.with_suffix(".second.log").read_text()


TRANSIENT_OP_START = ("Using SPARSE 1.3 as Direct Linear Solver\nNote: Starting dynamic gmin stepping\n"
                      "Warning: source stepping failed\nNote: Transient op started\n")


def test_run_ngspice_takes_the_transient_operating_point_as_a_failed_start(tmp_path, monkeypatch):
    deck_file, log, runs = scripted_ngspice(tmp_path, monkeypatch, [TRANSIENT_OP_START, TRANSIENT_OP_START,
                                                                     "powered up\n", OP_NOISE + "f_0 = 1e-9\n"], NODES)
    text, _ = deck.run_ngspice(deck_file, log)
    assert "f_0" in text and len(runs) == 4
    assert deck.START_FALLBACK + "\n" in runs[1]
    assert "Transient op started" in log.with_suffix(".first.log").read_text()


def test_run_ngspice_stops_on_the_transient_operating_point_of_whole_core_decks_only(tmp_path, monkeypatch):
    stops = []

    def spawn(command, cwd, log_path=None, stop_on=None):
        stops.append(stop_on)
        Path(command[command.index("-o") + 1]).write_text(OP_NOISE + "f_0 = 1e-9\n")
        return 0, 30.0

    monkeypatch.setattr(deck, "spawn", spawn)
    core, other = tmp_path / "core.sp", tmp_path / "other.sp"
    core.write_text(f"* core\n{deck.TRANSIENT_OPTIONS}\n.control\n")
    other.write_text("* other\n.option method=trap\n.control\n")
    deck.run_ngspice(core, tmp_path / "core.log")
    deck.run_ngspice(other, tmp_path / "other.log")
    assert stops == [(deck.START_FAILED, deck.TRANSIENT_OP), deck.START_FAILED]


def test_run_ngspice_fails_when_the_third_start_fails_too(tmp_path, monkeypatch):
    deck_file, log, runs = scripted_ngspice(tmp_path, monkeypatch, [START_FAILURE, START_FAILURE, "powered up\n",
                                                                     START_FAILURE], NODES)
    with pytest.raises(SystemExit):
        deck.run_ngspice(deck_file, log)
    assert len(runs) == 4


def test_run_ngspice_fails_when_the_power_up_writes_no_nodes(tmp_path, monkeypatch):
    deck_file, log, runs = scripted_ngspice(tmp_path, monkeypatch, [START_FAILURE, START_FAILURE, "aborted\n"])
    with pytest.raises(SystemExit, match="power-up"):
        deck.run_ngspice(deck_file, log)
    assert len(runs) == 3


def test_bare_circuit_drops_initial_conditions_with_their_continuations():
    source = "* t\nv1 a 0 1\n.ic v(a)=1\n+ v(b)=2\nr1 a b 1k\n.nodeset v(c)=0\n.tran 1p 1n\n.control\nrun\n.endc\n"
    assert deck.bare_circuit(source) == ["* t", "v1 a 0 1", "r1 a b 1k"]


def test_power_up_nodes_read_back(tmp_path):
    path = tmp_path / "up.ic"
    path.write_text(NODES)
    values = deck.read_node_file(path)
    assert values == {"vdd_core": 1.89, "a": 0.7365, "xcore.m1#dbody": 0.001}
    assert deck.nodeset_lines(values, ".ic v(vdd_core)=1.8") == [".nodeset v(a)=0.7365"]


@pytest.mark.parametrize("change", [(" = 1.89", " = nan"), (" = 1.89", " = 1.89x"), (".ic v(vdd_core)", "vdd_core"),
                                    (NODES, "* nothing\n")])
def test_garbled_power_up_nodes_fail(tmp_path, change):
    path = tmp_path / "up.ic"
    path.write_text(NODES.replace(*change))
    with pytest.raises(SystemExit):
        deck.read_node_file(path)
    with pytest.raises(SystemExit, match="no node voltages"):
        deck.read_node_file(tmp_path / "missing.ic")


def test_run_ngspice_fails_a_start_failure_of_a_deck_without_the_options(tmp_path, monkeypatch):
    deck_file, log = fake_ngspice(tmp_path, monkeypatch, START_FAILURE)
    with pytest.raises(SystemExit):
        deck.run_ngspice(deck_file, log)


def test_spawn_stops_a_run_whose_log_shows_the_text(tmp_path):
    log = tmp_path / "run.log"
    script = f"echo 'Timestep too small; initial timepoint' > {log}; exec sleep 600"
    code, _ = deck.spawn(["sh", "-c", script], tmp_path, log, deck.START_FAILED)
    assert code != 0


def test_run_ngspice_fails_on_exit_code(tmp_path, monkeypatch):
    deck_file, log = fake_ngspice(tmp_path, monkeypatch, OP_NOISE, code=1)
    with pytest.raises(SystemExit):
        deck.run_ngspice(deck_file, log)


def test_cycles_window_figures_from_a_known_run():
    found = {"edges": np.arange(3) * 10e-9, "sampler": np.array([20e-12, 5e-12, -1e-12]),
             "timing": np.array([21e-12, 6e-12, 0.0]), "com_q": np.array([False, True, False]),
             "en_high": np.array([True, True, False])}
    rows = []

    class Sink:
        def write_text(self, text):
            rows.extend(text.splitlines())

    loop.write_cycles(Sink(), found)
    assert rows[0] == "cycle,edge_ns,sampler_ps,timing_ps,com_q,en"
    assert rows[1] == "1,0.0000,20.000,21.000,0,1"
    assert rows[2].endswith(",1,1")


def test_quadratic_lock_takes_the_slope_at_the_lock_point():
    volts = [0.593, 0.753, 0.673]
    freqs = [3.2e9 + 55e6 * (v - 0.68) + 45e6 * (v - 0.68) ** 2 for v in volts]
    vlock, kvco = loop.quadratic_lock(volts, freqs)
    assert vlock == pytest.approx(0.68, abs=1e-6)
    assert kvco == pytest.approx(55e6, rel=1e-6)
    # the same points in another order
    vlock, kvco = loop.quadratic_lock(volts[::-1], freqs[::-1])
    assert vlock == pytest.approx(0.68, abs=1e-6)


def test_quadratic_lock_misses_a_band_that_does_not_reach():
    assert loop.quadratic_lock([0.6, 0.7, 0.8], [3.19e9, 3.195e9, 3.199e9]) is None


def test_next_centre_follows_the_end_slope():
    assert loop.next_centre([0.7, 0.86, 0.78], [3.1856e9, 3.1956e9, 3.1906e9]) == pytest.approx(
        0.86 + 4.4e6 / 62.5e6, abs=1e-4)
    assert loop.next_centre([0.7, 0.86], [3.21e9, 3.22e9]) == pytest.approx(0.7 - 0.16, abs=1e-6)


def test_curve_windows_follow_the_segments():
    windows = loop.curve_windows(3)
    assert windows[0] == pytest.approx((15.2e-9, 18e-9))
    # each later point is read over the last 2.8 ns of its 14 ns segment
    assert windows[1] == pytest.approx((29.2e-9, 32e-9))
    assert windows[2] == pytest.approx((43.2e-9, 46e-9))


def test_transistor_cycles_file(tmp_path):
    path = tmp_path / "cycles.csv"
    loop.write_transistor_cycles(path, [10e-12, 7.5e-12], [0.6774, 0.6781], 6, 1)
    rows = path.read_text().splitlines()
    assert rows[0] == "cycle,sampler_error_s,vctrl_v,band,tpul"
    assert rows[1] == "1,1.000000e-11,0.677400,6,1"
    assert rows[2].startswith("2,7.500000e-12,0.678100")


def test_mean_over_cycles_known_answer():
    time = np.arange(0, 5e-9, 1e-12)
    value = 0.67 + 0.25 * np.sin(2 * np.pi * 1.6e9 * time)
    rises = np.arange(0, 5e-9, 1 / 1.6e9)
    assert loop.mean_over_cycles(time, value, rises, 0.5e-9, 4.5e-9) == pytest.approx(0.67, abs=1e-4)


def test_mean_over_cycles_fails_without_edges():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        loop.mean_over_cycles(time, np.zeros_like(time), np.array([1e-9]), 0.5e-9, 4.5e-9)


def test_core_curve_replaces_only_the_band(tmp_path):
    fitted = tmp_path / "params.txt"
    rows = ["# fitted", "band_count 16"]
    rows += [f"band_{b}_f_{k} {3.0e9 + b * 1e6 + k:.6e}" for b in (5, 6) for k in range(5)]
    fitted.write_text("\n".join(rows) + "\n")
    # 60 MHz/V straight through 3.2 GHz at 0.99 V
    points = [0.91, 0.99, 1.07]
    freqs = [3.2e9 + 60e6 * (v - 0.99) for v in points]
    text = loop.core_curve_params(fitted, 6, points, freqs, tmp_path).read_text()
    values = dict(line.split() for line in text.splitlines() if line and not line.startswith("#"))
    assert float(values["band_6_f_2"]) == pytest.approx(3.2e9 - 60e6 * 0.09, rel=1e-9)
    assert float(values["band_6_f_4"]) == pytest.approx(3.2e9 + 60e6 * 0.31, rel=1e-9)
    assert float(values["band_5_f_2"]) == pytest.approx(3.0e9 + 5e6 + 2)


def test_core_curve_needs_the_fitted_file(tmp_path):
    with pytest.raises(OSError):
        loop.core_curve_params(tmp_path / "absent.txt", 6, [0.9, 1.0, 1.1], [3.19e9, 3.2e9, 3.21e9],
                               tmp_path)


def test_curve_file_reads_back():
    clock = {"clk_f0": "3.2e9", "clk_div16_count": "5"}
    text = loop.curve_file_text("tt", 6, [0.66, 0.74, 0.82], [3.195e9, 3.2e9, 3.204e9], (0.7415, 55.1e6),
                                (143e-12, 0.6683), clock)
    band, points, freqs, found, start, lines = deck.read_curve(text)
    assert start == pytest.approx((143e-12, 0.6683))
    assert band == 6 and points == [0.66, 0.74, 0.82]
    assert freqs == pytest.approx([3.195e9, 3.2e9, 3.204e9])
    assert found == pytest.approx((0.7415, 55.1e6))
    assert ".param clk_f0=3.2e9" in lines and ".param clk_div16_count=5" in lines


def test_curve_file_without_its_lock_point_fails():
    text = loop.curve_file_text("tt", 6, [0.66, 0.74, 0.82], [3.195e9, 3.2e9, 3.204e9], (0.7415, 55.1e6),
                                (143e-12, 0.6683), {"clk_f0": "3.2e9"})
    with pytest.raises(SystemExit):
        deck.read_curve(text.replace("vctrl_start", "vctrl_begin"))
    with pytest.raises(SystemExit):
        deck.read_curve(text.replace("clk_f0", "f0"))
    with pytest.raises(SystemExit):
        deck.read_curve(text.replace("ref_delay", "ref_lag"))
    with pytest.raises(SystemExit):
        deck.read_curve(text.replace("osc_cm", "tank"))


def test_tank_start_kicks_about_the_common_mode():
    text = deck.tank_start(0.668)
    assert "osc_p)=0.7180" in text and "osc_n)=0.6180" in text


def test_kick_dropped_by_the_operating_point_is_reported(capsys):
    kicked = {"v(xcore.xclock.osc_p)": np.array([0.7125, 0.9]), "v(xcore.xclock.osc_n)": np.array([0.6125, 0.4])}
    assert loop.check_kick(kicked) == pytest.approx(0.1)
    assert "not kicked" not in capsys.readouterr().err
    rest = {"v(xcore.xclock.osc_p)": np.array([0.842, 0.842]), "v(xcore.xclock.osc_n)": np.array([0.842, 0.842])}
    assert loop.check_kick(rest) == pytest.approx(0.0)
    assert "not kicked" in capsys.readouterr().err


# model comparison: one sign and one conversion both ways
COMPARISON = Path(__file__).resolve().parent / "cases" / "model_params_comparison.txt"


def comparison_case(tmp_path, **values):
    lines = [line for line in COMPARISON.read_text().splitlines() if line.split(" ")[0] not in values]
    path = tmp_path / f"comparison_{'_'.join(values) or 'as_is'}.txt"
    path.write_text("\n".join(lines + [f"{key} {value}" for key, value in values.items()]) + "\n")
    return path


def test_model_against_its_own_response_and_half_its_gain(tmp_path):
    from model import phase_model as pm
    params = pm.read_params(COMPARISON)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    work = tmp_path / "model"

    own = pm.step_response(COMPARISON, work, 13.5e-12, v_lock, band, tpul, 11)
    assert own[0] == pytest.approx(13.5e-12, rel=1e-6)
    assert abs(own[-1]) < own[0] / 2
    percent, model = loop.compare_with_model(COMPARISON, work, own, v_lock, band, tpul)
    assert percent < 1.0

    half = comparison_case(tmp_path, kd_fc_ps=pm.read_params(COMPARISON)["kd_fc_ps"] / 2)
    slower = pm.step_response(half, work, 13.5e-12, v_lock, band, tpul, 11)
    percent, _ = loop.compare_with_model(COMPARISON, work, slower, v_lock, band, tpul)
    assert percent > 20.0


def test_model_comparison_keeps_the_sign_of_the_first_error(tmp_path):
    # From a negative first error the model's own response scores under 1%. The positive response turned over
    # starts from the same error but scores high, because the kick-back offset puts the static point on one side.
    from model import phase_model as pm
    params = pm.read_params(COMPARISON)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    work = tmp_path / "model"

    negative = pm.step_response(COMPARISON, work, -13.5e-12, v_lock, band, tpul, 11)
    assert negative[0] == pytest.approx(-13.5e-12, rel=1e-6)
    percent, _ = loop.compare_with_model(COMPARISON, work, negative, v_lock, band, tpul)
    assert percent < 1.0

    positive = pm.step_response(COMPARISON, work, 13.5e-12, v_lock, band, tpul, 11)
    percent, _ = loop.compare_with_model(COMPARISON, work, [-error for error in positive], v_lock, band, tpul)
    assert percent > 20.0


def test_kick_back_offset_leaves_the_oscillator_ahead(tmp_path):
    # a positive held sample at zero error drives the pump up until the sample reads zero, which puts the
    # oscillator ahead by the offset over the held slope
    from model import phase_model as pm
    path = comparison_case(tmp_path, pump_offset=0)
    params = pm.read_params(path)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    work = tmp_path / "model"
    data = pm.run_scenario(pm.build(work), params, work, 300, band=band, tpul=tpul, vctrl_start=f"{v_lock:.9f}",
                           start_error=0)
    ahead = -params["kick_offset"] / pm.held_slope(params)
    assert data["timing_error"][-1] == pytest.approx(ahead, rel=0.01)
    assert data["sampler_error"][-1] == pytest.approx(0, abs=0.01e-12)
    assert pm.static_error(params, tpul) == pytest.approx(ahead, rel=1e-3)


def test_reference_is_high_at_the_start_then_rises_at_its_first_edge(tmp_path):
    """The two sources in series, simulated alone: high at the start, low after it, high again at the first edge."""
    first_edge, delay = 8e-9, 0.2e-9
    lines = deck.reference_source(first_edge, delay)
    deck_file = tmp_path / "reference.sp"
    deck_file.write_text("\n".join(["* reference source", ".param vdd=1.8", *lines[:2], "rload ref_in 0 1k",
                                    ".tran 10p 12n", ".control", "run",
                                    "meas tran early find v(ref_in) at=0.5n",
                                    "meas tran gap find v(ref_in) at=4n",
                                    "meas tran rise when v(ref_in)=0.9 rise=1",
                                    "meas tran late find v(ref_in) at=10n", ".endc", ".end"]) + "\n")
    text = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)[1]) for name in ("early", "gap", "rise", "late")}
    assert values["early"] == pytest.approx(1.8, abs=1e-3) and values["late"] == pytest.approx(1.8, abs=1e-3)
    assert values["gap"] == pytest.approx(0.0, abs=1e-3)
    assert values["rise"] == pytest.approx(first_edge - delay + 25e-12, abs=5e-12)


def test_reference_refuses_a_first_edge_inside_its_start():
    with pytest.raises(SystemExit):
        deck.reference_source(1.5e-9, 0.1e-9)


def test_stop_marks_put_a_corner_on_each_stop():
    line = deck.stop_marks([15.8e-9, 5.8e-9])[0]
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == [0.0, 5.8e-9, 5.85e-9, 15.8e-9, 15.85e-9]
    # a corner at each stop: the level holds up to it and moves just after it
    assert levels == [0, 0, 1, 1, 0]


def test_stop_lines_name_the_marks_own_times():
    times = [5.8e-9, 1.58e-8]
    marks = deck.stop_marks(times)[0]
    for line in deck.stop_lines(times):
        assert f" {line.split()[-1]} " in marks


# the transistor oscillator's own drift against the model's oscillator
def drifting_deck(params, offset, drift, edges, step=1e-12):
    from model import phase_model as pm
    band = params["preset_band"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    time = np.arange(0.0, edges[-1] + 2e-9, step)
    vctrl = np.where(time < edges[1], v_lock, v_lock + 0.01)
    shaped = measure.lagged(time, vctrl, params["osc_lag_ns"] * 1e-9)(time)
    anchor = pm.band_frequency(params, band, v_lock)
    model = np.array([anchor + pm.kvco_ratio(params) * (pm.band_frequency(params, band, v) - anchor)
                      for v in shaped])
    frequency = model + offset + drift * (time - edges[0])
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    diff = np.sin(2 * np.pi * phase)
    waves = {"time": time, "v(vctrl)": vctrl, "v(xcore.xclock.osc_p)": 0.7 + diff / 2,
             "v(xcore.xclock.osc_n)": 0.7 - diff / 2}
    return waves, v_lock


@pytest.mark.parametrize("offset, drift", [(-0.1e6, -1.5e12), (0.2e6, 1.0e12)])
def test_oscillator_drift_known_answer(offset, drift):
    from model import phase_model as pm
    params = pm.read_params(COMPARISON)
    edges = np.arange(5e-9, 46e-9, 10e-9)
    waves, v_lock = drifting_deck(params, offset, drift, edges)
    found, slope, rms = loop.oscillator_drift(params, waves, edges, v_lock)
    assert found == pytest.approx(offset, rel=0.01)
    assert slope == pytest.approx(drift, rel=0.01)
    assert rms < 0.01 * abs(offset)


def test_oscillator_drift_refuses_garbage():
    from model import phase_model as pm
    params = pm.read_params(COMPARISON)
    edges = np.arange(5e-9, 46e-9, 10e-9)
    waves, v_lock = drifting_deck(params, -0.1e6, -1.5e12, edges)
    broken = dict(waves, **{"v(vctrl)": np.where(waves["time"] > 30e-9, np.nan, waves["v(vctrl)"])})
    with pytest.raises(SystemExit, match="not finite"):
        loop.oscillator_drift(params, broken, edges, v_lock)
    with pytest.raises(SystemExit, match="oscillator periods"):
        loop.oscillator_drift(params, waves, np.array([5e-9, 6e-9]), v_lock)


def test_model_carries_the_transistor_drift(tmp_path):
    # a transistor sequence that is the model's own response with a drifting oscillator scores under 1% once
    # the model carries the same drift, and far more without it
    from model import phase_model as pm
    params = pm.read_params(COMPARISON)
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = pm.vctrl_for(params, band, pm.F_OSC)
    work = tmp_path / "model"
    drifting = pm.step_response(COMPARISON, work, 13.5e-12, v_lock, band, tpul, 10, osc_offset=-0.1e6,
                                osc_drift=-1.5e12)
    carried, _ = loop.compare_with_model(COMPARISON, work, drifting, v_lock, band, tpul,
                                         drift=(-0.1e6, -1.5e12))
    bare, _ = loop.compare_with_model(COMPARISON, work, drifting, v_lock, band, tpul)
    assert carried < 1.0
    assert bare > 10.0
