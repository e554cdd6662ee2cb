import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import deck
from model import noise_budget as nb

# a child that spends about this many CPU seconds, then exits
BURN = "import sys, time\nwhile time.process_time() < float(sys.argv[1]):\n    pass\n"


def burn(seconds):
    start = deck.thread_cpu_minutes()
    code, spent = deck.spawn([sys.executable, "-c", BURN, str(seconds)], ".")
    assert code == 0
    return spent, (deck.thread_cpu_minutes() - start) * 60


# each thread's CPU

def test_each_thread_counts_only_its_own_runs():
    with ThreadPoolExecutor(max_workers=2) as pool:
        short, long = pool.submit(burn, 0.4), pool.submit(burn, 1.2)
        (short_spent, short_seen), (long_spent, long_seen) = short.result(), long.result()
    assert short_seen == pytest.approx(short_spent)
    assert long_seen == pytest.approx(long_spent)
    assert short_seen == pytest.approx(0.4, abs=0.15)
    assert long_seen == pytest.approx(1.2, abs=0.15)


def test_a_thread_without_runs_counts_nothing():
    seen = []
    thread = threading.Thread(target=lambda: seen.append(deck.thread_cpu_minutes()))
    thread.start()
    thread.join()
    assert seen == [0.0]


# runs at once

def test_runs_at_once_default_and_lowered(monkeypatch):
    monkeypatch.delenv("HYDREL_RUNS_AT_ONCE", raising=False)
    assert deck.runs_at_once() == 4
    monkeypatch.setenv("HYDREL_RUNS_AT_ONCE", "2")
    assert deck.runs_at_once() == 2


@pytest.mark.parametrize("text", ["0", "-1", "two", "", "2.5"])
def test_runs_at_once_refuses_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("HYDREL_RUNS_AT_ONCE", text)
    with pytest.raises(SystemExit):
        deck.runs_at_once()


# steps side by side

def test_finished_keeps_the_order_of_the_steps():
    with ThreadPoolExecutor(max_workers=2) as pool:
        slow = pool.submit(lambda: time.sleep(0.3) or "slow")
        fast = pool.submit(lambda: "fast")
        assert nb.finished([slow, fast]) == ["slow", "fast"]
        assert nb.finished([fast, slow]) == ["fast", "slow"]


def fails(after):
    time.sleep(after)
    raise SystemExit("noise_budget: a step failed")


@pytest.mark.parametrize("first_fails", [True, False])
def test_finished_fails_at_once_on_a_failed_step(first_fails):
    release = threading.Event()
    with ThreadPoolExecutor(max_workers=2) as pool:
        waiting = pool.submit(release.wait, 10)
        failing = pool.submit(fails, 0.1)
        start = time.monotonic()
        with pytest.raises(SystemExit, match="a step failed"):
            nb.finished([failing, waiting] if first_fails else [waiting, failing])
        assert time.monotonic() - start < 5
        release.set()


def test_step_reports_its_own_cpu(capsys):
    def run():
        return burn(0.3)[0]

    spent = nb.step("burn", run)
    report = capsys.readouterr().err
    assert f"noise_budget: burn done in {spent / 60:.2f} CPU-minutes" in report


# the machine's slots

def test_slot_count_default_and_set(monkeypatch):
    monkeypatch.delenv("HYDREL_NGSPICE_SLOTS", raising=False)
    for cores, slots in [(8, 8), (2, 2), (None, 1)]:
        monkeypatch.setattr(deck.os, "cpu_count", lambda: cores)
        assert deck.slot_count() == slots
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "3")
    assert deck.slot_count() == 3
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "six")
    with pytest.raises(SystemExit, match="HYDREL_NGSPICE_SLOTS"):
        deck.slot_count()


def nap(seconds):
    code, _ = deck.spawn([sys.executable, "-c", f"import time; time.sleep({seconds})"], ".")
    assert code == 0


@pytest.mark.parametrize("slots, least, most", [(1, 1.2, 10.0), (2, 0.6, 1.15)])
def test_runs_wait_for_a_free_slot(tmp_path, monkeypatch, slots, least, most):
    # two runs of 0.6 s: one after the other with one slot, side by side with two
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", str(slots))
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        for done in [pool.submit(nap, 0.6), pool.submit(nap, 0.6)]:
            done.result()
    assert least <= time.monotonic() - start <= most


def test_a_failed_run_gives_its_slot_back(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "1")
    code, _ = deck.spawn([sys.executable, "-c", "raise SystemExit(3)"], ".")
    assert code == 3
    with pytest.raises(FileNotFoundError):
        deck.spawn(["/nonexistent/ngspice"], ".")
    start = time.monotonic()
    nap(0.1)
    assert time.monotonic() - start < 1.0


def test_runs_take_the_slot_in_the_order_they_asked(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "1")
    order = []

    def ask(name):
        with deck.machine_slot():
            order.append(name)
            time.sleep(0.05)

    with deck.machine_slot():
        threads = []
        for name in ["first", "second", "third"]:
            threads.append(threading.Thread(target=ask, args=(name,)))
            threads[-1].start()
            time.sleep(0.3)
        assert order == []
    for thread in threads:
        thread.join(10)
    assert order == ["first", "second", "third"]


def test_a_threads_next_run_keeps_its_place(tmp_path, monkeypatch):
    # a thread that ran once asks again after another thread has asked: its second run still goes first
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "1")
    order = []
    ran_once, again = threading.Event(), threading.Event()

    def chain():
        with deck.machine_slot():
            order.append("chain 1")
        ran_once.set()
        again.wait(5)
        with deck.machine_slot():
            order.append("chain 2")

    def late():
        with deck.machine_slot():
            order.append("late")

    first = threading.Thread(target=chain)
    first.start()
    assert ran_once.wait(5)
    with deck.machine_slot():
        second = threading.Thread(target=late)
        second.start()
        time.sleep(0.3)
        again.set()
        time.sleep(0.3)
        assert order == ["chain 1"]
    for thread in (first, second):
        thread.join(10)
    assert order == ["chain 1", "chain 2", "late"]


def test_a_waiter_that_ended_is_passed_over(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "1")
    (tmp_path / "wait-000000000000").write_text("")
    (tmp_path / "next").write_text("1")
    start = time.monotonic()
    nap(0.1)
    assert time.monotonic() - start < 2.0
    assert sorted(path.name for path in tmp_path.glob("wait-*")) == []


def test_hold_slots_keeps_its_slots_while_the_command_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "2")
    # the command holds both slots for 0.8 s, so a run asked for meanwhile waits for it to end
    with ThreadPoolExecutor(max_workers=1) as pool:
        held = pool.submit(deck.main, ["hold-slots", "2", sys.executable, "-c", "import time; time.sleep(0.8)"])
        time.sleep(0.3)
        start = time.monotonic()
        nap(0.1)
        waited = time.monotonic() - start
        assert held.result() == 0
    assert 0.4 <= waited <= 5.0


def test_hold_slots_gives_the_command_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "1")
    assert deck.main(["hold-slots", "1", sys.executable, "-c", "raise SystemExit(4)"]) == 4
    start = time.monotonic()
    nap(0.1)
    assert time.monotonic() - start < 1.0


@pytest.mark.parametrize("arguments", [[], ["hold-slots"], ["hold-slots", "2"], ["hold-slots", "two", "true"],
                                       ["hold-slots", "0", "true"], ["hold", "1", "true"], ["hold-slots", "3", "true"]])
def test_hold_slots_refuses_a_garbled_call(tmp_path, monkeypatch, arguments):
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("HYDREL_NGSPICE_SLOTS", "2")
    with pytest.raises(SystemExit):
        deck.main(arguments)
