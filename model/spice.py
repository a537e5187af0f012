# ============================================================================
# spice.py : ngspice runs and their results
# ============================================================================

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"error|timestep too small|singular matrix|no such vector|"
                      r"unknown subckt|could not find|aborted", re.IGNORECASE)
TIME_LIMIT = 1800


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

class Setting:
    """Corner, files and run folder that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        def need(name):
            value = environ.get(name)
            if value is None or value == "":
                raise SpiceError(f"{name} is not set")
            return value

        self.corner = need("SIGNOFF_CORNER")
        self.process = need("SIGNOFF_PROCESS")
        self.temp = number(need("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        self.vdd = number(need("SIGNOFF_VDD"), "SIGNOFF_VDD")
        self.low_range = number(need("SIGNOFF_LOW_RANGE"), "SIGNOFF_LOW_RANGE") > 0.5
        self.folder = Path(need("SIGNOFF_DIR")).resolve()
        self.header = Path(need("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(need("SIGNOFF_NETLIST")).resolve()
        self.root = Path(environ.get("SIGNOFF_ROOT", Path(__file__).resolve().parents[1]))
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SpiceError(f"{path} does not exist")


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name}: {text!r} is not finite")
    return value


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Run:
    """One ngspice batch run of a deck in the run folder."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.deck.write_text(text)
        self.process = None
        self.cpu = 0.0

    def start(self):
        self.stream = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder,
                                        stdout=self.stream, stderr=subprocess.STDOUT)
        self.began = time.monotonic()
        return self

    def stop(self):
        if self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()

    def wait(self):
        # wait4 gives this child's own CPU time, which the children's total
        # would mix with runs that end meanwhile
        while True:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - self.began > TIME_LIMIT:
                self.stop()
                raise SpiceError(f"{self.deck}: no result in {TIME_LIMIT} s")
            time.sleep(0.05)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.stream.close()
        self.cpu = usage.ru_utime + usage.ru_stime
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise SpiceError(f"{self.deck}: ngspice exited with {code}, see {self.log}")
        for line in text.splitlines():
            if FAILURES.search(line):
                raise SpiceError(f"{self.deck}: {line.strip()} (see {self.log})")
        self.text = text
        return self

    def run(self):
        return self.start().wait()

    def figures(self):
        """Every 'name = number' line of the log; a later line wins."""
        values = {}
        for line in self.text.splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1).lower()] = match.group(2)
        return values

    def figure(self, name):
        values = self.figures()
        if name not in values:
            raise SpiceError(f"{self.log}: no figure {name}")
        return number(values[name], f"{self.log}: {name}")


# ----------------------------------------------------------------------------
# Vectors written by wrdata
# ----------------------------------------------------------------------------

def read_table(path, names=None, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    if len(lines) < rows + 1:
        raise SpiceError(f"{path}: fewer than {rows} rows of data")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}: line {number_} has {len(fields)} fields, "
                             f"the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}: line {number_} is not numbers: {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: holds a value that is not a number")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SpiceError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}
