import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# the lines of an ngspice log that void a run (a failed measure is caught by its missing value)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|doAnalyses:", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]#@()]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def header_param(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", header, flags=re.M)
    if not match:
        raise SimulationError(f"the header has no .param {name}")
    return float(match.group(1))


def mismatch_header(header):
    """The same header with the kit's mismatch libraries for MOS and resistors: every separate
    instance then draws its own sample from the header's seed."""
    subs = [(r"(cornerMOS(?:lv|hv)\.lib\s+mos_(?:tt|ss|ff|sf|fs))(?:_mismatch)?\b", r"\1_mismatch", 2),
            (r"(cornerRES\.lib\s+res_(?:typ|wcs|bcs))(?:_mismatch)?\b", r"\1_mismatch", 1)]
    out = header
    for pattern, replacement, want in subs:
        out, count = re.subn(pattern, replacement, out, flags=re.M)
        if count < want:
            raise SimulationError(f"the header has no line matching {pattern}")
    return out


def spiceinit(workdir):
    """ngspice's start-up file for a run outside signoff's own decks: the kit's OSDI models and
    one thread."""
    path = Path(workdir) / ".spiceinit"
    if not path.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {f}" for f in sorted(osdi.glob("*.osdi"))]
        path.write_text("\n".join(lines) + "\n")


def run(text, name, workdir):
    """Run one deck in workdir; returns its log. Any error line, a non-zero exit or a missing log
    raises SimulationError."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if proc.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {proc.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({where}; see {workdir / name}.log)")
    return log


def values(log):
    """Every `name = number` line of a log, as {name: [numbers]} (names in lower case)."""
    out = {}
    for name, number in VALUE.findall(log):
        out.setdefault(name.lower(), []).append(float(number))
    return out


def one(found, name):
    """The single value printed under name."""
    got = found.get(name.lower(), [])
    if len(got) != 1:
        raise SimulationError(f"expected one value of {name}, found {len(got)}")
    return got[0]


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: array} for
    the scale and the vectors asked for."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    heads = [h.lower() for h in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise SimulationError(f"{path}: unparsed data ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(heads):
        raise SimulationError(f"{path}: {len(heads)} names but rows of another length")
    out = {}
    for name in names:
        key = name.lower()
        if key not in heads:
            raise SimulationError(f"{path} has no column {name}")
        out[name] = data[:, heads.index(key)]
    return out


def bits(name, source, count):
    """B sources that take bit k of the integer voltage on `source`, at DVDD level, onto
    name0..name{count-1}."""
    return [f"B{name}{k} {name}{k} 0 V = v(DVDD)*(floor(v({source})/{2 ** k}+0.001)"
            f" - 2*floor(v({source})/{2 ** (k + 1)}+0.001))" for k in range(count)]
