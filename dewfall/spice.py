"""Running ngspice for the command benches.

A command bench is started by the sign-off command with the corner in its environment:
$SIGNOFF_HEADER (a file: models, .temp, .option, .param vdd rscale cscale cwire vt_sigma),
$SIGNOFF_NETLIST (a file: the subcircuits of the bench's cells), $SIGNOFF_DIR (its work folder),
and SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CWIRE and the corner's
other parameters. Its decks include the first two files and run in the third.

ngspice can abort a transient ("timestep too small") and still exit with code 0, so a run is
judged by its log and by the data files it was to write, never by its exit code alone.
"""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import threading
import time
from pathlib import Path

from dewfall import cores


class SpiceError(RuntimeError):
    """A simulation that failed: an ngspice error, an abort, a time-out or a missing output.
    op_failed tells that the operating point did not converge or gave no valid start (a deck may
    retry with another first guess)."""

    def __init__(self, message, op_failed=False):
        super().__init__(message)
        self.op_failed = op_failed

    def __reduce__(self):   # keeps op_failed across the process pool
        return SpiceError, (str(self), self.op_failed)


@dataclasses.dataclass(frozen=True)
class Corner:
    """The corner that the sign-off command set for this run."""

    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path

    @property
    def cwire(self):
        return self.params.get("cwire")

    def __str__(self):
        extra = ", ".join(f"{name} {value:g}" for name, value in sorted(self.params.items()))
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, {extra})"


def corner_from_environment(environ=None):
    """The corner from the SIGNOFF_* variables. A variable that is missing raises SpiceError."""
    environ = os.environ if environ is None else environ
    need = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in need if not environ.get(name)]
    if missing:
        raise SpiceError(f"not started by the sign-off command: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise SpiceError(f"{name} names no file: {environ[name]}")
    params = {}
    for name in ("RSCALE", "CSCALE", "CWIRE", "VT_SIGMA"):
        if environ.get("SIGNOFF_" + name):
            params[name.lower()] = float(environ["SIGNOFF_" + name])
    return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                  float(environ["SIGNOFF_TEMP"]), params, Path(environ["SIGNOFF_HEADER"]),
                  Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))


# Lines of an ngspice log that make its results worthless.
_FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such vector|no such command|unable to open|cannot open|can't open|undefined parameter|"
    r"is not a valid .* line|too (few|many) parameters for subcircuit|unknown subckt|"
    r"could not find a valid modelname", re.I)


def log_errors(text):
    """The lines of an ngspice log that report an error, an abort or a failed convergence."""
    return [line.strip()[:200] for line in text.splitlines() if _FATAL.search(line)]


@dataclasses.dataclass(frozen=True)
class Deck:
    """One ngspice run: the deck's text, the folder to run it in, its name (name.sp, name.log),
    the data files that it must write (relative to the folder) and a time-out in seconds. The
    default only stops a hung ngspice; the sign-off bench's own time-out is the real limit, and a
    run slowed by other runs sharing the cores must not fail on it (an ss point at doubled wire
    load passed 600 s in CI). A run off the first bench's chain (first False) takes its turn on
    the machine's pool as any other bench's run does."""

    text: str
    folder: Path
    name: str
    outputs: tuple = ()
    timeout: float = 3600.0
    first: bool = True


def _ngspice(source, folder, out, environment, timeout):
    """ngspice -b on source; (exit code, CPU seconds of the process). os.wait4 gives the
    process's own usage, which getrusage cannot separate between the bench's threads."""
    process = subprocess.Popen(["ngspice", "-b", source], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, env=environment)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(source, timeout)
    return process.returncode, usage.ru_utime + usage.ru_stime


# Every run's CPU and wall time go, one line a run, to the ledger that DEWFALL_COST names (the
# Makefile's signoff target sets it), so that a whole run's cost can be summed by run.
def _account(folder, name, cpu, wall):
    ledger = os.environ.get("DEWFALL_COST")
    if ledger:
        with open(ledger, "a") as out:
            out.write(f"{folder}\t{name}\t{cpu:.2f}\t{wall:.2f}\n")


def run(deck):
    """Write deck.name.sp into deck.folder, run `ngspice -b` there on one thread (holding a token
    of the machine's pool, dewfall.cores, where there is one), and return the log's text. Raises SpiceError on a time-out, a non-zero exit, any error line in the log, no
    finished analysis, or a missing or empty output file."""
    folder = Path(deck.folder)
    folder.mkdir(parents=True, exist_ok=True)
    source, log = folder / f"{deck.name}.sp", folder / f"{deck.name}.log"
    for output in deck.outputs:
        (folder / output).unlink(missing_ok=True)
    source.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        with cores.core(first=deck.first), open(log, "w") as out:
            started = time.monotonic()
            returncode, cpu = _ngspice(source.name, folder, out, environment, deck.timeout)
            _account(folder, deck.name, cpu, time.monotonic() - started)
    except cores.PoolError as error:
        raise SpiceError(f"{source}: {error}") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{source}: ngspice ran over {deck.timeout:g} s; see {log}") from None
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        # An operating point that did not converge, or one that "converged" to a state from
        # which the first time step fails (seen at ss, -20 C: a node at -2e17 V).
        op_failed = bool(re.search(r"(?i)op failed|operating point could not|too small; initial timepoint", text))
        raise SpiceError(f"{source}: ngspice reported: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else "") + f"; see {log}", op_failed)
    if returncode != 0:
        raise SpiceError(f"{source}: ngspice exited with code {returncode}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise SpiceError(f"{source}: ngspice ran no analysis; see {log}")
    for output in deck.outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"{source}: ngspice wrote no {output}; see {log}")
    return text


def transient(step, stop, max_step, data_file, vectors, start=0.0, state_file=None):
    """The .control block of a bench deck: one thread, one transient, its vectors written with
    wrdata (one time column, a header of names) to data_file, read by measure.read_wrdata. Points
    before start are not kept. With state_file, every vector of the run is written there too
    (binary, measure.read_raw_point)."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {step:.3g} {stop:.6g} {start:.6g} {max_step:.3g}",
        f"wrdata {data_file} " + " ".join(vectors),
        *([f"write {state_file}"] if state_file else []),
        ".endc",
        ".end",
    ]


def run_stepped(make, steps, log, what="the run"):
    """Run make(max_step) at the first of steps, and again at the next where ngspice stops with
    "timestep too small"; returns the step that ran. Any other failure raises, as does the last.
    The log names the stop without ngspice's own text, which would read as a failed run."""
    for max_step, finer in zip(steps, (*steps[1:], None)):
        deck = make(max_step)
        try:
            run(deck)
            return max_step
        except SpiceError as error:
            stopped = not error.op_failed and "timestep too small" in str(error).lower()
            if not stopped or finer is None:
                raise
            log(f"{what} stopped short of its end at a largest step of {max_step * 1e12:g} ps; "
                f"running it again at a largest step of {finer * 1e12:g} ps")
    raise AssertionError("unreachable")


def jobs():
    """Parallel ngspice runs: $DEWFALL_JOBS, else min(number of processors, 4)."""
    value = os.environ.get("DEWFALL_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise SpiceError(f"DEWFALL_JOBS={value!r} is not a positive whole number")
        return int(value)
    return max(1, min(os.cpu_count() or 1, 4))


def run_many(decks, workers=None, keep_going=False):
    """Run the decks on `workers` threads (default jobs()) and return their logs in order. Each
    thread waits on its ngspice process (and, where there is one, for a token of the pool), so
    threads serve as well as processes and cost no memory of their own. Every deck runs; then the
    first failure, if any, is raised with the count of others, or with keep_going each failed
    deck's SpiceError stands in the list in place of its log."""
    decks = list(decks)
    workers = workers or jobs()
    if workers == 1 or len(decks) <= 1:
        results = []
        for deck in decks:
            try:
                results.append(run(deck))
            except SpiceError as error:
                results.append(error)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run, deck) for deck in decks]
            results = []
            for future in futures:
                try:
                    results.append(future.result())
                except SpiceError as error:
                    results.append(error)
    failed = [result for result in results if isinstance(result, SpiceError)]
    if failed and not keep_going:
        raise SpiceError(str(failed[0]) + (f"; {len(failed) - 1} more of {len(decks)} runs failed" if len(failed) > 1 else ""))
    return results


def _timed_run(deck):
    start = time.monotonic()
    text = run(deck)
    return text, time.monotonic() - start


def run_timed(decks, workers):
    """Run the decks on threads; [(log, seconds)] in order. All run, then the first failure raises."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(decks)))) as pool:
        futures = [pool.submit(_timed_run, deck) for deck in decks]
        results, failed = [], []
        for deck, future in zip(decks, futures):
            try:
                results.append(future.result())
            except SpiceError as error:
                failed.append(f"{deck.name}: {error}")
    if failed:
        raise SpiceError("; ".join(failed))
    return results
