#!/usr/bin/env python3
"""Hydrel block fits: the phase-domain model's parameter file at one corner."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches.deck import (READ_DELAY, Environment, common_lines, cpu_minutes, key_values, lock_point,  # noqa: E402
                          printed, pulse_code, run_ngspice, runs_at_once, swing_ladder)
from model.phase_model import GAIN_KEYS  # noqa: E402

F_TARGET = 3.2e9
F_SAMPLED = 1.6e9
T_REF = 10e-9
BAND_COUNT = 16
VCTRL_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)
PRESET_MIDDLE = 0.9
PRESET_WINDOW = (0.55, 1.25)
SUPPLY_STEP = 0.05
PULSE_CODES = 8

# differential inductance of the coil model, two 1 nH half windings
COIL_INDUCTANCE = 2e-9

# tank runs: saved from the first time on, after the start from .ic has settled; the divider's phase takes
# about a nanosecond longer than the oscillator's frequency, so the lock runs are longer
TANK_SETTLE = 4.5e-9
TANK_STOP = 8e-9
DIVIDER_SETTLE = 6e-9
LOCK_STOP = 9.5e-9

# pump and sampler stimulus, as in their block benches
COMMON_MODE = 0.75
PUMP_INPUT = 0.04
PUMP_FIRST_EDGE = 7.5e-9
SAMPLER_PERIOD = 10.03e-9
# the phase sweep moves the reference 10 ps a cycle across the falling I crossing
SWEEP_PERIOD = 10.01e-9
SWEEP_FIRST = 4.883e-9
SWEEP_SPAN = 35e-12


class FitError(Exception):
    pass


def read_gains(path):
    """The loop gains measured in the core (gain.txt of the gain script), as numbers by key.

    Refused when a key is missing or garbled, or a gain has the wrong sign.
    """
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    keys = key_values(path.read_text())
    try:
        values = {key: float(keys[key]) for key in GAIN_KEYS}
    except KeyError as missing:
        raise FitError(f"{path} has no {missing.args[0]}") from None
    except ValueError:
        raise FitError(f"{path} has a garbled figure") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError(f"{path} has a figure that is not finite")
    if not all(values[key] > 0 for key in ("kd_fc_ps", "held_slope_mv_ps", "kvco_loop_mhz_v", "kvco_static_mhz_v")):
        raise FitError(f"{path}: the gains must be positive")
    if values["osc_lag_ns"] < 0:
        raise FitError(f"{path}: the oscillator's lag is negative")
    if values["gain_tpul"] not in range(8) or values["gain_band"] not in range(16):
        raise FitError(f"{path}: gain_tpul or gain_band out of range")
    values["path"] = path
    return values


# waveform measurements

def frequency(time, diff):
    """Mean frequency from the rising zero crossings; fails unless the oscillation is steady."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    if len(rises) < 6:
        raise FitError(f"only {len(rises)} rising crossings, the oscillator did not run")
    periods = np.diff(rises)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise FitError(f"periods spread {np.ptp(periods) * 1e12:.2f} ps, the oscillation has not settled")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def peak(diff):
    """Differential peak: half the peak-to-peak."""
    return float(np.ptp(diff)) / 2


def edge_delay(time, source, target, target_edge="any"):
    """Mean delay from each rising zero crossing of source to the next zero crossing of target.

    Each delay lies within one period of source, so a delay longer than that reads modulo the period.
    """
    starts = measure.crossings(time, source, 0.0, "rise")
    if target_edge == "any":
        ends = np.sort(np.concatenate([measure.crossings(time, target, 0.0, "rise"),
                                       measure.crossings(time, target, 0.0, "fall")]))
    else:
        ends = measure.crossings(time, target, 0.0, target_edge)
    delays = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            delays.append(later[0] - start)
    if len(starts) < 3 or len(delays) < len(starts) - 1:
        raise FitError("too few edges for a delay")
    delays = np.array(delays[:len(starts) - 1])
    if np.ptp(delays) > 10e-12:
        raise FitError(f"delay spreads {np.ptp(delays) * 1e12:.1f} ps over the run")
    return float(np.mean(delays))


def falling_slope(time, diff):
    """Mean dv/dt of the falling zero crossings, negative."""
    falls = measure.crossings(time, diff, 0.0, "fall")
    if len(falls) < 2:
        raise FitError("too few falling crossings for a slope")
    slopes = measure.slope_at(time, diff, falls)
    if np.any(slopes >= 0):
        raise FitError("a falling crossing has no falling slope")
    return float(np.mean(slopes))


def window_mean(time, value, start, stop):
    """Time average of value between start and stop."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise FitError(f"window {start} to {stop} is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(t, time, value), t) / (stop - start))


def pushing(low, high, step):
    """Change of a figure per volt of supply, from runs at vdd - step and vdd + step."""
    return (high - low) / (2 * step)


def trace_back(edge, chain, longest_hop):
    """Time from the edge that started a ripple to edge, following each stage's latest rising edge before it.

    chain lists the rising edges of each earlier stage, nearest stage first.
    """
    time = edge
    for stage, rises in enumerate(chain):
        before = rises[rises < time]
        if len(before) == 0 or time - before[-1] > longest_hop:
            raise FitError(f"no edge of stage {len(chain) - stage} within {longest_hop * 1e12:.0f} ps")
        time = before[-1]
    return edge - time


def sampler_slope(errors, held, span):
    """Held differential I sample per second of phase error, fitted within span of where the held sample is zero."""
    errors, held = np.asarray(errors), np.asarray(held)
    order = np.argsort(errors)
    errors, held = errors[order], held[order]
    signs = np.nonzero(np.diff(np.sign(held)) != 0)[0]
    if len(signs) != 1:
        raise FitError(f"the held sample changes sign {len(signs)} times over the sweep")
    k = signs[0]
    zero = errors[k] - held[k] * (errors[k + 1] - errors[k]) / (held[k + 1] - held[k])
    near = np.abs(errors - zero) <= span
    if np.count_nonzero(near) < 3:
        raise FitError(f"only {np.count_nonzero(near)} samples within {span * 1e12:.0f} ps of the held zero")
    slope, _ = np.polyfit(errors[near], held[near], 1)
    return float(slope)


def threshold(trials):
    """Where a bisection's decisions flip: trials are (input, decision), decision 1 above the threshold."""
    if not trials:
        raise FitError("no trials")
    ones = [value for value, decision in trials if decision]
    zeros = [value for value, decision in trials if not decision]
    if not ones or not zeros:
        raise FitError("the decisions never flip")
    if max(zeros) >= min(ones):
        raise FitError(f"decisions are not monotonic: 0 at {max(zeros):.4g}, 1 at {min(ones):.4g}")
    return (max(zeros) + min(ones)) / 2


def narrowest(widths):
    """The smallest of the dead zone's sides, which bounds the hand-over rule."""
    if not widths:
        raise FitError("no dead-zone side")
    return min(widths)


def current_per_quarter(quarters, currents):
    """Least-squares slope through the origin of pump current against the number of quarter periods."""
    n, i = np.asarray(quarters, float), np.asarray(currents, float)
    if len(n) == 0 or len(n) != len(i):
        raise FitError("no helper pump currents")
    return float(np.dot(n, i) / np.dot(n, n))


def filter_elements(omega, v_ctrl, v_c1, injected):
    """R, C1 and C2 of the series R-C1 branch beside C2, from the complex node voltages for an injected current.

    The branch gives v_ctrl / v_c1 = 1 + j omega R C1, and the current is j omega (C2 v_ctrl + C1 v_c1).
    """
    tau = (v_ctrl / v_c1).imag / omega
    target = injected / (1j * omega)
    matrix = np.array([[v_ctrl.real, v_c1.real], [v_ctrl.imag, v_c1.imag]])
    c2, c1 = np.linalg.solve(matrix, [target.real, target.imag])
    if not (c1 > 0 and c2 > 0 and tau > 0):
        raise FitError(f"filter elements are not physical: C1 {c1:.3g}, C2 {c2:.3g}, tau {tau:.3g}")
    return tau / c1, c1, c2


# band table

def fit_tank(points, inductance=COIL_INDUCTANCE, volts=VCTRL_POINTS):
    """C0, Cstep and Cvar at each vctrl point from f = 1 / (2 pi sqrt(L (C0 + code Cstep + Cvar(vctrl)))).

    points maps (band, vctrl) to frequency. Cvar is zero at the middle vctrl point, so C0 holds the tank's
    capacitance there. The least squares runs on the capacitance, where the form is linear.
    """
    middle = len(volts) // 2
    rows, values = [], []
    for (band, vctrl), freq in points.items():
        if vctrl not in volts:
            continue
        row = [1.0, float(band)] + [0.0] * (len(volts) - 1)
        index = volts.index(vctrl)
        if index != middle:
            row[2 + index - (index > middle)] = 1.0
        rows.append(row)
        values.append(1 / ((2 * math.pi * freq) ** 2 * inductance))
    bands = {band for band, _ in points}
    if len(bands) < 2 or any(not any(v == volts[k] for _, v in points) for k in range(len(volts))):
        raise FitError("the tank fit needs two bands and every vctrl point")
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    c0, cstep, *others = solution
    cvar = others[:middle] + [0.0] + others[middle:]
    return {"inductance": inductance, "c0": float(c0), "cstep": float(cstep), "cvar": [float(c) for c in cvar]}


def tank_frequency(fit, band, index):
    capacitance = fit["c0"] + band * fit["cstep"] + fit["cvar"][index]
    return 1 / (2 * math.pi * math.sqrt(fit["inductance"] * capacitance))


def band_table(fit, points, volts=VCTRL_POINTS):
    """Frequencies of every band at every vctrl point: measured where measured, else from the fit."""
    table, sources = {}, {}
    for band in range(BAND_COUNT):
        measured = all((band, v) in points for v in volts)
        sources[band] = "measured" if measured else "fitted"
        table[band] = [points[(band, v)] if measured else tank_frequency(fit, band, k) for k, v in enumerate(volts)]
    return table, sources


def fit_error(fit, points, volts=VCTRL_POINTS):
    """Largest relative error of the fit against the measured points."""
    return max(abs(tank_frequency(fit, band, volts.index(v)) / freq - 1) for (band, v), freq in points.items()
               if v in volts)


def target_voltage(freqs, volts=VCTRL_POINTS):
    """vctrl of the 3.2 GHz point of one band, or None where the band misses it."""
    found = lock_point(list(volts), list(freqs))
    return None if found is None else found[0]


def choose_preset(table, volts=VCTRL_POINTS):
    """The band whose 3.2 GHz point is nearest the middle of vctrl, within the window."""
    best = None
    for band, freqs in table.items():
        vtarget = target_voltage(freqs, volts)
        if vtarget is None or not PRESET_WINDOW[0] <= vtarget <= PRESET_WINDOW[1]:
            continue
        distance = abs(vtarget - PRESET_MIDDLE)
        if best is None or distance < best[0]:
            best = (distance, band, vtarget)
    if best is None:
        raise FitError("no band holds 3.2 GHz within the preset window")
    return best[1], best[2]


# decks

def deck_text(title, lines, body, control, options=""):
    option = f".option method=trap gmin=1e-11 {options}".rstrip()
    return "\n".join([title, *lines, *body, option, ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end"]) + "\n"


DECK_CPU = {}


def run_deck(env, name, text, transient=True):
    # run_ngspice takes a transient's start as the sign that the deck ran, so a deck without one ends with one
    if not transient:
        text = text.replace(".endc", "tran 10p 100p\n.endc")
    deck = env.folder / f"{name}.sp"
    deck.write_text(text)
    log, minutes = run_ngspice(deck, deck.with_suffix(".log"))
    DECK_CPU[name] = DECK_CPU.get(name, 0.0) + minutes * 60
    return log


def waves(env, name):
    try:
        return measure.read_wrdata(env.folder / f"{name}.txt")
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def tank_runs(env, lines, runs, name, every_load=False, longer=()):
    """The oscillator with its next stages and the real bias, one transient for each (label, band, vctrl, vdd).

    The pump and div16 load only the I/Q clock and cost most of the run's time, so only the run at the lock point
    puts them in, which also measures what they move. The runs named in longer, and those with every load, last
    until the divider has settled.
    """
    body = [
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        *[f"vb{k} band{k} 0 0" for k in range(4)],
        "vctl vctrl 0 0.9",
        "xbias 0 ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vdd_core 0 bias",
        "xosc osc_p osc_n ct vctrl vvar band0 band1 band2 band3 ib_osc vdd_core 0 osc",
        "xcoil osc_p osc_n ct coil",
        "xbuf osc_p osc_n out_p out_n ib_buf vdd_core 0 outbuf",
        "xcop out_p 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85",
        "xcon out_n 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85",
        "xdiv osc_p osc_n ib_div i_p i_n q_p q_n vref vdd_core 0 div2",
        # reference held low, so the sampler tracks and loads the divider as it does before each sample
        "vref_in ref_in 0 {vdd}",
        "xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2",
        "xsampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd_core 0 sampler",
        ".ic v(osc_p)=0.9 v(osc_n)=0.7",
    ]
    if every_load:
        body += ["xpump ref i_p i_n q_p q_n si_p si_n 0 0 0 0 vctrl ib_pump ib_pbuf vdd_core 0 pump",
                 "xdiv16 i_p i_n ref vdd_core fb vdd_core 0 div16"]
    control = []
    for label, band, vctrl, vdd in runs:
        control += [f"alter vcore dc={vdd:.4f}",
                    *[f"alter vb{k} dc={vdd if band >> k & 1 else 0:.4f}" for k in range(4)],
                    f"alter vctl dc={vctrl:.4f}",
                    f"tran 5p {LOCK_STOP if every_load or label in longer else TANK_STOP:.3e} {TANK_SETTLE:.3e}",
                    "let osc_diff = v(osc_p) - v(osc_n)",
                    "let i_diff = v(i_p) - v(i_n)",
                    "let out_diff = v(out_p) - v(out_n)",
                    f"wrdata {name}_{label}.txt osc_diff i_diff out_diff"]
    # A step that the default truncation tolerance allows kicked the varactor model's cosh out of range at tt, band 0,
    # 0.9 V (timestep too small at 0.31 ns), so the tank runs take a tighter one.
    run_deck(env, name, deck_text(f"* Hydrel tank fit {name}", lines, body, control, options="trtol=1"))
    return {label: waves(env, f"{name}_{label}") for label, *_ in runs}


def steps(levels, offset):
    """PWL that holds each level for one reference cycle: level k begins at offset + k T_ref."""
    points = [f"0 {levels[0]:.5f}"]
    for k, level in enumerate(levels[1:], start=1):
        at = offset + k * T_REF
        points += [f"{at:.4e} {levels[k - 1]:.5f}", f"{at + 50e-12:.4e} {level:.5f}"]
    return "pwl(" + " ".join(points) + ")"


def pump_run(env, lines, cycles, vctrl, side):
    """The pump bench's circuit with one reference cycle for each (code, vd) of cycles, in one transient.

    The held inputs step just after each reference edge, as the sampler's do, and the code steps between
    pulses, 4 ns before the edge.
    """
    inputs = [COMMON_MODE + vd / 2 for _, vd in cycles], [COMMON_MODE - vd / 2 for _, vd in cycles]
    # the controls reach the pump through inverters, so a high bit is a low input
    bits = [[0 if code >> k & 1 else env.vdd for code, _ in cycles] for k in range(3)]
    body = [
        "vdd vdd 0 {vdd}",
        "vdrv drv 0 {vdd}",
        f"vip sip 0 sin({COMMON_MODE} {side:.4f} {F_SAMPLED:.4e} 0 0 180)",
        f"vin sin 0 sin({COMMON_MODE} {side:.4f} {F_SAMPLED:.4e} 0 0 0)",
        f"vqp sqp 0 sin({COMMON_MODE} {side:.4f} {F_SAMPLED:.4e} 0 0 90)",
        f"vqn sqn 0 sin({COMMON_MODE} {side:.4f} {F_SAMPLED:.4e} 0 0 270)",
        *[f"xr{name} s{name} {name[0]}_{name[1]} 0 sky130_fd_pr__res_high_po w=5.73 l=2.3"
          for name in ("ip", "in", "qp", "qn")],
        "xsmp ref i_p i_n q_p q_n hi_p hi_n hq_p hq_n drv 0 sampler",
        *[f"xl{name} h{name[0]}_{name[1]} 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6"
          for name in ("ip", "in", "qp", "qn")],
        # reference rising on the I falling crossing at 7.5 ns, after the flip-flops have flushed their start-up
        "vrefin refin 0 pulse({vdd} 0 7.376n 50p 50p 4.95n 10n)",
        "xrefdrv refin 0 0 drv drv ref sky130_fd_sc_hd__inv_2",
        "xrefbuf ref 0 0 drv drv ref_buf sky130_fd_sc_hd__buf_4",
        f"vsp si_p 0 {steps(inputs[0], PUMP_FIRST_EDGE + 0.3e-9)}",
        f"vsn si_n 0 {steps(inputs[1], PUMP_FIRST_EDGE + 0.3e-9)}",
        *[f"vt{k} t{k}in 0 {steps(bits[k], PUMP_FIRST_EDGE - 4e-9)}" for k in range(3)],
        "ven enin 0 0",
        *[f"xt{k} t{k}in 0 0 drv drv tpul{k} sky130_fd_sc_hd__inv_1" for k in range(3)],
        "xen enin 0 0 drv drv pump_en sky130_fd_sc_hd__inv_1",
        f"vctl vctrl 0 {vctrl:.4f}",
        "iib ib 0 20u",
        "iibd ibd 0 20u",
        "xp ref_buf i_p i_n q_p q_n si_p si_n tpul0 tpul1 tpul2 pump_en vctrl ib ibd vdd 0 pump",
    ]
    stop = PUMP_FIRST_EDGE + len(cycles) * T_REF
    control = [f"tran 1p {stop:.4e} 0 5p", "wrdata pump.txt v(ref) v(xp.pulse_n) i(vctl)"]
    run_deck(env, "pump", deck_text("* Hydrel pump fit", lines, body, control))
    return waves(env, "pump")


def sampler_runs(env, lines, side):
    """The sampler bench's circuit: kick-back at zero input, clock delay at vdd +-50 mV, then a phase sweep."""
    body = [
        f".param amp=0 first=4.79n period={SAMPLER_PERIOD:.5e}",
        "vdd vdd 0 {vdd}",
        "vdrv drv 0 {vdd}",
        f"vip sip 0 sin({COMMON_MODE} {{amp}} {F_SAMPLED:.4e} 0 0 180)",
        f"vin sin 0 sin({COMMON_MODE} {{amp}} {F_SAMPLED:.4e} 0 0 0)",
        f"vqp sqp 0 sin({COMMON_MODE} {{amp}} {F_SAMPLED:.4e} 0 0 90)",
        f"vqn sqn 0 sin({COMMON_MODE} {{amp}} {F_SAMPLED:.4e} 0 0 270)",
        *[f"xr{name} s{name} {name[0]}_{name[1]} 0 sky130_fd_pr__res_high_po w=5.73 l=2.3"
          for name in ("ip", "in", "qp", "qn")],
        "vrefin refin 0 pulse({vdd} 0 {first} 50p 50p {period / 2 - 50p} {period})",
        "xrefdrv refin 0 0 drv drv ref sky130_fd_sc_hd__inv_2",
        "xs ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd 0 sampler",
        # next stages: comparators clocked after the sample, the pump on the I pair at tpul = 3
        "xrefbuf ref 0 0 drv drv ref_buf sky130_fd_sc_hd__buf_4",
        "xcmpdly ref_buf 0 0 drv drv cmp_clk sky130_fd_sc_hd__dlygate4sd3_1",
        "xcmpq cmp_clk sq_n sq_p com_q drv 0 comparator",
        "xcmpi cmp_clk si_p si_n com_i drv 0 comparator",
        "xpump ref_buf i_p i_n q_p q_n si_p si_n drv drv 0 drv vctrl ib ibd drv 0 pump",
        "vctl vctrl 0 0.9",
        "iib ib 0 20u",
        "iibd ibd 0 20u",
    ]
    probes = "v(ref) v(xs.track) source_diff i_diff held"
    saved = ["let source_diff = v(sip) - v(sin)", "let i_diff = v(i_p) - v(i_n)", "let held = v(si_p) - v(si_n)"]
    # alter holds until the next reset, so the supply runs come before the sweep's alterparam
    control = []
    for name, volts in (("zero", env.vdd), ("low", env.vdd - SUPPLY_STEP), ("high", env.vdd + SUPPLY_STEP)):
        control += [f"alter vdd dc={volts:.4f}", "tran 1p 7.2n 0 5p", *saved, f"wrdata sampler_{name}.txt {probes}"]
    control += [f"alterparam amp={side:.5f}", f"alterparam first={SWEEP_FIRST:.4e}",
                f"alterparam period={SWEEP_PERIOD:.5e}", "reset",
                f"tran 1p {SWEEP_FIRST + 4 * SWEEP_PERIOD + READ_DELAY + 0.3e-9:.4e} 0 5p",
                *saved, f"wrdata sampler_sweep.txt {probes}"]
    run_deck(env, "sampler", deck_text("* Hydrel sampler fit", lines, body, control))
    return {label: waves(env, f"sampler_{label}") for label in ("low", "high", "zero", "sweep")}


def comparator_deck(env, lines):
    """A bisection on the input difference of one comparator, clocked once from a reset start."""
    body = [
        ".param diff=0",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vclkin clkin 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)",
        "xclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2",
        f"vsp srcp 0 {{{COMMON_MODE} + diff / 2}}",
        f"vsn srcn 0 {{{COMMON_MODE} - diff / 2}}",
        "xrp srcp inp 0 sky130_fd_pr__res_high_po_0p35 l=4.5 mult=1 m=1",
        "xrn srcn inn 0 sky130_fd_pr__res_high_po_0p35 l=4.5 mult=1 m=1",
        "xchp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1",
        "xchn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1",
        "xdut clk inp inn out vdd 0 comparator",
        "xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1",
    ]
    control = [
        "let low = -4m", "let high = 4m", "let trial = low", "let step = 0", "let decision = 0",
        "while step lt 16",
        "  if step eq 0", "    let trial = low", "  end",
        "  if step eq 1", "    let trial = high", "  end",
        "  if step gt 1", "    let trial = (low + high) / 2", "  end",
        "  alterparam diff = $&trial", "  reset", "  tran 5p 8n",
        "  meas tran vout find v(out) at=8n",
        f"  let decision = vout gt {env.vdd / 2:.4f}",
        "  echo cmp_trial = $&trial $&decision",
        "  if step gt 1", "    if decision", "      let high = trial", "    else", "      let low = trial",
        "    end", "  end",
        "  let step = step + 1",
        "end",
    ]
    text = run_deck(env, "comparator", deck_text("* Hydrel comparator offset", lines, body, control))
    return trials(text, "cmp_trial")


def trials(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s+(\S+)\s*$", text)
    if not found:
        raise FitError(f"{name}: no trial was printed")
    try:
        return [(float(value), float(decision) > 0.5) for value, decision in found]
    except ValueError:
        raise FitError(f"{name}: a trial is not a number") from None


def pfd_deck(env, lines, en_high=False):
    """The pfd bench's dead-zone bisection, both signs, with the helper pump as the next stage.

    With en high the same bisection finds the release threshold, above which a pulse still raises passed.
    """
    body = [
        ".param toff=3n",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vrefin refin 0 pulse({vdd} 0 {10n - 25p} 50p 50p 4.95n 10n)",
        "vfbin fbin 0 pulse({vdd} 0 {10n - 25p + toff} 50p 50p 4.95n 10n)",
        "xref refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2",
        "xfb fbin 0 0 vdrv vdrv fb sky130_fd_sc_hd__inv_2",
        f"venin enin 0 {'0' if en_high else '{vdd}'}",
        "vonin onin 0 0",
        "xen enin 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2",
        "xon onin 0 0 vdrv vdrv fll_on sky130_fd_sc_hd__inv_2",
        "xdut ref fb en fll_on up dn passed vdd 0 pfd",
        "xcps passed 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1",
        "vpump vpump 0 {vdd}",
        "iib ib 0 20u",
        "vctrl_hold vctrl 0 0.9",
        *swing_ladder("vpump"),
        "xpump up dn vctrl vpump vpump 0 ib vref vpump 0 fll_pump",
    ]
    control = [
        "let side = 0", "let low = 0", "let high = 0", "let middle = 0", "let offset = 0", "let step = 0",
        "let tstart = 0", "let tstop = 0", "let width = 0",
        "while side lt 2",
        "  let low = 1.5e-9", "  let high = 3.5e-9", "  let step = 0",
        "  while step lt 8",
        "    let middle = (low + high) / 2",
        "    if step eq 0", "      let middle = high", "    end",
        "    if step eq 1", "      let middle = low", "    end",
        "    let offset = middle * (1 - 2 * side)",
        "    alterparam toff = $&offset", "    reset", "    tran 50p 25n",
        "    let tstart = 20e-9 + min(0, offset) - 0.6e-9",
        "    let tstop = 20e-9 + max(0, offset) + 1.5e-9",
        "    meas tran width integ v(passed) from=$&tstart to=$&tstop",
        f"    let decision = width / {env.vdd:.4f} gt 0.3e-9",
        "    echo pfd_trial_$&side = $&middle $&decision",
        "    if step gt 1", "      if decision", "        let high = middle", "      else",
        "        let low = middle", "      end", "    end",
        "    let step = step + 1",
        "  end",
        "  let side = side + 1",
        "end",
    ]
    name, title = ("pfd_release", "* Hydrel release threshold") if en_high else ("pfd", "* Hydrel dead-zone width")
    text = run_deck(env, name, deck_text(title, lines, body, control))
    return [threshold(trials(text, f"pfd_trial_{side}")) for side in (0, 1)]


def fll_pump_deck(env, lines, vctrl):
    """Helper pump current up and down at three codes, at the lock point of vctrl."""
    body = [
        ".param up_in=0 dn_in=0 tp0=0 tp1=0 tp2=0",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "iib ib 0 20u",
        f"vctrl_hold vctrl 0 {vctrl:.4f}",
        "vupin upin 0 {vdd * (1 - up_in)}",
        "vdnin dnin 0 {vdd * (1 - dn_in)}",
        "xup upin 0 0 vdrv vdrv up sky130_fd_sc_hd__inv_2",
        "xdn dnin 0 0 vdrv vdrv dn sky130_fd_sc_hd__inv_2",
        *[f"vt{k}in t{k}in 0 {{vdd * (1 - tp{k})}}" for k in range(3)],
        *[f"xt{k} t{k}in 0 0 vdrv vdrv tpul{k} sky130_fd_sc_hd__inv_2" for k in range(3)],
        *swing_ladder("vdd"),
        "xdut up dn vctrl tpul0 tpul1 tpul2 ib vref vdd 0 fll_pump",
    ]
    control = []
    for code in (0, 3, 7):
        control += [f"alterparam tp{k} = {code >> k & 1}" for k in range(3)]
        for direction, up, dn, sign in (("up", 1, 0, ""), ("dn", 0, 1, "-")):
            control += [f"alterparam up_in = {up}", f"alterparam dn_in = {dn}", "reset", "op",
                        f"let current = {sign}i(vctrl_hold)", f"echo fll_{direction}_{code} = $&current"]
    text = run_deck(env, "fll_pump", deck_text("* Hydrel helper pump current", lines, body, control), False)
    quarters, currents = [], []
    for code in (0, 3, 7):
        for direction in ("up", "dn"):
            quarters.append(code + 5)
            currents.append(printed(text, f"fll_{direction}_{code}"))
    return quarters, currents


def filter_deck(env, lines):
    """Loop filter elements from an AC current at 1 MHz, then the preset ladder's taps."""
    body = [
        "vdd vdd 0 {vdd}",
        "vpre preset 0 0",
        "vs0 psel0 0 0",
        "vs1 psel1 0 0",
        "xlf vctrl preset psel0 psel1 vdd 0 loop_filter",
        "iload vctrl 0 dc 0 ac 1",
        # keeps the DC point of vctrl defined while the preset is off
        "vhold hold 0 0.9",
        "rhold hold vctrl 1g",
    ]
    control = ["ac lin 1 1meg 1meg",
               "let vr = real(v(vctrl))", "let vi = imag(v(vctrl))",
               "let cr = real(v(xlf.c1))", "let ci = imag(v(xlf.c1))",
               "echo lf_vctrl = $&vr $&vi", "echo lf_c1node = $&cr $&ci",
               f"alter vpre dc={env.vdd:.4f}"]
    for tap, (bit0, bit1) in enumerate(((0, 0), (1, 0), (0, 1))):
        control += [f"alter vs0 dc={env.vdd * bit0:.4f}", f"alter vs1 dc={env.vdd * bit1:.4f}", "op",
                    "let tap = v(vctrl)", f"echo lf_tap{tap} = $&tap"]
    text = run_deck(env, "filter", deck_text("* Hydrel loop filter fit", lines, body, control), False)
    voltages = {}
    for name in ("lf_vctrl", "lf_c1node"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s+(\S+)\s*$", text)
        if not match:
            raise FitError(f"{name} was not printed")
        voltages[name] = complex(float(match[1]), float(match[2]))
    elements = filter_elements(2 * math.pi * 1e6, voltages["lf_vctrl"], voltages["lf_c1node"], -1.0)
    taps = [printed(text, f"lf_tap{tap}") for tap in range(3)]
    return elements, taps


def div16_deck(env, lines, side):
    """The div16 bench's circuit at 1.6 GHz, released on a reference edge, with its stages saved."""
    body = [
        "vdd vdd 0 {vdd}",
        f"vip sp 0 sin({COMMON_MODE} {side:.4f} {F_SAMPLED:.4e} 0 0 0)",
        f"vin sn 0 sin({COMMON_MODE} {-side:.4f} {F_SAMPLED:.4e} 0 0 0)",
        "xrip sp i_p 0 sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2",
        "xrin sn i_n 0 sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2",
        "vrefb refb 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)",
        "xiref refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "vrstb rstb 0 pwl(0 0 6.9n 0 6.95n {vdd})",
        "xirst rstb 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_2",
        "xdut i_p i_n ref div_rst fb vdd 0 div16",
        "xload fb 0 0 vdd vdd fbload sky130_fd_sc_hd__inv_1",
    ]
    control = [f"tran {1 / (F_SAMPLED * 60):.4e} 45n",
               "let i_diff = v(i_p) - v(i_n)",
               "wrdata div16.txt i_diff v(xdut.ck1) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(fb)"]
    run_deck(env, "div16", deck_text("* Hydrel div16 delay", lines, body, control))
    return waves(env, "div16")


# figures from the runs

def tank_figures(run, divider=False):
    figures = {"freq": frequency(run["time"], run["osc_diff"])}
    if divider:
        late = run["time"] >= DIVIDER_SETTLE
        if np.count_nonzero(late) < 100:
            raise FitError("the lock run ends before the divider has settled")
        time, osc, clock, out = (run[name][late] for name in ("time", "osc_diff", "i_diff", "out_diff"))
        figures.update(swing=peak(clock), div_delay=edge_delay(time, osc, clock),
                       buf_delay=edge_delay(time, osc, out, "rise"), i_slope=falling_slope(time, clock))
    return figures


def sampler_figures(runs, vdd, divider_slope):
    """Kick-back offset, clock delay and its pushing, and the slope of the held I sample against phase error.

    The stimulus only roughly matches the divider at the sampler's input, so the fitted slope is scaled by the
    divider's falling slope over the stimulus's, both taken at the input while the sampler tracks.
    """
    def clock_delay(run, supply):
        refs = measure.crossings(run["time"], run["v(ref)"], vdd / 2, "rise")
        if len(refs) == 0:
            raise FitError("no reference edge in the sampler run")
        # the switch gate is read at half its own supply, as a gate delay
        track = measure.crossings(run["time"], run["v(xs.track)"], supply / 2, "fall")
        later = track[track > refs[0]]
        if len(later) == 0:
            raise FitError("the sampler's switch never opened")
        return later[0] - refs[0]

    zero = runs["zero"]
    refs = measure.crossings(zero["time"], zero["v(ref)"], vdd / 2, "rise")
    if len(refs) == 0 or refs[0] + READ_DELAY > zero["time"][-1]:
        raise FitError("the zero-input run has no sample")
    kick = float(np.interp(refs[0] + READ_DELAY, zero["time"], zero["held"]))

    sweep = runs["sweep"]
    time = sweep["time"]
    refs = measure.crossings(time, sweep["v(ref)"], vdd / 2, "rise")
    refs = refs[refs + READ_DELAY < time[-1]]
    # the stimulus's own crossings, since the sampler's kick-back moves those at its input
    falls = measure.crossings(time, sweep["source_diff"], 0.0, "fall")
    if len(refs) < 3 or len(falls) == 0:
        raise FitError("the phase sweep has too few samples")
    nearest = falls[np.abs(falls[None, :] - refs[:, None]).argmin(axis=1)]
    errors = nearest - refs
    held = np.interp(refs + READ_DELAY, time, sweep["held"])

    inputs = measure.crossings(time, sweep["i_diff"], 0.0, "fall")
    tracking = inputs[np.interp(inputs, time, sweep["v(ref)"]) < vdd / 2]
    if len(tracking) < 2:
        raise FitError("no falling input crossing while the sampler tracks")
    input_slope = float(np.mean(measure.slope_at(time, sweep["i_diff"], tracking)))
    if input_slope >= 0 or divider_slope >= 0:
        raise FitError("a falling crossing has no falling slope")
    scale = divider_slope / input_slope
    return {"kick_offset": kick, "slope": sampler_slope(errors, held, SWEEP_SPAN) * scale, "scale": scale,
            "clock_delay": clock_delay(zero, vdd),
            "push_clk": pushing(clock_delay(runs["low"], vdd - SUPPLY_STEP), clock_delay(runs["high"], vdd + SUPPLY_STEP),
                                SUPPLY_STEP)}


def pump_figures(run, vdd, count):
    """Pulse start and width after each of count reference edges, and the mean vctrl current of each cycle."""
    time = run["time"]
    refs = measure.crossings(time, run["v(ref)"], vdd / 2, "rise")
    refs = refs[refs > PUMP_FIRST_EDGE - 0.5e-9]
    starts = measure.crossings(time, run["v(xp.pulse_n)"], vdd / 2, "rise")
    ends = measure.crossings(time, run["v(xp.pulse_n)"], vdd / 2, "fall")
    if len(refs) < count:
        raise FitError(f"{len(refs)} reference edges in the pump run, {count} needed")
    cycles = []
    for edge in refs[:count]:
        start, stop = edge - 0.5e-9, edge + T_REF - 0.5e-9
        begin, end = starts[(starts > edge) & (starts < stop)], ends[(ends > edge) & (ends < stop)]
        if len(begin) != 1 or len(end) != 1 or end[0] <= begin[0]:
            raise FitError(f"no single pump pulse after the edge at {edge * 1e9:.2f} ns")
        cycles.append({"start": begin[0] - edge, "width": end[0] - begin[0],
                       "current": window_mean(time, run["i(vctl)"], start, stop)})
    return cycles


def div16_delay(run, vdd):
    time = run["time"]
    edges = [measure.crossings(time, run[name], vdd / 2, "rise")
             for name in ("v(fb)", "v(xdut.s4)", "v(xdut.s3)", "v(xdut.s2)", "v(xdut.s1)", "v(xdut.ck1)")]
    i_rises = measure.crossings(time, run["i_diff"], 0.0, "rise")
    # the first edge after the release comes through the reset path, so it is left out
    fb_rises = edges[0][edges[0] > 8e-9][1:]
    if len(fb_rises) < 2:
        raise FitError("fb did not divide after the release")
    delays = [trace_back(edge, [*edges[1:], i_rises], 1 / F_SAMPLED) for edge in fb_rises]
    if np.ptp(delays) > 10e-12:
        raise FitError(f"div16 delay spreads {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


# the fit

def label(band, vctrl):
    return f"b{band:02d}_v{round(vctrl * 10):02d}"


def fit_bands(env, lines, taps):
    """End bands first, then the preset band that their fit predicts and its neighbours, then the lock point."""
    points = {}
    ends = [(band, v) for band in (0, BAND_COUNT - 1) for v in VCTRL_POINTS]
    found = tank_runs(env, lines, [(label(b, v), b, v, env.vdd) for b, v in ends], "tank1")
    for band, v in ends:
        points[(band, v)] = tank_figures(found[label(band, v)])["freq"]

    preset, extra = None, {}
    for stage in (2, 3):
        fit = fit_tank(points)
        chosen, vtarget = choose_preset(band_table(fit, points)[0])
        if chosen == preset:
            break
        preset = chosen
        wanted = [(band, v) for band in (preset - 1, preset, preset + 1) if 0 <= band < BAND_COUNT
                  for v in VCTRL_POINTS if (band, v) not in points]
        runs = [(label(b, v), b, v, env.vdd) for b, v in wanted]
        runs += [("gain_low", preset, taps[0], env.vdd), ("gain_high", preset, taps[2], env.vdd),
                 ("bare", preset, vtarget, env.vdd), ("push_low", preset, vtarget, env.vdd - SUPPLY_STEP),
                 ("push_high", preset, vtarget, env.vdd + SUPPLY_STEP)]
        found = tank_runs(env, lines, runs, f"tank{stage}", longer=("push_low", "push_high"))
        for band, v in wanted:
            points[(band, v)] = tank_figures(found[label(band, v)])["freq"]
        extra = {name: tank_figures(found[name]) for name in ("gain_low", "gain_high", "bare")}
        extra.update({name: tank_figures(found[name], divider=True) for name in ("push_low", "push_high")})
        extra.update(preset=preset, vtarget=vtarget)
    else:
        fit = fit_tank(points)
        if choose_preset(band_table(fit, points)[0])[0] != preset:
            raise FitError("the preset band moved again after its neighbours were measured")

    found = tank_runs(env, lines, [("lock", preset, extra["vtarget"], env.vdd)], "lock", every_load=True)
    extra["lock"] = tank_figures(found["lock"], divider=True)
    table, sources = band_table(fit, points)
    extra["vfinal"] = choose_preset(table)[1]
    return fit, points, table, sources, extra


def main_fit(env):
    lines = common_lines(env)
    values = {"vdd": env.vdd, "temp": env.temp}

    # The decks run side by side, each on one thread: the comparator and both PFD decks need nothing from the
    # others, and the sampler, pump, helper pump and divide-by-16 need only the bands' lock point.
    with ThreadPoolExecutor(max_workers=runs_at_once()) as pool:
        comparator = pool.submit(comparator_deck, env, lines)
        sides = pool.submit(pfd_deck, env, lines)
        release = pool.submit(pfd_deck, env, lines, en_high=True)

        (resistance, c1, c2), taps = filter_deck(env, lines)
        values.update(lf_r=resistance, lf_c1=c1, lf_c2=c2)

        fit, points, table, sources, extra = fit_bands(env, lines, taps)
        preset = extra["preset"]
        _, kvco = lock_point(list(VCTRL_POINTS), table[preset])
        gain_kvco = (extra["gain_high"]["freq"] - extra["gain_low"]["freq"]) / (taps[2] - taps[0])
        code = pulse_code(gain_kvco)
        lock, low, high = extra["lock"], extra["push_low"], extra["push_high"]
        values.update(preset_band=preset, kvco=kvco, tpul_code=code,
                      push_osc=pushing(low["freq"], high["freq"], SUPPLY_STEP),
                      push_div=pushing(low["div_delay"], high["div_delay"], SUPPLY_STEP),
                      push_buf=pushing(low["buf_delay"], high["buf_delay"], SUPPLY_STEP),
                      div_swing=lock["swing"], div_delay=lock["div_delay"])

        side = -lock["i_slope"] / (2 * 2 * math.pi * F_SAMPLED)
        clock_side = lock["swing"] / 2
        vlock = extra["vtarget"]
        other = PULSE_CODES - 1 if code < PULSE_CODES - 1 else 0
        cycles = [(code, PUMP_INPUT), (code, -PUMP_INPUT), (code, 0.0), (other, PUMP_INPUT)]
        sampler = pool.submit(sampler_runs, env, lines, side)
        pump = pool.submit(pump_run, env, lines, cycles, vlock, clock_side)
        helper = pool.submit(fll_pump_deck, env, lines, vlock)
        divider = pool.submit(div16_deck, env, lines, clock_side)

        sampler = sampler_figures(sampler.result(), env.vdd, lock["i_slope"])
        values.update(sampler_slope=sampler["slope"], kick_offset=sampler["kick_offset"], push_clk=sampler["push_clk"])

        pump = dict(zip(("plus", "minus", "zero", "other"), pump_figures(pump.result(), env.vdd, len(cycles))))
        pump.update(code=code, other_code=other)
        quarter = (pump["other"]["width"] - pump["plus"]["width"]) / (other - code)
        per_volt = (pump["plus"]["current"] - pump["minus"]["current"]) / (2 * PUMP_INPUT)
        values.update(tpul_quarter=quarter, pump_gm=per_volt * T_REF / ((code + 5) * quarter),
                      pump_offset=pump["zero"]["current"],
                      loop_delay=pump["plus"]["start"] + pump["plus"]["width"] / 2)

        values["cmp_offset"] = threshold(comparator.result())
        sides, release = sides.result(), release.result()
        values["tdz"] = narrowest(sides)
        values["tdz_release"] = narrowest(release)
        values["ifll_per_n"] = current_per_quarter(*helper.result())
        values["div16_delay"] = div16_delay(divider.result(), env.vdd)

    found = {"env": env, "values": values, "table": table, "sources": sources, "fit": fit,
             "error": fit_error(fit, points), "extra": extra, "taps": taps, "gain_kvco": gain_kvco, "pump": pump,
             "sides": sides, "release": release, "sampler": sampler, "minutes": cpu_minutes()}
    (env.folder / "params.txt").write_text(params_text(found))
    report(found)


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def params_text(found):
    env, values, table, sources = found["env"], found["values"], found["table"], found["sources"]
    fit, error, extra, taps, pump = found["fit"], found["error"], found["extra"], found["taps"], found["pump"]
    sides, release, sampler = found["sides"], found["release"], found["sampler"]
    lock, bare = extra["lock"], extra["bare"]

    def row(name):
        return f"{name} {number(values[name])}"

    measured = " ".join(str(band) for band in range(BAND_COUNT) if sources[band] == "measured")
    fitted = " ".join(str(band) for band in range(BAND_COUNT) if sources[band] == "fitted")
    text = [
        f"# Hydrel model parameters, corner {env.corner}, schematic, written by benches/fit.py "
        f"in {found['minutes']:.2f} CPU-minutes",
        "",
        "# corner settings",
        row("vdd"),
        row("temp"),
        "",
        "# band table: the oscillator with the real bias, divider, sampler and the buffer into 50 fF",
        f"# measured bands: {measured}",
        f"# fitted bands: {fitted}",
        f"# fit f = 1/(2 pi sqrt(L (C0 + code Cstep + Cvar(vctrl)))) on the measured bands with L = "
        f"{fit['inductance'] * 1e9:.3g} nH: C0 = {fit['c0'] * 1e15:.2f} fF, Cstep = {fit['cstep'] * 1e15:.3f} fF, "
        f"Cvar = {' '.join(f'{c * 1e15:.2f}' for c in fit['cvar'])} fF",
        f"# fit error against the measured points at most {error * 100:.3f}% ({error * F_TARGET / 1e6:.2f} MHz "
        f"at 3.2 GHz)",
        f"# the pump and div16 on the I/Q clock move the preset band by {(lock['freq'] - bare['freq']) / 1e6:+.3f} MHz "
        f"at its 3.2 GHz point; the table leaves them out",
        f"# preset_band measured: its 3.2 GHz point ({extra['vfinal']:.3f} V) is the nearest to "
        f"{PRESET_MIDDLE} V within {PRESET_WINDOW[0]} to {PRESET_WINDOW[1]} V; the runs at the lock point used "
        f"{extra['vtarget']:.3f} V from the fit before the band was measured",
        row("preset_band"),
        f"band_count {BAND_COUNT}",
        f"vctrl_count {len(VCTRL_POINTS)}",
        *[f"vctrl_{k} {v}" for k, v in enumerate(VCTRL_POINTS)],
    ]
    for band in range(BAND_COUNT):
        text.append(f"# band {band} {sources[band]}")
        text += [f"band_{band}_f_{k} {freq:.6e}" for k, freq in enumerate(table[band])]
    text += [
        "",
        "# kvco measured: local slope of the preset band's measured curve at its 3.2 GHz point",
        row("kvco"),
        f"# tpul_code measured: GAIN's pick from the preset band at the ladder taps {taps[0]:.4f} and "
        f"{taps[2]:.4f} V, {found['gain_kvco'] / 1e6:.2f} MHz/V",
        row("tpul_code"),
        "",
        f"# pushing measured at vdd +-{SUPPLY_STEP * 1e3:.0f} mV, preset band at {extra['vtarget']:.3f} V, every "
        "block on the moved supply, without the pump and div16 on I/Q",
        row("push_osc"),
        "# divider: osc rising crossing to the next I crossing at the sampler's input",
        row("push_div"),
        "# output buffer: osc rising crossing to the next rising output crossing, into 50 fF",
        row("push_buf"),
        f"# sampling clock measured: reference edge to the sampler's switch gate at half the sampler's supply "
        f"({sampler['clock_delay'] * 1e12:.1f} ps), sampler supply moved",
        row("push_clk"),
        "",
        f"# divider measured at {lock['freq'] / 1e9:.4f} GHz with the sampler tracking and the pump and div16 on I/Q",
        row("div_swing"),
        row("div_delay"),
        "# div16 measured: I rising crossing to the fb edge that it releases, traced through the four stages",
        row("div16_delay"),
        "",
        f"# sampler measured: held sample {READ_DELAY * 1e9:.1f} ns after the edge, before the pump's pulse, over a "
        f"10 ps phase sweep, scaled by "
        f"{sampler['scale']:.4f} to the divider's crossing slope at its input",
        row("sampler_slope"),
        "# kick_offset measured: held sample at zero input, read as sampler_slope's",
        row("kick_offset"),
        "",
        f"# pump measured at code {pump['code']} and vctrl {extra['vtarget']:.3f} V with held inputs "
        f"+-{PUMP_INPUT * 1e3:.0f} mV; pump_gm is the mean current per volt times T_ref over n quarters",
        row("pump_gm"),
        row("pump_offset"),
        f"# tpul_quarter measured: pulse width from code {pump['code']} ({pump['plus']['width'] * 1e9:.4f} ns) "
        f"to code {pump['other_code']} ({pump['other']['width'] * 1e9:.4f} ns) over the codes between",
        row("tpul_quarter"),
        "# loop_delay measured: reference edge to the centre of the pump pulse at tpul_code",
        row("loop_delay"),
        "",
        "# comparator measured: bisection of the input difference where the decision flips",
        row("cmp_offset"),
        f"# tdz measured: the narrower side of the dead zone ({sides[0] * 1e9:.3f} ns fb late, "
        f"{sides[1] * 1e9:.3f} ns fb early)",
        row("tdz"),
        f"# tdz_release measured with en high: the narrower side ({release[0] * 1e9:.3f} ns fb late, "
        f"{release[1] * 1e9:.3f} ns fb early)",
        row("tdz_release"),
        "# ifll_per_n measured: helper pump current up and down at codes 0, 3 and 7, fitted over n",
        row("ifll_per_n"),
        "",
        "# loop filter measured: AC at 1 MHz",
        row("lf_r"),
        row("lf_c1"),
        row("lf_c2"),
    ]
    return "\n".join(text) + "\n"


def report(found):
    values, table, sources = found["values"], found["table"], found["sources"]
    figures = [
        ("preset_band", values["preset_band"]),
        ("kvco_mhz_v", values["kvco"] / 1e6),
        ("gain_kvco_mhz_v", found["gain_kvco"] / 1e6),
        ("tpul_code", values["tpul_code"]),
        ("f_low_ghz", min(min(f) for f in table.values()) / 1e9),
        ("f_high_ghz", max(max(f) for f in table.values()) / 1e9),
        ("fit_error_mhz", found["error"] * F_TARGET / 1e6),
        ("measured_bands", sum(1 for s in sources.values() if s == "measured")),
        ("push_osc_mhz_v", values["push_osc"] / 1e6),
        ("push_div_ps_v", values["push_div"] * 1e12),
        ("push_buf_ps_v", values["push_buf"] * 1e12),
        ("push_clk_ps_v", values["push_clk"] * 1e12),
        ("div_swing_mv", values["div_swing"] * 1e3),
        ("div_delay_ps", values["div_delay"] * 1e12),
        ("div16_delay_ps", values["div16_delay"] * 1e12),
        ("sampler_slope_mv_ps", values["sampler_slope"] * 1e-9),
        ("kick_offset_mv", values["kick_offset"] * 1e3),
        ("pump_gm_ms", values["pump_gm"] * 1e3),
        ("pump_offset_ua", values["pump_offset"] * 1e6),
        ("tpul_quarter_ps", values["tpul_quarter"] * 1e12),
        ("loop_delay_ns", values["loop_delay"] * 1e9),
        ("cmp_offset_mv", values["cmp_offset"] * 1e3),
        ("tdz_ns", values["tdz"] * 1e9),
        ("tdz_release_ns", values["tdz_release"] * 1e9),
        ("ifll_per_n_ua", values["ifll_per_n"] * 1e6),
        ("lf_r_kohm", values["lf_r"] / 1e3),
        ("lf_c1_pf", values["lf_c1"] * 1e12),
        ("lf_c2_pf", values["lf_c2"] * 1e12),
        *[(f"cpu_{name}_s", seconds) for name, seconds in sorted(DECK_CPU.items())],
        ("fit_cpu_min", found["minutes"]),
    ]
    for name, value in figures:
        print(f"{name} = {number(float(value)) if not isinstance(value, int) else value}")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    env = Environment()
    env.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env.temp):
        raise SystemExit("fit: SIGNOFF_TEMP unset")
    try:
        main_fit(env)
    except (FitError, measure.MeasureError) as error:
        raise SystemExit(f"fit: {error}") from None


if __name__ == "__main__":
    main()
