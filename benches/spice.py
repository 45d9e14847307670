"""ngspice runs for the command benches."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
CORNER_FILE = "corner.sp"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


class SimulationError(Exception):
    """ngspice failed, stopped early or wrote no usable data."""


def workdir():
    """The run folder that signoff gives this bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    return prepare(folder)


def prepare(folder):
    """A run folder with the .spiceinit that every ngspice run of the benches reads."""
    path = pathlib.Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}\n")
    return path


def corner_includes(*cells):
    """Include lines for the corner header, the listed cells and extra cell files."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not pathlib.Path(path).is_file():
            raise SimulationError(f"{variable} does not name a file")
        lines.append(f".include {path}")
    for cell in cells:
        lines.append(f".include {ROOT / cell}")
    return "\n".join(lines)


def write_corner(folder, *cells):
    """Write corner.sp, which every deck of benches/decks includes, into a run folder."""
    path = pathlib.Path(folder) / CORNER_FILE
    path.write_text("* corner and cells of this run\n" + corner_includes(*cells) + "\n")
    return path


class Deck:
    """A deck of benches/decks, set for one run.

    A script sets .param values, and may replace a whole line picked by its first
    word: a source's waveform, an .ic, .tran or .options line, or a vector list of
    the control block. Every other line runs as it stands in the file.
    """

    def __init__(self, name, directory=DECKS):
        path = pathlib.Path(directory) / f"{name}.sp"
        if not path.is_file():
            raise SimulationError(f"no deck {path}")
        self.name = name
        self.lines = path.read_text().splitlines()

    def _index(self, test, what):
        found = [index for index, line in enumerate(self.lines) if test(line)]
        if len(found) != 1:
            raise SimulationError(f"deck {self.name}: {len(found)} lines of {what}, one expected")
        return found[0]

    def param(self, **values):
        """Set .param lines, each of which must stand alone in the deck."""
        for name, value in values.items():
            pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
            index = self._index(pattern.match, f".param {name}")
            text = f"{value:.10g}" if isinstance(value, (int, float)) else str(value)
            self.lines[index] = f".param {name}={text}"
        return self

    def replace(self, key, text):
        """Replace the one line whose first word is key (any case) by text, which may be several lines."""
        def first_word(line):
            words = line.split()
            return bool(words) and words[0].lower() == key.lower()
        self.lines[self._index(first_word, key)] = text
        return self

    def text(self):
        return "\n".join(self.lines) + "\n"

    def run(self, folder, name=None):
        """Run the deck in folder, which must hold corner.sp; returns the log."""
        if not (pathlib.Path(folder) / CORNER_FILE).is_file():
            raise SimulationError(f"{folder} has no {CORNER_FILE}")
        return run(self.text(), folder, name or self.name)


def corner_value(name):
    """A corner parameter that signoff passes in the environment."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def run(deck, folder, name, timeout=None):
    """Run a deck in batch mode and return its log text.

    The deck must end its control block with the line: echo RUN_COMPLETE.
    ngspice can stop on ASAP7 with exit code 0, so the marker is required.
    """
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log_path}")
    if "RUN_COMPLETE" not in result.stdout:
        raise SimulationError(f"{name}: ngspice did not reach the end of its control block")
    for marker in ("doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted",
                   "Error: ", "error:"):
        if marker in log:
            raise SimulationError(f"{name}: '{marker.strip()}' in {log_path}")
    return log


class Session:
    """One deck in ngspice's pipe mode, run in segments that the script ends.

    The deck's control block must load the circuit without running it and end with the line:
    echo DECK_LOADED.
    """

    FAILURES = ("doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted", "Error: ",
                "error:")

    def __init__(self, deck, folder, name):
        self.folder = pathlib.Path(folder)
        self.name = name
        self.log_path = self.folder / f"{name}.log"
        self.log = []
        self.marks = 0
        self.started = False
        (self.folder / f"{name}.sp").write_text(deck)
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        if "DECK_LOADED" not in self.command("echo LOAD_CHECK"):
            self.close()
            raise SimulationError(f"{name}: the deck did not load, see {self.log_path}")

    def command(self, text):
        """Send one command and return what ngspice printed for it."""
        self.marks += 1
        mark = f"SESSION_MARK_{self.marks}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            self.close()
            raise SimulationError(f"{self.name}: ngspice has stopped, see {self.log_path}") from error
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.extend(lines)
            self.close()
            raise SimulationError(f"{self.name}: ngspice ended during '{text}', see {self.log_path}")
        self.log.extend(lines)
        output = "".join(lines)
        for marker in self.FAILURES:
            if marker in output:
                self.close()
                raise SimulationError(f"{self.name}: '{marker.strip()}' in {self.log_path}")
        return output

    def run_to(self, stop):
        """Go on with the transient until the first time point past stop."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.9g}")
        output = self.command("resume" if self.started else "run")
        self.started = True
        if "condition met" not in output:
            self.close()
            raise SimulationError(f"{self.name}: the transient ended before {stop:g} s, "
                                  f"see {self.log_path}")

    def write(self, path, vectors, stop):
        """Write vectors so far as a wrdata table and read it back."""
        self.command(f"wrdata {pathlib.Path(path).name} {vectors}")
        return read_table(self.folder / pathlib.Path(path).name, stop)

    def close(self):
        """End ngspice and keep its log."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            # closing standard input ends ngspice too, should quit ask a question
            self.log.append(self.process.communicate()[0] or "")
        self.log_path.write_text("".join(self.log))


def read_table(path, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    With stop given, the data must reach that time.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape} does not match {len(names)} columns")
    table = {name: data[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: run ended at {time[-1]:g} s, before {stop:g} s")
    return table


def read_figures(log, names):
    """Values printed as 'name = number' in an ngspice log."""
    figures = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                figures[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError) as error:
                raise MeasureError(f"unparsed figure line: {line!r}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"figures not printed: {', '.join(missing)}")
    return figures


def cpu_seconds():
    """CPU time of this script and the simulators it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def script_seconds():
    """CPU time of this script alone, without its simulators."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


class Stopwatch:
    """CPU seconds spent since the last lap, simulators included."""

    def __init__(self):
        self.last = cpu_seconds()

    def lap(self):
        now = cpu_seconds()
        spent, self.last = now - self.last, now
        return spent


def report(name, value, digits=4):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def progress(text):
    """Progress line on standard error."""
    print(text, file=sys.stderr, flush=True)
