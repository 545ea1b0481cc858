#------------------------------------------------------------------------------
# test_spice.py  Run folders of the command benches
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402


def signoff_env(monkeypatch, folder, netlist_text):
    netlist = folder / "given.spice"
    netlist.write_text(netlist_text)
    header = folder / "given_header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")


def test_signoff_netlist_with_every_leaf(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path, ".subckt gblc a b\n.ends\n.SUBCKT tank a b\n.ends\n")
    folder, corner, vdd = spice.bench_folder("osc", "tt", ["gblc", "tank"])
    assert (folder, corner, vdd) == (tmp_path, "slow", 1.14)
    assert "leaf tank from $SIGNOFF_NETLIST" in capsys.readouterr().out


def test_missing_leaf_fails(tmp_path, monkeypatch):
    signoff_env(monkeypatch, tmp_path, ".subckt gblc a b\n.ends\n")
    with pytest.raises(spice.SimulationError, match="tank"):
        spice.bench_folder("osc", "tt", ["gblc", "tank"])


def test_parents_come_from_cells_only_when_missing(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt vco a\n.ends\n")
    lines = spice.includes(tmp_path).splitlines()
    assert ".include cells.spice" in lines
    assert not any(line.endswith("/vco.sp") for line in lines)
    assert any(line.endswith("/coil.sp") for line in lines)


# Shared run slots

def test_slots_hold_the_count():
    import threading
    import time
    slots = spice.Slots(2)
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        slots.acquire()
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        slots.release()

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 2


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_waiting_run_of_higher_priority_goes_first(first, second):
    import threading
    import time
    slots = spice.Slots(1)
    slots.acquire()
    order = []

    def job(priority):
        slots.acquire(priority)
        order.append(priority)
        slots.release()

    threads = []
    for priority in (first, second):
        threads.append(threading.Thread(target=job, args=(priority,)))
        threads[-1].start()
        time.sleep(0.05)
    slots.release()
    for thread in threads:
        thread.join()
    assert order == [1, 0]


def test_no_slot_fails():
    with pytest.raises(ValueError):
        spice.Slots(0)


def test_workers_follow_the_hand_variable_then_signoff(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    assert spice.workers("LOOP_WORKERS") == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "2")
    assert spice.workers("LOOP_WORKERS") == 2
    monkeypatch.setenv("LOOP_WORKERS", "3")
    assert spice.workers("LOOP_WORKERS") == 3


def test_workers_refuse_garbled_counts(monkeypatch):
    monkeypatch.setenv("LOOP_WORKERS", "0")
    with pytest.raises(ValueError):
        spice.workers("LOOP_WORKERS")
    monkeypatch.setenv("LOOP_WORKERS", "three")
    with pytest.raises(ValueError):
        spice.workers("LOOP_WORKERS")
