import types

import pytest

from benches import blocks, corner_runs
from model import noise_budget


def fake_bench(monkeypatch, tmp_path, order, decks_fail=False):
    """The blocks bench's steps, each recording when it ran; the noise decks record when they start and end."""
    fits = tmp_path / "fit/params.txt"

    def fits_and_curve(env, on_fits=None):
        order.append("fits")
        on_fits(fits)
        order.append("curve")
        return fits, tmp_path / "curve.txt"

    def run_decks(env, params):
        order.append(("decks", params["sampler_slope"]))
        if decks_fail:
            raise noise_budget.NoiseError("a deck failed")
        return {"decks": True}

    def read_params(path, gains=None, need_gains=True):
        if need_gains and path != tmp_path / "params.txt":
            raise AssertionError("the sums read the file with the gains")
        return {"sampler_slope": 4e9, "path": path}

    monkeypatch.setattr(corner_runs, "fits_and_curve", fits_and_curve)
    monkeypatch.setattr(corner_runs, "core_gains", lambda env, params, curve: order.append("gains") or "gain.txt")
    monkeypatch.setattr(corner_runs, "with_gains", lambda params, gains, out: out)
    monkeypatch.setattr(noise_budget, "run_decks", run_decks)
    monkeypatch.setattr(noise_budget, "read_params", read_params)
    monkeypatch.setattr(noise_budget, "combined", lambda env, found, params, plot: {"found": found, "params": params})
    monkeypatch.setattr(blocks.phase_model, "figures", lambda params, folder: order.append("model") or {"pm": 57.0})


def test_noise_decks_start_on_the_fits_and_the_sums_wait_for_the_gains(tmp_path, monkeypatch):
    order = []
    fake_bench(monkeypatch, tmp_path, order)
    loop, noise = blocks.model_and_noise(types.SimpleNamespace(folder=tmp_path))
    assert order.index(("decks", 4e9)) >= 0 and order.index("fits") < order.index("gains") < order.index("model")
    assert order.count(("decks", 4e9)) == 1
    assert loop == {"pm": 57.0}
    assert noise == {"found": {"decks": True}, "params": {"sampler_slope": 4e9, "path": tmp_path / "params.txt"}}


def test_a_failed_noise_deck_fails_the_bench(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, [], decks_fail=True)
    with pytest.raises(noise_budget.NoiseError, match="a deck failed"):
        blocks.model_and_noise(types.SimpleNamespace(folder=tmp_path))
