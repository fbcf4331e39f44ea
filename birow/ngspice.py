"""One ngspice 45 process per cell and corner: the kit's models load once, and every run is made in that session."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from birow.errors import BirowError, read_text
from birow.template import load_toml

MODELS = "libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MOST_RUNS = 400
FAILURES = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|gmin stepping failed|"
                      r"source stepping failed|no such vector|unknown parameter|could not find).*$")
DONE = "birow: session finished"

POWER_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def supply(self, port):
        """Volts on a supply port, or None for a signal."""
        if port in POWER_PORTS:
            return self.vdd
        if port in GROUND_PORTS:
            return 0.0
        if port.lower() in self.params:
            return float(self.params[port.lower()])
        return None


def load_corner(path, name):
    data = load_toml(path)
    corners = data.get("corner")
    if not isinstance(corners, list):
        raise BirowError(path, "no [[corner]] entries")
    chosen = [entry for entry in corners if isinstance(entry, dict) and entry.get("name") == name]
    if len(chosen) != 1:
        raise BirowError(path, f"corner '{name}' is listed {len(chosen)} times, not once")
    entry = chosen[0]
    process = entry.get("process")
    if process not in PROCESSES:
        raise BirowError(path, f"corner '{name}': field 'process' must be one of {', '.join(PROCESSES)}, not {process!r}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BirowError(path, f"corner '{name}': field '{key}' must be a number, not {value!r}")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise BirowError(path, f"corner '{name}': field 'vdd' must be above 0")
    params = entry.get("params", {})
    if not isinstance(params, dict) or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in params.values()):
        raise BirowError(path, f"corner '{name}': field 'params' must map names to numbers")
    return Corner(name, process, values["vdd"], values["temp"], {key.lower(): float(v) for key, v in params.items()})


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BirowError("PDK_ROOT", "not set, so ngspice has no sky130A models")
    path = Path(root) / "sky130A" / MODELS
    if not path.is_file():
        raise BirowError(path, "missing")
    return path


class Waves:
    """Columns of one run, by probe name. time is absent from an operating point."""

    def __init__(self, columns):
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]


def read_columns(path, probes, scale):
    """Columns of a wrdata file with vector names; every line must hold one number a column."""
    path = Path(path)
    lines = read_text(path).splitlines()
    if not lines:
        raise BirowError(path, "empty")
    names = lines[0].split()
    wanted = [scale, *probes] if scale else probes
    if len(names) != len(probes) + 1 or (scale and names[0] != scale) or [n.lower() for n in names[1:]] != [p.lower() for p in probes]:
        raise BirowError(path, f"line 1: columns {' '.join(names)}, expected {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BirowError(path, f"line {number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise BirowError(path, f"line {number}: expected {len(names)} finite numbers, found {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise BirowError(path, "no data lines")
    columns = {name: [row[k + 1] for row in rows] for k, name in enumerate(probes)}
    if scale:
        columns[scale] = [row[0] for row in rows]
        if any(b <= a for a, b in zip(columns[scale], columns[scale][1:])):
            raise BirowError(path, "time does not increase")
    return Waves(columns)


@dataclass
class Run:
    name: str
    alters: list
    analysis: str
    probes: list


class Session:
    """Runs are queued with tran() and op(), then made by run() in one ngspice process."""

    def __init__(self, folder, corner, netlists, circuit, title):
        self.folder = Path(folder)
        self.corner = corner
        self.netlists = [Path(path).resolve() for path in netlists]
        self.circuit = circuit
        self.title = title
        self.runs = []
        self.starts = 0

    def tran(self, name, alters, step, stop, most_step, probes):
        self._add(Run(name, alters, f"tran {step:.6g} {stop:.12g} 0 {most_step:.6g}", ["time", *probes]))

    def op(self, name, alters, probes):
        self._add(Run(name, alters, "op", probes))

    def _add(self, run):
        if len(self.runs) >= MOST_RUNS:
            raise BirowError(self.folder, f"more than {MOST_RUNS} runs in one session")
        if any(other.name == run.name for other in self.runs):
            raise BirowError(self.folder, f"two runs named {run.name}")
        self.runs.append(run)

    def deck(self):
        lines = [f"* {self.title}",
                 f'.lib "{kit_models()}" {self.corner.process}',
                 *(f'.include "{path}"' for path in self.netlists),
                 f".temp {self.corner.temp:g}",
                 ".option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 gmin=1e-15",
                 *self.circuit,
                 ".control",
                 "set num_threads=1",
                 "set wr_singlescale",
                 "set wr_vecnames",
                 "set numdgt=15"]
        for run in self.runs:
            lines += [f"* run {run.name}", *run.alters, run.analysis,
                      f"wrdata {run.name}.txt {' '.join(probe for probe in run.probes if probe != 'time')}",
                      "destroy all"]
        lines += [f"echo {DONE} {len(self.runs)}", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self):
        """{run name: Waves}. Any error in the log is an error of the session."""
        for path in self.netlists:
            if not path.is_file():
                raise BirowError(path, "missing")
        if shutil.which("ngspice") is None:
            raise BirowError("ngspice", "not on PATH")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        deck = self.folder / "session.spice"
        log = self.folder / "session.log"
        deck.write_text(self.deck())
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment)
        self.starts += 1
        text = log.read_text(errors="replace")
        check_log(log, text, result.returncode, len(self.runs))
        found = {}
        for run in self.runs:
            probes = [probe for probe in run.probes if probe != "time"]
            found[run.name] = read_columns(self.folder / f"{run.name}.txt", probes, "time" if "time" in run.probes else None)
        return found


def check_log(log, text, returncode, runs):
    if returncode != 0:
        raise BirowError(log, f"ngspice exited with {returncode}")
    failure = FAILURES.search(text)
    if failure:
        raise BirowError(log, f"ngspice said: {failure.group(0).strip()}")
    if f"{DONE} {runs}" not in text:
        raise BirowError(log, f"ngspice did not finish all {runs} runs")
