"""One pool of the machine's cores for the benches' ngspice runs.

The sign-off command starts a run's points in the order of the specification's rows, so with one
point a core the loop bench's points, the longest chain of runs, would start only after the
oscillator and blocks points. The whole sign-off run (the Makefile's signoff target) therefore
starts every point at once and lets the ngspice runs share the machine here: DEWFALL_CORES
tokens in all, one a run, of which the first DEWFALL_RESERVED serve the loop bench alone. A run
waits for a free token at one of three levels: the loop bench's chain (DEWFALL_FIRST=1, set by the
loop bench in its own process), the other benches, and the benches whose short chains fill the
machine's gaps (DEWFALL_LAST=1). While a run of a level waits, no run of a lower level takes a
token. The sign-off command's time-outs cover each bench's waiting and running. Without
DEWFALL_CORES there is no pool (a bench run by hand).

A token is an exclusive lock (flock) on a file in DEWFALL_POOL (default /tmp/dewfall-cores-UID);
the kernel frees it when its process ends, however it ends. Runs wait in line on a door's lock,
one door a level, so that only the run at each door polls.
"""

import contextlib
import dataclasses
import fcntl
import os
import threading
import time
from pathlib import Path

POLL = 0.2      # s between tries while every token is taken


class PoolError(ValueError):
    """Settings of the pool that can't be used."""


@dataclasses.dataclass(frozen=True)
class Pool:
    total: int
    reserved: int
    first: bool
    folder: Path
    last: bool = False

    @property
    def level(self):
        """0 for the first bench's chain, 2 for a bench that fills the machine's gaps, else 1."""
        return 0 if self.first else 2 if self.last else 1

    @property
    def slots(self):
        """The tokens this process may take, in the order it tries them."""
        return range(self.total) if self.first else range(self.reserved, self.total)


def _count(environ, name, default=None):
    value = environ.get(name, default)
    if value is None or not str(value).isdigit():
        raise PoolError(f"{name}={value!r} is not a whole number")
    return int(value)


def pool(environ=None):
    """The pool from the environment, or None where DEWFALL_CORES is unset."""
    environ = os.environ if environ is None else environ
    if not environ.get("DEWFALL_CORES"):
        return None
    total = _count(environ, "DEWFALL_CORES")
    reserved = _count(environ, "DEWFALL_RESERVED", "0")
    if total < 1 or reserved >= total:
        raise PoolError(f"DEWFALL_CORES={total} and DEWFALL_RESERVED={reserved}: need 0 <= reserved < cores")
    folder = Path(environ.get("DEWFALL_POOL") or f"/tmp/dewfall-cores-{os.getuid()}")
    return Pool(total, reserved, environ.get("DEWFALL_FIRST") == "1", folder, environ.get("DEWFALL_LAST") == "1")


# the markers of a waiting run at each level above the last
MARKERS = ("waiting-", "normal-waiting-")


def _first_waits(folder, prefix=MARKERS[0]):
    """Whether a run of a level waits for a token: a marker (name prefix) that its process still
    holds. A marker whose holder has gone is removed."""
    for marker in folder.glob(prefix + "*"):
        try:
            handle = open(marker, "a")
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            marker.unlink(missing_ok=True)
    return False


def _take(found):
    """A token's slot number and its locked file, or None where every slot that found may take is
    held."""
    for slot in found.slots:
        handle = open(found.folder / f"slot{slot}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return slot, handle
    return None


@contextlib.contextmanager
def core(environ=None, first=True):
    """Hold one token of the pool (its number) while the block runs; None where there is no pool.
    While a run of the first bench waits, it holds a marker, and the other benches' runs take no
    token: a token that frees goes to the first bench. A run of the first bench off its chain
    (first False) waits as any other bench's run. Runs of a bench with DEWFALL_LAST=1 take a token
    only while no other run waits."""
    found = pool(environ)
    if found is None:
        yield None
        return
    if not first:
        found = dataclasses.replace(found, first=False)
    found.folder.mkdir(parents=True, exist_ok=True)
    level = found.level
    # One waiting run of each level polls the slots; the others sleep in the kernel on the door's
    # lock. A hundred runs polling at once took most of a core (0.8 CPU-s a second).
    door = open(found.folder / ("door-first", "door", "door-last")[level], "a")
    marker, taken = None, None
    try:
        fcntl.flock(door, fcntl.LOCK_EX)
        while taken is None:
            if not any(_first_waits(found.folder, prefix) for prefix in MARKERS[:level]):
                taken = _take(found)
            if taken is None:
                # (made again where another process found it before it was locked, and removed it)
                if level < len(MARKERS) and (marker is None or not marker[0].exists()):
                    if marker:
                        marker[1].close()
                    path = found.folder / f"{MARKERS[level]}{os.getpid()}-{threading.get_ident()}"
                    marker = (path, open(path, "a"))
                    fcntl.flock(marker[1], fcntl.LOCK_EX)
                time.sleep(POLL)
    finally:
        if marker:
            marker[0].unlink(missing_ok=True)
            marker[1].close()
        door.close()
    slot, handle = taken
    try:
        yield slot
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
