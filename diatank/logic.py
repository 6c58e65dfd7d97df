"""Top floor: the logic bench (command, no corners). The band search's RTL in Icarus.

1. Self-checking bench (rtl/tb_band_search.sv) around the behavioural model's band map: the map
   (rows `temp_c band vtune_v f_hz`, at VTUNE 0.2, 0.6 and 1.0 V for bands 0..7 at -25, 25 and
   125 C) that diatank.model.write_map writes into the run folder (model_map.txt) from the
   compiled model with its parameters from block simulations at those temperatures, at the
   bench's corner (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: no whole-VCO transient), or
   the file that $DIATANK_MODEL_MAP names when it is set in the environment, drives a VCO
   stand-in; one search for each target
   from 2.30 to 2.60 GHz every 10 MHz at each temperature. The bench counts a failure wherever the
   target lies outside the chosen band's VTUNE range there (or a count or the handshake is wrong).
2. Reset test (rtl/tb_reset.sv): every output bit sampled after reset is asserted, while it is
   held, after release and through a search cut by a second reset; the x and z bits are counted.
Works in $SIGNOFF_DIR; prints `failures = N` and `unknown_outputs = N`. A missing tool or input,
a compile error, a bench's own error (a search not ended within its count of cycles) or a line
that can't be read prints no figure and exits 1.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TEMPS_C = (-25, 25, 125)
VTUNES_V = (0.2, 0.6, 1.0)          # the VTUNE ends and mid, where the search holds it
TARGETS_HZ = tuple(2.30e9 + k * 10e6 for k in range(31))

_SEARCH = re.compile(r"^search (-?\d+) C (\S+) Hz target (\d+) band (\d) range (\S+) (\S+) "
                     r"cycles (\d+) count_err (\d+) (pass|FAIL)$")
_SAMPLE = re.compile(r"^sample (\S+) ([01xzXZ]{3}) ([01xzXZ]) ([01xzXZ]) ([01xzXZ])$")
_FINISH = re.compile(r"^\S*: \$finish called at \d+ \(\w+\)$")


class LogicError(RuntimeError):
    """The logic bench can't run or can't be read: never a figure."""


def read_map(path):
    """{(temp_c, band): (f at 0.2 V, f at 0.6 V, f at 1.0 V)} from a map file. Comment (#) and
    blank lines are skipped, rows at other points ignored; a garbled row, a point given twice or
    one missing raises LogicError."""
    got = {}
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise LogicError(f"can't read the map: {exc}") from None
    for k, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            t, b, v, f = (float(x) for x in line.split())
        except ValueError:
            raise LogicError(f"{path}:{k}: not `temp_c band vtune_v f_hz`: {line!r}") from None
        if not all(math.isfinite(x) for x in (t, b, v, f)) or f <= 0 or b != int(b):
            raise LogicError(f"{path}:{k}: bad value in {line!r}")
        key = (round(t, 6), int(b), round(v, 6))
        if key in got:
            raise LogicError(f"{path}:{k}: point {key} given twice")
        got[key] = f
    out = {}
    for t in TEMPS_C:
        for b in range(8):
            try:
                out[(t, b)] = tuple(got[(t, b, v)] for v in VTUNES_V)
            except KeyError:
                raise LogicError(f"{path}: band {b} at {t} C lacks a VTUNE point of "
                                 f"{VTUNES_V}") from None
    return out


def _icarus(folder, top, sources, log):
    """Compile and run one bench in folder; its standard output, or LogicError."""
    tools = [shutil.which(x) for x in ("iverilog", "vvp")]
    if None in tools:
        raise LogicError("iverilog or vvp is not on PATH")
    image = folder / f"{top}.vvp"
    steps = ([tools[0], "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
             [tools[1], "-n", str(image)])
    for cmd in steps:
        done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
        (folder / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"{Path(cmd[0]).name} failed ({done.returncode}): "
                             f"{(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def _lines(text, pattern, what):
    """The lines matching pattern, and the `name = N` summaries; anything else raises."""
    rows, sums = [], {}
    for line in text.splitlines():
        m = pattern.match(line)
        s = re.match(r"^(\w+) = (\d+)$", line)
        if m:
            rows.append(m.groups())
        elif s and s.group(1) not in sums:
            sums[s.group(1)] = int(s.group(2))
        elif not _FINISH.match(line):
            raise LogicError(f"{what}: unread line {line!r}")
    return rows, sums


def parse_bench(text, n_targets):
    """Failures from the bench's output: one search line a target, their FAIL lines agreeing
    with its own `failures` and `searches`."""
    rows, sums = _lines(text, _SEARCH, "bench")
    if set(sums) != {"searches", "failures"}:
        raise LogicError(f"bench: summary lines {sorted(sums)}, not searches and failures")
    fails = sum(r[-1] == "FAIL" for r in rows)
    if not len(rows) == sums["searches"] == n_targets or fails != sums["failures"]:
        raise LogicError(f"bench: {len(rows)} search lines ({fails} failed) against searches = "
                         f"{sums['searches']}, failures = {sums['failures']}, {n_targets} targets")
    return fails


def parse_reset(text):
    """Unknown (x or z) output bits over every sample of the reset test."""
    rows, sums = _lines(text, _SAMPLE, "reset test")
    if set(sums) != {"samples"} or not rows or len(rows) != sums["samples"]:
        raise LogicError(f"reset test: {len(rows)} sample lines against {sums}")
    return sum(c in "xzXZ" for r in rows for c in "".join(r[1:]))


def bench(folder, fmap, targets=None):
    """Failures of the bench on fmap (read_map's form) for targets [(temp_c, f_hz)]."""
    if targets is None:
        targets = [(t, f) for t in TEMPS_C for f in TARGETS_HZ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_map.txt").write_text("".join(
        f"{t} {b} {lo:.9e} {mid:.9e} {hi:.9e}\n" for (t, b), (lo, mid, hi) in fmap.items()))
    (folder / "targets.txt").write_text("".join(f"{t} {f:.9e}\n" for t, f in targets))
    out = _icarus(folder, "tb_band_search", [RTL / "band_search.sv", RTL / "tb_band_search.sv"],
                  "bench.log")
    return parse_bench(out, len(targets))


def reset_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = _icarus(folder, "tb_reset", [RTL / "band_search.sv", RTL / "tb_reset.sv"], "reset.log")
    return parse_reset(out)


def model_map(path):
    """The behavioural model's band map at the bench's corner, written to path (the model's
    block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST); LogicError when the model
    can't give it."""
    from diatank import model
    from diatank.sim import SimError
    from diatank.tuning import TuneError, bench_env
    try:
        env = bench_env()
        env["dir"] = Path(path).parent / "model"
        model.write_map(env, path, TEMPS_C, VTUNES_V)
    except (model.ModelError, SimError, TuneError, ValueError) as exc:
        raise LogicError(f"the model's band map: {exc}") from None
    return path


def main():
    try:
        folder, path = os.environ.get("SIGNOFF_DIR"), os.environ.get("DIATANK_MODEL_MAP")
        if not folder:
            raise LogicError("$SIGNOFF_DIR is unset")
        if not path:
            path = model_map(Path(folder) / "model_map.txt")
        failures = bench(Path(folder) / "bench", read_map(path))
        unknown = reset_test(Path(folder) / "reset")
    except LogicError as exc:
        print(f"logic refused: {exc}", file=sys.stderr)
        return 1
    from diatank.sim import print_figures
    # the cost lines count the model's block simulations and Icarus
    print_figures({"failures": failures, "unknown_outputs": unknown})
    return 0


if __name__ == "__main__":
    sys.exit(main())
