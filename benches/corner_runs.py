"""The model's parameters at a bench's corner, measured in that bench's own run."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import fit  # noqa: E402
from benches.deck import fit_choice, key_values, read_curve  # noqa: E402
from model import phase_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = {"fit": ("benches/fit.py",), "curve": ("benches/loop.py", "curve"), "gain": ("benches/gain.py",)}
# The curve starts beside the fits on the preset band that the fits picked on these circuits. When the fits pick
# another band, the curve runs again on theirs, so the guess costs time only, never a figure.
PRESET_GUESS = {"tt": 6, "slow": 2, "fast": 10}


class RunError(Exception):
    pass


def run_script(env, name, *args, folder_name=None):
    """One characterisation script in its own folder under the bench's, with its output in that folder's log"""
    folder = env.folder / (folder_name or name)
    folder.mkdir(exist_ok=True)
    log = folder / "command.log"
    script, *fixed = SCRIPTS[name]
    command = [sys.executable, str(ROOT / script), *fixed, *(str(arg) for arg in args)]
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        lines = log.read_text(errors="replace").strip().splitlines()
        raise RunError(f"{name} failed at {env.corner}: {lines[-1] if lines else 'no output'} (see {log})")
    return folder


def output(folder, name):
    path = folder / name
    if not path.exists():
        raise RunError(f"{path} was not written")
    return path


def block_fits(env):
    """The block fits' parameter file: band table, preset band, GAIN's code, detector, pump, filter and the rest"""
    return output(run_script(env, "fit"), "params.txt")


def core_curve(env, band, folder_name="curve"):
    """A band's curve on the whole core, with the behavioural clock path's fit"""
    return output(run_script(env, "curve", "--band", band, folder_name=folder_name), "curve.txt")


def fits_and_curve(env, on_fits=None):
    """The block fits and, beside them, the preset band's curve on the whole core. on_fits, where given, is called
    with the fits' parameter file as soon as it is written, while the curve may still run."""
    guess = PRESET_GUESS.get(env.corner, 6)
    with ThreadPoolExecutor(max_workers=2) as pool:
        params = pool.submit(block_fits, env)
        curve = pool.submit(core_curve, env, guess)
        params = params.result()
        if on_fits is not None:
            on_fits(params)
        band, _ = fit_choice(params)
        try:
            curve = curve.result()
        except RunError:
            if band == guess:
                raise
    if band != guess:
        print(f"the fits picked band {band}, the curve ran on band {guess}; the curve runs again", file=sys.stderr)
        curve = core_curve(env, band, "curve_preset")
    if read_curve(curve.read_text())[0] != band:
        raise RunError(f"the curve is not of the preset band {band}")
    return params, curve


def core_gains(env, params, curve):
    """The detector's charge per picosecond and the oscillator's gain and lag, measured in the core"""
    return output(run_script(env, "gain", "--params", params, "--curve", curve), "gain.txt")


def with_gains(params, gains_path, out):
    """The fit's parameter file with the core's loop gains appended, as the plant and the noise budget read it"""
    keys = key_values(Path(params).read_text())
    try:
        gains = fit.read_gains(gains_path)
    except fit.FitError as error:
        raise RunError(str(error)) from None
    try:
        band, code = int(keys["preset_band"]), int(keys["tpul_code"])
    except (KeyError, ValueError):
        raise RunError(f"{params} has no preset_band or tpul_code") from None
    if (int(gains["gain_band"]), int(gains["gain_tpul"])) != (band, code):
        raise RunError(f"the loop gains were measured in band {int(gains['gain_band'])} at code "
                       f"{int(gains['gain_tpul'])}, the fit picked band {band} and code {code}")
    return joined(Path(params).read_text(), phase_model.gain_lines(gains, Path(gains_path).name), out)


def joined(text, gain_lines, out):
    """A parameter file with the gain lines appended, written to out"""
    Path(out).write_text(text.rstrip("\n") + "\n\n" + "\n".join(gain_lines) + "\n")
    return Path(out)


# The block fits' keys that give the loop gains without the core: the held I sample's slope (V/s), the pump's
# conductance while its pulse is on (A/V), a quarter of the pulse's width (s) and the preset band's static slope (Hz/V).
FIT_GAIN_KEYS = ("sampler_slope", "pump_gm", "tpul_quarter", "kvco")


def fit_gains(params):
    """The loop gains that the block fits alone give, under the gain file's keys. The detector's charge per second of
    timing error is the pump's conductance times the held slope times the pulse's width at the fits' code, as the
    model defines it; the oscillator's gain is the band's static slope, with no lag, since no block fit measures the
    varactors' feed. Only the core's gain deck measures those in the loop."""
    keys = key_values(Path(params).read_text())
    try:
        band, code = int(keys["preset_band"]), int(keys["tpul_code"])
        slope, conductance, quarter, kvco = (float(keys[key]) for key in FIT_GAIN_KEYS)
    except KeyError as error:
        raise RunError(f"{params} has no {error.args[0]}") from None
    except ValueError as error:
        raise RunError(f"{params}: {error}") from None
    for key, value in zip(FIT_GAIN_KEYS, (slope, conductance, quarter, kvco)):
        if not value > 0:
            raise RunError(f"{params}: {key} is {value}, a positive value needed")
    width = phase_model.pulse_width({"tpul_quarter": quarter}, code)
    return {"gain_band": band, "gain_tpul": code, "kd_fc_ps": conductance * slope * width * 1e3,
            "held_slope_mv_ps": slope * 1e-9, "kvco_loop_mhz_v": kvco / 1e6, "osc_lag_ns": 0.0,
            "kvco_static_mhz_v": kvco / 1e6}


def with_fit_gains(params, out):
    """The fit's parameter file with the loop gains of the block fits alone appended, for the model"""
    return joined(Path(params).read_text(), phase_model.gain_lines(fit_gains(params), "the block fits alone"), out)
