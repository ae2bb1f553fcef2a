import os
import threading
import time

from benches import pool


def test_longest_run_takes_the_freed_core_first(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "SLOTS", tmp_path)
    monkeypatch.setattr(pool, "CORES", 1)
    monkeypatch.setattr(pool, "POLL", 0.01)
    order = []

    def run(priority):
        with pool.Slot(priority):
            order.append(priority)

    with pool.Slot(1):
        short = threading.Thread(target=run, args=(50,))
        short.start()
        time.sleep(0.1)
        long = threading.Thread(target=run, args=(500,))
        long.start()
        time.sleep(0.1)
        assert order == []
    short.join()
    long.join()
    assert order == [500, 50]


def test_ticket_of_a_dead_run_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "SLOTS", tmp_path)
    monkeypatch.setattr(pool, "CORES", 1)
    dead = tmp_path / f"wait-{0:09d}-1-{2 ** 22 + 1}-1-1"
    reused = tmp_path / f"wait-{0:09d}-2-{os.getpid()}-1-1"
    dead.touch()
    reused.touch()
    with pool.Slot(1):
        pass
    assert not dead.exists()
    assert not reused.exists()


def test_slots_never_exceed_the_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "SLOTS", tmp_path)
    monkeypatch.setattr(pool, "CORES", 2)
    monkeypatch.setattr(pool, "POLL", 0.01)
    running = []
    most = []
    lock = threading.Lock()

    def run():
        with pool.Slot(10):
            with lock:
                running.append(1)
                most.append(len(running))
            time.sleep(0.05)
            with lock:
                running.pop()

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert max(most) == 2


def test_stops_in_a_log():
    stopped = ('doAnalyses: TRAN:  Timestep too small; time = 1.43e-07, timestep = 1.25e-20: '
               'trouble with node "vdd"\ntran simulation(s) aborted\n')
    found = pool.stop_lines("Circuit: agreement run positive\n" + stopped)
    assert len(found) == 2
    assert "time = 1.43e-07" in found[0] and '"vdd"' in found[0]
    assert pool.stop_lines("Note: Transient op started\n") == ["the operating point was not found"]
    finished = "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 716\n"
    assert pool.stop_lines(finished) == []
