"""The machine's pool of cores for ngspice runs (dewfall.cores)."""

import threading
import time

import pytest

from dewfall import cores


def settings(folder, total="3", reserved="1", first=False):
    environ = {"DEWFALL_CORES": total, "DEWFALL_RESERVED": reserved, "DEWFALL_POOL": str(folder)}
    if first:
        environ["DEWFALL_FIRST"] = "1"
    return environ


def test_no_pool_without_its_setting():
    assert cores.pool({}) is None
    with cores.core({}) as slot:
        assert slot is None


@pytest.mark.parametrize("total, reserved", [("0", "0"), ("2", "2"), ("x", "0"), ("4", "-1")])
def test_unusable_settings_are_refused(tmp_path, total, reserved):
    with pytest.raises(cores.PoolError):
        cores.pool(settings(tmp_path, total, reserved))


def test_the_reserved_tokens_serve_the_first_bench_alone(tmp_path):
    assert list(cores.pool(settings(tmp_path)).slots) == [1, 2]
    assert list(cores.pool(settings(tmp_path, first=True)).slots) == [0, 1, 2]
    with cores.core(settings(tmp_path)) as a, cores.core(settings(tmp_path, first=True)) as b:
        assert (a, b) == (1, 0)


def test_never_more_runs_than_tokens(tmp_path, monkeypatch):
    """Six runs of the other benches and two of the first through a pool of three tokens, one
    reserved: at most two of the others at once, at most three in all."""
    monkeypatch.setattr(cores, "POLL", 0.01)
    lock, running, most = threading.Lock(), {"all": 0, "others": 0}, {"all": 0, "others": 0}

    def run(first):
        with cores.core(settings(tmp_path, first=first)):
            with lock:
                running["all"] += 1
                running["others"] += not first
                for key in most:
                    most[key] = max(most[key], running[key])
            time.sleep(0.05)
            with lock:
                running["all"] -= 1
                running["others"] -= not first

    threads = [threading.Thread(target=run, args=(first,)) for first in [False] * 6 + [True] * 2]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=20)
    assert not any(thread.is_alive() for thread in threads)
    assert most["all"] <= 3 and most["others"] <= 2


def test_a_waiting_run_of_the_first_bench_holds_the_others_back(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "POLL", 0.01)
    marker = tmp_path / "waiting-1-1"
    held = open(marker, "a")
    cores.fcntl.flock(held, cores.fcntl.LOCK_EX)
    got = []
    thread = threading.Thread(target=lambda: got.append(cores.core(settings(tmp_path)).__enter__()))
    thread.start()
    time.sleep(0.2)
    assert got == []                                  # free tokens, but the first bench waits
    marker.unlink()
    held.close()
    thread.join(timeout=5)
    assert got == [1]


def test_a_marker_left_by_a_process_that_ended_is_removed(tmp_path):
    (tmp_path / "waiting-2-2").write_text("")
    assert not cores._first_waits(tmp_path)
    assert not (tmp_path / "waiting-2-2").exists()


def test_a_run_off_the_first_chain_keeps_out_of_the_reserved_tokens(tmp_path):
    environ = settings(tmp_path, first=True)
    with cores.core(environ, first=False) as a, cores.core(environ, first=False) as b:
        assert (a, b) == (1, 2)


def test_a_run_of_the_last_level_waits_for_the_runs_above_it(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "POLL", 0.01)
    environ = settings(tmp_path, total="1", reserved="0")
    last = dict(environ, DEWFALL_LAST="1")
    order = []

    def run(settings_of, name):
        with cores.core(settings_of):
            order.append(name)
            time.sleep(0.05)

    with cores.core(environ):
        normal = threading.Thread(target=run, args=(environ, "normal"))
        normal.start()
        time.sleep(0.2)                               # the normal run waits, and marks it
        filler = threading.Thread(target=run, args=(last, "last"))
        filler.start()
        time.sleep(0.2)
    for thread in (normal, filler):
        thread.join(timeout=5)
    assert order == ["normal", "last"]
    assert cores.pool(last).level == 2 and cores.pool(environ).level == 1
    assert cores.pool(dict(last, DEWFALL_FIRST="1")).level == 0
