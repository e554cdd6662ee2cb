"""Deck building that the bench scripts share: the whole core from signoff's header and netlist, and ngspice runs."""

import fcntl
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time as clock
from contextlib import ExitStack, contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE = ROOT / "spice/hydrel_core.spice"
CLOCK = {"transistor": ROOT / "spice/hydrel_clock.spice", "model": ROOT / "spice/hydrel_clock_model.spice"}

F_TARGET = 3.2e9
T_REF = 10e-9
T_I = 1 / 1.6e9
READ_DELAY = 0.9e-9
OSC_KICK = 0.1

# Ten times the default gmin lets the operating point of the whole core converge at every corner. KLU took 17% less
# CPU on a 9.5 ns deck of the whole core, but a settling run at tt then stopped at 38.7 ns on a time step too small
# in the PFD, where Sparse 1.3 ran on, so the decks keep Sparse.
# ngspice's own chain (gmin stepping, source stepping, then a transient operating point) starts most whole-core decks,
# but on these circuits a start could fail at the first time point: the curve at fast, band 10, on its second deck,
# and the gain bench at tt with gmin stepping left out. A deck whose start fails there is stopped and run once more
# with the other way in (START_FALLBACK), and a second failure fails the bench.
TRANSIENT_OPTIONS = ".option method=trap gmin=1e-11"
START_FALLBACK = ".option method=trap gmin=1e-11 gminsteps=0"
START_FAILED = "initial timepoint"
# ngspice's transient operating point drops the deck's .ic, so the tank starts at rest, and on the gain deck at fast
# its run then stopped converging at its first stop; a start that reaches it counts as failed
TRANSIENT_OP = "Transient op started"

# the reference source starts its ramp this long before the edge it is written for
REF_RAMP = 80e-12
# the reference pulse after its delay: 50 ps edges, 4.95 ns high, 10 ns period
REF_PULSE = "50p 50p 4.95n 10n"

# codes at CLOSE: n0 = 4, no preset; tpul follows the measured Kvco
CODES = {"n0_0": 0, "n0_1": 0, "n0_2": 1, "preset": 0, "psel0": 1, "psel1": 0, "pd": 0}
# GAIN aims n Kvco at 8 x 57 MHz/V, which sizes the loop on the gains it shows in the core
KVCO_NOMINAL = 58.9e6
PULSE_NOMINAL = 8


class Environment:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"deck: not run by signoff, {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]


def drawn_cells(netlist_text):
    """The cells that signoff's netlist gives as extracted from their layout, in the netlist's order"""
    return re.findall(r"(?m)^\*\s*(\S+), extracted by Magic\s*$", netlist_text)


def view_words(drawn):
    """The view of a run, in words, from its drawn cells."""
    if not drawn:
        return "the schematic"
    return f"the extracted {' and '.join(drawn)} and the other blocks' schematics"


def kit_cells_for(netlist_text, wanted):
    """The kit's standard-cell subcircuits that the core uses and the cells' netlist lacks."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    text = KIT_CELLS.read_text()
    parts = []
    for name in wanted:
        if name.lower() in have:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise SystemExit(f"deck: {name} is not in the kit's netlist")
        parts.append(match[0])
    return "\n".join(parts)


def common_lines(env, clock_kind="transistor", fit_file=None):
    core = CORE.read_text()
    netlist = env.netlist.read_text()
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", core)) | {"sky130_fd_sc_hd__clkbuf_4",
                                                                           "sky130_fd_sc_hd__inv_2",
                                                                           "sky130_fd_sc_hd__dfrtp_1"})
    cells = env.folder / "kit_cells.spice"
    if not cells.exists():
        cells.write_text(kit_cells_for(netlist, wanted) + "\n")
    lines = [f".include {env.header}", f".include {env.netlist}", f".include {cells}", f".include {CORE}",
             f".include {CLOCK[clock_kind]}"]
    if clock_kind == "model":
        if fit_file is None:
            raise SystemExit("deck: the behavioural clock path needs its fit")
        lines.append(f".include {fit_file}")
    return lines


def control_head():
    """The transient's options and the head of its control block, one thread a run"""
    return [TRANSIENT_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# the divider's I output and the held I sample, differential, inside a control block
CORE_DIFFERENCES = ["let i_diff = v(xcore.i_p) - v(xcore.i_n)", "let si_diff = v(xcore.si_p) - v(xcore.si_n)"]


def tie(value):
    return "vdd_core" if value else "0"


def pulse_code(kvco):
    """The tpul code that brings K_pd Kvco nearest nominal, as the sequencer's GAIN step picks it."""
    quarters = min(12, max(5, round(PULSE_NOMINAL * KVCO_NOMINAL / kvco)))
    return quarters - 5


def core_instance(band, tpul, nets):
    """hydrel_core with the band and codes tied, and pump_en, fll_on, dzac_en and div_rst on the given nets."""
    codes = dict(CODES)
    codes.update({f"tpul{k}": tpul >> k & 1 for k in range(3)})
    bits = [tie(band >> k & 1) for k in range(4)]
    ports = ["ref", *bits, tie(codes["tpul0"]), tie(codes["tpul1"]), tie(codes["tpul2"]),
             nets["pump_en"], nets["fll_on"], nets["dzac_en"],
             tie(codes["n0_0"]), tie(codes["n0_1"]), tie(codes["n0_2"]),
             tie(codes["preset"]), tie(codes["psel0"]), tie(codes["psel1"]),
             nets["div_rst"], tie(codes["pd"]), "out_p", "out_n", "com_q", "com_i", "fb", "clk25",
             "vctrl", "vdd_core", "0"]
    return "xcore " + " ".join(ports) + " hydrel_core"


def logic_source(name, start, change_at):
    """A logic control that starts at 0 or 1 and flips once, through a kit inverter so it has a real edge."""
    before, after = ("0", "{vdd}") if start else ("{vdd}", "0")
    wave = f"pwl(0 {before} {change_at:.4e} {before} {change_at + 50e-12:.4e} {after})"
    return [f"v{name}_in {name}_in 0 {wave}",
            f"x{name}_drv {name}_in 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__inv_2"]


# The reference is high at the operating point and falls after this long, well before its first rising edge. The
# pulser's counting stages precharge only while it is high, so with it low they have no DC path, and the whole core's
# start then failed at slow with every method ngspice has (doc/failure_core_operating_point.md).
REF_START_HIGH = 1e-9


def reference_source(first_edge, delay=REF_RAMP, name="ref", held=False):
    """100 MHz reference, 50 ps edges, through a kit clock buffer, high until REF_START_HIGH, on the net `name`.

    The start is a second source in series, so that the edges stay the pulse's own, which the loop decks alter. A
    held reference has the same start and then stays low.
    """
    start = f"pwl(0 {{vdd}} {REF_START_HIGH:.4e} {{vdd}} {REF_START_HIGH + 50e-12:.4e} 0)"
    driver = f"x{name}_drv {name}_in 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__clkbuf_4"
    if held:
        return [f"v{name}_in {name}_in 0 {start}", driver]
    if first_edge - delay <= REF_START_HIGH + 1e-9:
        raise SystemExit("deck: the reference's first edge comes before its start has settled")
    return [f"v{name}_in {name}_in {name}_start pulse(0 {{vdd}} {first_edge - delay:.6e} {REF_PULSE})",
            f"v{name}_start {name}_start 0 {start}", driver]


OVERFLOW_ON_OP = re.compile(r"(?m)^Error: .* out of range for \S+\n\s+in line b\.\S+\n")


# CPU of the commands that each thread has spawned, so that steps run side by side can each report their own
_spent = threading.local()


def thread_cpu_minutes():
    """CPU minutes of the commands that spawn has finished in the calling thread."""
    return getattr(_spent, "seconds", 0.0) / 60


def count_setting(name, default):
    """A whole number of at least 1 from the environment variable name, else the default"""
    text = os.environ.get(name, str(default))
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"deck: {name} is {text!r}, not a whole number of at least 1")
    return int(text)


def runs_at_once(default=4):
    """How many ngspice runs a bench keeps going at once, each on one thread. HYDREL_RUNS_AT_ONCE lowers it where
    the machine is shared."""
    return count_setting("HYDREL_RUNS_AT_ONCE", default)


# The benches' ngspice runs share the machine's slots, one a run and one a core, across every bench and corner that
# runs at once. A whole-core deck holds one to two GB and runs memory-bound: with about twice as many runs as cores,
# each took about three times the CPU of a run alone (doc/failure_ci_time.md), so more of them at once got less done.
# The plain decks that signoff runs itself come on top.
SLOT_FOLDER = Path(os.environ.get("HYDREL_SLOT_FOLDER", "/tmp/hydrel-ngspice-slots"))


def slot_count():
    """Slots for the benches' own ngspice runs: HYDREL_NGSPICE_SLOTS, else the machine's cores"""
    return count_setting("HYDREL_NGSPICE_SLOTS", os.cpu_count() or 1)


@contextmanager
def held_lock(path, blocking=True):
    """An exclusive lock on a file, or None where another holds it and blocking is False"""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | (0 if blocking else fcntl.LOCK_NB))
    except BlockingIOError:
        handle.close()
        yield None
        return
    try:
        yield handle
    finally:
        handle.close()


def first_waiter():
    """The oldest waiting run's file, dropping those whose holders have ended; call with the queue's lock held"""
    for path in sorted(SLOT_FOLDER.glob("wait-*")):
        with held_lock(path, blocking=False) as handle:
            if handle is None:
                return path
            path.unlink(missing_ok=True)
    return None


def free_slot(count):
    """An open, locked slot file, or None where all count slots are held"""
    for k in range(count):
        handle = open(SLOT_FOLDER / f"slot{k}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


# the place in the line of a thread's first run, which its later runs keep
_place = threading.local()


@contextmanager
def machine_slot():
    """Hold one of the machine's slots. Runs take them in the order in which they asked, and a thread's later runs
    keep the place of its first, so that a chain of decks that follow one another is not sent to the back of the
    line at each deck. Each waiting run holds a lock on a numbered file, and each slot is a lock on a file; the
    system drops a lock when its holder ends, however it ends."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    queue = SLOT_FOLDER / "queue"
    with held_lock(queue):
        counter = SLOT_FOLDER / "next"
        ticket = int(counter.read_text() or 0) if counter.exists() else 0
        counter.write_text(str(ticket + 1))
        place = getattr(_place, "ticket", ticket)
        _place.ticket = place
        mine = SLOT_FOLDER / f"wait-{place:012d}-{ticket:012d}"
        waiting = open(mine, "a")
        fcntl.flock(waiting, fcntl.LOCK_EX)
    slot = None
    try:
        while slot is None:
            with held_lock(queue):
                if first_waiter() == mine:
                    slot = free_slot(count)
                    if slot is not None:
                        mine.unlink(missing_ok=True)
            if slot is None:
                clock.sleep(0.5)
    finally:
        waiting.close()
    try:
        yield
    finally:
        slot.close()


def spawn(command, cwd, log=None, stop_on=None):
    """Run a command in one of the machine's slots and return its exit code and CPU seconds, which concurrent runs
    keep apart.

    With a log and texts to stop on (one text or a tuple), the command is stopped as soon as its log shows one.
    """
    with machine_slot():
        return run_process(command, cwd, log, stop_on)


def run_process(command, cwd, log, stop_on):
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG if stop_on else 0)
        if pid:
            break
        if log.exists() and any(text in log.read_text(errors="replace")
                                for text in ((stop_on,) if isinstance(stop_on, str) else stop_on)):
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            break
        clock.sleep(2)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    _spent.seconds = getattr(_spent, "seconds", 0.0) + seconds
    return process.returncode, seconds


# Where both starts fail, the circuit is powered up from zero for a few nanoseconds, and the node voltages that it
# reaches go back as .nodeset, from which the ordinary operating point converges with the deck's .ic kept. At fast,
# with the helper's arming flip-flop in the core, gmin stepping, source stepping and ngspice's transient operating
# point all overflowed the kit varactor's cosh on the loop decks (doc/failure_fast_operating_point.md).
POWER_UP = "tran 10p 4n uic"


def bare_circuit(source):
    """A deck's circuit with its transient, initial conditions, node sets and control block left out"""
    lines = []
    skipping = False
    for line in source.splitlines():
        if re.match(r"(?i)\.control\b", line):
            break
        if line.startswith("+") and skipping:
            continue
        skipping = bool(re.match(r"(?i)\.(ic|tran|nodeset)\b", line) or re.match(r"(?i)\.include\s+\S+\.nodeset$", line))
        if not skipping:
            lines.append(line)
    return lines


def power_up_deck(source, nodes):
    """The circuit of a deck powered up from zero, its last node voltages written as .ic lines"""
    return "\n".join([*bare_circuit(source), ".control", "set num_threads=1", POWER_UP, f"wrnodev {nodes}", ".endc",
                      ".end"]) + "\n"


def read_node_file(path):
    """Node voltages by name, as v(NAME), from the .ic lines that ngspice's wrnodev writes."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise SystemExit(f"deck: no node voltages in {path}") from None
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not match:
            raise SystemExit(f"deck: {path} has a line that is not a node voltage: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise SystemExit(f"deck: {path} gives {match[1]} as {match[2]!r}") from None
        if not math.isfinite(value):
            raise SystemExit(f"deck: {path} gives {match[1]} as {match[2]}")
        values[match[1]] = value
    if not values:
        raise SystemExit(f"deck: {path} holds no node voltage")
    return values


def nodeset_lines(values, source):
    """.nodeset lines for node voltages, but for device-internal nodes and the nodes that the deck's .ic sets"""
    held = {name.lower() for line in re.findall(r"(?im)^\.ic\b.*$", source)
            for name in re.findall(r"\bv\(([^)]+)\)=", line)}
    return [f".nodeset v({name})={value:.9g}" for name, value in values.items()
            if "#" not in name and name.lower() not in held]


def powered_up_start(deck, source):
    """Power the deck's circuit up from zero and include the voltages it reaches as .nodeset before its .tran;
    return the power-up's CPU seconds."""
    # ngspice writes the node file under a lower-case name
    nodes = deck.with_name(f"{deck.stem.lower()}_up.ic")
    run = deck.with_name(f"{deck.stem}_up.sp")
    up_log = run.with_suffix(".log")
    nodes.unlink(missing_ok=True)
    run.write_text(power_up_deck(source, nodes.name))
    code, seconds = spawn(["ngspice", "-b", "-o", str(up_log), str(run)], deck.parent)
    text = up_log.read_text(errors="replace") if up_log.exists() else ""
    if code != 0 or re.search(r"(?i)simulation\(s\) aborted", text) or not nodes.exists():
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"deck: the power-up of {deck.name} failed (exit {code})\n{tail}")
    nodeset = deck.with_suffix(".nodeset")
    nodeset.write_text("\n".join(nodeset_lines(read_node_file(nodes), source)) + "\n")
    tran = re.search(r"(?im)^\.tran\b", source)
    if not tran:
        raise SystemExit(f"deck: {deck.name} has no .tran line")
    deck.write_text(source[:tran.start()] + f".include {nodeset}\n" + source[tran.start():])
    return seconds


def run_ngspice(deck, log):
    """Run a deck, fail on any error, and return the log and the run's CPU minutes.

    A whole-core deck whose start fails at the first time point or falls back to ngspice's transient operating point
    runs once more with START_FALLBACK, and where that fails too, once more from the node voltages of a power-up
    (powered_up_start). The earlier logs are kept beside the last.
    """
    seconds = 0.0
    original = deck.read_text()
    for attempt in range(3):
        core = TRANSIENT_OPTIONS + "\n" in original
        stops = (START_FAILED, TRANSIENT_OP) if core and attempt < 2 else START_FAILED
        code, spent = spawn(["ngspice", "-b", "-o", str(log), str(deck)], deck.parent, log, stops)
        seconds += spent
        text = log.read_text(errors="replace") if log.exists() else ""
        source = deck.read_text()
        failed = START_FAILED in text or TRANSIENT_OP in text
        if attempt == 2 or not failed or not core:
            break
        log.replace(log.with_suffix(".first.log" if attempt == 0 else ".second.log"))
        if attempt == 0:
            deck.write_text(source.replace(TRANSIENT_OPTIONS + "\n", START_FALLBACK + "\n"))
            print(f"{deck.name}: the start failed or took the transient operating point, run again without gmin "
                  "stepping",
                  file=sys.stderr)
        else:
            seconds += powered_up_start(deck, original)
            print(f"{deck.name}: the start failed again, run from the node voltages of a power-up", file=sys.stderr)
    # The varactor model's cosh and products overflow on some gmin or source steps of an operating point. Those
    # steps are rejected and stepping goes on, so such a line is dropped where the operating point then completed.
    checked = re.sub(r"(?s)Direct Linear Solver.*?Initial Transient Solution",
                     lambda part: OVERFLOW_ON_OP.sub("", part[0]), text)
    bad = re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", checked)
    if code != 0 or bad or "Initial Transient Solution" not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"deck: ngspice failed on {deck.name} (exit {code})\n{tail}")
    return text, seconds / 60


def printed(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise SystemExit(f"deck: {name} was not printed")
    value = float(match[1])
    if not math.isfinite(value):
        raise SystemExit(f"deck: {name} is not finite")
    return value


def swing_ladder(top):
    """The divider's swing ladder as a bench stand-in, for the helper pump's V/I converter at vref"""
    return [f"xrl1 vref {top} 0 sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1",
            "xrl2 vcb vref 0 sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1",
            "xrl3 0 vcb 0 sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1",
            "xcvr vref 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1"]


def tank_start(common_mode, clock="xcore.xclock"):
    """Initial conditions that kick the tank of the given clock path by 0.1 V about the common mode it oscillates at.

    The tank's coupling capacitors to the varactor gates and wells are charged at the operating point. Kicked about
    any other common mode, the tank moves their charge onto vvar and vctrl as it starts, and vvar's 5 pF takes
    about 100 ns to give it back, which shows as a slow drift of the frequency.
    """
    return (f"v({clock}.osc_p)={common_mode + OSC_KICK / 2:.4f} "
            f"v({clock}.osc_n)={common_mode - OSC_KICK / 2:.4f}")


def lock_point(volts, freqs):
    """vctrl for 3.2 GHz and the local Kvco, from the curve; None when the band misses it."""
    order = np.argsort(freqs)
    f, v = np.array(freqs)[order], np.array(volts)[order]
    if not f[0] <= F_TARGET <= f[-1]:
        return None
    segment = min(max(np.searchsorted(f, F_TARGET), 1), len(f) - 1)
    kvco = (f[segment] - f[segment - 1]) / (v[segment] - v[segment - 1])
    return float(np.interp(F_TARGET, f, v)), float(kvco)


def key_values(text):
    """The `key value` lines of a generated file, comments and other lines left out."""
    return dict(re.findall(r"(?m)^(\w+) (\S+)$", text))


def read_curve(text):
    """Band, points, frequencies, lock point, deck start (reference delay, tank common mode) and clock fit lines."""
    keys = key_values(text)
    try:
        count = len([key for key in keys if key.startswith("curve_v")])
        points = [float(keys[f"curve_v{k}"]) for k in range(count)]
        freqs = [float(keys[f"curve_f{k}"]) for k in range(count)]
        band, found = int(keys["band"]), (float(keys["vctrl_start"]), float(keys["kvco"]))
        start = (float(keys["ref_delay"]), float(keys["osc_cm"]))
    except (KeyError, ValueError):
        raise SystemExit("deck: the curve file lacks a point, the band or the lock point") from None
    clock = [f".param {key}={value}" for key, value in keys.items() if key.startswith("clk_")]
    if count < 3 or not clock:
        raise SystemExit("deck: the curve file has too few points or no clock fit")
    return band, points, freqs, found, start, ["* behavioural clock path, fitted to this corner's curve run",
                                               *clock]


def fit_choice(path):
    """The preset band and GAIN's pulse code that the block fits picked."""
    keys = key_values(Path(path).read_text())
    try:
        return int(keys["preset_band"]), int(keys["tpul_code"])
    except (KeyError, ValueError):
        raise SystemExit(f"deck: {path} has no preset_band or tpul_code") from None


def calibration_reading(vdd):
    """Control lines that read the calibration edge's held I sample as a timing error (cal_error), through the
    slope of i_diff about its crossing."""
    return [
        f"meas tran cal_edge when v(ref)={vdd / 2} rise=1",
        f"let cal_from = cal_edge - {T_I / 2:.4e}",
        "meas tran cal_seen when i_diff=0 fall=1 from=$&cal_from",
        f"let cal_read_at = cal_edge + {READ_DELAY:.4e}",
        "meas tran cal_held find si_diff at=$&cal_read_at",
        "let cal_early = cal_seen - 10p",
        "let cal_late = cal_seen + 10p",
        "meas tran cal_before find i_diff at=$&cal_early",
        "meas tran cal_after find i_diff at=$&cal_late",
        "let cal_error = cal_held * 20p / (cal_before - cal_after)",
    ]


def stop_marks(times):
    """A source with a corner on each stop time, so that the transient lands on every `stop when time =` point.

    Once, in the gain bench at fast, the run went past two stops after an alter of the reference and ran on to
    the next (doc/failure_core_operating_point.md). A PWL corner is a breakpoint that the source sets again itself.
    """
    points = [(0.0, 0)]
    for k, at in enumerate(sorted(times)):
        points += [(at, k % 2), (at + 50e-12, 1 - k % 2)]
    return ["vstop_marks stop_marks 0 pwl(" + " ".join(f"{stop_time(t)} {v}" for t, v in points) + ")",
            "rstop_marks stop_marks 0 1meg"]


def stop_time(at):
    """One text for a stop's time in the control lines and in the marks, so that the two fall on the same point."""
    return f"{at:.4e}"


def stop_lines(times):
    """The control block's stops, each on a corner of stop_marks(times)."""
    return [f"stop when time = {stop_time(at)}" for at in times]


def child_cpu_minutes():
    """User CPU of the finished child processes, the ngspice runs."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def cpu_minutes():
    """CPU of this process and its finished children, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def hold_slots(count, command):
    """Run a command while it holds count of the machine's slots, taken in the order asked like a bench's runs, and
    return its exit code. The drawn blocks' configurations run this way beside the loop's, so that their plain decks
    count against the same cores."""
    with ExitStack() as held:
        for _ in range(count):
            held.enter_context(machine_slot())
        return subprocess.run(command, check=False).returncode


def main(arguments):
    if len(arguments) < 3 or arguments[0] != "hold-slots" or not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise SystemExit("usage: deck.py hold-slots COUNT COMMAND [ARGUMENT ...], COUNT a whole number of at least 1")
    count = int(arguments[1])
    if count > slot_count():
        raise SystemExit(f"deck: {count} slots asked, the machine has {slot_count()}")
    return hold_slots(count, arguments[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
