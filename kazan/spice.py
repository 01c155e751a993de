import math
import os
import re
import resource
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+\w+=.*)?\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find a valid modelname|"
                   r"too (few|many) parameters|no such vector|is not a valid", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str = ""

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       os.environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


@dataclass
class Result:
    values: dict
    folder: Path
    log: Path
    seconds: float
    points: int = 0
    failed: list = field(default_factory=list)

    def __getitem__(self, name):
        try:
            return self.values[name.lower()]
        except KeyError:
            raise SimulationError(f"{self.log}: no value '{name}' was printed") from None

    def table(self, name):
        return read_table(self.folder / name)


class Simulator:
    """Runs plain ngspice decks against the corner's models and the bench's cells."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or "build/runs")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header or self._given("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(netlist or self._given("SIGNOFF_NETLIST")).resolve()

    @staticmethod
    def _given(name):
        if name not in os.environ:
            raise SimulationError(f"{name} is not set: run this bench through signoff")
        return os.environ[name]

    def deck(self, text, params=None, top=True, before=()):
        text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
        title, _, body = text.partition("\n")
        lines = [title, f'.include "{self.header}"']
        # ngspice keeps the first of two subcircuits of one name, so stand-ins go ahead of the cells
        lines += [f'.include "{Path(path).resolve()}"' for path in before]
        lines.append(f'.include "{self.netlist}"')
        if top:
            lines.append(f'.include "{ROOT / "analog" / "pll.sp"}"')
        body = re.sub(r"(?im)^\.end\s*$", "", body).rstrip()
        # the last .param wins in ngspice, so overrides follow the deck's own defaults
        overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
        control = re.search(r"(?im)^\.control\b", body)
        if control:
            body = body[:control.start()] + "\n".join(overrides + [""]) + body[control.start():]
        else:
            body = "\n".join([body] + overrides)
        return "\n".join(lines + [body, ".end", ""])

    def run(self, name, text, params=None, top=True, before=(), may_fail=(), minutes=30, seconds=None):
        """One ngspice run, stopped past `seconds` (else `minutes`) of its own CPU time."""
        limit = seconds if seconds is not None else minutes * 60
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(self.deck(text, params, top, before))
        log = folder / f"{name}.log"
        with open(log, "w") as stream:
            ended = _run_counted(["ngspice", "-b", deck.name], folder, stream, limit, watch=log)
        with open(log, "a") as stream:
            stream.write(f"\nrunner: {ended.seconds:.2f} s of CPU against a limit of {math.ceil(limit)} s\n")
        if ended.fallback:
            raise SimulationError(f"{deck} found no operating point: ngspice fell back to its transient "
                                  f"operating point ('{FALLBACK}'), which can run for tens of minutes, and was stopped")
        if ended.timed_out:
            raise SimulationError(f"{deck} had not finished after {math.ceil(limit)} s of its own CPU time")
        if ended.signal:
            raise SimulationError(f"{deck}: ngspice died by signal {signal.Signals(ended.signal).name}")
        if ended.status:
            raise SimulationError(f"{deck}: ngspice exited with status {ended.status}")
        return parse(log, folder, ended.seconds, may_fail)


_counted = threading.local()
# ngspice prints this once gmin and source stepping have failed, and the transient operating point it starts
# ran for tens of minutes on decks whose dynamic nodes had no state
FALLBACK = "Transient op started"
POLL = 0.2


@dataclass
class Ended:
    seconds: float
    status: int = 0
    signal: int = 0
    timed_out: bool = False
    fallback: bool = False


def _run_counted(command, folder, stream, limit, watch=None):
    """CPU seconds of one child, read from its own resource usage, so parts that run side by side keep theirs apart.

    The child is stopped past `limit` seconds of its own CPU time, and at once if the log `watch` shows the
    transient operating point."""
    # The limit is on the child's own CPU time, so a loaded machine that slows every run stops none.
    seconds = max(1, math.ceil(limit))
    process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    # set from here rather than in preexec_fn, which can deadlock a child forked beside other threads
    resource.prlimit(process.pid, resource.RLIMIT_CPU, (seconds, seconds + 5))
    fallback, read = False, 0
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if watch is not None and not fallback:
            with open(watch, "rb") as log:
                log.seek(max(0, read - len(FALLBACK)))
                fallback = FALLBACK.encode() in log.read()
                read = log.tell()
            if fallback:
                process.kill()
        time.sleep(POLL)
    # the child is reaped here, so Popen must not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    _counted.seconds = getattr(_counted, "seconds", 0.0) + used
    ended = Ended(used)
    if os.WIFSIGNALED(status):
        ended.signal = os.WTERMSIG(status)
        # past the soft limit the kernel sends SIGXCPU, and SIGKILL past the hard one
        ended.timed_out = not fallback and (ended.signal == signal.SIGXCPU or
                                            (ended.signal == signal.SIGKILL and used >= seconds))
    else:
        ended.status = os.WEXITSTATUS(status)
    if watch is not None and not fallback:
        fallback = FALLBACK in Path(watch).read_text(errors="replace")
    ended.fallback = fallback
    return ended


def cpu_seconds():
    """CPU time of the calling thread and of the simulations it started."""
    return time.thread_time() + getattr(_counted, "seconds", 0.0)


def parse(log, folder, seconds, may_fail=()):
    text = Path(log).read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if errors:
        raise SimulationError(f"{log}: {errors[0]}")
    failed = [(match[1] or match[2]).lower() for match in map(FAILED.match, text.splitlines()) if match]
    unexpected = [name for name in failed if name not in may_fail]
    if unexpected:
        raise SimulationError(f"{log}: measure {', '.join(unexpected)} failed")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    steps = [int(number) for number in re.findall(r"(?im)^\s*transient timepoints\s*=\s*(\d+)", text)]
    if "Doing analysis" not in text and "No. of Data Rows" not in text and not values:
        raise SimulationError(f"{log}: ngspice ran no analysis")
    return Result(values, Path(folder), Path(log), seconds, sum(steps), failed)


def read_table(path):
    """Columns of an ngspice wrdata file written under wr_singlescale: time, then one column a vector."""
    import numpy

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_bytes().split(b"\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SimulationError(f"{path} is empty")
    width = len(lines[0].split())
    ragged = next((number for number, line in enumerate(lines, 1) if len(line.split()) != width), None)
    if ragged is not None:
        raise SimulationError(f"{path} is garbled: line {ragged} does not hold {width} numbers")
    try:
        data = numpy.array(b" ".join(lines).split(), dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} is garbled: a value is not a number")
    return data.reshape(len(lines), width)


def temperature_name(degrees):
    return f"model_{'m' if degrees < 0 else ''}{abs(degrees):g}c"


def temperature(sim, degrees):
    """A simulator whose header sets another temperature, with its own run folder."""
    text = Path(sim.header).read_text()
    if not re.search(r"(?im)^\.temp\s+\S+", text):
        raise SimulationError(f"{sim.header} sets no temperature")
    folder = Path(sim.folder) / temperature_name(degrees)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"(?im)^\.temp\s+\S+", f".temp {degrees:g}", text))
    return Simulator(folder=folder, header=header, netlist=sim.netlist)
