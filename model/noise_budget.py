#!/usr/bin/env python3
"""Hydrel noise budget: jitter estimate from .noise and the oscillator's impulse sensitivity, and the reference spur."""

import argparse
import math
import re
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches.deck import (CODES, Environment, common_lines, cpu_minutes, drawn_cells, printed, view_words,  # noqa: E402
                          reference_source, run_ngspice, runs_at_once, spawn, swing_ladder, tank_start, thread_cpu_minutes)

F_OUT = 3.2e9
F_REF = 100e6
T_REF = 1 / F_REF
DIVISION = round(F_OUT / F_REF)
BAND = (10e3, 10e6)

# assumed input figure, not simulated: the reference's far-out floor at 100 MHz
REFERENCE_FLOOR_DBC = -150.0

# oscillator bias points and charge kicks
BIAS_POINTS = 16
KICKS_TANK = 24
KICKS_TAP = 12
KICK_CHARGE_TANK = 40e-15
KICK_CHARGE_TAP = 120e-15
KICK_WIDTH = 8e-12
KICK_SPACING = 6
RECOVERY = 3
# the varactor gate bias settles with a time constant of about 8 ns, and the period with it
SETTLE = 30e-9

# .noise grids; a held or switching node needs the wide one to gather its whole kT/C
NOISE_SWEEP = "dec 5 1e3 1e10"
WIDE_SWEEP = "dec 5 1e3 1e12"
WHITE_FROM = 100e6

PARAMETER_KEYS = ("vdd", "temp", "preset_band", "kvco", "div_swing", "sampler_slope", "pump_gm", "tpul_quarter",
                  "tpul_code", "lf_r", "lf_c1", "lf_c2", "loop_delay")
# the loop's gains measured in the core, from the gain file beside the parameter file
GAIN_KEYS = ("gain_tpul", "kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "osc_lag_ns", "kvco_static_mhz_v")

# sources and their labels
SOURCES = {
    "osc_pair": "oscillator pair",
    "osc_tail": "oscillator tail",
    "osc_tank": "tank and its loads",
    "sampler": "sampler kT/C and switches",
    "pump": "pump transconductor",
    "divider": "divider",
    "sampling_clock": "sampling-clock path",
    "bias_tail": "bias reference, through the tail mirror",
    "bias_vvar": "bias reference, through vvar",
    "bias_detector": "bias reference, pump and sampler side",
    "loop_filter": "loop-filter resistor",
    "varactor_bias": "varactor bias resistors",
    "reference": "reference floor (assumed)",
}


class NoiseError(Exception):
    pass


# parameter file

def read_params(path, gains=None, need_gains=True):
    """A model parameter file: `name value` a line, `#` comments, numbers only. The loop gains come from the
    file or, when it has none, from gains (a dict by key, as fit.read_gains gives it). With need_gains false, the
    block fits' keys alone are asked for, as the decks read them (run_decks)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 2:
            raise NoiseError(f"{path}:{number}: expected `name value`, got {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise NoiseError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in values:
            raise NoiseError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = value
    if gains is not None and not any(key in values for key in GAIN_KEYS):
        values.update({key: float(gains[key]) for key in GAIN_KEYS if key in gains})
    missing = [key for key in PARAMETER_KEYS + (GAIN_KEYS if need_gains else ()) if key not in values]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    if need_gains and not all(values[key] > 0
                              for key in ("kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "kvco_static_mhz_v")):
        raise NoiseError(f"{path}: the loop gains must be positive")
    return values


def params_path(argument, corner):
    """A parameter file, or a folder of tt.txt, slow.txt and fast.txt."""
    path = Path(argument)
    return path / f"{corner}.txt" if path.is_dir() else path


def lock_voltage(params):
    """vctrl for 3.2 GHz on the preset band's curve, or None when the file holds no curve for it."""
    band = int(params["preset_band"])
    points = []
    for k in range(int(params.get("vctrl_count", 0))):
        key_v, key_f = f"vctrl_{k}", f"band_{band}_f_{k}"
        if key_v in params and key_f in params:
            points.append((params[key_v], params[key_f]))
    if len(points) < 2:
        return None
    volts, freqs = (np.array(column) for column in zip(*sorted(points, key=lambda point: point[1])))
    if not freqs[0] <= F_OUT <= freqs[-1]:
        return None
    return float(np.interp(F_OUT, freqs, volts))


def pulse_width(params, code=None):
    return ((params["tpul_code"] if code is None else code) + 5) * params["tpul_quarter"]


def detector_gain(params):
    """K_pd in A per radian of the oscillator, from the charge per picosecond measured in the core at the gain
    file's code, scaled to the pulse code by the pulse width."""
    charge = params["kd_fc_ps"] * 1e-3 * pulse_width(params) / pulse_width(params, params["gain_tpul"])
    return charge / (2 * np.pi * F_OUT * T_REF)


def held_slope(params):
    """Held I sample per second of timing error in the core, V/s"""
    return params["held_slope_mv_ps"] * 1e9


def loop_kvco(params):
    """Oscillator gain on the 10 ns scale at the lock point, Hz/V"""
    return params["kvco"] * params["kvco_loop_mhz_v"] / params["kvco_static_mhz_v"]


# loop shaping

class Loop:
    """Phase-domain loop at the oscillator: detector, filter, oscillator and the sampling-plus-pulse delay."""

    def __init__(self, kpd, kvco, r, c1, c2, delay, lag=0.0):
        self.kpd, self.kvco, self.r, self.c1, self.c2, self.delay, self.lag = kpd, kvco, r, c1, c2, delay, lag

    @classmethod
    def from_params(cls, params):
        return cls(detector_gain(params), loop_kvco(params), params["lf_r"], params["lf_c1"], params["lf_c2"],
                   params["loop_delay"], params["osc_lag_ns"] * 1e-9)

    def filter_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        branch = self.r + 1 / (s * self.c1) if self.c1 > 0 else np.full_like(s, self.r)
        return branch if self.c2 <= 0 else 1 / (1 / branch + s * self.c2)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.kpd * self.filter_impedance(f) * 2 * np.pi * self.kvco / s * np.exp(-s * self.delay)
                / (1 + s * self.lag))

    def low_pass(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def high_pass(self, f):
        return 1 / (1 + self.open_loop(f))

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the reference-to-output transfer."""
        f = np.logspace(4, 9, 4001)
        magnitude = np.abs(self.low_pass(f))
        below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
        if len(below) == 0:
            raise NoiseError("the loop's low-pass never falls 3 dB below 1 GHz")
        k = below[0]
        if k == 0:
            raise NoiseError("the loop's low-pass is already 3 dB down at 10 kHz")
        return float(np.interp(1 / math.sqrt(2), magnitude[[k, k - 1]], f[[k, k - 1]]))


# phase noise and jitter

def integration_grid(band=BAND, per_decade=200):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)


def log_interp(f, freq, psd):
    """PSD at f, interpolated in log-log and held flat beyond the ends."""
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("a noise density is negative or not finite")
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(floor)))


def phase_variance(f, s_phi):
    """Integral of a one-sided phase PSD (rad^2/Hz) over its grid, trapezoidal in log-log segments."""
    f, s_phi = np.asarray(f, dtype=float), np.asarray(s_phi, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("the frequency grid must rise")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise NoiseError("a phase noise density is negative or not finite")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s_phi[:-1], s_phi[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(f, s_phi, carrier=F_OUT):
    """rms jitter (s) of a carrier from its one-sided phase PSD (rad^2/Hz)."""
    return math.sqrt(phase_variance(f, s_phi)) / (2 * math.pi * carrier)


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase PSD, L = S_phi / 2 for small angles."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def phase_psd_from_dbc(dbc):
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


def total_jitter(contributions):
    """rss of independent contributions (s)."""
    values = list(contributions.values())
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError("a jitter contribution is missing, negative or not finite")
    return math.sqrt(sum(value ** 2 for value in values))


def largest_source(contributions):
    if not contributions:
        raise NoiseError("no contributions")
    return max(sorted(contributions), key=lambda name: contributions[name])


def sampled_white(variance_rad2):
    """One-sided PSD (rad^2/Hz) of a once-a-reference-cycle white error of the given variance, held for T_ref."""
    return 2 * variance_rad2 / F_REF


def reference_input():
    """Reference floor at the oscillator, in rad^2/Hz at the loop's input."""
    return phase_psd_from_dbc(REFERENCE_FLOOR_DBC) * DIVISION ** 2


# .noise output

def read_noise(path):
    """Frequency and the per-device noise densities (unit^2/Hz) of a wrdata file of ngspice's noise1 plot."""
    waves = measure.read_wrdata(path)
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise NoiseError(f"{path}: not a .noise spectrum (no frequency or onoise_spectrum column)")
    freq = waves["frequency"]
    if np.any(freq <= 0):
        raise NoiseError(f"{path}: a frequency is not positive")
    names = [name for name in waves if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and name.startswith(other) and name[len(other)] in "._" for other in names)]
    devices = {}
    for name in totals:
        device = device_path(name)
        devices[device] = devices.get(device, 0) + waves[name] ** 2
    total = waves["onoise_spectrum"] ** 2
    summed = sum(devices.values()) if devices else np.zeros_like(total)
    if not np.allclose(summed, total, rtol=1e-3, atol=1e-40):
        raise NoiseError(f"{path}: the device contributions do not add up to onoise_spectrum")
    return freq, devices


def device_path(name):
    """xosc.xm1 from onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8 or onoise_r.xosc.xr30.x0.rbody."""
    body = re.sub(r"^onoise[._]", "", name)
    kind, _, rest = body.partition(".")
    parts = rest.split(".") if rest else [kind]
    keep = [part for part in parts if part.startswith("x")]
    # kit resistors and varactors are subcircuits of their own, so drop their inner instance
    while len(keep) > 1 and re.fullmatch(r"x\d+", keep[-1]):
        keep.pop()
    return ".".join(keep) if keep else parts[0]


def grouped(devices, rules, default):
    """Sum device densities by the first rule (regex on the device path) that matches."""
    groups = {}
    for device, psd in devices.items():
        name = next((group for pattern, group in rules if re.match(pattern, device)), default)
        groups[name] = groups.get(name, 0) + psd
    return groups


def integrated(freq, psd, start=1e3, stop=None):
    """Integral of a density over the .noise grid, trapezoidal in log-log segments."""
    keep = (freq >= start) & (freq <= (stop or freq[-1]))
    return phase_variance(freq[keep], psd[keep])


def white_level(freq, psd):
    return float(np.interp(math.log(WHITE_FROM), np.log(freq), psd))


def flicker_part(freq, psd):
    return np.maximum(psd - white_level(freq, psd), 0)


# impulse sensitivity

def kick_schedule(start, period):
    """Kick times, node and charge: tank kicks at KICKS_TANK phases, then tap kicks at KICKS_TAP phases.

    The sign alternates from kick to kick. A slow drift of the period then shows as a smooth trend in the crossing
    times, while the kicks, and the mean of the sensitivity with them, show as a zigzag that the fit can separate.
    """
    kicks = []
    moment = start
    for count, node, charge in ((KICKS_TANK, "osc_p", KICK_CHARGE_TANK), (KICKS_TAP, "ct", KICK_CHARGE_TAP)):
        for k in range(count):
            kicks.append((moment, node, charge * (-1) ** len(kicks)))
            moment += KICK_SPACING * period + period / count
    return kicks


def kick_source(name, node, kicks, width=KICK_WIDTH):
    """Trapezoid current pulses into node, each carrying its kick's charge."""
    edge = width / 4
    points = ["0 0"]
    for moment, _, charge in kicks:
        peak = charge / (width - edge)
        points += [f"{moment:.6e} 0", f"{moment + edge:.6e} {peak:.6e}", f"{moment + width - edge:.6e} {peak:.6e}",
                   f"{moment + width:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def phase_steps(rises, kicks, period_guess, recovery=RECOVERY):
    """Phase step (rad) of each kick, the kick's phase in the cycle, and the period.

    The rising crossings are fitted by a cubic in n plus one step per kick; crossings within `recovery` periods
    after a kick are left out, because the amplitude (and with it the phase) is still moving there.
    """
    rises = np.asarray(rises, dtype=float)
    if len(rises) < 10:
        raise NoiseError("too few oscillator crossings for the kick fit")
    n = np.round((rises - rises[0]) / period_guess)
    if np.any(np.diff(n) != 1):
        raise NoiseError("oscillator crossings are missing or doubled")
    times = np.array([kick[0] + KICK_WIDTH / 2 for kick in kicks])
    keep = np.ones(len(rises), dtype=bool)
    for moment in times:
        keep &= ~((rises > moment - period_guess / 2) & (rises < moment + recovery * period_guess))
    scale = n[-1] or 1
    columns = [np.ones_like(n), n, (n / scale) ** 2, (n / scale) ** 3] + [(rises > moment).astype(float)
                                                                        for moment in times]
    design = np.column_stack(columns)[keep]
    if design.shape[0] <= design.shape[1] + 2:
        raise NoiseError("too few settled crossings between kicks")
    coefficients, *_ = np.linalg.lstsq(design, rises[keep], rcond=None)
    period = coefficients[1]
    steps = coefficients[4:]
    # crossings as the fit has them, with the steps of the kicks before, and the local period
    predicted = np.column_stack(columns) @ coefficients
    local = np.gradient(predicted)
    phases = []
    for moment in times:
        index = np.searchsorted(rises, moment) - 1
        if index < 0:
            raise NoiseError("a kick comes before the first crossing")
        phases.append(2 * math.pi * ((moment - predicted[index]) / local[index] % 1.0))
    return -2 * math.pi * steps / period, np.array(phases), period


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = np.asarray(xp)[order], np.asarray(fp)[order]
    xp = np.concatenate([xp - 2 * math.pi, xp, xp + 2 * math.pi])
    fp = np.concatenate([fp, fp, fp])
    return np.interp(np.asarray(x) % (2 * math.pi), xp, fp)


def oscillator_psd(isf, node_psd, f, freq):
    """Free-running phase PSD (rad^2/Hz) from one cyclostationary source.

    isf maps node to the impulse sensitivity (rad/C) at the bias phases, node_psd maps node to an array
    [bias point, .noise frequency] of the source's short-circuit current density (A^2/Hz) there. Noise near DC
    goes through the sensitivity's mean, and white noise near the harmonics through its variance over the cycle.
    """
    near_carrier = np.zeros_like(f)
    harmonics = 0.0
    for node, psd in node_psd.items():
        gamma = isf[node]
        amplitude = np.sqrt(np.maximum(psd, 0))
        baseband = np.array([log_interp(f, freq, amplitude[j] ** 2) for j in range(len(gamma))]) ** 0.5
        near_carrier = near_carrier + np.mean(gamma[:, None] * baseband, axis=0) ** 2
        at_carrier = np.array([log_interp(F_OUT, freq, amplitude[j] ** 2) for j in range(len(gamma))]) ** 0.5
        weighted = gamma * at_carrier
        harmonics += float(np.mean(weighted ** 2) - np.mean(weighted) ** 2)
    return (near_carrier + harmonics) / (2 * np.pi * f) ** 2


def harmonic_psd(isf, node_psd, f, freq):
    """As oscillator_psd, but for a source whose noise near DC circulates outside the tank (the coil)."""
    harmonics = 0.0
    for node, psd in node_psd.items():
        gamma = isf[node]
        at_carrier = np.array([log_interp(F_OUT, freq, np.maximum(psd[j], 0)) for j in range(len(gamma))]) ** 0.5
        weighted = gamma * at_carrier
        harmonics += float(np.mean(weighted ** 2) - np.mean(weighted) ** 2)
    return harmonics / (2 * np.pi * f) ** 2


# benches

def tie(bit):
    return "vdd" if bit else "0"


def band_bits(band):
    return " ".join(tie(int(band) >> k & 1) for k in range(4))


def tpul_bits(code):
    return [tie(int(code) >> k & 1) for k in range(3)]


def oscillator_bench(params, vctrl):
    """The oscillator with the loads and bias stand-ins of the oscillator testbench."""
    return [
        "vdd vdd 0 {vdd}",
        "vvar vvar 0 1.2",
        "iib ib 0 20u",
        f"vset vset 0 {vctrl:.4f}",
        "xrctrl vset vctrl 0 sky130_fd_pr__res_high_po_0p35 L=5 mult=1",
        f"xosc osc_p osc_n ct vctrl vvar {band_bits(params['preset_band'])} ib vdd 0 osc",
        "xcoil osc_p osc_n ct coil",
        "vload vdd_load 0 {vdd}",
        "iibdiv ib_div 0 20u",
        "iibbuf ib_buf 0 20u",
        "xdiv osc_p osc_n ib_div i_p i_n q_p q_n div_vref vdd_load 0 div2",
        "xbuf osc_p osc_n out_p out_n ib_buf vdd_load 0 outbuf",
        *tank_loads(),
    ]


def tank_loads():
    """The divider's and the buffer's loads of the oscillator testbench."""
    return [f"xl{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side}"
            for name, side in (("i_p", 6), ("i_n", 6), ("q_p", 6), ("q_n", 6), ("out_p", 5), ("out_n", 5))]


def transient_deck(env, lines, title, body, stop, start, step, probes, name, before=()):
    deck = env.folder / f"{name}.sp"
    text = [
        f"* {title}",
        *lines,
        *body,
        ".option method=trap gmin=1e-11",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *before,
        f"tran {step:.3e} {stop:.4e} {start:.4e} {step:.3e}",
        f"wrdata {name}.txt {probes}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    log, _ = run_ngspice(deck, deck.with_suffix(".log"))
    return measure.read_wrdata(env.folder / f"{name}.txt"), log


OVERFLOW_ON_OP = re.compile(r"(?m)^Error: .* out of range for \S+\n\s+in line b\.\S+\n"
                            r"(?=(?:.*\n){0,4}?Note: True gmin stepping completed)")


def run_noise_deck(deck):
    """One ngspice run of .noise analyses; fails on any error, a missing output or a KLU solve."""
    log = deck.with_suffix(".log")
    code, _ = spawn(["ngspice", "-b", "-o", str(log), str(deck)], deck.parent)
    text = log.read_text(errors="replace") if log.exists() else ""
    # The varactor model's cosh overflows on some gmin steps of an operating point. Such a step is rejected and
    # stepping goes on, so the line is dropped when a gmin stepping then completed.
    checked = re.sub(OVERFLOW_ON_OP, "", text)
    bad = re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such plot|singular matrix", checked)
    # KLU gives wrong .noise results in this ngspice, so every noise deck must have solved with SPARSE
    if code != 0 or bad or "Using SPARSE" not in text or "Using KLU" in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"noise_budget: ngspice failed on {deck.name} (exit {code})\n{tail}")
    return text


def noise_commands(runs, sweep=NOISE_SWEEP):
    """Control lines for a list of (output, input source, file, alters) .noise runs; each writes its spectrum."""
    commands = []
    for number, (output, source, name, alters) in enumerate(runs):
        commands += [f"alter {device} dc={value:.5f}" for device, value in alters]
        commands += [f"noise {output} {source} {sweep} 1",
                     f"setplot noise{2 * number + 1}",
                     f"wrdata {name} all"]
    return commands


def noise_deck(env, lines, title, body, runs, name, before=(), sweep=NOISE_SWEEP):
    deck = env.folder / f"{name}.sp"
    text = [
        f"* {title}",
        *lines,
        *body,
        ".option gmin=1e-11",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *before,
        *noise_commands(runs, sweep),
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    return run_noise_deck(deck)


# oscillator: the cycle, its charge kicks and its noise

def oscillator_cycle(env, lines, params, vctrl):
    """Period and node voltages at the bias phases, from a run that settles the tank."""
    start_ic = ".ic v(osc_p)=1.1 v(osc_n)=0.5"
    stop = SETTLE + 2e-9
    waves, _ = transient_deck(env, lines, "Hydrel oscillator settling for the noise budget",
                              [*oscillator_bench(params, vctrl), start_ic], stop, SETTLE - 1.5e-9, 1.5e-12,
                              "v(osc_p) v(osc_n) v(ct)", "cycle")
    time = waves["time"]
    rises = measure.crossings(time, waves["v(osc_p)"] - waves["v(osc_n)"], 0.0, "rise")
    if len(rises) < 6:
        raise SystemExit("noise_budget: the oscillator did not settle into oscillation")
    period = float(np.mean(np.diff(rises[-5:])))
    first = rises[-3]
    at = first + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {node: np.interp(at, time, waves[f"v({node})"]) for node in ("osc_p", "osc_n", "ct")}
    return period, rises[-1], voltages


def impulse_sensitivity(env, lines, params, vctrl, period, last_rise):
    """Impulse sensitivity (rad/C) at the bias phases, of the tank node and the centre tap, from one run."""
    # The run repeats the settling run exactly up to the first kick, so the kicks land at known phases.
    first = last_rise + period * math.ceil((SETTLE - last_rise) / period)
    kicks = kick_schedule(first, period)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    body = [*oscillator_bench(params, vctrl), ".ic v(osc_p)=1.1 v(osc_n)=0.5",
            kick_source("ikp", "osc_p", [k for k in kicks if k[1] == "osc_p"]),
            kick_source("ikc", "ct", [k for k in kicks if k[1] == "ct"])]
    waves, _ = transient_deck(env, lines, "Hydrel oscillator charge kicks for the impulse sensitivity", body, stop,
                              first - 2 * period, 1.5e-12, "v(osc_p) v(osc_n)", "kicks")
    rises = measure.crossings(waves["time"], waves["v(osc_p)"] - waves["v(osc_n)"], 0.0, "rise")
    steps, phases, fitted = phase_steps(rises, kicks, period)
    per_charge = steps / np.array([kick[2] for kick in kicks])
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    tank = np.array([kick[1] == "osc_p" for kick in kicks])
    isf = {
        "osc_p": periodic_interp(grid, phases[tank], per_charge[tank]),
        # the pair is symmetric, so osc_n sees the same sensitivity half a cycle later
        "osc_n": periodic_interp(grid + math.pi, phases[tank], per_charge[tank]),
        "ct": periodic_interp(grid, phases[~tank], per_charge[~tank]),
    }
    return isf, {"period": fitted, "kicks": len(kicks)}


OSCILLATOR_RULES = [(r"xosc\.xm[12]$", "osc_pair"), (r"xosc\.xm[34]$", "osc_tail"), (r"xcoil", "osc_coil"),
                    (r"xbias", "bias_tail")]


def oscillator_noise(env, lines, params, vctrl, voltages):
    """Short-circuit noise currents into osc_p, osc_n and ct at each bias point, and the varactor gate noise."""
    body = [
        "vdd vdd 0 {vdd}",
        "xbias 0 ib_osc ib_div vdd vdd vdd ib_buf vvar vdd 0 bias",
        f"vctl vctrl 0 {vctrl:.4f}",
        f"xosc osc_p osc_n ct vctrl vvar {band_bits(params['preset_band'])} ib_osc vdd 0 osc",
        "xcoil osc_p osc_n ct coil",
        "xdiv osc_p osc_n ib_div i_p i_n q_p q_n div_vref vdd 0 div2",
        "xbuf osc_p osc_n out_p out_n ib_buf vdd 0 outbuf",
        *tank_loads(),
        # the tank is held at each bias point, and the held sources take the noise currents
        f"vfp osc_p 0 dc {voltages['osc_p'][0]:.5f} ac 1",
        f"vfn osc_n 0 dc {voltages['osc_n'][0]:.5f}",
        f"vfc ct 0 dc {voltages['ct'][0]:.5f}",
        "hsp sense_p 0 vfp 1",
        "hsn sense_n 0 vfn 1",
        "hsc sense_c 0 vfc 1",
    ]
    runs = []
    for j in range(BIAS_POINTS):
        alters = [("vfp", voltages["osc_p"][j]), ("vfn", voltages["osc_n"][j]), ("vfc", voltages["ct"][j])]
        for node, sense in (("osc_p", "sense_p"), ("osc_n", "sense_n"), ("ct", "sense_c")):
            runs.append((f"v({sense})", "vfp", f"osc_{node}_{j}.txt", alters if node == "osc_p" else []))
    runs.append(("v(xosc.gateap)", "vfp", "osc_gate.txt", []))
    noise_deck(env, lines, "Hydrel oscillator noise at the cycle's bias points", body, runs, "osc_noise")

    psd = {}
    freq = None
    for node in ("osc_p", "osc_n", "ct"):
        for j in range(BIAS_POINTS):
            freq, devices = read_noise(env.folder / f"osc_{node}_{j}.txt")
            for group, density in grouped(devices, OSCILLATOR_RULES, "osc_tank").items():
                psd.setdefault(group, {}).setdefault(node, np.zeros((BIAS_POINTS, len(freq))))[j] = density
    gate_freq, gate = read_noise(env.folder / "osc_gate.txt")
    gate = grouped(gate, [(r"xbias", "bias_vvar")], "varactor_bias")
    return freq, psd, gate_freq, gate


# detector side: pump at its pulse, sampler tracking, sampling clock at its trip point, loop filter

DETECTOR_RULES = {
    "pump": [(r"xbias", "bias_detector")],
    "held": [(r"xbias", "bias_detector"), (r"xdiv", "divider")],
}


def detector_noise(env, lines, params, vctrl, tank_cm):
    vdd = env.vdd
    t0, t1, t2 = tpul_bits(params["tpul_code"])
    pump = [
        "vdd vdd 0 {vdd}",
        "xbias 0 vdd vdd ib_pump ib_pbuf vdd vdd vvar vdd 0 bias",
        "vsip si_p 0 dc 0.75",
        "vsin si_n 0 dc 0.75",
        "vref ref 0 dc 0",
        "viq iq 0 dc 0.75",
        f"vfv vctrl 0 dc {vctrl:.4f} ac 1",
        "hsv sense_v 0 vfv 1",
        f"xp ref iq iq iq iq si_p si_n {t0} {t1} {t2} vdd vctrl ib_pump ib_pbuf vdd 0 pump",
        # held in its pulse: vctrl side steered on, dump side off
        f"vpulsen xp.pulse_n 0 dc {vdd}",
        "vpulseb xp.pulse_b 0 dc 0",
    ]
    held = [
        "vdd vdd 0 {vdd}",
        "xbias 0 vdd ib_div ib_pump ib_pbuf vdd vdd vvar vdd 0 bias",
        f"vtank osc 0 dc {tank_cm:.4f}",
        "xdiv osc osc ib_div i_p i_n q_p q_n div_vref vdd 0 div2",
        # The clock inputs are AC-coupled, so with the tank held still both latches would be half on. They are held
        # apart below, the I latch tracking as it does when I crosses. The outputs still settle balanced (i_p = i_n),
        # which is the crossing itself.
        f"vckp xdiv.ck_p 0 dc {0.6 * vdd + 0.3:.4f}",
        f"vckn xdiv.ck_n 0 dc {0.6 * vdd - 0.3:.4f}",
        "vref ref 0 dc 0 ac 1",
        "xs ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd 0 sampler",
        f"vctl vctrl 0 dc {vctrl:.4f}",
        f"xp ref i_p i_n q_p q_n si_p si_n {t0} {t1} {t2} 0 vctrl ib_pump ib_pbuf vdd 0 pump",
        "xci 0 si_p si_n com_i vdd 0 comparator",
        "xcq 0 sq_n sq_p com_q vdd 0 comparator",
    ]
    loop_filter = [
        "vdd vdd 0 dc {vdd} ac 1",
        "xlf vctrl 0 0 0 vdd 0 loop_filter",
    ]
    clock = [
        "vdd vdd 0 {vdd}",
        f"vref ref 0 dc {vdd / 2:.4f} ac 1",
        "viq iq 0 dc 0.75",
        "xs ref iq iq iq iq si_p si_n sq_p sq_n vdd 0 sampler",
    ]
    trip = [f"dc vref {0.3 * vdd:.3f} {0.7 * vdd:.3f} 0.002",
            f"meas dc trip when v(xs.track)={vdd / 2:.4f}",
            "let tripvolts = trip",
            "echo trip_v = $&tripvolts",
            "alter vref dc=$&tripvolts"]

    noise_deck(env, lines, "Hydrel pump noise in its pulse", pump, [("v(sense_v)", "vfv", "pump.txt", [])],
               "pump_noise")
    clock_apart = ["op",
                   "let high = v(xdiv.vcb) + 0.3",
                   "let low = v(xdiv.vcb) - 0.3",
                   "alter vckp dc=$&high",
                   "alter vckn dc=$&low"]
    noise_deck(env, lines, "Hydrel sampler noise while tracking the divider", held,
               [("v(si_p,si_n)", "vref", "held.txt", [])], "held_noise", before=clock_apart, sweep=WIDE_SWEEP)
    noise_deck(env, lines, "Hydrel loop-filter noise, preset open", loop_filter,
               [("v(vctrl)", "vdd", "filter.txt", [])], "filter_noise")
    text = noise_deck(env, lines, "Hydrel sampling-clock inverter noise at its trip point", clock,
                      [("v(xs.track)", "vref", "clock.txt", [])], "clock_noise", before=trip, sweep=WIDE_SWEEP)
    trip_v = printed(text, "trip_v")

    found = {}
    for key, default in (("pump", "pump"), ("held", "sampler"), ("clock", "sampling_clock"),
                         ("filter", "loop_filter")):
        freq, devices = read_noise(env.folder / f"{key}.txt")
        found[key] = (freq, grouped(devices, DETECTOR_RULES.get(key, []), default))
    return found, trip_v


# reference spur: the lock state

# the first reference edge at 7.5 ns, after the pulser's flip-flops have flushed their start-up state
SPUR_EDGE = 7.376e-9
SPUR_HELD = 7.75e-9
# Each held cycle's edge comes this much later against the I clock than the one before, which gives the pump's gain.
# The first held cycle nets more charge than the next ones while the pump's servo settles, so the two after it are
# measured.
SPUR_PROBE = 5e-12
SPUR_HELD_CYCLES = 3
# a cycle's window starts this long before its reference edge, between two pulses
CYCLE_LEAD = 1e-9
# the pump's output settles this long after its pulse ends
PULSE_TAIL = 0.3e-9
# the free run lets vctrl go before its first edge, then settles for two cycles and measures two
SPUR_RELEASE = 7e-9
SPUR_SETTLE = 2
SPUR_MEASURED = 2
SPUR_STEP = 3e-12


def lock_state_body(params, reference, hold):
    """Sampler, pump, the helper's pump and the loop filter on vctrl, each through an ammeter, driven as in the
    pump testbench. The codes are those at CLOSE, with the helper's PFD idle so that up and dn stay low."""
    t0, t1, t2 = tpul_bits(params["tpul_code"])
    codes = {"tpul0": t0 != "0", "tpul1": t1 != "0", "tpul2": t2 != "0", "pump_en": True}
    return [
        "vdd vdd 0 {vdd}",
        "vdrv drv 0 {vdd}",
        # divider outputs at 1.6 GHz through the follower's 200 ohm
        "vip sip 0 sin(0.75 0.25 1.6g 0 0 180)",
        "vin sin 0 sin(0.75 0.25 1.6g 0 0 0)",
        "vqp sqp 0 sin(0.75 0.25 1.6g 0 0 90)",
        "vqn sqn 0 sin(0.75 0.25 1.6g 0 0 270)",
        *[f"xr{name} s{name} {name} 0 sky130_fd_pr__res_high_po w=5.73 l=2.3" for name in ("ip", "in", "qp", "qn")],
        reference,
        "xrefdrv refin 0 0 drv drv ref sky130_fd_sc_hd__inv_2",
        "xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__buf_4",
        "xcmpdly ref_buf 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__dlygate4sd3_1",
        "xsmp ref ip in qp qn si_p si_n sq_p sq_n vdd 0 sampler",
        "xcmpq cmp_clk sq_n sq_p com_q vdd 0 comparator",
        "xcmpi cmp_clk si_p si_n com_i vdd 0 comparator",
        *[line for name, high in codes.items() for line in (
            f"v{name} {name}_in 0 {{vdd * {0 if high else 1}}}",
            f"x{name} {name}_in 0 0 drv drv {name} sky130_fd_sc_hd__inv_1")],
        "iib ib 0 20u",
        "iibd ibd 0 20u",
        "iibf ib_fll 0 20u",
        *swing_ladder("vdd"),
        *hold,
        "vam_pump vctrl vctrl_pump 0",
        "vam_helper vctrl vctrl_helper 0",
        "vam_filter vctrl vctrl_filter 0",
        "xp ref_buf ip in qp qn si_p si_n tpul0 tpul1 tpul2 pump_en vctrl_pump ib ibd vdd 0 pump",
        "xfll 0 0 vctrl_helper tpul0 tpul1 tpul2 ib_fll vref vdd 0 fll_pump",
        f"xlf vctrl_filter {tie(CODES['preset'])} {tie(CODES['psel0'])} {tie(CODES['psel1'])} vdd 0 loop_filter",
    ]


def balance_run(env, lines, params, vctrl):
    """Reference cycles with vctrl held at lock, each edge SPUR_PROBE later against the I clock than the one
    before. A first short run moves the edges so that the first held I sample is near zero, by the sampler fit's
    slope: the decks run beside the core's gain deck, and the probes find the zero-net edge, so the slope only
    places the first guess."""
    reference = (f"vrefin refin 0 pulse({env.vdd} 0 {SPUR_EDGE:.4e} 50p 50p 4.95n "
                 f"{T_REF + SPUR_PROBE:.4e})")
    body = lock_state_body(params, reference, [f"vhold vctrl 0 {vctrl:.4f}"])
    align = [
        f"tran {SPUR_STEP:.3e} {SPUR_HELD:.4e} 0 {SPUR_STEP:.3e}",
        f"meas tran heldp find v(si_p) at={SPUR_HELD:.4e}",
        f"meas tran heldn find v(si_n) at={SPUR_HELD:.4e}",
        f"let shift = (heldp - heldn) / {params['sampler_slope']:.5e}",
        f"let edge = {SPUR_EDGE:.4e} + shift",
        f"alter @vrefin[pulse] = [ {env.vdd} 0 $&edge 50p 50p 4.95n {T_REF + SPUR_PROBE:.4e} ]",
        "echo spur_align_s = $&shift",
    ]
    stop = SPUR_EDGE + SPUR_HELD_CYCLES * (T_REF + SPUR_PROBE) - CYCLE_LEAD + 0.6e-9
    waves, text = transient_deck(env, lines, "Hydrel reference spur: the balance on vctrl held at lock", body, stop,
                                 0.0, SPUR_STEP,
                                 "i(vam_pump) i(vam_helper) i(vam_filter) v(ref) v(xp.pulse_n)", "spur_balance",
                                 before=align)
    return waves, SPUR_EDGE + printed(text, "spur_align_s")


def lock_run(env, lines, params, vctrl, edge, name):
    """vctrl on the loop filter, let go at SPUR_RELEASE, with the reference edge at `edge` every cycle."""
    reference = f"vrefin refin 0 pulse({env.vdd} 0 {edge:.6e} 50p 50p 4.95n {T_REF:.4e})"
    hold = [f"vhold hold 0 {vctrl:.4f}",
            f"vrelease release 0 pwl(0 {env.vdd} {SPUR_RELEASE:.4e} {env.vdd} {SPUR_RELEASE + 50e-12:.4e} 0)",
            "shold hold vctrl release 0 release_switch",
            ".model release_switch sw vt=0.5 ron=1m roff=1e12"]
    body = lock_state_body(params, reference, hold)
    stop = edge + (SPUR_SETTLE + SPUR_MEASURED) * T_REF
    waves, _ = transient_deck(env, lines, "Hydrel reference spur: vctrl on the loop filter at lock", body, stop, 0.0,
                              SPUR_STEP, "v(vctrl) v(xlf.c1) v(ref) v(xsmp.track)", name)
    return waves


def column(waves, name):
    if name not in waves:
        raise NoiseError(f"the waveform has no {name}")
    return np.asarray(waves[name], dtype=float)


def window_mean(time, value, start, stop):
    """Mean over [start, stop] by the trapezoid rule, the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise NoiseError(f"the waveform does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def rising_edges(time, ref, vdd):
    edges = measure.crossings(time, ref, vdd / 2, "rise")
    if len(edges) == 0:
        raise NoiseError("the reference never rises")
    return edges


def held_cycles(waves, vdd, count=SPUR_HELD_CYCLES):
    """Net current onto vctrl over each held cycle, and the steady current that the pump's pulse must return: the
    helper's pump and the filter over the whole cycle and the pump between its pulses."""
    time = column(waves, "time")
    into = {name: -column(waves, f"i(vam_{name})") for name in ("pump", "helper", "filter")}
    edges = rising_edges(time, column(waves, "v(ref)"), vdd)
    if len(edges) < count:
        raise NoiseError(f"{len(edges)} reference edges in the held run, {count} expected")
    pulse_ends = measure.crossings(time, column(waves, "v(xp.pulse_n)"), vdd / 2, "fall")
    cycles = []
    for edge in edges[:count]:
        start, stop = edge - CYCLE_LEAD, edge - CYCLE_LEAD + T_REF
        ends = pulse_ends[(pulse_ends > edge) & (pulse_ends < stop)]
        if len(ends) != 1:
            raise NoiseError(f"{len(ends)} pump pulses end in the cycle from {edge * 1e9:.3f} ns")
        net = sum(window_mean(time, current, start, stop) for current in into.values())
        steady = (window_mean(time, into["helper"] + into["filter"], start, stop)
                  + window_mean(time, into["pump"], ends[0] + PULSE_TAIL, stop))
        cycles.append({"edge": float(edge), "net": net, "steady": steady})
    return cycles


def zero_net_shift(first, second, probe):
    """Edge shift from the first cycle at which the net charge per cycle is zero, by the secant through the first
    cycle's net current and the second's, taken `probe` later."""
    if not all(map(math.isfinite, (first, second, probe))) or probe == 0:
        raise NoiseError("the held cycles' currents or the probe are not usable numbers")
    if second == first:
        raise NoiseError("the probe edge did not move the net current")
    shift = -first * probe / (second - first)
    if abs(shift) > 20 * abs(probe):
        raise NoiseError(f"the zero-net edge is {shift * 1e12:.1f} ps away, far outside the probe's "
                         f"{probe * 1e12:.1f} ps")
    return shift


def fundamental(time, value, window, frequency=F_REF):
    """Complex amplitude of the component at `frequency` over whole periods, with the net change over the window
    spread evenly and taken out. A value A sin(2 pi f t - phi) gives A exp(-j (phi + pi / 2))."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise NoiseError("the waveform is empty or its columns differ in length")
    if time[0] > window[0] or time[-1] < window[1]:
        raise NoiseError("the waveform does not cover the window")
    cycles = (window[1] - window[0]) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise NoiseError("the window is not a whole number of periods")
    grid = np.linspace(window[0], window[1], int(round(cycles)) * 2000, endpoint=False)
    samples = np.interp(grid, time, value)
    slope = (np.interp(window[1], time, value) - np.interp(window[0], time, value)) / (window[1] - window[0])
    rest = samples - slope * (grid - grid[0])
    return complex(2 * np.mean(rest * np.exp(-2j * np.pi * frequency * grid))), float(slope)


def ripple_peak(time, value, window, frequency=F_REF):
    """Peak of the fundamental at `frequency` over whole periods, with the net change per period taken out."""
    phasor, slope = fundamental(time, value, window, frequency)
    return abs(phasor), slope


def lock_ripple(waves, vdd, c1, c2):
    """vctrl's 100 MHz component over the measured cycles of the free run, the peak of each measured cycle alone,
    and the net charge per cycle on the filter's capacitors c1 and c2."""
    time = column(waves, "time")
    vctrl = column(waves, "v(vctrl)")
    edges = rising_edges(time, column(waves, "v(ref)"), vdd)
    if len(edges) < SPUR_SETTLE + SPUR_MEASURED:
        raise NoiseError(f"{len(edges)} reference edges in the free run, {SPUR_SETTLE + SPUR_MEASURED} expected")
    start = edges[SPUR_SETTLE] - CYCLE_LEAD
    stop = start + SPUR_MEASURED * T_REF
    phasor, _ = fundamental(time, vctrl, (start, stop))
    each = [ripple_peak(time, vctrl, (start + k * T_REF, start + (k + 1) * T_REF))[0] for k in range(SPUR_MEASURED)]
    charge = c1 * column(waves, "v(xlf.c1)") + c2 * vctrl
    net = (np.interp(stop, time, charge) - np.interp(start, time, charge)) / SPUR_MEASURED
    return phasor, each, float(net)


def at_zero_net(first, second):
    """The ripple's component where the net charge per cycle is zero, on the line through two free runs, each
    given as (component, net charge per cycle)."""
    (near, near_net), (far, far_net) = first, second
    if not all(map(math.isfinite, (near_net, far_net, abs(near), abs(far)))):
        raise NoiseError("a free run's ripple or net charge is not a usable number")
    if far_net == near_net:
        raise NoiseError("the second free run's edge did not move its net charge")
    weight = -near_net / (far_net - near_net)
    if not -1 <= weight <= 2:
        raise NoiseError(f"the free runs' net charges {near_net * 1e15:.3f} and {far_net * 1e15:.3f} fC do not bracket "
                         f"zero closely enough")
    return near + weight * (far - near)


def spur_dbc(kvco, ripple, reference=F_REF):
    """Narrowband FM sideband of a vctrl ripple of the given peak: 20 log10(Kvco V / (2 f_ref))."""
    if ripple <= 0 or kvco <= 0:
        raise NoiseError("ripple and Kvco must be positive for a spur")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def lock_state(env, lines, params, vctrl):
    """The lock-state term: the steady current on vctrl, the edge at which each cycle nets zero charge, and the
    ripple on the filter there."""
    before = thread_cpu_minutes()
    held, aligned = balance_run(env, lines, params, vctrl)
    first, *measured = held_cycles(held, env.vdd)
    phases = [cycle["edge"] - first["edge"] - k * T_REF for k, cycle in enumerate(measured, start=1)]
    probe = phases[1] - phases[0]
    edge = aligned + phases[0] + zero_net_shift(measured[0]["net"], measured[1]["net"], probe)
    # Charge per cycle per second of edge shift. The pump's servo follows vctrl, so a free vctrl moves the pulse's
    # charge a little, and a second free run, moved by this gain, brackets the zero.
    gain = (measured[1]["net"] - measured[0]["net"]) * T_REF / probe
    runs = []
    for number in (1, 2):
        waves = lock_run(env, lines, params, vctrl, edge, f"spur_lock{number}")
        runs.append((edge, *lock_ripple(waves, env.vdd, params["lf_c1"], params["lf_c2"])))
        edge -= runs[-1][3] / gain
    ripple = abs(at_zero_net(*[(phasor, net) for _, phasor, _, net in runs]))
    return {
        "balance": measured[0]["steady"],
        "edge_shift": [run[0] - SPUR_EDGE for run in runs],
        "ripple": ripple,
        "ripple_runs": [abs(run[1]) for run in runs],
        "ripple_cycles": runs[-1][2],
        "net": [run[3] for run in runs],
        "dbc": spur_dbc(params["kvco"], ripple),
        "slew": falling_slew(column(waves, "time"), column(waves, "v(xsmp.track)"), env.vdd / 2),
        "minutes": thread_cpu_minutes() - before,
    }


# reference spur: the sampler's kick-back

# The tanks start at 0 and the kicked copy's first reference edge comes when they have reached full swing. The
# window starts a quarter period after that edge, between the sampler's two switchings of a cycle.
KICK_EDGE = 4e-9
KICK_PERIODS = 2
KICK_WINDOW = (KICK_EDGE + T_REF / 4, KICK_EDGE + T_REF / 4 + KICK_PERIODS * T_REF)
# a 4 ps ceiling stopped the run on a step too small in the output buffer
KICK_STEP = 3e-12
KICK_COPIES = ("kicked", "quiet")


def kick_copy(params, name, tpul):
    """One clock path with the sampler, the pump and both comparators on its I/Q, on the shared vctrl and vvar"""
    return [
        *[f"iib{block}_{name} ib_{block}_{name} 0 20u" for block in ("osc", "div", "buf", "pump", "pbuf")],
        f"xclock_{name} vctrl vvar {band_bits(params['preset_band'])} ib_osc_{name} ib_div_{name} ib_buf_{name} "
        f"idle vdd out_p_{name} out_n_{name} i_p_{name} i_n_{name} q_p_{name} q_n_{name} fb_{name} vref_{name} "
        f"vdd 0 hydrel_clock",
        f"xcop_{name} out_p_{name} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85",
        f"xcon_{name} out_n_{name} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85",
        f"xsampler_{name} ref_{name} i_p_{name} i_n_{name} q_p_{name} q_n_{name} si_p_{name} si_n_{name} "
        f"sq_p_{name} sq_n_{name} vdd 0 sampler",
        f"xpump_{name} idle i_p_{name} i_n_{name} q_p_{name} q_n_{name} si_p_{name} si_n_{name} {' '.join(tpul)} 0 "
        f"vctrl ib_pump_{name} ib_pbuf_{name} vdd 0 pump",
        f"xcmpq_{name} 0 sq_n_{name} sq_p_{name} com_q_{name} vdd 0 comparator",
        f"xcmpi_{name} 0 si_p_{name} si_n_{name} com_i_{name} vdd 0 comparator",
    ]


def kick_run(env, lines, params, vctrl, tank_cm):
    """Two copies of the clock path and sampler at the lock vctrl, started alike, one sampler clocked."""
    body = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"vctl vctrl 0 {vctrl:.4f}",
        "vvar vvar 0 1.2",
        # the pump and div16 of both copies see an idle reference, and div16 is held in reset
        *reference_source(KICK_EDGE, name="idle", held=True),
        # only the kicked copy's sampler is clocked
        *reference_source(KICK_EDGE, name="ref_kicked"),
        *reference_source(KICK_EDGE, name="ref_quiet", held=True),
        *[line for name in KICK_COPIES for line in kick_copy(params, name, tpul_bits(params["tpul_code"]))],
        ".ic " + " ".join(tank_start(tank_cm, f"xclock_{name}") for name in KICK_COPIES),
    ]
    probes = " ".join(f"v(xclock_{name}.osc_p) v(xclock_{name}.osc_n)" for name in KICK_COPIES)
    waves, _ = transient_deck(env, lines, "Hydrel reference spur: the sampler's kick-back into the tank", body,
                              KICK_WINDOW[1] + 0.5e-9, 0.0, KICK_STEP, probes + " v(ref_kicked)", "spur_kick")
    return waves


def crossing_lag(time, kicked, quiet):
    """Rising zero crossings of two oscillators started alike, paired in order: the quiet one's crossing times and
    how much later the kicked one crosses."""
    first = measure.crossings(time, kicked, 0.0, "rise")
    second = measure.crossings(time, quiet, 0.0, "rise")
    if min(len(first), len(second)) < 8:
        raise NoiseError("an oscillator of the kick-back run did not start")
    count = min(len(first), len(second))
    lag = first[:count] - second[:count]
    period = float(np.median(np.diff(second)))
    if np.any(np.abs(lag) > period / 4):
        raise NoiseError("the two oscillators of the kick-back run are more than a quarter period apart")
    return second[:count], lag


def kick_timing(waves, window=KICK_WINDOW):
    """Peak of the 100 MHz timing modulation that the sampler's kick-back puts on the tank, and the lag gained per
    reference period."""
    time = column(waves, "time")
    diffs = [column(waves, f"v(xclock_{name}.osc_p)") - column(waves, f"v(xclock_{name}.osc_n)")
             for name in KICK_COPIES]
    times, lag = crossing_lag(time, *diffs)
    phasor, slope = fundamental(times, lag, window)
    return abs(phasor), slope * T_REF


def pm_sideband_dbc(peak_time, carrier=F_OUT):
    """Narrowband PM sideband of a sinusoidal timing deviation of the given peak. The phase swings by
    beta = 2 pi f_out dt and each sideband carries beta / 2 of the carrier: 20 log10(pi f_out dt)."""
    if not peak_time > 0:
        raise NoiseError("the timing deviation must be positive for a spur")
    return 20 * math.log10(math.pi * carrier * peak_time)


def amplitude_sum_dbc(*terms):
    """Sidebands in dBc added as amplitudes, in phase: the worst case."""
    if not terms or not all(math.isfinite(term) for term in terms):
        raise NoiseError("every spur term must be a finite dBc figure")
    return 20 * math.log10(sum(10 ** (term / 20) for term in terms))


def kick_back(env, lines, params, vctrl, tank_cm):
    before = thread_cpu_minutes()
    peak, step = kick_timing(kick_run(env, lines, params, vctrl, tank_cm))
    return {"peak": peak, "step": step, "dbc": pm_sideband_dbc(peak), "minutes": thread_cpu_minutes() - before}


def falling_slew(time, value, level):
    falls = measure.crossings(time, value, level, "fall")
    if len(falls) == 0:
        raise NoiseError("the sampling clock never falls through its mid level")
    return float(np.median(np.abs(measure.slope_at(time, value, falls))))


# assembly

def sampled_input(freq, psd, gain, f):
    """Loop-input phase PSD (oscillator rad^2/Hz) of a voltage noise read once a reference cycle.

    gain is volts per second of timing error. The white part is taken as independent from sample to sample, and
    the flicker part below half the reference rate passes as it is.
    """
    variance = integrated(freq, psd)
    to_phase = (2 * math.pi * F_OUT / gain) ** 2
    slow = log_interp(f, freq, flicker_part(freq, psd) + 1e-300) * (np.asarray(f) < F_REF / 2)
    return to_phase * (sampled_white(variance) + slow)


def pump_input(freq, psd, duty, kpd, f):
    """Loop-input phase PSD of a pump current noise present only during the pulse (duty = t_pul / T_ref)."""
    white = white_level(freq, psd)
    slow = log_interp(f, freq, flicker_part(freq, psd) + 1e-300)
    return (duty * white + duty ** 2 * slow) / kpd ** 2


def shaped(loop, f, oscillator_side, input_side):
    """Output phase PSD of each source: the high-pass on the oscillator side, the low-pass on the input side."""
    high = np.abs(loop.high_pass(f)) ** 2
    low = np.abs(loop.low_pass(f)) ** 2
    out = {}
    for name, psd in oscillator_side.items():
        out[name] = out.get(name, 0) + np.asarray(psd) * high
    for name, psd in input_side.items():
        out[name] = out.get(name, 0) + np.asarray(psd) * low
    return out


def contributions(f, output):
    """rms jitter (s) of each source over the band."""
    keep = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    return {name: rms_jitter(f[keep], psd[keep]) for name, psd in output.items()}


def report_cpu(stage, own):
    print(f"noise_budget: {stage} done in {own:.2f} CPU-minutes, {cpu_minutes():.2f} so far", file=sys.stderr)


def step(stage, function, *args):
    """One step of the estimate in a worker thread, with its CPU report when it is done."""
    before = thread_cpu_minutes()
    found = function(*args)
    report_cpu(stage, thread_cpu_minutes() - before)
    return found


def finished(futures):
    """The futures' results in order, raising the first failure as soon as it is known."""
    done, _ = wait(futures, return_when=FIRST_EXCEPTION)
    for future in futures:
        if future in done and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


def run_decks(env, params):
    """The budget's decks at the bench's corner. They read the block fits alone, not the loop gains, so a bench
    can run them beside the core's gain deck."""
    if abs(params["vdd"] - env.vdd) > 5e-3:
        raise NoiseError(f"the parameter file is for {params['vdd']} V, the bench runs at {env.vdd} V")
    lines = common_lines(env)
    vctrl = lock_voltage(params)
    on_curve = vctrl is not None
    if not on_curve:
        print("noise_budget: no curve for the preset band, oscillator run at vctrl = 0.9 V", file=sys.stderr)
        vctrl = 0.9

    # The steps run side by side, each in a thread of its own. The cycle and the lock state start together, and the
    # others once the cycle's voltages and the tank's common mode are known.
    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        try:
            cycle = pool.submit(step, "cycle", oscillator_cycle, env, lines, params, vctrl)
            lock = pool.submit(step, "spur, lock state", lock_state, env, lines, params, vctrl)
            period, last_rise, voltages = cycle.result()
            tank_cm = float(np.mean((voltages["osc_p"] + voltages["osc_n"]) / 2))
            steps = [
                pool.submit(step, "spur, kick-back", kick_back, env, lines, params, vctrl, tank_cm),
                pool.submit(step, "oscillator .noise", oscillator_noise, env, lines, params, vctrl, voltages),
                pool.submit(step, "kicks", impulse_sensitivity, env, lines, params, vctrl, period, last_rise),
                pool.submit(step, "detector .noise", detector_noise, env, lines, params, vctrl, tank_cm),
            ]
            lock, kick, oscillator, kicks, detector = finished([lock, *steps])
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {"vctrl": vctrl, "on_curve": on_curve, "lock": lock, "kick": kick, "oscillator": oscillator,
            "kicks": kicks, "detector": detector}


def estimate(env, params, plot_path):
    """Jitter and spur estimate at the bench's corner. Figures in SI units except where the key says."""
    return combined(env, run_decks(env, params), params, plot_path)


def combined(env, decks, params, plot_path):
    """Jitter and spur from the decks' results (run_decks) and the loop gains in params."""
    loop = Loop.from_params(params)
    kvco = params["kvco"]
    vctrl, on_curve, lock, kick = decks["vctrl"], decks["on_curve"], decks["lock"], decks["kick"]
    oscillator, kicks, detector = decks["oscillator"], decks["kicks"], decks["detector"]
    isf, kicks = kicks
    freq, osc_psd, gate_freq, gate = oscillator
    detector, trip_v = detector
    slew = lock["slew"]

    def sources(f):
        empty = np.zeros_like(f)
        oscillator_side = {name: oscillator_psd(isf, osc_psd[name], f, freq) if name in osc_psd else empty
                           for name in ("osc_pair", "osc_tail", "osc_tank", "bias_tail")}
        if "osc_coil" in osc_psd:
            oscillator_side["osc_tank"] = oscillator_side["osc_tank"] + harmonic_psd(isf, osc_psd["osc_coil"], f, freq)
        gate_bias = log_interp(f, gate_freq, gate.get("bias_vvar", np.zeros_like(gate_freq)) + 1e-300)
        gate_resistors = log_interp(f, gate_freq, gate.get("varactor_bias", np.zeros_like(gate_freq)) + 1e-300)
        # one gate's resistor moves half of the differential varactor, the shared bias moves all of it
        oscillator_side["bias_vvar"] = kvco ** 2 * gate_bias / f ** 2
        oscillator_side["varactor_bias"] = kvco ** 2 * 2 * (gate_resistors / 4) / f ** 2
        filter_freq, filter_groups = detector["filter"]
        oscillator_side["loop_filter"] = kvco ** 2 * log_interp(f, filter_freq, filter_groups["loop_filter"]) / f ** 2

        duty = pulse_width(params) / T_REF
        kpd = detector_gain(params)
        pump_freq, pump_groups = detector["pump"]
        held_freq, held_groups = detector["held"]
        clock_freq, clock_groups = detector["clock"]
        slope = held_slope(params)
        input_side = {
            "pump": pump_input(pump_freq, pump_groups["pump"], duty, kpd, f),
            "sampler": sampled_input(held_freq, held_groups["sampler"], slope, f),
            "divider": sampled_input(held_freq, held_groups["divider"], slope, f),
            "sampling_clock": sampled_input(clock_freq, clock_groups["sampling_clock"], slew, f),
            "reference": np.full_like(f, reference_input()),
            "bias_detector": (pump_input(pump_freq, pump_groups["bias_detector"], duty, kpd, f)
                              if "bias_detector" in pump_groups else empty)
            + (sampled_input(held_freq, held_groups["bias_detector"], slope, f)
               if "bias_detector" in held_groups else empty),
        }
        return oscillator_side, input_side

    band = integration_grid()
    oscillator_side, input_side = sources(band)
    output = shaped(loop, band, oscillator_side, input_side)
    jitter = contributions(band, output)
    total = total_jitter(jitter)

    wide = integration_grid((1e3, 1e8), 50)
    wide_osc, wide_input = sources(wide)
    wide_output = shaped(loop, wide, wide_osc, wide_input)
    free_running = sum(wide_osc[name] for name in ("osc_pair", "osc_tail", "osc_tank"))
    drawn = drawn_cells(env.netlist.read_text())
    plot_phase_noise(plot_path, wide, wide_output, free_running, f"{env.corner}, estimate on {view_words(drawn)}",
                     total, jitter)

    return {
        "drawn": drawn,
        "jitter_ps": total * 1e12,
        "contributions_ps": {name: value * 1e12 for name, value in jitter.items()},
        "spur_dbc": amplitude_sum_dbc(lock["dbc"], kick["dbc"]),
        "lock": lock,
        "kick": kick,
        "vctrl": vctrl,
        "on_curve": on_curve,
        "osc_ghz": 1e-9 / kicks["period"],
        "kicks": kicks["kicks"],
        "isf_tank_rms": float(np.sqrt(np.mean(isf["osc_p"] ** 2))),
        "isf_tank_mean": float(np.mean(isf["osc_p"])),
        "isf_tap_rms": float(np.sqrt(np.mean(isf["ct"] ** 2))),
        "trip_v": trip_v,
        "clock_slew": slew,
        "bandwidth": loop.bandwidth(),
        "kpd": detector_gain(params),
        "l_1mhz": float(ssb_dbc(np.interp(1e6, wide, sum(wide_output.values())))),
        "free_1mhz": float(ssb_dbc(np.interp(1e6, wide, free_running))),
    }


def plot_phase_noise(path, f, output, free_running, run, total, jitter):
    fig, axis = plt.subplots(figsize=(7, 4.5))
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for number, name in enumerate(sorted(output, key=lambda name: -jitter[name])):
        axis.semilogx(f, ssb_dbc(output[name]), lw=0.9, color=colours[number % 20],
                      label=f"{SOURCES.get(name, name)} ({jitter[name] * 1e12:.3f} ps)")
    axis.semilogx(f, ssb_dbc(sum(output.values())), "k", lw=2, label="total")
    axis.semilogx(f, ssb_dbc(free_running), "k:", lw=1, label="pair, tail and tank, free-running")
    axis.axvspan(*BAND, color="0.93", zorder=0)
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at 3.2 GHz by source, {run}\n"
                   f"({total * 1e12:.2f} ps rms, 10 kHz to 10 MHz)", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="a parameter file with the loop gains (params.txt of a blocks run), or a "
                                       "folder of such files named tt.txt, slow.txt and fast.txt")
    args = parser.parse_args()
    env = Environment()
    try:
        path = params_path(args.params, env.corner)
        params = read_params(path)
        found = estimate(env, params, env.folder / "phase_noise.png")
    except NoiseError as error:
        raise SystemExit(f"noise_budget: {error}") from None
    print_figures(found)


def print_spur(found):
    lock, kick, drawn = found["lock"], found["kick"], found["drawn"]
    print(f"The spur lines below are estimates on {view_words(drawn)}: the ripple that the lock-state current leaves")
    print("on vctrl, and the sampler's kick-back through the divider into the tank, summed as amplitudes in phase.")
    print(f"spur_on_extracted = {int('sampler' in drawn and 'pump' in drawn)}")
    print(f"spur_dbc = {found['spur_dbc']:.2f}")
    print(f"spur_lock_state_dbc = {lock['dbc']:.2f}")
    print(f"spur_kick_dbc = {kick['dbc']:.2f}")
    print(f"spur_balance_ua = {lock['balance'] * 1e6:.4f}")
    print(f"spur_ripple_mv = {lock['ripple'] * 1e3:.5f}")
    for number, (shift, ripple, net) in enumerate(zip(lock["edge_shift"], lock["ripple_runs"], lock["net"]), start=1):
        print(f"spur_free_run{number}_edge_shift_ps = {shift * 1e12:.3f}")
        print(f"spur_free_run{number}_ripple_mv = {ripple * 1e3:.5f}")
        print(f"spur_free_run{number}_net_fc_cycle = {net * 1e15:.4f}")
    for number, ripple in enumerate(lock["ripple_cycles"], start=SPUR_SETTLE + 1):
        print(f"spur_free_run2_cycle{number}_ripple_mv = {ripple * 1e3:.5f}")
    print(f"spur_kick_ps = {kick['peak'] * 1e12:.6f}")
    print(f"spur_kick_step_ps = {kick['step'] * 1e12:.6f}")
    print(f"spur_lock_state_cpu_min = {lock['minutes']:.2f}")
    print(f"spur_kick_cpu_min = {kick['minutes']:.2f}")


def print_figures(found):
    print(f"Jitter and spur below are estimates on {view_words(found['drawn'])}: ngspice devices are silent in")
    print("transient, so the jitter comes from .noise at bias points and the oscillator's charge-kick sensitivity, not")
    print("from a noisy run.")
    print(f"Largest contribution: {SOURCES[largest_source(found['contributions_ps'])]}.")
    print(f"jitter_ps = {found['jitter_ps']:.4f}")
    for name, value in found["contributions_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print_spur(found)
    print(f"noise_vctrl_v = {found['vctrl']:.4f}")
    print(f"noise_osc_ghz = {found['osc_ghz']:.5f}")
    print(f"noise_kicks = {found['kicks']}")
    print(f"noise_isf_tank_rms = {found['isf_tank_rms']:.4e}")
    print(f"noise_isf_tank_mean = {found['isf_tank_mean']:.4e}")
    print(f"noise_isf_tap_rms = {found['isf_tap_rms']:.4e}")
    print(f"noise_kpd_ua_rad = {found['kpd'] * 1e6:.3f}")
    print(f"noise_loop_bw_mhz = {found['bandwidth'] / 1e6:.3f}")
    print(f"noise_clock_slew_v_ns = {found['clock_slew'] * 1e-9:.3f}")
    print(f"noise_clock_trip_v = {found['trip_v']:.4f}")
    print(f"noise_l1mhz_dbc = {found['l_1mhz']:.2f}")
    print(f"noise_free_l1mhz_dbc = {found['free_1mhz']:.2f}")
    print(f"noise_cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
