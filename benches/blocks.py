#!/usr/bin/env python3
"""Hydrel blocks bench: the corner's parameters measured in this run, then the phase-domain model and the noise budget.
With the argument `fits`, the model alone on the block fits and the gains that they imply."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import corner_runs  # noqa: E402
from benches.deck import Environment, cpu_minutes  # noqa: E402
from model import noise_budget, phase_model  # noqa: E402


def shown(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def model_on_fits(env):
    """The model's figures on the block fits alone, with the loop gains that they imply and no deck on the core. It is
    the short bench that the planted filter fault reruns (argument `fits`)."""
    params = corner_runs.with_fit_gains(corner_runs.block_fits(env), env.folder / "params.txt")
    return phase_model.figures(params, env.folder / "hydrel_model"), None


def model_and_noise(env):
    """The model's figures and the noise budget on the fits, the curve and the gains measured in the core. The
    noise budget's decks read the fits alone, so they start as soon as the fits are written and run beside the
    curve and the gain deck; only the budget's sums wait for the gains."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        decks = []

        def start_decks(fits):
            decks.append(pool.submit(noise_budget.run_decks, env, noise_budget.read_params(fits, need_gains=False)))

        fits, curve = corner_runs.fits_and_curve(env, on_fits=start_decks)
        gains = corner_runs.core_gains(env, fits, curve)
        params = corner_runs.with_gains(fits, gains, env.folder / "params.txt")
        # the plant's runs, in this thread, beside the decks that are still running
        loop = phase_model.figures(params, env.folder / "hydrel_model")
        found = decks[0].result()
    noise = noise_budget.combined(env, found, noise_budget.read_params(params), env.folder / "phase_noise.png")
    return loop, noise


def main():
    env = Environment()
    env.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env.temp):
        raise SystemExit("blocks: SIGNOFF_TEMP unset")
    if sys.argv[1:] not in ([], ["fits"]):
        raise SystemExit(f"blocks: unknown arguments {sys.argv[1:]}; none, or fits")

    try:
        loop, noise = (model_on_fits if sys.argv[1:] else model_and_noise)(env)
    except (corner_runs.RunError, phase_model.ModelError, noise_budget.NoiseError) as error:
        raise SystemExit(f"blocks: {error}") from None
    for name, value in loop.items():
        print(f"{name} = {shown(value)}")
    if noise is not None:
        noise_budget.print_figures(noise)
    print(f"blocks_cpu_min = {cpu_minutes():.2f}")

if __name__ == "__main__":
    main()
