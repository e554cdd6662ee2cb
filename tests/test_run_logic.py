import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_logic", Path(__file__).resolve().parent.parent / "tb/run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

VOLTS = (0.5, 0.7, 0.9, 1.1, 1.3)


def band_freq(band, volts):
    # 30 MHz a band, falling with the code, 60 MHz/V
    return 3.4e9 - 30e6 * band + 60e6 * (volts - 0.9)


def write_table(path, extra="", preset_band=7):
    lines = ["# generated for the test", f"preset_band {preset_band}", "kvco 6e7", "vdd 1.8"]
    lines += [f"vctrl_{k} {v}" for k, v in enumerate(VOLTS)]
    lines += [f"band_{b}_f_{k} {band_freq(b, v):.6e}" for b in range(16) for k, v in enumerate(VOLTS)]
    path.write_text("\n".join(lines) + "\n" + extra)
    path.with_name(path.stem + ".gain.txt").write_text(
        "# gains for the test\ngain_band 7\ngain_tpul 3\nkd_fc_ps 1.9\nheld_slope_mv_ps 4.5\nkvco_loop_mhz_v 60\n"
        "osc_lag_ns 2\nkvco_static_mhz_v 60\n")
    return path


def test_read_params_known_values(tmp_path):
    params = run_logic.read_params(write_table(tmp_path / "tt.txt"))
    assert params["band_3_f_2"] == pytest.approx(3.31e9)
    assert params["band_15_f_4"] == pytest.approx(2.974e9)
    assert params["vctrl_1"] == 0.7
    assert params["preset_band"] == 7


@pytest.mark.parametrize("extra", ["band_2_f_1\n", "kvco 6e7 MHz\n", "vdd one\n"])
def test_read_params_garbled_line_fails(tmp_path, extra):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_params(write_table(tmp_path / "tt.txt", extra))


def test_read_params_missing_band_fails(tmp_path):
    path = write_table(tmp_path / "tt.txt")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("band_9_f_3")))
    with pytest.raises(run_logic.BenchError, match="band_9_f_3"):
        run_logic.read_params(path)


def scaled_f09(params, scale, band):
    return band_freq(band, 0.9) * scale


def test_case_shapes_place_the_target(tmp_path):
    params = run_logic.read_params(write_table(tmp_path / "tt.txt"))
    shapes = run_logic.case_shapes(params)
    scale = {name: shape[0] for name, shape in shapes.items()}
    target = run_logic.TARGET_HZ

    # band 7 sits at 3.19 GHz and band 6 one 30 MHz step above it
    assert scaled_f09(params, scale["edge_0"], 7) == pytest.approx(target, rel=1e-12)
    half = scale["edge_half"]
    assert 0.5 * (scaled_f09(params, half, 7) + scaled_f09(params, half, 6)) == pytest.approx(target, rel=1e-12)
    assert scaled_f09(params, scale["edge_1"], 6) == pytest.approx(target, rel=1e-12)

    # the sign cases leave band 7 nearest, a third of a step fast and slow
    fast, slow = scale["sign_fast"], scale["sign_slow"]
    assert scaled_f09(params, fast, 7) - target == pytest.approx(0.3 * 30e6 * fast, rel=1e-9)
    assert target - scaled_f09(params, slow, 7) == pytest.approx(0.3 * 30e6 * slow, rel=1e-9)

    # no band reaches the target anywhere on its curve
    every = [band_freq(b, v) for b in range(16) for v in VOLTS]
    assert max(every) * scale["none_low"] < target
    assert min(every) * scale["none_high"] > target
    assert set(shapes) == set(run_logic.CASES)
    reshaped = {name for name in run_logic.CASES if name.startswith("gain_")} | set(run_logic.REPEAT_CASES)
    assert all(shapes[name][1] == 1.0 for name in run_logic.CASES if name not in reshaped)
    assert all(shapes[name] == shapes["gain_8"] for name in run_logic.REPEAT_CASES)


def fine_counts(params, scale, band):
    # 1,024 clk25 cycles of fb at the band's 0.9 V point
    return band_freq(band, 0.9) * scale * 1024 * 40e-9 / 32


def test_threshold_cases_place_band_0(tmp_path):
    params = run_logic.read_params(write_table(tmp_path / "tt.txt"))
    shapes = run_logic.case_shapes(params)
    for name, offset in (("threshold_inside", -3.0), ("threshold_outside", 3.0)):
        scale = shapes[name][0]
        band_0, band_1 = fine_counts(params, scale, 0), fine_counts(params, scale, 1)
        threshold = (band_0 - band_1) / 2 + 2
        # 3.2 GHz lies above band 0, the fastest, by the threshold of bands 0 and 1 -+ 3 counts
        assert 4096 - band_0 == pytest.approx(threshold + offset, abs=1e-9)
        # 30 MHz a band is 38.4 counts, scaled by about 0.937 to put 3.2 GHz there
        assert 19.9 < threshold < 20.1
    assert fine_counts(params, shapes["miss_25_fastest"][0], 0) == pytest.approx(4071, abs=1e-9)
    assert fine_counts(params, shapes["miss_25_slowest"][0], 15) == pytest.approx(4121, abs=1e-9)


def test_sweep_cases_move_the_preset_band(tmp_path):
    params = run_logic.read_params(write_table(tmp_path / "tt.txt"))
    shapes = run_logic.case_shapes(params)
    names = [name for name in run_logic.CASES if name.startswith("sweep_")]
    assert names[0] == "sweep_0.50" and names[-1] == "sweep_1.30" and len(names) == 17
    # band 7 reaches 3.2 GHz at each point: 3.19 GHz at 0.9 V and 60 MHz/V
    for volts in (0.5, 0.85, 1.3):
        scale = shapes[f"sweep_{volts:.2f}"][0]
        assert band_freq(7, volts) * scale == pytest.approx(run_logic.TARGET_HZ, rel=1e-12)
    assert shapes["sweep_0.50"][0] > shapes["sweep_1.30"][0]


def test_default_tables_are_the_bench_copies():
    folder = run_logic.ROOT / "tests/cases/logic_tables"
    assert run_logic.TABLES == folder
    for corner in run_logic.CORNERS:
        source = folder / f"{corner}.txt"
        assert source.read_text().startswith(f"# Logic bench plant table at {corner}")
        assert (folder / f"{corner}.gain.txt").read_text().startswith(f"# Logic bench plant gains at {corner}")
        volts, freq = run_logic.table(run_logic.read_params(source), source)
        assert volts == [0.5, 0.7, 0.9, 1.1, 1.3]
        assert any(line.startswith("gain_tpul ") for line in run_logic.gain_lines(source))


@pytest.mark.parametrize("n, low, high", [(6, 215, 254), (8, 164, 186), (12, 0, 121)])
def test_gain_cases_land_inside_the_code(tmp_path, n, low, high):
    source = write_table(tmp_path / "tt.txt")
    scale, slope = run_logic.case_shapes(run_logic.read_params(source))[f"gain_{n}"]
    run_logic.write_case(source, tmp_path / "case.txt", scale, slope)
    shaped = run_logic.read_params(tmp_path / "case.txt")
    # 4,096-cycle counts at the 0.6 V and 1.2 V taps of band 7
    f06 = 0.5 * (shaped["band_7_f_0"] + shaped["band_7_f_1"])
    f12 = 0.5 * (shaped["band_7_f_3"] + shaped["band_7_f_4"])
    difference = (f12 - f06) * 4096 * 40e-9 / 32
    assert difference == pytest.approx(run_logic.GAIN_CASES[n], rel=1e-6)
    assert low + 5 < difference <= high - 5
    assert shaped["band_7_f_2"] == pytest.approx(run_logic.TARGET_HZ, rel=1e-12)


def test_case_shapes_reject_rising_bands(tmp_path):
    params = run_logic.read_params(write_table(tmp_path / "tt.txt"))
    for b in range(16):
        for k in range(5):
            params[f"band_{b}_f_{k}"] = 3.0e9 + 30e6 * b
    with pytest.raises(run_logic.BenchError):
        run_logic.case_shapes(params)


def test_write_case_known_values(tmp_path):
    source = write_table(tmp_path / "tt.txt")
    run_logic.write_case(source, tmp_path / "case.txt", 1.5, 0.5)
    original = run_logic.read_params(source)
    shaped = run_logic.read_params(tmp_path / "case.txt")
    # band 4 at 0.7 V: 3.28 GHz at 0.9 V, 12 MHz below it on the curve
    assert original["band_4_f_1"] == pytest.approx(3.268e9)
    assert shaped["band_4_f_1"] == pytest.approx(1.5 * (3.28e9 - 0.5 * 12e6), rel=1e-9)
    assert shaped["band_4_f_2"] == pytest.approx(1.5 * 3.28e9, rel=1e-9)
    assert shaped["kvco"] == pytest.approx(4.5e7, rel=1e-8)
    assert shaped["vctrl_3"] == original["vctrl_3"]
    assert shaped["vdd"] == original["vdd"]


def test_parse_reset_known_and_garbled():
    assert run_logic.parse_reset("checks = 74\nunknown_outputs = 3\n") == 3
    for text in ("checks = 74\n", "checks = 0\nunknown_outputs = 0\n",
                 "checks = 74\nunknown_outputs = 0\nunknown_outputs = 0\n", "checks = 74\nunknown_outputs = x\n"):
        with pytest.raises(run_logic.BenchError):
            run_logic.parse_reset(text)


CASE_LOG = """\
PASS tt/edge_0 band: band 6, nearest 6
FAIL tt/edge_0 lock_reported: STATUS 0x00
PASS tt/edge_0 counts: 8 counts
failures = 1
"""


def test_parse_case_known_answer():
    failed, results = run_logic.parse_case(CASE_LOG)
    assert failed == 1
    assert len(results) == 3
    assert results[1].startswith("FAIL tt/edge_0 lock_reported")


@pytest.mark.parametrize("text", [
    CASE_LOG.replace("failures = 1", "failures = 0"),
    CASE_LOG.replace("failures = 1\n", ""),
    CASE_LOG + "failures = 1\n",
    "failures = 0\n",
    "%Error: logic_bench.sv:12: Verilog $stop\n" + CASE_LOG,
])
def test_parse_case_garbled_fails(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_case(text)


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(run_logic.shutil, "which", lambda tool: None if tool == "verilator" else "/usr/bin/" + tool)
    assert run_logic.main(["--cases", "edge_0"]) == 2
    assert "verilator" in capsys.readouterr().err


def test_missing_plant_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    code = run_logic.main(["--plant", str(tmp_path / "none.sv"), "--params", str(tmp_path), "--work", str(tmp_path)])
    assert code == 1


COLD_START = """cold_start: locked = 1
cold_start: cal_fail = 0
cold_start: lock_us = 456.490
cold_start: band = 11
cold_start: tpul = 2
model: assertion_failures = 3
"""


def test_cold_start_reads_each_figure():
    found = run_logic.parse_cold_start(COLD_START)
    assert found == {"locked": 1, "cal_fail": 0, "band": 11, "tpul": 2, "lock_us": 456.49,
                     "assertion_failures": 3}


def test_cold_start_without_assertion_count_fails():
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_cold_start(COLD_START.replace("model: assertion_failures = 3\n", ""))
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_cold_start(COLD_START.replace("locked = 1", "locked = yes"))


def test_case_carries_the_gain_file(tmp_path):
    source = write_table(tmp_path / "tt.txt")
    run_logic.write_case(source, tmp_path / "case.txt", 1.0)
    text = (tmp_path / "case.txt").read_text()
    assert "\nkd_fc_ps 1.9\n" in text and "\nosc_lag_ns 2\n" in text
    source.with_name("tt.gain.txt").unlink()
    with pytest.raises(run_logic.BenchError, match="no gain file"):
        run_logic.write_case(source, tmp_path / "case.txt", 1.0)
