"""Target schematics: the hand-written source netlist under the target cell's name."""

import re
from pathlib import Path

from birow.errors import BirowError, read_text
from birow.magfile import UNIT_UM
from birow.sticks import MODELS, function_name
from birow.tune import load_tuning

WIDTH = re.compile(r"(?<!\S)w=\S+", re.IGNORECASE)


def read_subckt(path):
    """(name, ports, body lines) of the one subcircuit in a hand-written schematic."""
    path = Path(path)
    lines = read_text(path).splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise BirowError(path, "needs exactly one .subckt ... .ends")
    words = lines[heads[0]].split()
    if len(words) < 2:
        raise BirowError(path, "a .subckt line without a name")
    return words[1], words[2:], lines[heads[0] + 1:ends[0]]


def _device(path, line):
    """(name, model, w, l) of one device line, sizes in um, or None for a blank or comment line."""
    words = line.split()
    if not words or words[0].startswith("*"):
        return None
    if not words[0][0].upper() in "XM":
        raise BirowError(path, f"cannot read device line '{line.strip()}'")
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    models = [w for w in words[1:] if "=" not in w and w.startswith("sky130_fd_pr__")]
    if len(models) != 1 or "w" not in params or "l" not in params:
        raise BirowError(path, f"device '{words[0]}' needs one sky130_fd_pr model, w and l")
    model = models[0].removeprefix("sky130_fd_pr__")
    try:
        w, length = float(params["w"]), float(params["l"])
    except ValueError:
        raise BirowError(path, f"device '{words[0]}': w and l must be plain numbers in um, as the kit's "
                               "models scale them") from None
    return words[0], model, w, length


def devices(path):
    """Each device line as (name, model, w, l), sizes in um."""
    _, _, body = read_subckt(path)
    return [found for found in (_device(path, line) for line in body) if found is not None]


def widen(source, body, tuning):
    """The body with each device that a tuning entry lists at its W in the target."""
    used = set()
    lines = []
    for line in body:
        found = _device(source, line)
        entry = found and tuning.find_um(found[1], found[2])
        if entry:
            line = WIDTH.sub(f"w={entry.to_um:g}", line, count=1)
            used.add(entry)
        lines.append(line)
    for entry in tuning.widen:
        if entry not in used:
            raise BirowError(tuning.path, f"{entry.name} lists {entry.model} W {entry.w * UNIT_UM:g} um, and "
                                          f"{source} has none")
    return lines


def write_target(source, cell, out, header, tuning=None):
    name, ports, body = read_subckt(source)
    if name != function_name(cell):
        raise BirowError(source, f"subcircuit {name} is not {function_name(cell)}")
    for device, model, _, _ in devices(source):
        if model not in MODELS:
            raise BirowError(source, f"device '{device}': model sky130_fd_pr__{model} is none of the devices "
                                     f"that birow places ({', '.join(sorted(MODELS))})")
    if tuning is not None:
        body = widen(source, body, load_tuning(tuning))
    text = [header, f".subckt {cell} {' '.join(ports)}", *body, ".ends", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
