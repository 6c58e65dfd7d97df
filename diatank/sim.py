"""The package's one way to run an ngspice deck and read back what it wrote.

Deck in, vectors or figures out, or a loud failure: every run goes through
run_deck(), which writes the deck and its .spiceinit (one thread, the kit's
OSDI models) into a run folder, runs `ngspice -b`, and refuses the log if any
line of it signals a failure. read_table() reads a `wrdata` file and
read_figures() reads `name = number` lines; both refuse anything garbled.
"""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np


class SimError(RuntimeError):
    """A simulation or its output can't be trusted: never read a figure past one."""


OSDI_MODELS = ("psp103", "r3_cmc", "mosvar")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")
CAP_CORNERS = ("typ", "bcs", "wcs")

# A log line matching any of these (case-insensitive) voids the run.
FAILURE_PATTERNS = tuple(re.compile(p, re.IGNORECASE) for p in (
    r"error",
    r"timestep too small",
    r"aborted",
    r"singular",
    r"could not find",
    r"no such vector",
    r"\bmeas(?:ure)?\b.*\bfailed\b",        # "meas tran x when ... failed!"
    r"^\s*[A-Za-z_]\w*\s*=\s*failed\b",     # "x = failed"
    r"warning:.*\bnot found\b",
))

_NAME = r"[A-Za-z_][\w.]*(?:\([^()\s=]*\))?(?:\[\d+\])?"
# `name = token`, optionally followed by what meas prints after a figure
# ("at= 1e-9", "from= 0 to= 1e-9"). Anything else is not a figure line.
_FIGURE_LINE = re.compile(
    r"^\s*(" + _NAME + r")\s*=\s*(\S+)((?:\s+(?:at|from|to)\s*=\s*\S+)*)\s*$")


def pdk_root():
    """The kit's root: $PDK_ROOT, else /opt/pdk."""
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _models_dir():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def spiceinit_text():
    """The .spiceinit every run folder gets: one thread, no model check, the kit's OSDI models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    osdi_dir = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for model in OSDI_MODELS:
        path = osdi_dir / (model + ".osdi")
        if not path.is_file():
            raise SimError("missing OSDI model: %s" % path)
        lines.append("osdi %s" % path)
    return "\n".join(lines) + "\n"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%s must be a finite number, not %r" % (what, value))
    return value


def kit_header(process="tt", res="typ", cap="typ", temp=25, vdd=1.2):
    """Model lines for runs outside sign-off (tests): the kit's corner libraries, .temp, vdd."""
    if process not in PROCESSES:
        raise ValueError("unknown process corner %r (one of %s)" % (process, PROCESSES))
    if res not in RES_CORNERS:
        raise ValueError("unknown resistor corner %r (one of %s)" % (res, RES_CORNERS))
    if cap not in CAP_CORNERS:
        raise ValueError("unknown capacitor corner %r (one of %s)" % (cap, CAP_CORNERS))
    temp = _number(temp, "temp")
    vdd = _number(vdd, "vdd")
    models = _models_dir()
    lines = []
    for lib, section in (("cornerMOSlv.lib", "mos_" + process),
                         ("cornerRES.lib", "res_" + res),
                         ("cornerCAP.lib", "cap_" + cap)):
        path = models / lib
        if not path.is_file():
            raise SimError("missing model library: %s" % path)
        lines.append(".lib %s %s" % (path, section))
    lines.append(".temp %s" % repr(float(temp)))
    lines.append(".param vdd=%s" % repr(float(vdd)))
    return "\n".join(lines) + "\n"


def write_kit_header(folder, **corner):
    """Write kit_header(**corner) to folder/kit_header.spice and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "kit_header.spice"
    path.write_text(kit_header(**corner))
    return path


def _include_line(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise SimError("file to include is missing: %s" % path)
    if re.search(r"[\s\"]", str(path)):
        raise SimError("can't include a path with blanks or quotes: %s" % path)
    return ".include %s" % path


def deck_text(body, name="deck", header=None, netlist=None, includes=()):
    """The deck run_deck() writes: title, includes (header, netlist, others), body, .end."""
    lines = ["* diatank deck %s" % name]
    for path in ([header] if header is not None else []) + \
                ([netlist] if netlist is not None else []) + list(includes):
        lines.append(_include_line(path))
    lines.append(body.rstrip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def failure_line(text):
    """The first log line that signals a failure, or None."""
    for line in text.splitlines():
        if any(p.search(line) for p in FAILURE_PATTERNS):
            return line.strip()
    return None


# ---------------------------------------------------------------- the cost ledger

# CI's budget is counted in microseconds of whole-VCO transient (architecture, "After the corners
# and the layout"): every deck that run_deck() runs charges its transient's length here, and a
# bench prints the sum with the CPU time of its ngspice runs (cost_figures()).
LEDGER = {"tran_s": 0.0, "runs": 0}
_LEDGER_LOCK = threading.Lock()       # benches run decks from several threads

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(text, params=None):
    """A SPICE number ('1e-6', '300n', '1.5meg', '2.5us') or, with params, '{name}' of a
    .param; ValueError for anything else."""
    word = text.strip()
    m = re.fullmatch(r"\{\s*([A-Za-z_]\w*)\s*\}", word)
    if m:
        if params is None or m.group(1).lower() not in params:
            raise ValueError(f"{text!r} names no .param of the deck")
        return params[m.group(1).lower()]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     word.lower())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


T_REF = 10e-12          # s: the benches' maximum step, at which the budget's microseconds count


def tran_stop(deck):
    """The transient's length (s) that the deck's .tran line costs (continuations joined; a
    {name} resolved from the deck's own .param lines), or 0.0 when the deck runs no
    transient: its stop time, times T_REF over its maximum step (the fourth field) where
    that is shorter than T_REF (a 5 ps record costs twice a 10 ps one). A .tran line whose
    stop time or maximum step can't be read is SimError."""
    params = {}
    stops = []
    for line in joined_lines(deck):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".param":
            for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line[6:]):
                try:
                    params[name.lower()] = spice_number(value)
                except ValueError:
                    pass            # an expression: only plain numbers are read here
        elif tok[0].lower() == ".tran":
            try:
                stop = spice_number(tok[2], params)
                if len(tok) > 4:
                    tmax = spice_number(tok[4], params)
                    if not tmax > 0:
                        raise ValueError(f"maximum step {tmax}")
                    stop *= max(1.0, T_REF / tmax)
                stops.append(stop)
            except (IndexError, ValueError) as exc:
                raise SimError(f"can't read the stop time of {line.strip()!r}: {exc}") from None
    if len(stops) > 1:
        raise SimError(f"the deck holds {len(stops)} .tran lines")
    return stops[0] if stops else 0.0


def charge(seconds):
    """Charge a transient's length (s) to the ledger (a deck that stops early by itself)."""
    seconds = _number(seconds, "seconds")
    if seconds < 0:
        raise ValueError(f"a transient of {seconds} s")
    with _LEDGER_LOCK:
        LEDGER["tran_s"] += seconds


def cost_figures():
    """The bench's cost so far: tran_us, the microseconds of transient its decks ran (the
    budget's unit: whole-VCO transient), cpu_s, the CPU seconds of every finished child
    process (its ngspice runs), and ngspice_runs."""
    import resource
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"tran_us": LEDGER["tran_s"] * 1e6, "cpu_s": use.ru_utime + use.ru_stime,
            "ngspice_runs": LEDGER["runs"]}


def print_figures(figs, stream=None):
    """Print a bench's figures as `name = number`, then its cost lines (cost_figures())."""
    import sys
    stream = sys.stdout if stream is None else stream
    for name, value in {**figs, **cost_figures()}.items():
        print(f"{name} = {value:.6g}", file=stream)


def run_deck(body, folder, name="deck", header=None, netlist=None, includes=(), charged=True):
    """Write folder/NAME.sp and folder/.spiceinit, run `ngspice -b NAME.sp` there.

    Returns the path of NAME.log (ngspice's stdout and stderr). Raises SimError,
    quoting the offending line, when ngspice is missing, exits non-zero, leaves an
    empty log, or prints any line that signals a failure. No time-out: ngspice
    ends by itself. The run and its .tran stop time go into the LEDGER (charged=False
    leaves the time out, for a deck that stops early and is charged by its caller).
    """
    if not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", name):
        raise ValueError("deck name must be a plain file name stem, not %r" % name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text(body, name, header, netlist, includes))
    stop = tran_stop(body) if charged else 0.0
    (folder / ".spiceinit").write_text(spiceinit_text())
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimError("ngspice is not installed (not on PATH)")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as out:
            rc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=env).returncode
    except OSError as exc:
        raise SimError("can't run ngspice: %s" % exc) from exc
    text = log.read_text(errors="replace")
    if not text.strip():
        raise SimError("%s: empty log (ngspice exit %d)" % (log, rc))
    bad = failure_line(text)
    if bad is not None:
        raise SimError("%s: %s" % (log, bad))
    if rc != 0:
        last = [l for l in text.splitlines() if l.strip()][-1].strip()
        raise SimError("%s: ngspice exit %d; last line: %s" % (log, rc, last))
    with _LEDGER_LOCK:
        LEDGER["runs"] += 1
        LEDGER["tran_s"] += stop
    return log


def read_table(path, names):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    The first line holds the column names; a complex vector is written as two
    adjacent columns of the same name (real, imaginary) and comes back complex.
    Returns {name: numpy array} for each requested name. Raises SimError when
    the file is missing or empty, a name is absent or ambiguous, a row has a
    non-numeric field or the wrong number of fields, or there are under 2 rows.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise SimError("%s: table is missing" % path)
    lines = [l for l in path.read_text(errors="replace").splitlines() if l.strip()]
    if not lines:
        raise SimError("%s: table is empty" % path)
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimError("%s:%d: %d fields, the header names %d: %r"
                           % (path, number, len(fields), len(header), line.strip()))
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise SimError("%s:%d: non-numeric field: %r" % (path, number, line.strip()))
        if not all(math.isfinite(v) for v in row):
            raise SimError("%s:%d: non-finite field: %r" % (path, number, line.strip()))
        rows.append(row)
    if len(rows) < 2:
        raise SimError("%s: %d data rows, need at least 2" % (path, len(rows)))
    data = np.array(rows)
    columns = {}
    i = 0
    while i < len(header):
        n = 2 if i + 1 < len(header) and header[i + 1] == header[i] else 1
        columns.setdefault(header[i], []).append((i, n))
        i += n
    out = {}
    for name in names:
        found = columns.get(name)
        if not found:
            raise SimError("%s: no column %r (columns: %s)" % (path, name, " ".join(header)))
        if len(found) > 1:
            raise SimError("%s: column %r appears more than once" % (path, name))
        i, n = found[0]
        out[name] = data[:, i] if n == 1 else data[:, i] + 1j * data[:, i + 1]
    return out


def joined_lines(text):
    """The lines of SPICE text with each `+` continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_figures(path):
    """Parse `name = number` lines (as meas, print and echo write them) into a dict.

    A line naming a figure whose number does not parse (`x = failed`, a complex
    pair, nan), or a figure printed twice with different values, raises SimError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError("%s: log is missing" % path)
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.group(1), match.group(2)
        try:
            value = float(token)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise SimError("%s:%d: figure %s has no valid number: %r"
                           % (path, number, name, line.strip()))
        if name in figures and figures[name] != value:
            raise SimError("%s:%d: figure %s printed twice (%r, then %r)"
                           % (path, number, name, figures[name], value))
        figures[name] = value
    return figures
