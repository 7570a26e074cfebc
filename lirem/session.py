"""One ngspice session and its output"""

import contextlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .decks import SPICEINIT

# ngspice's own progress lines, which carry no result
CHATTER = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Note: Compatibility modes selected: .*$",
    r"^Circuit: \* .*$",
    r"^Reset re-loads circuit \* .*$",
    r"^Doing analysis at TEMP = [-\d.]+ and TNOM = [-\d.]+$",
    r"^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"^Reference value\s*:\s*[-+\d.eE]+$",
    r"^No\. of Data Rows : \d+$",
    r"^Note: Simulation executed from \.control section\s*$",
    r"^ngspice-\d+ done$",
    r"^option SCALE: Scale is set to 1e-06 for instance and model parameters$",
)]

# What ngspice adds in pipe mode: the prompt before each command it reads
PROMPT = re.compile(r"^ngspice \d+ -> .*$")
READY = "lirem ready"

NUMBER = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s+=\s+({NUMBER})(?:\s+from=\s+{NUMBER}\s+to=\s+{NUMBER})?$")
OWN = re.compile(r"^lirem (\w+)(.*)$")


# What ngspice writes to stderr when a transient stops on a too small time step
ABORT = re.compile(r"^doAnalyses: TRAN:\s+Timestep too small; time = (\S+), .*$")
ABORT_TAIL = re.compile(r"^(|tran simulation\(s\) aborted)$")


class SessionError(Exception):
    pass


def check_stderr(text, output):
    """stderr may hold only transient stops that the deck reran, or that came past its window, each matched by time."""
    stops = []
    for line in text.splitlines():
        line = line.strip()
        found = ABORT.match(line)
        if found:
            stops.append(float(found[1]))
        elif not ABORT_TAIL.match(line):
            raise SessionError(f"ngspice wrote to stderr: {line}")
    retried = [float(fields[-1]) for fields in output.of("retry")]
    ends = [float(fields[-1]) for fields in output.of("end")]

    def near(time, times):
        return next((other for other in times if abs(other - time) <= 1e-5 * abs(time)), None)

    for time in stops:
        match = near(time, retried)
        if match is not None:
            retried.remove(match)
        elif near(time, ends) is None:
            raise SessionError(f"ngspice stopped a transient at {time:g} s and the deck neither reran it nor ended there")
    if retried:
        raise SessionError(f"the deck reports {len(retried)} stopped transients that ngspice did not report")


@dataclass
class Output:
    lines: list = field(default_factory=list)      # (kind, fields) of the deck's own lines
    measures: list = field(default_factory=list)   # (name, value)

    def of(self, kind):
        return [fields for found, fields in self.lines if found == kind]


def classify(line, measures, output):
    """File one line of ngspice's output, or raise on anything unexpected."""
    line = line.strip()
    own = OWN.match(line)
    if own:
        output.lines.append((own[1], own[2].split()))
        return own[1]
    found = MEASURE.match(line)
    if found and re.fullmatch(measures, found[1]):
        output.measures.append((found[1], float(found[2])))
        return "measure"
    if any(pattern.match(line) for pattern in CHATTER):
        return "chatter"
    raise SessionError(f"unexpected ngspice output: {line!r}")


def parse(text, measures="$^"):
    """measures: a pattern of the measure names that the deck prints."""
    output = Output()
    for line in re.split(r"[\r\n]+", text):
        classify(line, measures, output)
    check(output)
    return output


def check(output):
    for fields in output.of("fail"):
        raise SessionError("the deck reports a failure: " + " ".join(fields))
    if not output.of("done"):
        raise SessionError("the deck did not reach its end")


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SessionError("ngspice is not on PATH")
    return found


def run(deck_text, folder, measures="$^", progress=None):
    """Run one deck in its own folder, single-threaded, and return its parsed output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    output, wanted = Output(), measures
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as errors:
        process = subprocess.Popen([ngspice(), "-b", "deck.sp"], cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=errors)
        problem = None
        for raw in process.stdout:
            log.write(raw)
            for line in re.split(r"\r", raw):
                if problem:
                    break
                try:
                    kind = classify(line, wanted, output)
                except SessionError as error:
                    problem = error
                    continue
                if progress and kind not in ("chatter", "measure"):
                    progress(kind, output.lines[-1][1])
        code = process.wait()
    if problem:
        raise SessionError(f"{folder}: {problem}")
    try:
        check_stderr((folder / "ngspice.err").read_text(), output)
    except SessionError as error:
        raise SessionError(f"{folder}: {error}") from None
    if code != 0:
        failures = [" ".join(fields) for fields in output.of("fail")]
        raise SessionError(f"{folder}: ngspice exited with {code}" + (f": {failures[0]}" if failures else ""))
    check(output)
    return output


class Simulator:
    """One ngspice process in pipe mode: the deck's circuit is loaded once, and each call of command sends
    control lines and returns their output. stderr is checked after every call."""

    def __init__(self, deck_text, folder, gate=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck_text)
        self.log = open(self.folder / "ngspice.log", "w")
        # ngspice writes through its own handle, so that reading never moves its offset
        self.errors = open(self.folder / "ngspice.err", "w")
        self.reader = open(self.folder / "ngspice.err")
        # ngspice echoes each command through readline, which without TERM (or with TERM=dumb) scrolls a line longer
        # than 80 columns sideways and prints it cut, behind a "<"; a CI run under env -i failed so (2026-12-22)
        environment = dict(os.environ, OMP_NUM_THREADS="1", COLUMNS="100000")
        with gate or contextlib.nullcontext():
            self.process = subprocess.Popen([ngspice(), "-p", "deck.sp"], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.errors, bufsize=1)
            self.command(["set num_threads=1"])

    def command(self, lines, gate=None, measures="$^"):
        """Send lines and read up to the ready line; returns an Output of the deck's own lines and measures."""
        if gate is None:
            return self.exchange(lines, measures)
        with gate:
            return self.exchange(lines, measures)

    def exchange(self, lines, measures):
        output = Output()
        sent = {line.strip() for line in lines}
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {READY}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SessionError(f"{self.folder}: ngspice no longer reads its input: {error}") from None
        for raw in self.process.stdout:
            self.log.write(raw)
            line = raw.strip()
            if line == READY:
                break
            # pipe mode echoes each command, after a prompt except at the start
            if PROMPT.match(line) or line in sent:
                continue
            try:
                classify(line, measures, output)
            except SessionError as error:
                raise SessionError(f"{self.folder}: {error}") from None
        else:
            code = self.process.wait()
            said = self.reader.read().strip().splitlines()
            raise SessionError(f"{self.folder}: ngspice ended with {code} before it was ready" + (f": {said[0]}" if said else ""))
        self.check_errors(output)
        for fields in output.of("fail"):
            raise SessionError(f"{self.folder}: " + " ".join(fields))
        return output

    def check_errors(self, output):
        text = self.reader.read()
        try:
            check_stderr(text, output)
        except SessionError as error:
            raise SessionError(f"{self.folder}: {error}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
        code = self.process.wait()
        self.log.close()
        self.errors.close()
        try:
            self.check_errors(Output())
        finally:
            self.reader.close()
        if code != 0:
            raise SessionError(f"{self.folder}: ngspice exited with {code}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()
        self.errors.close()
        self.reader.close()
