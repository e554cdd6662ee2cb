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
