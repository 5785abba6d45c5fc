import ctypes
import ctypes.util
import math
import multiprocessing
import os
import re
import subprocess
import threading
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import Kit, spiceinit
from . import rails
from .log import SpiceError

STEPS = 100_000
TIMEOUT = 600
NAME = re.compile(r"[A-Za-z_]\w*")
PATH = re.compile(r"@?[\w.#]+(\[\w+\])?")
SEED = re.compile(r"(?i)\b(setseed|seed)\b")

# every line that ngspice may print without the run being suspect
QUIET = [re.compile(pattern) for pattern in (
    r"",
    r"\*+",
    r"\*\* ngspice-\d+ shared library",
    r"\*\* Creation Date: .*",
    r"Note: Compatibility modes selected: hs a",
    r"Circuit: .*",
    r"Reset re-loads circuit .*",
    r"option SCALE: Scale is set to [-+.\deE]+ for instance and model parameters",
    r"Doing analysis at TEMP = [-+.\deE]+ and TNOM = [-+.\deE]+",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    r"Background thread stopped with timeout = [01]",
)]
STARTED = re.compile(r"Note: Starting (dynamic gmin|true gmin|source) stepping")
COMPLETED = re.compile(r"Note: (Dynamic gmin|True gmin|Source) stepping completed")
GONE = re.compile(r"circuit not parsed|no circuit loaded|aren't any circuits loaded", re.I)


class SessionError(SpiceError):
    pass


class Failure(Exception):
    pass


class BatchError(SpiceError):
    pass


@dataclass(frozen=True)
class Request:
    """One candidate: alterparam each parameter, reset, then alter and shift instances, run, read vectors.

    An alter sets an instance parameter, a shift adds to the value that the reset left. Both come after the
    reset, since a reset discards them, and both are read back. Vectors are read from the last analysis.
    """

    parameters: dict = field(default_factory=dict)
    alters: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    analyses: tuple = ("run",)
    vectors: tuple = ()
    reset: bool = True
    saves: tuple = ()
    steps: int | None = None


@dataclass
class Result:
    corner: str
    ok: bool
    values: dict = field(default_factory=dict)
    reason: str = ""
    log: Path | None = None
    steps: int = 0
    readback: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if not self.ok:
            raise SessionError(f"failed candidate at {self.corner}: {self.reason}; see {self.log}")
        return self.values[name]


# one deck by ngspice -b

VOIDING = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed|no convergence"
                     r"|no such vector|singular matrix")
# warnings of a solver that another method may still bring to a solution
RECOVERABLE = re.compile(r"(?i)^\s*warning:.*(stepping failed|singular matrix)")


def voiding(log):
    """The lines of a log that void its run.

    A failed stepping method or a singular matrix on the way, after which a later stepping method completes, ends in a
    converged point, so it is passed over; one that no later method completes is kept. ngspice's "run simulation
    interrupted" is a bench's own stop and is not a failure.
    """
    lines = log.splitlines()
    found = []
    for number, line in enumerate(lines):
        if not VOIDING.search(line):
            continue
        if RECOVERABLE.search(line) and any(COMPLETED.fullmatch(later.strip()) for later in lines[number + 1:]):
            continue
        found.append(line)
    return found


def batch(deck, folder, timeout=TIMEOUT):
    """Runs a deck by ngspice -b in the folder and returns its log. A failed or voided run, a run that left the
    rails, a time-out or a missing ngspice is an error, never a log."""
    folder = spiceinit(Path(folder).resolve())
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=timeout)
    except FileNotFoundError:
        raise BatchError("ngspice is not on this machine") from None
    except subprocess.TimeoutExpired:
        raise BatchError(f"ngspice ran out of time in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = voiding(log)
    if done.returncode != 0 or bad:
        raise BatchError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
    astray = rails.run_check(deck, log)
    if astray:
        raise rails.RailError(f"ngspice left the rails in {folder}: {astray}")
    return log


# worker side: one ngspice shared library in its own process


class Ngspice:
    def __init__(self):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(path)
        self.lines = []
        self.steps = 0
        self.limit = STEPS
        self.exit = None
        self.halted = False
        self.wake = threading.Event()

        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
        start = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (text(self._print), text(lambda *_: 0), leave(self._exit), data(self._point),
                           start(lambda *_: 0), running(self._running))

        class Vector(ctypes.Structure):
            _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                        ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]

        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(Vector)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_running.restype = ctypes.c_bool
        self.library.ngSpice_Init(*self._callbacks, None)

    def _print(self, line, _identity, _user):
        for part in line.decode(errors="replace").split("\n"):
            self.lines.append(part)
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exit = status
        self.lines.append(f"odewear: ngspice asked to exit with status {status}")
        self.wake.set()
        return 0

    def _point(self, _values, _count, _identity, _user):
        self.steps += 1
        if self.steps > self.limit:
            self.wake.set()
        return 0

    def _running(self, idle, _identity, _user):
        if idle:
            self.wake.set()
        return 0

    def command(self, text):
        code = self.library.ngSpice_Command(text.encode())
        if self.exit is not None:
            raise Failure(f"ngspice exited with status {self.exit} on '{text}'")
        if code:
            raise Failure(f"ngspice refused '{text}'")

    def analyse(self, text, limit):
        """Runs an analysis in ngspice's own thread and halts it past the step limit.

        A step is a point that ngspice hands back: one for an operating point, whose Newton iterations ngspice
        bounds itself (itl1, gmin and source stepping), one for each point of a sweep or transient.
        """
        self.steps, self.limit = 0, limit
        self.wake.clear()
        self.command(f"bg_{text}")
        self.wake.wait()
        if self.steps > limit and self.library.ngSpice_running():
            self.command("bg_halt")
            self.halted = True
            while self.library.ngSpice_running():
                self.wake.clear()
                self.wake.wait()
        if self.exit is not None:
            raise Failure(f"ngspice exited with status {self.exit} during '{text}'")
        if self.steps > limit:
            raise Failure(f"'{text}' passed {limit} steps and was halted")
        return self.steps

    def load(self, lines):
        deck = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        code = self.library.ngSpice_Circ(deck)
        if code or self.exit is not None:
            raise Failure(f"ngspice could not load the deck (code {code}, exit {self.exit})")

    def vector(self, name):
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.real or found.contents.length < 1:
            raise Failure(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(found.contents.real, (found.contents.length,)).copy()


def unparsed(lines):
    """The lines that void a run. A gmin or source stepping that ngspice starts and then completes is a converged
    point, so both its notes pass, and so does a failed dynamic gmin stepping that a true gmin or source stepping
    completes after it; one that fails with nothing completing after it, or is never completed, is kept."""
    plain = [line.removeprefix("stdout ").removeprefix("stderr ").strip() for line in lines]
    failed = "Warning: Dynamic gmin stepping failed"

    def recovered(number):
        later = plain[number + 1:]
        return any(COMPLETED.fullmatch(line) and not line.startswith("Note: Dynamic") for line in later)

    strange = []
    for number, line in enumerate(plain):
        if any(pattern.fullmatch(line) for pattern in QUIET):
            continue
        started = STARTED.fullmatch(line)
        if started and f"Note: {started[1].capitalize()} stepping completed" in plain[number + 1:]:
            continue
        if started and started[1] == "dynamic gmin" and failed in plain[number + 1:] \
                and recovered(plain.index(failed, number + 1)):
            continue
        completed = COMPLETED.fullmatch(line)
        if completed and f"Note: Starting {completed[1].lower()} stepping" in plain[:number]:
            continue
        # ngspice falls back from dynamic gmin stepping to true gmin and then source stepping, and a later one
        # that completes gives the converged point
        if line == failed and recovered(number):
            continue
        strange.append(lines[number])
    return strange


def handle(spice, request, steps):
    spice.lines.clear()
    values, readback, counted, reason = {}, {}, 0, ""
    try:
        for name, value in request.parameters.items():
            spice.command(f"alterparam {name}={value!r}")
        if request.reset or request.parameters:
            spice.command("reset")

        targets = dict(request.alters)
        for path, value in request.shifts.items():
            targets[path] = float(spice.vector(path)[0]) + value
        for path, value in targets.items():
            spice.command(f"alter {path}={value!r}")
            readback[path] = float(spice.vector(path)[0])
            if not math.isclose(readback[path], value, rel_tol=1e-9, abs_tol=1e-15):
                raise Failure(f"{path} reads {readback[path]!r} after alter to {value!r}")

        # ngspice keeps these from here on, with every node, for the later requests of the session as well
        if request.saves:
            spice.command("save all " + " ".join(request.saves))
        for analysis in request.analyses:
            counted += spice.analyse(analysis, request.steps or steps)
        for name in request.vectors:
            vector = spice.vector(name)
            if not np.all(np.isfinite(vector)):
                raise Failure(f"{name} is not finite")
            values[name] = float(vector[0]) if len(vector) == 1 else vector
    except Failure as error:
        reason = str(error)

    if spice.exit is None:
        try:
            spice.command("destroy all")
        except Failure as error:
            reason = reason or str(error)
    strange = unparsed(spice.lines)
    if strange and not reason:
        reason = f"ngspice printed '{strange[0].strip()}'"
    # a halted analysis stays paused in ngspice, so the session is loaded again
    broken = spice.exit is not None or spice.halted or any(GONE.search(line) for line in spice.lines)
    ok = not reason
    return {"ok": ok, "values": values if ok else {}, "reason": reason, "lines": list(spice.lines),
            "steps": counted, "readback": readback, "broken": broken}


def serve(connection, folder, deck, steps):
    os.chdir(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    spice, problem = None, ""
    try:
        spice = Ngspice()
        spice.load(deck)
    except (Failure, OSError) as error:
        problem = str(error)
    lines = spice.lines if spice else []
    strange = unparsed(lines)
    if strange and not problem:
        problem = f"ngspice printed '{strange[0].strip()}' while loading"
    connection.send({"ok": not problem, "reason": problem, "lines": list(lines)})
    if problem:
        return

    while True:
        request = connection.recv()
        if request is None:
            return
        reply = handle(spice, request, steps)
        connection.send(reply)
        if reply["broken"]:
            return


# parent side


def check(request):
    for name, value in request.parameters.items():
        if not NAME.fullmatch(name):
            raise ValueError(f"{name!r} is not a parameter name")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")
    for path, value in {**request.alters, **request.shifts}.items():
        if not PATH.fullmatch(path):
            raise ValueError(f"{path!r} is not an instance parameter")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path} = {value!r} is not a finite number")
    for path in request.saves:
        if not isinstance(path, str) or not PATH.fullmatch(path):
            raise ValueError(f"{path!r} is not a vector to save")
    for analysis in request.analyses:
        if not isinstance(analysis, str) or not analysis.strip() or any(mark in analysis for mark in "\n;"):
            raise ValueError(f"{analysis!r} is not one ngspice command")
        # a reset keeps the draw of the seed in the deck, so a second seed in one circuit would repeat the first draw
        if SEED.search(analysis):
            raise ValueError(f"{analysis!r} sets a seed; a session keeps the one seed it was loaded with")
    if set(request.alters) & set(request.shifts):
        raise ValueError("a parameter is both altered and shifted")


def compose(kit, corner, body, seed=1, mismatch=False, title=None):
    header = kit.header(corner, seed=seed, mismatch=mismatch)
    # noinit keeps the initial transient solution out of the log, where it would read as unparsed lines
    return [f"* {title or 'odewear batch session'} at {corner.name}", *header.splitlines(), ".option noinit",
            *body.strip().splitlines(), ".end"]


class Session:
    """One ngspice with the models of one corner loaded once, in a worker process of its own."""

    def __init__(self, corner, body, *, folder, kit=None, seed=1, mismatch=False, steps=STEPS, title=None):
        self.corner = corner
        self.kit = kit or Kit()
        self.folder = spiceinit(Path(folder).resolve())
        self.deck = compose(self.kit, corner, body, seed, mismatch, title)
        self.steps = steps
        self.failures = 0
        self.process = None
        (self.folder / f"{corner.name}.sp").write_text("\n".join(self.deck) + "\n")
        self.start()

    def start(self):
        context = multiprocessing.get_context("spawn")
        self.connection, child = context.Pipe()
        self.process = context.Process(target=serve, args=(child, str(self.folder), self.deck, self.steps), daemon=True)
        self.process.start()
        child.close()
        try:
            reply = self.connection.recv()
        except EOFError:
            reply = {"ok": False, "reason": f"worker ended with exit code {self.process.exitcode} while loading", "lines": []}
        log = self.folder / f"load-{self.corner.name}.log"
        log.write_text("\n".join(reply["lines"]) + "\n")
        if not reply["ok"]:
            self.stop()
            raise SessionError(f"no session at {self.corner.name}: {reply['reason']}; see {log}")

    def run(self, request):
        check(request)
        if self.process is None:
            self.start()
        try:
            self.connection.send(request)
            reply = self.connection.recv()
        except (EOFError, BrokenPipeError, ConnectionResetError):
            self.process.join()
            reply = {"ok": False, "values": {}, "reason": f"worker ended with exit code {self.process.exitcode}",
                     "lines": [], "steps": 0, "readback": {}, "broken": True}
        if reply["ok"]:
            try:
                astray = rails.swept_check(reply["values"])
            except rails.RailError as error:
                astray = str(error)
            if astray:
                reply = {**reply, "ok": False, "values": {}, "reason": astray}
        result = Result(self.corner.name, reply["ok"], reply["values"], reply["reason"], None, reply["steps"], reply["readback"])
        if not result.ok:
            self.failures += 1
            result.log = self.folder / f"failed-{self.corner.name}-{self.failures:05d}.log"
            result.log.write_text("\n".join([f"corner {self.corner}", f"request {request}", f"reason {result.reason}",
                                             "", *reply["lines"]]) + "\n")
        if reply["broken"]:
            self.stop()
        return result

    def stop(self):
        if self.process is None:
            return
        if self.process.is_alive():
            try:
                self.connection.send(None)
            except (BrokenPipeError, OSError):
                pass
            self.process.join()
        self.connection.close()
        self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.stop()


class Pool:
    """Sessions for a set of corners, at most `workers` of them alive at once, each worker in its own folder.

    A batch runs corner by corner, so that each worker loads a corner's models once for all the candidates,
    and a worker keeps its last corner for the next batch.
    """

    def __init__(self, body, corners, *, kit=None, workers=2, folder="build/batch", seed=1, mismatch=False, steps=STEPS,
                 title=None):
        if workers < 1:
            raise ValueError(f"a pool needs one worker or more, not {workers}")
        self.body, self.corners = body, list(corners)
        self.kit = kit or Kit()
        self.options = {"seed": seed, "mismatch": mismatch, "steps": steps, "title": title}
        self.folders = [Path(folder) / f"worker-{number}" for number in range(workers)]
        self.sessions = [None] * workers
        self.lock = threading.Lock()
        self.alive = self.peak = self.loads = 0
        # seconds spent loading models and running requests, summed over the workers
        self.loading = self.solving = 0.0

    def _session(self, slot, corner):
        session = self.sessions[slot]
        if session is not None and session.corner == corner and session.process is not None:
            return session
        if session is not None:
            session.stop()
            self.sessions[slot] = None
            with self.lock:
                self.alive -= 1
        with self.lock:
            self.alive += 1
            self.loads += 1
            self.peak = max(self.peak, self.alive)
        started = time.perf_counter()
        try:
            self.sessions[slot] = Session(corner, self.body, folder=self.folders[slot], kit=self.kit, **self.options)
        except BaseException:
            with self.lock:
                self.alive -= 1
            raise
        with self.lock:
            self.loading += time.perf_counter() - started
        return self.sessions[slot]

    def run(self, requests, corners=None, progress=None):
        """Results as one {corner name: Result} for each request."""
        requests = list(requests)
        corners = list(corners or self.corners)
        found = self.run_each({corner.name: requests for corner in corners}, corners, progress)
        return [{corner.name: found[corner.name][number] for corner in corners} for number in range(len(requests))]

    def run_each(self, requests, corners=None, progress=None):
        """Each corner's own requests, {corner name: [Request]}, and their results as {corner name: [Result]}."""
        corners = list(corners or self.corners)
        missing = [corner.name for corner in corners if corner.name not in requests]
        if missing:
            raise ValueError(f"no requests for corner {', '.join(missing)}")
        for corner in corners:
            for request in requests[corner.name]:
                check(request)
        results = {corner.name: [None] * len(requests[corner.name]) for corner in corners}
        waiting = deque(corners)
        errors = []

        def work(slot):
            while True:
                with self.lock:
                    if not waiting or errors:
                        return
                    held = self.sessions[slot].corner if self.sessions[slot] else None
                    corner = held if held in waiting else waiting[0]
                    waiting.remove(corner)
                try:
                    session = self._session(slot, corner)
                    started = time.perf_counter()
                    for number, request in enumerate(requests[corner.name]):
                        results[corner.name][number] = session.run(request)
                        if progress:
                            progress()
                    with self.lock:
                        self.solving += time.perf_counter() - started
                except BaseException as error:
                    with self.lock:
                        errors.append(error)
                    return

        threads = [threading.Thread(target=work, args=(slot,)) for slot in range(len(self.sessions))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise errors[0]
        return results

    def close(self):
        for slot, session in enumerate(self.sessions):
            if session is not None:
                session.stop()
                self.sessions[slot] = None
                self.alive -= 1

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
