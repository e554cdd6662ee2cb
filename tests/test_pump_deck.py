import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pump.sp"
NETLIST = ROOT / "build/pump.spice"

# pulser devices on vdd: squarers, reference buffer and window inverter, TSPC stages
PULSER_PMOS = re.compile(r"^XMP(\d(IP|QP|IN|QN)|R\d|W|[a-f](K\d+|S8))$")

# stand-in PMOS without the kit, so that the bench's own lines run in a second
STAND_IN = """* stand-in pump for the pulser power lines
.model pch pmos level=1 vto=-0.4 kp=200u
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pch w=10u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pch w=10u l=1u
.ends
.subckt pump vdd vss
{branches}
rpulser vdd vss 1.8k
ipulser vdd vss pulse(0 1m 0 10p 10p 490p 1n)
.ends
vdd vdd 0 1.8
xp vdd 0 pump
.control
set noaskquit
{save}
tran 10p 17.5n
meas tran isup avg i(vdd) from=7n to=17n
meas tran vsup avg v(vdd) from=7n to=17n
{lines}
echo "pulser_power_mw = $&pulser_pwr"
.endc
.end
"""


def bench_lines():
    """The branch list and the pulser power lines of the pump bench."""
    text = BENCH.read_text()
    save = re.search(r"^save all (@.*)$", text, re.M)
    lines = [re.search(rf"^{start}.*$", text, re.M) for start in
             (r"let ibranch = ", r"meas tran ibranches ", r"let pulser_pwr = ")]
    if not save or not all(lines):
        raise ValueError("pump bench: no pulser power lines")
    names = re.findall(r"@m\.xp\.(\w+)\.msky130_fd_pr__(pfet_01v8(?:_lvt)?)\[id\]", save.group(1))
    return names, "save all " + save.group(1), "\n".join(line.group(0) for line in lines)


def figure(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise ValueError(f"no {name} line")
    return float(found.group(1))


def run_stand_in(names, save, lines, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the pump bench's lines"
    branches = []
    for number, (name, model) in enumerate(names, start=1):
        branches.append(f"{name} d{number} vss vdd vdd sky130_fd_pr__{model}")
        branches.append(f"isink{number} d{number} vss {10 * number}u")
    deck = tmp_path / "stand_in.sp"
    deck.write_text(STAND_IN.format(branches="\n".join(branches), save=save, lines=lines))
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    return done.stdout + done.stderr


def test_pulser_power_of_stand_in(tmp_path):
    # 1 mA steady and 0.5 mA on average in pulses at 1.8 V, beside 10 to 110 uA in the branches
    names, save, lines = bench_lines()
    text = run_stand_in(names, save, lines, tmp_path)
    assert figure(text, "pulser_power_mw") == pytest.approx(2.7, abs=0.01)


def test_missing_branch_gives_no_figure(tmp_path):
    names, save, lines = bench_lines()
    text = run_stand_in(names[:-1], save, lines, tmp_path)
    with pytest.raises(ValueError):
        figure(text, "pulser_power_mw")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        figure("pulser_power_mw = $pulser_pwr_v\n", "pulser_power_mw")
    with pytest.raises(ValueError):
        figure("power_mw = 1.2\n", "pulser_power_mw")


def test_branch_list_is_every_non_pulser_pmos_on_vdd():
    assert NETLIST.is_file(), "build/pump.spice is missing: run make netlist"
    on_vdd = set()
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__pfet_01v8") and words[3] == "vdd":
            on_vdd.add((words[0], words[5].removeprefix("sky130_fd_pr__")))
    branches = {(name.upper(), model) for name, model in on_vdd if not PULSER_PMOS.match(name)}
    names, _, _ = bench_lines()
    assert {(name.upper(), model) for name, model in names} == branches
