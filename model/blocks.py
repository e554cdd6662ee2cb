#!/usr/bin/env python3
"""Hydrel blocks bench: the corner's parameter file, then the phase-domain model's figures and the noise budget.

The parameters are the committed file of make params with the loop gains measured in the core beside it, both
refused when a circuit source changed since. The loop filter is measured again at each run (one AC point and three
operating points), so a change to it moves the model's rows here without a new make params.
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, measure, noise_budget, phase_model  # noqa: E402
from model.characterise import Environment, pulse_code  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def shown(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


REFITTED = fit.REMEASURED


def gain_pick(text, low, high):
    """GAIN's pulse code from the preset band's table at the two ladder taps, as make params picks it"""
    keys = fit.key_values(text)
    try:
        band = int(keys["preset_band"])
        volts = [float(keys[f"vctrl_{k}"]) for k in range(5)]
        freqs = [float(keys[f"band_{band}_f_{k}"]) for k in range(5)]
    except (KeyError, ValueError):
        raise fit.FitError("the parameter file has no whole curve for its preset band") from None
    chord = (float(np.interp(high, volts, freqs)) - float(np.interp(low, volts, freqs))) / (high - low)
    return pulse_code(chord), chord


def agreed_code(text, gains, low, high):
    """GAIN's code, refused unless the parameter file and the loop gains were made at the code GAIN picks today"""
    code, chord = gain_pick(text, low, high)
    held = fit.key_values(text).get("tpul_code")
    if held != str(code):
        raise fit.FitError(f"GAIN picks code {code} at {chord / 1e6:.3f} MHz/V and the parameter file holds "
                           f"{held}; run make params")
    if int(gains["gain_tpul"]) != code:
        raise fit.FitError(f"the loop gains were measured at code {int(gains['gain_tpul'])} and GAIN picks {code}; "
                           f"run make params")
    return code, chord


def corner_params(env):
    """The corner's committed parameters with the loop filter's elements measured again at this run and the loop gains
    measured in the core, refused unless both were made at the code that GAIN picks today."""
    committed = fit.committed_params(env.corner, refitted=REFITTED)
    gains = fit.committed_gains(env.corner, refitted=REFITTED)
    text = committed.read_text()
    (resistance, c1, c2), taps = fit.filter_deck(env, fit.common_lines(env))
    # the preset taps set GAIN's two oscillator runs, which the committed file holds
    recorded = re.search(r"ladder taps (\S+) and (\S+) V", text)
    if recorded is None:
        raise fit.FitError(f"{committed} names no ladder taps")
    for now, then in ((taps[0], recorded[1]), (taps[2], recorded[2])):
        if abs(now - float(then)) > 1e-3:
            raise fit.FitError(f"a preset tap moved from {then} V to {now:.4f} V since make params; run make params")
    for key, value in (("lf_r", resistance), ("lf_c1", c1), ("lf_c2", c2)):
        text, count = re.subn(rf"(?m)^{key} \S+$", f"{key} {value:.6g}", text)
        if count != 1:
            raise fit.FitError(f"{committed} holds {key} {count} times")
        print(f"{key} = {value:.6g}")

    code, chord = agreed_code(text, gains, float(recorded[1]), float(recorded[2]))
    print(f"gain_chord_mhz_v = {chord / 1e6:.3f}")
    print(f"gain_code = {code}")
    keys = fit.key_values(text)

    if int(gains["gain_band"]) != int(keys["preset_band"]):
        raise fit.FitError(f"{gains['path'].name} is of band {int(gains['gain_band'])}, the preset is "
                           f"{keys['preset_band']}")
    lines = phase_model.gain_lines(gains, gains["path"].relative_to(fit.ROOT))
    path = env.folder / "params.txt"
    path.write_text(f"# blocks bench at {env.corner}: the loop filter measured at this run, the rest from "
                    f"{committed.relative_to(fit.ROOT)}\n{text}\n" + "\n".join(lines) + "\n")
    return path


def main():
    env = Environment()
    env.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env.temp):
        raise SystemExit("blocks: SIGNOFF_TEMP unset")

    try:
        params = corner_params(env)
    except (fit.FitError, measure.MeasureError) as error:
        raise SystemExit(f"blocks: {error}") from None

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
