#!/usr/bin/env python3
"""Hydrel blocks bench: the corner's parameters measured in this run, then the phase-domain model and the noise budget."""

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


def corner_params(env):
    """The block fits, the preset band's curve on the whole core and the loop gains measured in the core, each made
    in this run at this corner, as one parameter file for the plant and the noise budget."""
    params, curve = corner_runs.fits_and_curve(env)
    gains = corner_runs.core_gains(env, params, curve)
    return corner_runs.with_gains(params, gains, env.folder / "params.txt")


def main():
    env = Environment()
    env.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env.temp):
        raise SystemExit("blocks: SIGNOFF_TEMP unset")

    try:
        params = corner_params(env)
    except corner_runs.RunError as error:
        raise SystemExit(f"blocks: {error}") from None

    # the plant's runs and the noise and spur decks share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        loop = pool.submit(phase_model.figures, params, env.folder / "hydrel_model")
        noise = pool.submit(noise_budget.estimate, env, noise_budget.read_params(params),
                            env.folder / "phase_noise.png")
        try:
            loop, noise = loop.result(), noise.result()
        except (phase_model.ModelError, noise_budget.NoiseError) as error:
            raise SystemExit(f"blocks: {error}") from None
    for name, value in loop.items():
        print(f"{name} = {shown(value)}")
    noise_budget.print_figures(noise)
    print(f"blocks_cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
