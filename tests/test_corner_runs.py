import types

import pytest

from benches import corner_runs
from benches.deck import key_values
from benches.loop import curve_file_text

GAINS = "gain_band {band}\ngain_tpul {code}\nkd_fc_ps 1.95\nheld_slope_mv_ps 4.42\nkvco_loop_mhz_v 62.2\nosc_lag_ns 3.0\n" \
        "kvco_static_mhz_v 58.8\n"


def bench(tmp_path, corner="tt"):
    return types.SimpleNamespace(folder=tmp_path, corner=corner)


def fits_file(folder, band, code=3):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.txt"
    path.write_text(f"# fits\nlf_r 4900\npreset_band {band}\ntpul_code {code}\n")
    return path


def curve_file(folder, band):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "curve.txt"
    path.write_text(curve_file_text("tt", band, [0.95, 1.03, 1.11], [3.195e9, 3.2e9, 3.205e9], (1.03, 60e6),
                                    (50e-12, 0.8), {"clk_f0": "3.2e9"}))
    return path


def fake_scripts(monkeypatch, tmp_path, fitted_band, reached=None):
    """The fits pick fitted_band; a curve asked for band b reaches band reached.get(b, b), or fails on None."""
    reached = reached or {}
    asked = []

    def run_script(env, name, *args, folder_name=None):
        folder = tmp_path / (folder_name or name)
        if name == "fit":
            fits_file(folder, fitted_band)
        else:
            band = int(args[args.index("--band") + 1])
            asked.append(band)
            if reached.get(band, band) is None:
                raise corner_runs.RunError(f"band {band} does not reach 3.2 GHz")
            curve_file(folder, reached.get(band, band))
        return folder

    monkeypatch.setattr(corner_runs, "run_script", run_script)
    return asked


def test_curve_on_the_guessed_band_runs_once(tmp_path, monkeypatch):
    asked = fake_scripts(monkeypatch, tmp_path, fitted_band=6)
    params, curve = corner_runs.fits_and_curve(bench(tmp_path))
    assert asked == [6]
    assert params == tmp_path / "fit/params.txt" and curve == tmp_path / "curve/curve.txt"


@pytest.mark.parametrize("reached", [{}, {6: None}])
def test_curve_runs_again_on_the_fits_band(tmp_path, monkeypatch, reached):
    asked = fake_scripts(monkeypatch, tmp_path, fitted_band=7, reached=reached)
    _, curve = corner_runs.fits_and_curve(bench(tmp_path))
    assert asked == [6, 7]
    assert curve == tmp_path / "curve_preset/curve.txt"


def test_curve_that_fails_on_the_preset_band_stops_the_bench(tmp_path, monkeypatch):
    fake_scripts(monkeypatch, tmp_path, fitted_band=2, reached={2: None})
    with pytest.raises(corner_runs.RunError, match="band 2"):
        corner_runs.fits_and_curve(bench(tmp_path, "slow"))


def test_curve_of_another_band_stops_the_bench(tmp_path, monkeypatch):
    fake_scripts(monkeypatch, tmp_path, fitted_band=6, reached={6: 5})
    with pytest.raises(corner_runs.RunError, match="preset band 6"):
        corner_runs.fits_and_curve(bench(tmp_path))


def test_gains_join_the_fits_at_their_band_and_code(tmp_path):
    params = fits_file(tmp_path, 6, 3)
    gains = tmp_path / "gain.txt"
    gains.write_text(GAINS.format(band=6, code=3))
    out = corner_runs.with_gains(params, gains, tmp_path / "joined.txt")
    text = out.read_text()
    assert text.startswith("# fits\nlf_r 4900\n") and "kd_fc_ps 1.95" in text and "gain_tpul 3" in text


@pytest.mark.parametrize("band, code", [(7, 3), (6, 2)])
def test_gains_of_another_band_or_code_are_refused(tmp_path, band, code):
    params = fits_file(tmp_path, 6, 3)
    gains = tmp_path / "gain.txt"
    gains.write_text(GAINS.format(band=band, code=code))
    with pytest.raises(corner_runs.RunError, match="fit picked band 6 and code 3"):
        corner_runs.with_gains(params, gains, tmp_path / "joined.txt")


def test_garbled_gains_are_refused(tmp_path):
    params = fits_file(tmp_path, 6, 3)
    gains = tmp_path / "gain.txt"
    gains.write_text(GAINS.format(band=6, code=3).replace("kd_fc_ps 1.95", "kd_fc_ps x"))
    with pytest.raises(corner_runs.RunError):
        corner_runs.with_gains(params, gains, tmp_path / "joined.txt")
    with pytest.raises(corner_runs.RunError):
        corner_runs.with_gains(params, tmp_path / "absent.txt", tmp_path / "joined.txt")


def test_a_failed_script_names_its_log(tmp_path):
    env = bench(tmp_path)
    corner_runs.SCRIPTS["broken"] = ("tests/cases/absent_script.py",)
    try:
        with pytest.raises(corner_runs.RunError, match="broken failed at tt.*broken/command.log"):
            corner_runs.run_script(env, "broken")
    finally:
        del corner_runs.SCRIPTS["broken"]


FIT_KEYS = "preset_band 6\ntpul_code {code}\nsampler_slope 4e+09\npump_gm 0.0005\ntpul_quarter 1.5e-10\nkvco 6e+07\n"


def fit_gain_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text("# fits\nlf_r 4900\n" + text)
    return path


@pytest.mark.parametrize("code, kd", [(3, 2.4), (7, 3.6)])
def test_fit_gains_known_answer(tmp_path, code, kd):
    # 0.5 mS while the pulse is on, 4 mV/ps held, (code + 5) quarters of 150 ps: 2.4 fC/ps at code 3, 3.6 at code 7
    gains = corner_runs.fit_gains(fit_gain_file(tmp_path, FIT_KEYS.format(code=code)))
    assert gains["kd_fc_ps"] == pytest.approx(kd, rel=1e-9)
    assert (gains["gain_band"], gains["gain_tpul"]) == (6, code)
    assert gains["held_slope_mv_ps"] == pytest.approx(4.0)
    assert gains["kvco_loop_mhz_v"] == gains["kvco_static_mhz_v"] == pytest.approx(60.0)
    assert gains["osc_lag_ns"] == 0.0


def test_fit_gains_file_is_read_by_the_model(tmp_path):
    out = corner_runs.with_fit_gains(fit_gain_file(tmp_path, FIT_KEYS.format(code=3)), tmp_path / "joined.txt")
    values = key_values(out.read_text())
    assert float(values["kd_fc_ps"]) == pytest.approx(2.4) and values["lf_r"] == "4900"


@pytest.mark.parametrize("text", [
    FIT_KEYS.format(code=3).replace("pump_gm 0.0005\n", ""),
    FIT_KEYS.format(code=3).replace("pump_gm 0.0005", "pump_gm fast"),
    FIT_KEYS.format(code=3).replace("sampler_slope 4e+09", "sampler_slope -4e+09"),
    FIT_KEYS.format(code=3).replace("kvco 6e+07", "kvco nan"),
    FIT_KEYS.format(code="x"),
])
def test_fit_gains_refuse_a_missing_garbled_or_negative_key(tmp_path, text):
    with pytest.raises(corner_runs.RunError):
        corner_runs.fit_gains(fit_gain_file(tmp_path, text))


def test_on_fits_gets_the_fits_before_the_curve_ends(tmp_path, monkeypatch):
    fake_scripts(monkeypatch, tmp_path, fitted_band=6)
    seen = []
    params, _ = corner_runs.fits_and_curve(bench(tmp_path), on_fits=seen.append)
    assert seen == [params]
