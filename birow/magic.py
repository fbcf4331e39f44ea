"""Magic in batch mode: LEF and GDS of one cell, in the worker's own run folder."""

import os
import shutil
import subprocess
from pathlib import Path

from birow.errors import BirowError
from birow.magfile import UNIT_UM

SCRIPT = """\
addpath {folder}
load {cell}
lef write {lef}
gds write {gds}
quit -noprompt
"""


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BirowError("PDK_ROOT", "not set, so Magic has no sky130A technology")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise BirowError(path, "missing")
    return path


def abstract(mag, lef, gds, run, header):
    mag = Path(mag).resolve()
    lef = Path(lef).resolve()
    gds = Path(gds).resolve()
    run = Path(run)
    if shutil.which("magic") is None:
        raise BirowError("magic", "not on PATH")
    if not mag.is_file():
        raise BirowError(mag, "missing")
    cell = mag.stem
    run.mkdir(parents=True, exist_ok=True)
    raw = run / f"{cell}.lef"
    script = run / "abstract.tcl"
    script.write_text(SCRIPT.format(folder=mag.parent, cell=cell, lef=raw.resolve(), gds=gds))
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)

    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script.resolve())],
                            cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file() or not gds.is_file():
        raise BirowError(mag, f"Magic wrote no LEF or GDS; see {run / 'magic.log'}")
    lef.write_text(header + "\n" + raw.read_text())


def write_site(template, out, header):
    text = f"""{header}
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE {template.site}
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE {template.site_width * UNIT_UM:.3f} BY {template.height * UNIT_UM:.3f} ;
END {template.site}
END LIBRARY
"""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
