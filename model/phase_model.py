#!/usr/bin/env python3
"""Loop figures of the Hydrel phase-domain model: phase_model.py PARAMS [WORKDIR]
Loop sizing over corners: phase_model.py --sizing tt=PARAMS slow=PARAMS fast=PARAMS"""

import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
SOURCES = [MODEL_DIR / "hydrel_model.sv", MODEL_DIR / "plant_bench.sv"]

T_REF = 10.0e-9
F_I = 16.0 / T_REF
F_OSC = 32.0 / T_REF
# nominal K_pd Kvco: the centre of the window of loop gains that meet the bandwidth and the phase margin at every
# corner, as K_pd at n = 8 in the tt core and the 57 MHz/V that GAIN aims n = 8 at
NOMINAL_KPD = 9.4e-6
NOMINAL_KVCO = 58.9e6
GAIN_WINDOW = (0.75, 1.35)

# loop window the nominal is sized in: bandwidth, worst over the vctrl range, and phase margin
BANDWIDTH_WINDOW = (3e6, 6e6)
MARGIN_FLOOR = 50.0

SCALAR_KEYS = [
    "vdd", "temp", "preset_band", "band_count", "vctrl_count", "kvco", "push_osc", "push_div", "push_buf",
    "push_clk", "div_swing", "div_delay", "div16_delay", "sampler_slope", "kick_offset", "pump_gm",
    "pump_offset", "tpul_quarter", "tpul_code", "cmp_offset", "tdz", "tdz_release", "ifll_per_n", "lf_r", "lf_c1",
    "lf_c2", "loop_delay",
]

# the loop's gains measured in the core (gain bench), merged into the parameter file
GAIN_KEYS = ("gain_band", "gain_tpul", "kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "osc_lag_ns",
             "kvco_static_mhz_v")

# lock-time sweep
LOCK_ERROR = 5e-12
LOCK_FREQUENCY_ERROR = 16e6
LOCK_PHASES = 64
LOCK_OFFSETS = 8
LOCK_CYCLES = 900
LOCK_HOLD = 200

# supply ripple sweep, 20 mV peak to peak
RIPPLE_VPP = 0.02
RIPPLE_FREQUENCIES = [1e5, 2e5, 4e5, 7e5, 1e6, 1.3e6, 1.7e6, 2.2e6, 3e6, 4e6, 5e6, 7e6, 1e7, 1.5e7, 2e7, 3e7]
RIPPLE_PATHS = {"osc": 0, "div": 1, "buf": 2, "clk": 3}
RIPPLE_SETTLE = 2e-6


class ModelError(RuntimeError):
    pass


# parameter file

def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: garbled line '{raw}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled value '{raw}'") from None
    missing = [key for key in SCALAR_KEYS + list(GAIN_KEYS) if key not in values]
    missing += [f"vctrl_{k}" for k in range(5) if f"vctrl_{k}" not in values]
    missing += [f"band_{b}_f_{k}" for b in range(16) for k in range(5) if f"band_{b}_f_{k}" not in values]
    if missing:
        raise ModelError(f"{path}: missing keys {', '.join(missing[:6])}")
    if values["band_count"] != 16 or values["vctrl_count"] != 5:
        raise ModelError(f"{path}: expected 16 bands at 5 vctrl points")
    for key in ("lf_r", "lf_c1", "lf_c2", "div_swing", "tpul_quarter", "sampler_slope", "pump_gm", "ifll_per_n",
                "tdz_release", "kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "kvco_static_mhz_v"):
        if not values[key] > 0:
            raise ModelError(f"{path}: {key} must be positive")
    if values["osc_lag_ns"] < 0:
        raise ModelError(f"{path}: osc_lag_ns must not be negative")
    if not values["tdz_release"] < values["tdz"]:
        raise ModelError(f"{path}: tdz_release must be shorter than tdz")
    params = dict(values)
    params["path"] = path
    params["vctrl_points"] = np.array([values[f"vctrl_{k}"] for k in range(5)])
    if np.any(np.diff(params["vctrl_points"]) <= 0):
        raise ModelError(f"{path}: vctrl points not rising")
    params["curves"] = np.array([[values[f"band_{b}_f_{k}"] for k in range(5)] for b in range(16)])
    for key in ("preset_band", "tpul_code", "gain_band", "gain_tpul"):
        params[key] = int(values[key])
    if not 0 <= params["tpul_code"] <= 7 or not 0 <= params["preset_band"] <= 15 or not 0 <= params["gain_tpul"] <= 7:
        raise ModelError(f"{path}: tpul_code, gain_tpul or preset_band out of range")
    return params


def gain_lines(gains, source):
    """The gain file's figures as parameter lines, for a copy of a parameter file that the plant reads"""
    lines = [f"# loop gains measured in the core, from {source}"]
    for key in GAIN_KEYS:
        lines.append(f"{key} {int(gains[key])}" if key in ("gain_band", "gain_tpul") else f"{key} {gains[key]:.6g}")
    return lines


# band curves, as hydrel_plant evaluates them

def curve_value(params, band, v):
    points, freqs = params["vctrl_points"], params["curves"][band]
    total = 0.0
    for i in range(5):
        weight = 1.0
        for j in range(5):
            if j != i:
                weight *= (v - points[j]) / (points[i] - points[j])
        total += weight * freqs[i]
    return total


def curve_slope(params, band, v):
    points, freqs = params["vctrl_points"], params["curves"][band]
    total = 0.0
    for i in range(5):
        for m in range(5):
            if m == i:
                continue
            term = 1.0 / (points[i] - points[m])
            for j in range(5):
                if j not in (i, m):
                    term *= (v - points[j]) / (points[i] - points[j])
            total += term * freqs[i]
    return total


def band_frequency(params, band, v):
    """The band's frequency, held at its end values outside the measured vctrl range"""
    low, high = params["vctrl_points"][0], params["vctrl_points"][4]
    return curve_value(params, band, min(max(v, low), high))


def band_kvco(params, band, v):
    """Static slope of the band's curve, taken at the nearer end outside the measured range"""
    low, high = params["vctrl_points"][0], params["vctrl_points"][4]
    return curve_slope(params, band, min(max(v, low), high))


def kvco_ratio(params):
    """Oscillator gain on the 10 ns scale over the static curve's slope, both measured in the core"""
    return params["kvco_loop_mhz_v"] / params["kvco_static_mhz_v"]


def loop_kvco(params, band, v):
    return kvco_ratio(params) * band_kvco(params, band, v)


def vctrl_for(params, band, frequency):
    """vctrl at which the band reaches frequency, by bisection over the measured range"""
    low, high = params["vctrl_points"][0], params["vctrl_points"][4]
    f_low, f_high = band_frequency(params, band, low), band_frequency(params, band, high)
    if not min(f_low, f_high) <= frequency <= max(f_low, f_high):
        raise ModelError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    rising = f_high > f_low
    for _ in range(80):
        middle = 0.5 * (low + high)
        if (band_frequency(params, band, middle) < frequency) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def pulse_width(params, tpul):
    return (tpul + 5) * params["tpul_quarter"]


# detector, from the gains measured in the core

def held_slope(params):
    """Held differential I sample per second of timing error, V/s"""
    return params["held_slope_mv_ps"] * 1e9


def held_amplitude(params):
    """Peak of the held I sample over a whole I period"""
    return held_slope(params) / (2 * math.pi * F_I)


def detector_charge(params, tpul):
    """Charge on vctrl per second of timing error at a pulse code, C/s: the measured K_d scaled by the pulse width"""
    return params["kd_fc_ps"] * 1e-3 * pulse_width(params, tpul) / pulse_width(params, params["gain_tpul"])


def detector_conductance(params):
    """Pump current per volt of held sample while the pulse is on, as the loop sees it"""
    return detector_charge(params, params["gain_tpul"]) / (held_slope(params) * pulse_width(params, params["gain_tpul"]))


def detector_gain(params, tpul):
    """K_pd: average pump current per radian of the oscillator, A/rad"""
    return detector_charge(params, tpul) / (2 * math.pi * F_OSC * T_REF)


def sspd_max(params, tpul):
    """Largest average current of the sampling pump, at the crest of the held sample"""
    return detector_charge(params, tpul) / (2 * math.pi * F_I * T_REF)


def static_error(params, tpul):
    """Timing error (s, positive with the oscillator behind) at which the pump's average current is zero"""
    held = params["pump_offset"] * T_REF / (detector_conductance(params) * pulse_width(params, tpul))
    ratio = (held + params["kick_offset"]) / held_amplitude(params)
    if abs(ratio) >= 1:
        raise ModelError("pump offset beyond the sampler's reach, no lock point")
    return -math.asin(ratio) / (2 * math.pi * F_I)


def start_for_sampler_error(params, sampler_error):
    """Timing error of the first sample whose sampler error, as the plant reads it back, is sampler_error.

    Both use the one conversion of the transistor benches: the held I sample over the held slope, positive with
    the oscillator behind, kick-back offset included.
    """
    ratio = (sampler_error * held_slope(params) - params["kick_offset"]) / held_amplitude(params)
    if abs(ratio) >= 1:
        raise ModelError("sampler error beyond the held sample's crest")
    return math.asin(ratio) / (2 * math.pi * F_I)


def gain_ratio(params, kvco, tpul):
    """K_pd Kvco over nominal, with kvco the oscillator's gain in the loop"""
    return detector_gain(params, tpul) * kvco / (NOMINAL_KPD * NOMINAL_KVCO)


# sampled loop, from the plant's equations

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series"""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 30):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_matrices(params, kvco, tpul):
    """One reference cycle of the linearised plant: x(k+1) = phi x(k) + gamma i(k), x = (v1, vctrl, v_osc, I phase).

    kvco is the oscillator's gain in the loop, and v_osc is vctrl behind the oscillator's lag (equal to vctrl
    when the lag is zero). i(k) is the pump pulse current, held from loop_delay for the pulse width. The sample
    reads the I phase one divider delay back, so its row carries the v_osc term of that delay. The phase is in
    I cycles, positive with the oscillator ahead."""
    r, c1, c2 = params["lf_r"], params["lf_c1"], params["lf_c2"]
    lag = params["osc_lag_ns"] * 1e-9
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
        [1 / (r * c2), -1 / (r * c2), 0.0, 0.0],
        [0.0, 1 / lag, -1 / lag, 0.0] if lag > 0 else [0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0 if lag > 0 else kvco / 2, kvco / 2 if lag > 0 else 0.0, 0.0],
    ])
    b = np.array([0.0, 1 / c2, 0.0, 0.0])
    delay, width = params["loop_delay"], pulse_width(params, tpul)
    if delay + width > T_REF:
        raise ModelError("pump pulse runs past the next reference edge")
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a
    augmented[:4, 4] = b
    during = expm(augmented * width)
    phi = expm(a * T_REF)
    gamma = expm(a * (T_REF - delay - width)) @ during[:4, 4]
    frequency_row = 2 if lag > 0 else 1
    sample = np.array([0.0, 0.0, 0.0, 1.0])
    sample[frequency_row] = -kvco / 2 * params["div_delay"]
    output = np.array([0.0, 0.0, 0.0, 1.0])
    gain = detector_conductance(params) * 2 * math.pi * held_amplitude(params)
    return phi, gamma, sample, output, gain


def loop_response(params, kvco, tpul, freqs):
    """Open-loop gain L and reference-to-output transfer H on the unit circle"""
    phi, gamma, sample, output, gain = loop_matrices(params, kvco, tpul)
    closed = phi - gain * np.outer(gamma, sample)
    identity = np.eye(len(phi))
    open_loop, transfer = [], []
    for f in freqs:
        z = np.exp(2j * math.pi * f * T_REF)
        open_loop.append(gain * sample @ np.linalg.solve(z * identity - phi, gamma))
        transfer.append(output @ np.linalg.solve(z * identity - closed, gamma * gain))
    return np.array(open_loop), np.array(transfer)


def _log_crossing(freqs, values, level):
    """First frequency where values fall through level, interpolated on log frequency"""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    k = below[0]
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    y0, y1 = values[k - 1], values[k]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def loop_figures(freqs, open_loop, transfer):
    """Crossover, phase margin, -3 dB bandwidth and peaking from sampled responses.

    The open loop must start above unity gain and the closed loop must start near 0 dB."""
    freqs = np.asarray(freqs, dtype=float)
    if len(freqs) < 10 or np.any(np.diff(freqs) <= 0):
        raise ModelError("frequency grid must rise")
    magnitude = np.abs(open_loop)
    if not magnitude[0] > 1:
        raise ModelError("open-loop gain below unity at the lowest frequency")
    crossover = _log_crossing(freqs, np.log(magnitude), 0.0)
    if crossover is None:
        raise ModelError("no open-loop crossover in the frequency grid")
    phase = np.unwrap(np.angle(open_loop))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    k = np.searchsorted(freqs, crossover)
    weight = (math.log(crossover) - math.log(freqs[k - 1])) / (math.log(freqs[k]) - math.log(freqs[k - 1]))
    phase_at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    closed_db = 20 * np.log10(np.abs(transfer))
    if abs(closed_db[0]) > 0.5:
        raise ModelError("closed loop not near 0 dB at the lowest frequency")
    bandwidth = _log_crossing(freqs, closed_db, -3.0103)
    if bandwidth is None:
        raise ModelError("no -3 dB point in the frequency grid")
    return {
        "crossover_hz": crossover,
        "phase_margin_deg": 180.0 + math.degrees(phase_at),
        "bandwidth_hz": bandwidth,
        "peaking_db": max(0.0, float(np.max(closed_db))),
    }


def frequency_grid(points=1500):
    return np.logspace(math.log10(2e4), math.log10(0.499 / T_REF), points)


def sampled_loop(params, kvco, tpul, points=1500):
    freqs = frequency_grid(points)
    open_loop, transfer = loop_response(params, kvco, tpul, freqs)
    return loop_figures(freqs, open_loop, transfer)


def linear_step(params, kvco, tpul, error_s, cycles):
    """Timing error of each cycle after a phase step, positive with the oscillator behind, from the sampled loop
    equations"""
    phi, gamma, sample, output, gain = loop_matrices(params, kvco, tpul)
    state = np.array([0.0, 0.0, 0.0, -error_s * F_I])
    errors = []
    for _ in range(cycles):
        y = sample @ state
        errors.append(-y / F_I)
        state = phi @ state - gamma * gain * y
    return errors


# lock-time measurement

def lock_cycle(errors, passed=None, limit=LOCK_ERROR, hold=LOCK_HOLD):
    """First cycle from which |error| stays within limit (and no helper pulse passes) to the end,
    or None when the run ends unlocked or holds for fewer than `hold` cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("error sequence empty or not finite")
    good = np.abs(errors) <= limit
    if passed is not None:
        passed = np.asarray(passed, dtype=bool)
        if passed.shape != errors.shape:
            raise ModelError("passed flags and errors differ in length")
        good &= ~passed
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(errors) - first < hold:
        return None
    return int(first)


def worst_lock_time(cycles_to_lock, period=T_REF):
    """Worst lock time (s) over runs; infinite when any run did not lock"""
    if len(cycles_to_lock) == 0:
        raise ModelError("no lock runs")
    if any(cycle is None for cycle in cycles_to_lock):
        return math.inf
    return max(cycles_to_lock) * period


# simulation

def _source_digest():
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.read_bytes())
    return digest.hexdigest()[:16]


def build(workdir):
    """Verilator build of plant_bench in workdir, reused while the sources are unchanged"""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator not found")
    workdir = Path(workdir)
    target = workdir / f"plant_{_source_digest()}"
    binary = target / "plant_bench"
    if binary.is_file():
        return binary
    target.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "--timing", "--assert", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "plant_bench", "-Mdir", str(target), "-o", "plant_bench"] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator build failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return binary


def run_plant(binary, params, trace=None, **plusargs):
    command = [str(binary), f"+params={Path(params['path']).resolve()}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    if trace is not None:
        command.append(f"+trace={trace}")
    result = subprocess.run(command, capture_output=True, text=True)
    report = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(?:plant|bench): (\w+) = (\S+)$", line)
        if match:
            report[match[1]] = float(match[2])
    if result.returncode != 0 or "cycles" not in report:
        raise ModelError(f"plant run failed ({' '.join(command)}):\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return report


def read_trace(path, cycles):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or len(fields[4]) != 4 or not set(fields[4]) <= {"0", "1"}:
            raise ModelError(f"{path}:{number}: garbled trace line '{line}'")
        rows.append((int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3]), fields[4]))
    if len(rows) != cycles or [row[0] for row in rows] != list(range(cycles)):
        raise ModelError(f"{path}: expected {cycles} cycles, found {len(rows)}")
    return {
        "timing_error": np.array([row[1] for row in rows]),
        "sampler_error": np.array([row[2] for row in rows]),
        "vctrl": np.array([row[3] for row in rows]),
        "com_q": np.array([row[4][0] == "1" for row in rows]),
        "com_i": np.array([row[4][1] == "1" for row in rows]),
        "en": np.array([row[4][2] == "1" for row in rows]),
        "passed": np.array([row[4][3] == "1" for row in rows]),
    }


def run_scenario(binary, params, workdir, cycles, **plusargs):
    handle, trace = tempfile.mkstemp(prefix="trace_", suffix=".txt", dir=workdir)
    os.close(handle)
    try:
        report = run_plant(binary, params, trace=trace, cycles=cycles, **plusargs)
        data = read_trace(trace, cycles)
    finally:
        os.unlink(trace)
    data["report"] = report
    return data


def step_response(params, workdir, sampler_error, vctrl, band, tpul, cycles, osc_offset=0.0, osc_drift=0.0):
    """Sampler error (s, positive with the oscillator behind) of each reference cycle from a first sample that
    reads sampler_error, loop locked otherwise. osc_offset (Hz) and osc_drift (Hz/s) move the oscillator off its
    curve from the first reference edge, as a transistor deck's own start-up drift does."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    loaded = read_params(params)
    binary = build(workdir)
    start = start_for_sampler_error(loaded, sampler_error)
    data = run_scenario(binary, loaded, workdir, cycles, band=band, tpul=tpul, vctrl_start=vctrl,
                        start_error=f"{start:.9e}", osc_offset=f"{osc_offset:.9e}", osc_drift=f"{osc_drift:.9e}")
    return [float(value) for value in data["sampler_error"]]


def reachable_starts(params, band):
    """Starting vctrl for a 16 MHz error either way, where the band reaches it within the measured vctrl range.

    The curves are known only over that range, so a start beyond it is no state the model can stand for, and it
    is left out and counted. Both sides missing is an error.
    """
    starts = []
    for sign in (1, -1):
        try:
            starts.append(vctrl_for(params, band, F_OSC + sign * LOCK_FREQUENCY_ERROR))
        except ModelError:
            print(f"phase_model: band {band} reaches {sign * LOCK_FREQUENCY_ERROR / 1e6:+.0f} MHz only outside "
                  f"the measured vctrl range; its {LOCK_PHASES * LOCK_OFFSETS} lock runs are left out",
                  file=sys.stderr)
    if not starts:
        raise ModelError(f"band {band} reaches neither 16 MHz start within the measured vctrl range")
    return starts


def dropped_starts(starts):
    """Lock runs left out because their start lies outside the measured vctrl range"""
    return (2 - len(starts)) * LOCK_PHASES * LOCK_OFFSETS


def lock_runs(binary, params, workdir, starts, dzac_en, n0=4):
    band, tpul = params["preset_band"], params["tpul_code"]
    cycles = []
    period_i = 1 / F_I
    for vctrl in starts:
        for offset in range(LOCK_OFFSETS):
            for phase in range(LOCK_PHASES):
                data = run_scenario(binary, params, workdir, LOCK_CYCLES, band=band, tpul=tpul, dzac_en=dzac_en, n0=n0,
                                    vctrl_start=f"{vctrl:.9f}",
                                    start_error=f"{(phase / LOCK_PHASES - 0.5) * period_i:.6e}",
                                    fb_offset=f"{offset / LOCK_OFFSETS * period_i:.6e}")
                cycles.append(lock_cycle(data["timing_error"], data["passed"]))
    return cycles


def ripple_run(binary, params, frequency, mask, v_lock, error_lock):
    periods = max(1, math.ceil(1e-6 * frequency))
    cycles = int(math.ceil((RIPPLE_SETTLE + periods / frequency) / T_REF)) + 2
    report = run_plant(binary, params, cycles=cycles, band=params["preset_band"], tpul=params["tpul_code"],
                       vctrl_start=f"{v_lock:.9f}", start_error=f"{error_lock:.6e}", ripple_vpp=RIPPLE_VPP,
                       ripple_hz=f"{frequency:.6e}", ripple_mask=mask, lockin_from=RIPPLE_SETTLE,
                       lockin_periods=periods)
    if "ripple_amplitude_s" not in report:
        raise ModelError(f"ripple run at {frequency:.3g} Hz printed no amplitude")
    return 2 * report["ripple_amplitude_s"]


def supply_jitter(binary, params):
    band, tpul = params["preset_band"], params["tpul_code"]
    v_lock = vctrl_for(params, band, F_OSC)
    error_lock = static_error(params, tpul)
    sums, paths = [], {}
    for frequency in RIPPLE_FREQUENCIES:
        each = {name: ripple_run(binary, params, frequency, 1 << bit, v_lock, error_lock)
                for name, bit in RIPPLE_PATHS.items()}
        paths[frequency] = each
        sums.append(sum(each.values()))
    worst = int(np.argmax(sums))
    frequency = RIPPLE_FREQUENCIES[worst]
    together = ripple_run(binary, params, frequency, 15, v_lock, error_lock)
    return sums[worst], frequency, paths[frequency], together


def helper_rules(params):
    """Worst margins of the helper's rules over n = 5..12, positive when met: weak near lock, release threshold
    beyond the sampler's hold range, and the gap from the release threshold up to tdz. I_sspd,max is the one
    the loop sees, from the detector gain measured in the core."""
    weak, release = math.inf, math.inf
    half_cycle = 0.5 / F_I
    for tpul in range(8):
        largest = sspd_max(params, tpul)
        fll = params["ifll_per_n"] * (tpul + 5)
        weak = min(weak, (largest / 4) / (fll * half_cycle / T_REF) - 1)
        release = min(release, params["tdz_release"] / (1.2 * largest * T_REF / fll) - 1)
    gap = (params["tdz"] - params["tdz_release"]) / (1.2 * 0.25 / F_I) - 1
    return weak, release, gap


def helper_ratio(params):
    """I_fll / I_sspd,max of the helper as built, and the range the two helper rules allow.

    The ratio does not depend on n, since both currents scale with it."""
    ratio = params["ifll_per_n"] * 5 / sspd_max(params, 0)
    lowest = 1.2 * T_REF / params["tdz_release"]
    highest = T_REF / (4 * 0.5 / F_I)
    return ratio, lowest, highest


# loop sizing: the window of K_pd Kvco that meets the bandwidth and margin over the vctrl range

def loop_at_product(params, product, tpul):
    """Sampled-loop figures with the detector scaled so that K_pd times the loop's Kvco at the lock point is
    product; the pulse's place and width stay those of tpul."""
    band = params["preset_band"]
    scale = product / (detector_gain(params, tpul) * loop_kvco(params, band, vctrl_for(params, band, F_OSC)))
    scaled = dict(params, kd_fc_ps=params["kd_fc_ps"] * scale)
    found = []
    for v in np.linspace(params["vctrl_points"][0], params["vctrl_points"][4], 9):
        found.append(sampled_loop(scaled, loop_kvco(params, band, v), tpul, points=400))
    return found


def meets_window(found):
    return (all(BANDWIDTH_WINDOW[0] <= entry["bandwidth_hz"] <= BANDWIDTH_WINDOW[1] for entry in found)
            and all(entry["phase_margin_deg"] >= MARGIN_FLOOR for entry in found))


def product_window(params, tpul, low=100.0, high=3000.0, steps=24):
    """Lowest and highest K_pd Kvco at the lock point (A/rad Hz/V) that meet the window over the vctrl range.

    The products are searched on a log grid and the edges then bisected; None when nothing on the grid meets it."""
    grid = np.geomspace(low, high, steps)
    good = []
    for product in grid:
        try:
            good.append(meets_window(loop_at_product(params, product, tpul)))
        except ModelError:
            good.append(False)
    inside = [k for k, ok in enumerate(good) if ok]
    if not inside:
        return None
    first, last = inside[0], inside[-1]

    def edge(outside, within):
        for _ in range(9):
            middle = math.sqrt(outside * within)
            try:
                ok = meets_window(loop_at_product(params, middle, tpul))
            except ModelError:
                ok = False
            if ok:
                within = middle
            else:
                outside = middle
        return within

    lowest = edge(grid[first - 1], grid[first]) if first > 0 else grid[first]
    highest = edge(grid[last + 1], grid[last]) if last < steps - 1 else grid[last]
    return lowest, highest


def worst_bandwidth(sweep):
    """The entry of a (vctrl, gain ratio, loop figures) sweep whose bandwidth has the least margin to the window.

    Each margin is relative to its edge, the lowest bandwidth's to 3 MHz and the highest's to 6 MHz, and a
    bandwidth outside the window has a negative one.
    """
    if not sweep:
        raise ModelError("no points in the bandwidth sweep")
    bandwidths = [entry[2]["bandwidth_hz"] for entry in sweep]
    if not all(math.isfinite(value) for value in bandwidths):
        raise ModelError("a bandwidth of the sweep is not finite")
    low, high = min(bandwidths), max(bandwidths)
    worst = low if low / BANDWIDTH_WINDOW[0] - 1 < 1 - high / BANDWIDTH_WINDOW[1] else high
    return sweep[bandwidths.index(worst)]


def figures(params_path, workdir):
    start_self = time.process_time()
    start_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = read_params(params_path)
    band, tpul = params["preset_band"], params["tpul_code"]
    result = {}

    # loop dynamics over the band's vctrl range at the calibrated code
    v_lock = vctrl_for(params, band, F_OSC)
    at_lock = sampled_loop(params, loop_kvco(params, band, v_lock), tpul)
    sweep = []
    for v in np.linspace(params["vctrl_points"][0], params["vctrl_points"][4], 33):
        kvco = loop_kvco(params, band, v)
        sweep.append((v, gain_ratio(params, kvco, tpul), sampled_loop(params, kvco, tpul)))
    bandwidths = [entry[2]["bandwidth_hz"] for entry in sweep]
    low, high = min(bandwidths), max(bandwidths)
    worst_entry = worst_bandwidth(sweep)
    worst = worst_entry[2]["bandwidth_hz"]
    margins = [entry[2]["phase_margin_deg"] for entry in sweep]
    ratios = [entry[1] for entry in sweep]
    result["bandwidth_mhz"] = worst / 1e6
    result["crossover_mhz"] = worst_entry[2]["crossover_hz"] / 1e6
    result["peaking_db"] = worst_entry[2]["peaking_db"]
    result["bandwidth_vctrl"] = worst_entry[0]
    result["phase_margin_deg"] = min(margins)
    result["phase_margin_vctrl"] = sweep[margins.index(min(margins))][0]
    result["bandwidth_min_mhz"] = low / 1e6
    result["bandwidth_max_mhz"] = high / 1e6
    result["peaking_max_db"] = max(entry[2]["peaking_db"] for entry in sweep)
    result["lock_vctrl"] = v_lock
    result["bandwidth_lock_mhz"] = at_lock["bandwidth_hz"] / 1e6
    result["crossover_lock_mhz"] = at_lock["crossover_hz"] / 1e6
    result["peaking_lock_db"] = at_lock["peaking_db"]
    result["phase_margin_lock_deg"] = at_lock["phase_margin_deg"]
    result["gain_ratio_min"] = min(ratios)
    result["gain_ratio_max"] = max(ratios)
    result["gain_ratio_lock"] = gain_ratio(params, loop_kvco(params, band, v_lock), tpul)
    result["gain_ratio_ok"] = int(GAIN_WINDOW[0] <= min(ratios) and max(ratios) <= GAIN_WINDOW[1])
    result["tpul_code"] = tpul
    result["preset_band"] = band
    result["kd_fc_ps"] = detector_charge(params, tpul) * 1e3
    result["kpd_ua_rad"] = detector_gain(params, tpul) * 1e6
    result["kvco_loop_lock_mhz_v"] = loop_kvco(params, band, v_lock) / 1e6
    result["osc_lag_ns"] = params["osc_lag_ns"]
    result["gain_product_lock"] = detector_gain(params, tpul) * loop_kvco(params, band, v_lock)

    # time domain
    binary = build(workdir)
    starts = reachable_starts(params, band)
    result["lock_start_sides"] = len(starts)
    result["lock_starts_dropped"] = dropped_starts(starts)
    on = lock_runs(binary, params, workdir, starts, dzac_en=1)
    off = lock_runs(binary, params, workdir, starts, dzac_en=0)
    result["lock_time_us"] = worst_lock_time(on) * 1e6
    result["lock_time_off_us"] = worst_lock_time(off) * 1e6
    locked = [cycle for cycle in on if cycle is not None]
    result["lock_time_locked_us"] = max(locked) * T_REF * 1e6 if locked else math.inf
    result["lock_runs"] = len(on)
    result["lock_unlocked"] = sum(cycle is None for cycle in on)
    result["lock_off_unlocked"] = sum(cycle is None for cycle in off)

    # the longest hand-over the controller allows, for comparison
    longest = lock_runs(binary, params, workdir, starts, dzac_en=1, n0=7)
    result["lock_time_n0_7_us"] = worst_lock_time(longest) * 1e6
    result["lock_unlocked_n0_7"] = sum(cycle is None for cycle in longest)
    result["static_error_ps"] = static_error(params, tpul) * 1e12

    total, frequency, paths, together = supply_jitter(binary, params)
    result["supply_jitter_ps"] = total * 1e12
    result["supply_jitter_worst_mhz"] = frequency / 1e6
    for name, value in paths.items():
        result[f"supply_jitter_{name}_ps"] = value * 1e12
    result["supply_jitter_signed_ps"] = together * 1e12

    weak, release, gap = helper_rules(params)
    result["helper_weak_margin"] = weak
    result["helper_release_margin"] = release
    result["helper_gap_margin"] = gap
    result["helper_rules_ok"] = int(weak >= 0 and release >= 0 and gap >= 0)
    ratio, lowest, highest = helper_ratio(params)
    result["helper_sspd_max_n8_ua"] = sspd_max(params, 3) * 1e6
    result["helper_fll_ratio"] = ratio
    result["helper_ratio_needed_min"] = lowest
    result["helper_ratio_needed_max"] = highest

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (time.process_time() - start_self + children.ru_utime - start_children.ru_utime
                       + children.ru_stime - start_children.ru_stime)
    return result


def with_filter_ratio(params, ratio):
    """The loop filter with C1/C2 set to ratio, the total capacitance kept"""
    total = params["lf_c1"] + params["lf_c2"]
    return dict(params, lf_c1=total * ratio / (ratio + 1), lf_c2=total / (ratio + 1))


def sizing(paths):
    """Window of K_pd Kvco at each corner's lock point that meets 3 to 6 MHz and 50 degrees over the vctrl range,
    at n = 8, and the window's centre against the tt gain at n = 8; the filter also at C1/C2 = 12."""
    corners = {}
    for argument in paths:
        name, _, path = argument.partition("=")
        if not path:
            raise ModelError(f"give each parameter file as CORNER=PATH, not {argument}")
        corners[name] = read_params(path)
    if "tt" not in corners:
        raise ModelError("the sizing needs the tt parameter file")
    result = {}
    for ratio in (None, 12.0):
        suffix = "" if ratio is None else "_c1c2_12"
        windows = []
        for name, params in corners.items():
            sized = params if ratio is None else with_filter_ratio(params, ratio)
            window = product_window(sized, 3)
            if window is None:
                raise ModelError(f"no K_pd Kvco meets the window at {name}")
            windows.append(window)
            result[f"window_{name}{suffix}_low"], result[f"window_{name}{suffix}_high"] = window
        low, high = max(w[0] for w in windows), min(w[1] for w in windows)
        result[f"window{suffix}_low"], result[f"window{suffix}_high"] = low, high
        result[f"window{suffix}_centre"] = math.sqrt(low * high) if low < high else math.nan
    tt = corners["tt"]
    band = tt["preset_band"]
    kvco = loop_kvco(tt, band, vctrl_for(tt, band, F_OSC))
    today = detector_gain(tt, 3) * kvco
    result["tt_kpd_n8_ua_rad"] = detector_gain(tt, 3) * 1e6
    result["tt_kvco_loop_mhz_v"] = kvco / 1e6
    result["tt_product_n8"] = today
    result["centre_over_tt_n8"] = result["window_centre"] / today
    result["nominal_product"] = NOMINAL_KPD * NOMINAL_KVCO
    result["n_times_kvco_at_centre_mhz_v"] = result["window_centre"] / (detector_gain(tt, 3) / 8) / 1e6
    for name, params in corners.items():
        product = detector_gain(params, 3) * loop_kvco(params, params["preset_band"],
                                                       vctrl_for(params, params["preset_band"], F_OSC))
        result[f"product_{name}_n8"] = product
    return result


def main():
    if len(sys.argv) >= 3 and sys.argv[1] == "--sizing":
        try:
            found = sizing(sys.argv[2:])
        except ModelError as error:
            raise SystemExit(f"phase_model: {error}") from None
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
        return
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    workdir = Path(sys.argv[2]) if len(sys.argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", tempfile.gettempdir())) / "hydrel_model"
    try:
        result = figures(Path(sys.argv[1]), workdir)
    except ModelError as error:
        print(f"phase_model: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
