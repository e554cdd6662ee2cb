#!/usr/bin/env python3
"""Hydrel blocks bench: block fits at the corner, then the phase-domain model's figures and the noise budget."""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, measure, noise_budget, phase_model  # noqa: E402
from model.characterise import Environment  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def shown(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def main():
    env = Environment()
    env.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env.temp):
        raise SystemExit("blocks: SIGNOFF_TEMP unset")

    # parameters of this corner, written once to the file that every model figure reads
    try:
        fit.main_fit(env)
    except (fit.FitError, measure.MeasureError) as error:
        raise SystemExit(f"blocks: {error}") from None
    params = env.folder / "params.txt"

    try:
        loop = phase_model.figures(params, env.folder / "hydrel_model")
    except phase_model.ModelError as error:
        raise SystemExit(f"blocks: {error}") from None
    for name, value in loop.items():
        print(f"{name} = {shown(value)}")

    try:
        noise = noise_budget.estimate(env, noise_budget.read_params(params), env.folder / "phase_noise.png")
    except noise_budget.NoiseError as error:
        raise SystemExit(f"blocks: {error}") from None
    noise_budget.print_figures(noise)
    print(f"blocks_cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
