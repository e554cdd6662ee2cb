import math

import numpy as np
import pytest

from benches import loop, measure

VDD = 1.8
STEP = 1e-12
POINTS = 3
STOP = loop.CURVE_FIRST + (POINTS - 1) * loop.CURVE_SEGMENT

# oscillator
FREQUENCIES = (3.1905e9, 3.1962e9, 3.2041e9)
# frequency step between the halves of the first point's window
DRIFT = 1.0e6
OSC_SWING = 0.9
OSC_CM = 0.662

# divider: the I falling crossing lags the oscillator crossing before it by more than the rising one does
FALL_DELAY = 40e-12
RISE_DELAY = 10e-12
DIV_SWING = 0.35
DIV_CM = 0.776
DIV_RIPPLE = 8e-3
ROUT = 140.0

# output buffer
OUT_CM = 1.53
OUT_PEAK = 0.66
OUT_PHASE = 2.1

# reference, reset and divide by 16
REF_DELAY = 143e-12
BUFFER_DELAY = 70e-12
SYNC_DELAY = 223e-12
DIV16_DELAY = 190e-12
FB_EDGE = 65e-12
LOGIC_EDGE = 50e-12

BIAS = {"ib_osc": 0.58, "ib_div": 0.60, "ib_buf": 0.62}
VCTRL_CURRENT = -2.5e-9


def oscillator_phase(grid):
    """Phase (rad) of the oscillator on a time grid: one frequency a point, the first drifting through its window."""
    first_start, first_end = loop.curve_windows(POINTS)[0]
    slope = DRIFT / (0.5 * (first_end - first_start))
    frequency = np.full_like(grid, FREQUENCIES[0]) + slope * (grid - 0.5 * (first_start + first_end))
    for index in range(1, POINTS):
        frequency[grid >= loop.CURVE_FIRST + (index - 1) * loop.CURVE_SEGMENT] = FREQUENCIES[index]
    steps = (frequency[1:] + frequency[:-1]) / 2 * np.diff(grid)
    return 0.3 + 2 * math.pi * np.concatenate([[0.0], np.cumsum(steps)])


def logic(time, rises, falls, high_at_start=False, edge=LOGIC_EDGE):
    """A logic wave with linear edges, each crossing half the supply at its given time."""
    changes = sorted([(at, VDD) for at in rises] + [(at, 0.0) for at in falls])
    level = VDD if high_at_start else 0.0
    points = [(time[0], level)]
    for at, after in changes:
        points += [(at - edge / 2, level), (at + edge / 2, after)]
        level = after
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def curve_run(count=5, polarity=1, osc_edge="rise"):
    """A curve run's waveforms with every figure of the clock fit known, and those figures by name.

    The divide by 16 leaves reset as rst falls, and fb rises DIV16_DELAY after the I rising crossing that the given
    count stands for, since the fit reads the count as 17 less the crossings counted, modulo 16. polarity -1 swaps
    I's two sides but not the current drawn from i_p. osc_edge names the oscillator crossing that each I falling
    crossing follows.
    """
    time = np.arange(0.0, STOP + loop.INJECTION_TIME, STEP)
    grid = np.arange(-1e-9, time[-1] + STEP, STEP / 2)
    phase = oscillator_phase(grid)
    osc = OSC_SWING * np.sin(np.interp(time, grid, phase))

    # the I wave's offset splits its crossing delays about the sine's own delay
    offset_angle = (FALL_DELAY - RISE_DELAY) / 2 * math.pi * FREQUENCIES[0]
    shift = {"rise": 0.0, "fall": math.pi}[osc_edge]
    half = (np.interp(time - (FALL_DELAY + RISE_DELAY) / 2, grid, phase) - shift) / 2
    i_diff = DIV_SWING * (np.sin(half) + math.sin(offset_angle))
    q_diff = DIV_SWING * np.cos(half)
    common = DIV_CM + DIV_RIPPLE * np.cos(2 * half)
    injected = ROUT * loop.INJECTION * np.clip((time - STOP) / LOGIC_EDGE, 0.0, 1.0)

    # I rising crossings, where the delayed half phase is a whole turn less the offset angle
    turns = np.arange(math.ceil(phase[0] / (4 * math.pi)), phase[-1] / (4 * math.pi))
    turn_phases = 4 * math.pi * turns - 2 * offset_angle + shift
    i_rises = (FALL_DELAY + RISE_DELAY) / 2 + np.interp(turn_phases, phase, grid)
    i_rises = i_rises[(i_rises > 0) & (i_rises < time[-1])]

    ref_edges = np.arange(loop.CURVE_EDGE - loop.REF_RAMP + REF_DELAY, time[-1], loop.T_REF)
    released = ref_edges[0] + BUFFER_DELAY
    reset_fall = released + SYNC_DELAY
    counted = (17 - count) % 16 or 16
    after = i_rises[i_rises > reset_fall]
    trigger = after[counted - 1]
    triggers = after[counted - 1::8] + DIV16_DELAY
    fb = logic(time, triggers[0::2], triggers[1::2], edge=FB_EDGE)

    waves = {
        "time": time,
        "v(xcore.xclock.osc_p)": OSC_CM + osc / 2, "v(xcore.xclock.osc_n)": OSC_CM - osc / 2,
        "v(xcore.i_p)": common + polarity * i_diff / 2 - injected, "v(xcore.i_n)": common - polarity * i_diff / 2,
        "v(xcore.q_p)": common + q_diff / 2, "v(xcore.q_n)": common - q_diff / 2,
        "v(out_p)": OUT_CM + OUT_PEAK / 2 * np.cos(np.interp(time, grid, phase) - OUT_PHASE),
        "v(out_n)": OUT_CM - OUT_PEAK / 2 * np.cos(np.interp(time, grid, phase) - OUT_PHASE),
        "v(ref)": logic(time, ref_edges, [1e-9, *(ref_edges + 4.95e-9 + LOGIC_EDGE)], high_at_start=True),
        "v(xcore.ref_buf)": logic(time, ref_edges + BUFFER_DELAY, [1e-9 + BUFFER_DELAY,
                                  *(ref_edges + BUFFER_DELAY + 4.95e-9 + LOGIC_EDGE)], high_at_start=True),
        "v(xcore.xclock.xdiv16.rst)": logic(time, [], [reset_fall], high_at_start=True),
        "v(fb)": fb,
        "i(vctl)": np.full_like(time, VCTRL_CURRENT),
    }
    for pin, volts in BIAS.items():
        waves[f"v(xcore.{pin})"] = np.full_like(time, volts)
    known = {"div_delay": FALL_DELAY, "div_swing": DIV_SWING, "rout": ROUT, "div16_count": count,
             "div16_delay": DIV16_DELAY, "fb_edge": FB_EDGE, "sync_delay": SYNC_DELAY, "ref_delay": REF_DELAY,
             "fb_release": trigger + DIV16_DELAY - released, "i_cm": DIV_CM, "q_cm": DIV_CM, "osc_cm": OSC_CM,
             "out_cm": OUT_CM, "out_peak": OUT_PEAK, "out_phase": OUT_PHASE, "vctrl_current": VCTRL_CURRENT,
             "rbias": (VDD - np.mean(list(BIAS.values()))) / 20e-6}
    return waves, known


def fit(waves):
    return loop.fit_clock(waves, POINTS, STOP, VDD)


# tolerance of each figure, absolute in its own unit
TOLERANCE = {"div_delay": 1e-12, "div_swing": 2e-3, "rout": 3.0, "div16_delay": 1e-12, "fb_edge": 1e-12,
             "sync_delay": 1e-12, "ref_delay": 1e-12, "fb_release": 1e-12, "i_cm": 1e-3, "q_cm": 1e-3,
             "osc_cm": 1e-3, "out_cm": 1e-3, "out_peak": 3e-3, "out_phase": 0.01, "vctrl_current": 1e-12,
             "rbias": 100.0}


@pytest.mark.parametrize("osc_edge", ["rise", "fall"])
@pytest.mark.parametrize("count", [5, 0, 12])
def test_clock_fit_known_answer(count, osc_edge):
    waves, known = curve_run(count, osc_edge=osc_edge)
    freqs, found = fit(waves)
    assert freqs == pytest.approx(FREQUENCIES, abs=0.2e6)
    assert found["drift"] == pytest.approx(DRIFT, rel=0.05)
    assert found["div16_count"] == count
    for name, tolerance in TOLERANCE.items():
        assert found[name] == pytest.approx(known[name], abs=tolerance), name
    assert math.hypot(found["i_c2"], found["i_s2"]) == pytest.approx(DIV_RIPPLE, abs=0.5e-3)
    assert math.hypot(found["q_a1"], found["q_b1"]) == pytest.approx(DIV_SWING, abs=2e-3)
    # I and Q in quadrature
    i_angle = math.atan2(found["i_b1"], found["i_a1"])
    q_angle = math.atan2(found["q_b1"], found["q_a1"])
    assert abs(math.remainder(i_angle - q_angle, 2 * math.pi)) == pytest.approx(math.pi / 2, abs=0.01)


def test_clock_fit_values_carry_the_fit():
    freqs, found = fit(curve_run(5)[0])
    values = loop.clock_fit_values(found, [0.95, 1.03, 1.11], freqs, 1.03, VDD)
    assert values["clk_div16_count"] == "5"
    assert float(values["clk_rout"]) == pytest.approx(ROUT, abs=3.0)
    assert float(values["clk_fb_edge"]) == pytest.approx(FB_EDGE, abs=1e-12)
    assert float(values["clk_div16_delay"]) == pytest.approx(DIV16_DELAY - FB_EDGE / 2 - 4e-12, abs=1e-12)
    assert float(values["clk_out_phase"]) == pytest.approx(OUT_PHASE, abs=0.01)
    assert float(values["clk_fb"]) == pytest.approx((FREQUENCIES[2] - FREQUENCIES[0]) / 0.16, rel=0.01)


def test_clock_fit_reads_the_falling_i_crossing():
    # With I's polarity swapped its falling crossings are the rising ones, which lag the oscillator less, and the
    # divide by 16 seems to trigger on the crossing half an I cycle earlier.
    _, found = fit(curve_run(5, polarity=-1)[0])
    assert found["div_delay"] == pytest.approx(RISE_DELAY, abs=1e-12)
    earlier = 0.5 / 1.6e9 - (FALL_DELAY - RISE_DELAY)
    assert found["div16_delay"] == pytest.approx(DIV16_DELAY + earlier, abs=5e-12)


def test_clock_fit_reads_the_rising_fb_edge():
    # fb inverted: its first rise is the first fall, eight I cycles later
    waves, _ = curve_run(5)
    _, found = fit(dict(waves, **{"v(fb)": VDD - waves["v(fb)"]}))
    assert found["div16_count"] == (5 - 8) % 16


def test_clock_fit_fails_on_a_reset_that_rises():
    waves, _ = curve_run(5)
    with pytest.raises(measure.MeasureError, match="not released"):
        fit(dict(waves, **{"v(xcore.xclock.xdiv16.rst)": VDD - waves["v(xcore.xclock.xdiv16.rst)"]}))


def test_clock_fit_fails_on_a_missing_or_garbled_run():
    waves, _ = curve_run(5)
    with pytest.raises(KeyError):
        fit({key: value for key, value in waves.items() if key != "v(fb)"})
    with pytest.raises(measure.MeasureError, match="not finite"):
        fit(dict(waves, **{"i(vctl)": np.where(waves["time"] < 1e-9, np.nan, waves["i(vctl)"])}))
    with pytest.raises(measure.MeasureError, match="differ in length"):
        fit(dict(waves, **{"v(ref)": waves["v(ref)"][:-1]}))
    # fb that never rises
    with pytest.raises(measure.MeasureError, match="fb did not rise"):
        fit(dict(waves, **{"v(fb)": np.zeros_like(waves["time"])}))
    # a run that stops before the drawn current settles
    short = waves["time"] < STOP + 0.5e-9
    with pytest.raises(measure.MeasureError):
        fit({key: value[short] for key, value in waves.items()})
    # no current drawn after the last point
    held = dict(waves, **{"v(xcore.i_p)": (waves["v(xcore.i_p)"]
                                           + ROUT * loop.INJECTION * (waves["time"] > STOP))})
    with pytest.raises(measure.MeasureError, match="not credible"):
        fit(held)
