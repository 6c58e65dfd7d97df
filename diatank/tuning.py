"""Tuning arithmetic, the trim search and the oscillator deck shared by the tune and spur
benches (middle floor).

Band codes run 0..7, 0 the highest frequency; VTUNE runs from 0.2 V to VDD - 0.2 V and f
rises with it (the varactor's capacitance falls as VTUNE nears the tank's DC level). A
tune point is a band code at one VTUNE end: "lo" is VTUNE = 0.2 V, "hi" is VDD - 0.2 V
(the names say which end of VTUNE, not which end of frequency).

The arithmetic works on frequencies in Hz and refuses a missing, non-finite or
non-positive frequency and a missing point with TuneError, never returning a number from a
partial set. vco_deck() and run_vco() write and run one oscillating deck around the bench
fixture (benches/fixture.spice) through $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the leaves) and
the hand-written levels above them (netlist/diatank.spice, benches/fixture.spice).
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from diatank.sim import joined_lines, read_table, run_deck

BAND_CODES = tuple(range(8))
ENDS = ("lo", "hi")
VTUNE_MARGIN = 0.2      # V: VTUNE spans 0.2 V to VDD - 0.2 V (a charge pump's range)
F_COVER = 2.45e9        # Hz: the continuous coverage reported is the part containing this
F_KVCO = 2.44e9         # Hz: KVCO is reported near the phase-noise row's carrier


class TuneError(ValueError):
    """A tune or search result that can't be computed: the bench prints nothing for it."""


def _freq(name, f):
    if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) \
            or f <= 0.0:
        raise TuneError(f"{name}: frequency {f!r} is not a positive finite number")
    return float(f)


def vtune_ends(vdd):
    """(VTUNE low end, VTUNE high end) in volts for supply vdd."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd):
        raise TuneError(f"vdd {vdd!r} is not a finite number")
    lo, hi = VTUNE_MARGIN, float(vdd) - VTUNE_MARGIN
    if not lo < hi:
        raise TuneError(f"vdd = {vdd} V leaves no VTUNE range")
    return lo, hi


def parse_bands(text):
    """Band codes from 'A..B' (inclusive) or 'N'; None or '' gives all eight codes."""
    if text is None or text.strip() == "":
        return list(BAND_CODES)
    m = re.fullmatch(r"\s*([0-7])\s*(?:\.\.\s*([0-7])\s*)?", text)
    if not m:
        raise TuneError(f"band range {text!r} is not 'A..B' or 'N' with codes 0..7")
    a = int(m.group(1))
    b = int(m.group(2)) if m.group(2) is not None else a
    if a > b:
        raise TuneError(f"band range {text!r} runs backwards")
    return list(range(a, b + 1))


def band_ranges(points, codes=BAND_CODES):
    """{code: (f_min, f_max)} from points {(code, 'lo'|'hi'): f_hz}.

    Every code must have both ends; a missing, extra-garbled or non-positive point raises.
    """
    codes = list(codes)
    if not codes:
        raise TuneError("no band codes")
    out = {}
    for b in codes:
        fs = []
        for end in ENDS:
            if (b, end) not in points:
                raise TuneError(f"band {b} at VTUNE {end}: point missing")
            fs.append(_freq(f"band {b} VTUNE {end}", points[(b, end)]))
        out[b] = (min(fs), max(fs))
    return out


def continuous_range(ranges, f_in=F_COVER):
    """(f_low, f_high): the connected part of the union of the ranges that contains f_in.

    Ranges that overlap or touch join; a gap ends the part. Raises if f_in lies in no range.
    """
    f_in = _freq("f_in", f_in)
    spans = []
    for b, r in ranges.items():
        try:
            lo, hi = r
        except (TypeError, ValueError):
            raise TuneError(f"band {b}: range {r!r} is not a (low, high) pair") from None
        lo, hi = _freq(f"band {b} low", lo), _freq(f"band {b} high", hi)
        if lo > hi:
            raise TuneError(f"band {b}: range ({lo}, {hi}) is reversed")
        spans.append((lo, hi))
    if not spans:
        raise TuneError("no band ranges")
    spans.sort()
    merged = [list(spans[0])]
    for lo, hi in spans[1:]:
        if lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= f_in <= hi:
            return lo, hi
    raise TuneError(f"{f_in / 1e9:.4g} GHz lies in no band's range (covered: "
                    + ", ".join(f"{lo / 1e9:.4f}-{hi / 1e9:.4f}" for lo, hi in merged)
                    + " GHz)")


def kvco_hz_per_v(f_lo, f_hi, v_lo, v_hi):
    """Mean KVCO of a band over its VTUNE range: (f(v_hi) - f(v_lo)) / (v_hi - v_lo).

    Signed: positive when f rises with VTUNE, as this design's varactor makes it.
    """
    f_lo, f_hi = _freq("f at VTUNE lo", f_lo), _freq("f at VTUNE hi", f_hi)
    for name, v in (("v_lo", v_lo), ("v_hi", v_hi)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TuneError(f"{name} {v!r} is not a finite number")
    if not v_hi > v_lo:
        raise TuneError(f"VTUNE range [{v_lo}, {v_hi}] is empty or reversed")
    return (f_hi - f_lo) / (v_hi - v_lo)


def band_near(points, codes, f_near=F_KVCO):
    """The band a search with VTUNE held mid would pick for f_near: of the bands whose range
    holds f_near, the one where f_near sits nearest the middle of its VTUNE range (linear
    between the ends); if none holds it, the band whose range comes nearest. Ties go to
    the lower code."""
    ranges = band_ranges(points, codes)
    f_near = _freq("f_near", f_near)

    def score(b):
        lo, hi = ranges[b]
        if lo <= f_near <= hi:
            f_a, f_b = points[(b, "lo")], points[(b, "hi")]
            frac = 0.5 if f_a == f_b else (f_near - f_a) / (f_b - f_a)
            return (0, abs(frac - 0.5), b)
        return (1, min(abs(f_near - lo), abs(f_near - hi)), b)

    return min(ranges, key=score)


# ------------------------------------------------------------------ trim search

class SearchError(TuneError):
    """The target can't be reached, or the search ran out of runs."""


def find_point(measure, target, codes=BAND_CODES, v_lo=0.2, v_hi=1.0, tol=2e6, max_runs=10):
    """Band code and VTUNE that put f at target (Hz), by as few measure(band, vtune) runs as
    it can (each returns f in Hz; f falls with the code and rises with VTUNE).

    1. Bisection over the codes with VTUNE mid (as a band search does): the two codes
       whose mid-VTUNE frequencies bracket the target; the nearer is tried first.
    2. That band's VTUNE end on the target's side: if the band can't reach the target,
       the other code of the pair, from its other end; if neither can, the target is in a
       gap (or off the range) and SearchError is raised.
    3. Regula falsi (Illinois) in VTUNE within the bracket until |f - target| <= tol.
    Returns dict(band, vtune, f, runs, log) where log lists every (band, vtune, f) run.
    Raises SearchError after max_runs runs.
    """
    target = _freq("target", target)
    codes = sorted(codes)
    if not codes:
        raise SearchError("no band codes")
    if not (isinstance(max_runs, int) and max_runs >= 1):
        raise SearchError(f"max_runs {max_runs!r} is not a positive count")
    if not v_hi > v_lo:
        raise SearchError(f"VTUNE range [{v_lo}, {v_hi}] is empty or reversed")
    v_mid = 0.5 * (v_lo + v_hi)
    cache = {}
    log = []

    def f(b, v):
        key = (b, round(v, 9))
        if key not in cache:
            if len(log) >= max_runs:
                raise SearchError(f"no point within {tol / 1e6:g} MHz of "
                                  f"{target / 1e9:.4g} GHz after {max_runs} runs: {log}")
            cache[key] = _freq(f"band {b} at VTUNE {v:.4g} V", measure(b, v))
            log.append((b, v, cache[key]))
        return cache[key]

    def done(b, v):
        return {"band": b, "vtune": v, "f": f(b, v), "runs": len(log), "log": list(log)}

    # 1. bisection: k = first index whose mid-VTUNE f is below the target
    lo, hi = 0, len(codes)
    while lo < hi:
        m = (lo + hi) // 2
        if f(codes[m], v_mid) < target:
            hi = m
        else:
            lo = m + 1
    pair = [codes[i] for i in (lo - 1, lo) if 0 <= i < len(codes)]
    pair.sort(key=lambda b: (abs(f(b, v_mid) - target), b))
    for b in pair:
        if abs(f(b, v_mid) - target) <= tol:
            return done(b, v_mid)

    # 2. a bracket in VTUNE: the end on the target's side
    bracket = None
    for b in pair:
        f_mid = f(b, v_mid)
        v_end = v_lo if f_mid > target else v_hi
        f_end = f(b, v_end)
        if abs(f_end - target) <= tol:
            return done(b, v_end)
        if (f_end - target) * (f_mid - target) < 0:
            bracket = (b, v_end, f_end, v_mid, f_mid)
            break
    if bracket is None:
        raise SearchError(f"{target / 1e9:.4g} GHz is out of reach: bands {pair} at VTUNE "
                          f"{v_lo:.3g}..{v_hi:.3g} V give "
                          + ", ".join(f"b{b}@{v:.3g}V={fv / 1e9:.4f}" for b, v, fv in log)
                          + " GHz")

    # 3. Illinois regula falsi on g(v) = f(v) - target: an end kept again has its g halved
    b, va, fa, vb, fb = bracket
    ga, gb = fa - target, fb - target
    while True:
        v = vb - gb * (vb - va) / (gb - ga)
        g = f(b, v) - target
        if abs(g) <= tol:
            return done(b, v)
        if g * gb < 0:
            va, ga = vb, gb
        else:
            ga *= 0.5
        vb, gb = v, g


# ------------------------------------------------------------------ decks

ROOT = Path(__file__).resolve().parents[1]
# the levels above the leaves, which every deck includes itself (the configuration lists only
# the leaves, whose schematic or extracted netlists come in $SIGNOFF_NETLIST)
DECK_INCLUDES = (ROOT / "netlist" / "diatank.spice", ROOT / "benches" / "fixture.spice")
TUNE_POINT = ROOT / "benches" / "tune_point.sp"      # plain decks whose .params the benches set
SPUR_RECORD = ROOT / "benches" / "spur_record.sp"

T_EN = 5e-9             # s: EN rises here in every tune and spur deck
T_SETTLED = 400e-9      # s: the loop has settled by here (FAST ends about 250 ns after EN;
                        # interim figure until the loop's own settling time is measured)


# The coil's series inductance Ls (H) against temperature (C): the coil model's -25, 0, 25 and
# 200 C sets (specification, "The coil's source data"; netlist/coil.spice), linear between.
COIL_LS = ((-25.0, 1.94e-9), (0.0, 1.94e-9), (25.0, 1.99e-9), (200.0, 2.39e-9))


def coil_l(temp):
    """L(T): the coil's inductance (H) at temp (C), interpolated as the coil model does;
    outside -25..200 C refused."""
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise TuneError(f"temperature {temp!r} is not a finite number")
    ts = [p[0] for p in COIL_LS]
    if not ts[0] <= temp <= ts[-1]:
        raise TuneError(f"temperature {temp} C is outside the coil's sets {ts[0]}..{ts[-1]} C")
    return float(np.interp(temp, ts, [p[1] for p in COIL_LS]))


def header_temp(path):
    """The temperature (C) that a sign-off header's `.temp` line sets; TuneError if none or
    more than one."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise TuneError(f"can't read {path}: {exc}") from None
    temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)", text)
    if len(temps) != 1:
        raise TuneError(f"{path} sets .temp {len(temps)} times, not once")
    try:
        value = float(temps[0])
    except ValueError:
        raise TuneError(f"{path}: .temp {temps[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise TuneError(f"{path}: .temp {temps[0]!r} is not finite")
    return value


class BenchEnvError(TuneError):
    """The bench was started without what signoff gives a command bench."""


def bench_env(extra=()):
    """The command bench's settings: header, netlist, run folder, vdd (and extra names).

    Returns dict(header, netlist, dir, vdd, and each extra name as given). A missing
    variable, file or number raises BenchEnvError.
    """
    env = {}
    for key, var in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        value = os.environ.get(var)
        if not value or not Path(value).is_file():
            raise BenchEnvError(f"${var} is unset or names no file ({value!r})")
        env[key] = Path(value)
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise BenchEnvError("$SIGNOFF_DIR is unset")
    env["dir"] = Path(value)
    for key, var in [("vdd", "SIGNOFF_VDD")] + [(v, v) for v in extra]:
        value = os.environ.get(var)
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise BenchEnvError(f"${var} is unset or not a number ({value!r})") from None
        if not math.isfinite(number):
            raise BenchEnvError(f"${var} is not finite ({value!r})")
        env[key] = number
    return env


def _si(x):
    return "%.9g" % x


def subckt_params(path, name):
    """The parameter names that `.subckt NAME ...` in path declares (continuation lines
    included). Raises TuneError when the file or the subcircuit is missing. ngspice ignores
    an instance parameter its subcircuit does not declare, so a deck checks its own."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise TuneError(f"can't read {path}: {exc}") from None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            text = line
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            text = re.sub(r"\s*=\s*", "=", text)
            return {w.split("=", 1)[0].lower() for w in text.split()[2:] if "=" in w}
    raise TuneError(f"{path} holds no .subckt {name}")


def fixture_line(band, vtune, params=None):
    """The fixture's instance line at band code and VTUNE (V), EN at T_EN, with any other
    fixture parameters; every parameter must be one the fixture declares."""
    if band not in BAND_CODES:
        raise TuneError(f"band code {band!r} is not one of {BAND_CODES}")
    if isinstance(vtune, bool) or not isinstance(vtune, (int, float)) \
            or not math.isfinite(vtune):
        raise TuneError(f"VTUNE {vtune!r} is not a finite number")
    given = {"code": str(band), "vt": f"{vtune:.6f}", "t_en": _si(T_EN), "vsup": "{vdd}"}
    for key, value in (params or {}).items():
        given[key] = _si(value)
    unknown = set(given) - subckt_params(DECK_INCLUDES[1], "vco_fixture")
    if unknown:
        raise TuneError(f"{DECK_INCLUDES[1]} declares no parameter "
                        + ", ".join(sorted(unknown)) + " of vco_fixture")
    return "Xf vdd 0 tp tn ct sp sn outp outn vco_fixture " + \
        " ".join(f"{k}={v}" for k, v in given.items())


def vco_deck(name, band, vtune, t_stop, t_keep, t_max, nodes=("tp", "tn"), extra="",
             params=None):
    """The body of one oscillating deck: supply, the fixture at band code and VTUNE (V),
    EN at T_EN (and params, other fixture parameters), extra lines, and a transient to
    t_stop (s) with maximum step t_max whose last t_keep seconds of the listed nodes are
    written to NAME.txt (15 digits, so that steps of a femtosecond near a breakpoint keep
    distinct times)."""
    instance = fixture_line(band, vtune, params)
    if not 0.0 < t_keep <= t_stop - T_EN:
        raise TuneError(f"keeping {t_keep} s of a {t_stop} s transient")
    vectors = " ".join(f"v({n})" for n in nodes)
    return "\n".join([
        f"* {name}: diatank in its fixture, band {band}, VTUNE {vtune:.6f} V, EN at "
        f"{T_EN * 1e9:g} ns",
        "Vsup vdd 0 {vdd}",
        instance,
        extra.rstrip("\n"),
        f".save {vectors}",
        f".tran {_si(t_max)} {_si(t_stop)} {_si(t_stop - t_keep)} {_si(t_max)}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {name}.txt {vectors}",
        ".endc",
    ]) + "\n"


def run_vco(env, name, band, vtune, t_stop, t_keep, t_max, nodes=("tp", "tn"), extra="",
            params=None):
    """Run vco_deck() in env['dir']/NAME (its own folder, so runs can go in parallel) after
    the header, the leaves' netlist and DECK_INCLUDES; return its vectors {'time': ...,
    'v(node)': ...}. Raises SimError on any failure."""
    folder = Path(env["dir"]) / name
    body = vco_deck(name, band, vtune, t_stop, t_keep, t_max, nodes, extra, params)
    run_deck(body, folder, name, header=env["header"], netlist=env["netlist"],
             includes=DECK_INCLUDES)
    table = read_table(folder / (name + ".txt"), ["time"] + [f"v({n})" for n in nodes])
    # ngspice can write one time twice (a breakpoint's repeated point): keep the later row.
    # Any other disorder stays in and is refused by the measurement.
    t = table["time"]
    keep = np.r_[t[1:] != t[:-1], True]
    return {k: v[keep] for k, v in table.items()}


# ------------------------------------------------------------------ plain decks in benches/

def template_params(text):
    """{name: value text} of the one `.param` line (continuations joined) of a plain deck;
    TuneError when there is none or more than one."""
    lines = joined_lines(text)
    found = [l for l in lines if l.split()[:1] and l.split()[0].lower() == ".param"]
    if len(found) != 1:
        raise TuneError(f"the deck holds {len(found)} .param lines, not one")
    body = re.sub(r"\s*=\s*", "=", found[0]).split()[1:]
    out = {}
    for word in body:
        if "=" not in word:
            raise TuneError(f"the deck's .param line holds {word!r}, not name=value")
        k, v = word.split("=", 1)
        out[k.lower()] = v
    return out


def template_deck(path, values):
    """The text of the plain deck at path with its `.param` line set to values {name:
    number}: every name the deck declares must be given and no other, else TuneError. The
    deck's circuit, analysis and output stay as written."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise TuneError(f"can't read {path}: {exc}") from None
    declared = template_params(text)
    given = {k.lower(): v for k, v in values.items()}
    if set(given) != set(declared):
        raise TuneError(f"{path} declares {sorted(declared)}; the bench sets {sorted(given)}")
    for k, v in given.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TuneError(f"{path}: {k} = {v!r} is not a finite number")
    out, skip = [], False
    for line in text.splitlines():
        if skip and line.startswith("+"):
            continue
        skip = False
        if line.split()[:1] and line.split()[0].lower() == ".param":
            out.append(".param " + " ".join(f"{k}={_si(v)}" for k, v in given.items()))
            skip = True
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def point_values(band, vtune, t_stop, t_keep, t_max, **more):
    """The .param values every oscillating plain deck takes: p_code, p_vt, p_ten, p_tstop,
    p_tstart, p_tmax (and more p_ names as given), checked."""
    if band not in BAND_CODES:
        raise TuneError(f"band code {band!r} is not one of {BAND_CODES}")
    if isinstance(vtune, bool) or not isinstance(vtune, (int, float)) \
            or not math.isfinite(vtune):
        raise TuneError(f"VTUNE {vtune!r} is not a finite number")
    if not 0.0 < t_keep <= t_stop - T_EN:
        raise TuneError(f"keeping {t_keep} s of a {t_stop} s transient")
    values = {"p_code": band, "p_vt": round(float(vtune), 6), "p_ten": T_EN, "p_tstop": t_stop,
              "p_tstart": t_stop - t_keep, "p_tmax": t_max}
    values.update({f"p_{k}": v for k, v in more.items()})
    return values


def run_template(env, name, path, values, nodes, currents=()):
    """Run the plain deck at path (template_deck(path, values)) in env['dir']/NAME after the
    header, the leaves' netlist and DECK_INCLUDES; return its record.txt's vectors {'time':
    ..., 'v(node)': ..., and each of currents by its name} with ngspice's repeated breakpoint
    rows dropped (the later kept)."""
    folder = Path(env["dir"]) / name
    run_deck(template_deck(path, values), folder, name, header=env["header"],
             netlist=env["netlist"], includes=DECK_INCLUDES)
    table = read_table(folder / "record.txt",
                       ["time"] + [f"v({n})" for n in nodes] + list(currents))
    t = table["time"]
    keep = np.r_[t[1:] != t[:-1], True]
    return {k: v[keep] for k, v in table.items()}
