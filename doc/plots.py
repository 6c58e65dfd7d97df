"""The datasheet's curves, doc/datasheet_*.png, from the run folders of one named sign-off run.

    python3 doc/plots.py RUN [SPEC]      (`make datasheet-plots RUN=...`)

SPEC is the spec folder of `signoff run signoff/diatank.toml` (default build/signoff/diatank/spec),
one folder a bench and a point, each with the command.log whose `name = number` lines are the
bench's figures. RUN names that run (for example "CI run of 1a2b3c4"); every plot carries it in
its title and says that this script made it. The PNGs are generated files, committed with this
generator. Reads:
- run: each corner point's swing_dev_pct against temperature (the swing row), and the closed-loop
  record at tt 25 C (run_record/run.txt: the start-up waveform, t_start_ns);
- pn: pn_offsets.txt of every point (the estimate and its terms against offset);
- spur: spur_dbc at 45 and 95 um at every point;
- tune and model: the tune bench's transistor band ends and the model bench's curves
  (model_curves.txt, source "model").
A missing folder, file or figure stops the script with one line naming it: no plot is drawn
from part of its data.
"""

import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt             # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diatank.design import RUN_EN_S           # noqa: E402  the run bench's EN edge
OUT = ROOT / "doc"
CORNERS = ("tt", "ss", "ff")
CORNER_TEMP = {"tt": 25.0, "ss": -25.0, "ff": 125.0}   # a corner's own point (signoff names it
                                                        # by the corner alone)
COLOUR = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
_POINT = re.compile(r"^(?P<corner>tt|ss|ff)(?:_dist_um_(?P<dist>[0-9.]+))?(?:_temp_(?P<temp>-?[0-9.]+))?"
                    r"(?:_vdd_(?P<vdd>[0-9.]+))?(?P<sample>_sample_\d+)?$")
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class PlotError(RuntimeError):
    """Data the plots need is missing or unreadable."""


def points(spec, bench):
    """{folder name: (parsed point dict, {figure: value})} of one bench's points, samples left
    out; PlotError when the bench has no readable point."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run has no {bench} bench")
    out = {}
    for d in sorted(folder.iterdir()):
        m = _POINT.match(d.name)
        if not d.is_dir() or not m or m.group("sample"):
            continue
        log = d / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        figs = {}
        for line in log.read_text(errors="replace").splitlines():
            f = _FIGURE.match(line.strip())
            if f:
                try:
                    figs[f.group(1)] = float(f.group(2))
                except ValueError:
                    pass
        pt = {"corner": m.group("corner"),
              "temp": float(m.group("temp")) if m.group("temp") else CORNER_TEMP[m.group("corner")],
              "dist": float(m.group("dist")) if m.group("dist") else None, "dir": d}
        out[d.name] = (pt, figs)
    if not out:
        raise PlotError(f"{folder} holds no point of the {bench} bench")
    return out


def need(figs, name, where):
    if name not in figs:
        raise PlotError(f"{where}: no figure {name}")
    return figs[name]


def table(path, min_cols):
    if not Path(path).is_file():
        raise PlotError(f"{path} is missing")
    rows = [l.split() for l in Path(path).read_text().splitlines()
            if l.strip() and not l.lstrip().startswith("#")]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise PlotError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 1 or data.shape[1] < min_cols:
        raise PlotError(f"{path}: not a table of {min_cols} or more columns")
    return data


def finish(fig, ax, name, title, run):
    ax.set_title(f"{title}\n{run}; made by doc/plots.py", fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / f"datasheet_{name}.png", dpi=90)
    plt.close(fig)


def swing(spec, run):
    pts = points(spec, "run")
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for c in CORNERS:
        xy = sorted(dict((pt["temp"], need(f, "swing_dev_pct", pt["dir"]))
                         for pt, f in pts.values() if pt["corner"] == c).items())
        if not xy:
            raise PlotError(f"the run bench has no {c} point")
        ax.plot(*zip(*xy), "o-", color=COLOUR[c], label=c)
    for lim in (-15, 15):
        ax.axhline(lim, color="k", ls="--", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("settled swing against 0.9 V (%)")
    ax.legend(fontsize=8)
    finish(fig, ax, "swing", "Settled differential swing against temperature (run bench; "
           "limits +-15%)", run)


def startup(spec, run):
    pts = points(spec, "run")
    tt = [(pt, f) for pt, f in pts.values() if pt["corner"] == "tt" and pt["temp"] == 25.0]
    if not tt:
        raise PlotError("the run bench has no tt 25 C point")
    pt, figs = tt[0]
    path = pt["dir"] / "run_record" / "run.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    head = lines[0].split()
    for col in ("time", "v(tp)", "v(tn)"):
        if col not in head:
            raise PlotError(f"{path}: no column {col}")
    data = np.loadtxt(path, skiprows=1, usecols=[head.index(c) for c in ("time", "v(tp)", "v(tn)")])
    t, vd = data[:, 0] * 1e9, data[:, 1] - data[:, 2]
    # the differential waveform's envelope: its extremes in 1 ns bins
    edges = np.arange(0.0, t[-1] + 1.0, 1.0)
    k = np.digitize(t, edges)
    hi = np.array([vd[k == i].max() if np.any(k == i) else np.nan for i in range(1, edges.size)])
    lo = np.array([vd[k == i].min() if np.any(k == i) else np.nan for i in range(1, edges.size)])
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ax.fill_between(edges[:-1], lo, hi, color="tab:green", alpha=0.6, lw=0)
    t_en = RUN_EN_S * 1e9
    t_start = need(figs, "t_start_ns", pt["dir"])       # counted from EN
    ax.axvline(t_en, color="grey", ls=":", lw=0.8)
    ax.axvline(t_en + t_start, color="k", ls="--", lw=0.8)
    ax.text(t_en + t_start, ax.get_ylim()[1] * 0.9, f" t_start {t_start:.1f} ns after EN",
            fontsize=8)
    ax.set_xlabel(f"time (ns; EN rises at {t_en:g} ns, dotted)")
    ax.set_ylabel("V(TP) - V(TN) (V)")
    finish(fig, ax, "startup", "Start-up from EN at tt 25 C 1.20 V (run bench's closed-loop record)",
           run)


def spur(spec, run):
    pts = points(spec, "spur")
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    series = {}
    for pt, f in pts.values():
        series.setdefault((pt["corner"], pt["temp"]), []).append(
            (pt["dist"], need(f, "spur_dbc", pt["dir"])))
    for (c, temp), xy in sorted(series.items()):
        ax.plot(*zip(*sorted(xy)), "o-" if temp > 25 else "s--", color=COLOUR[c],
                label=f"{c} {temp:g} C")
    ax.plot([45], [-55], "kv", label="limit at 45 um")
    ax.plot([95], [-65], "k1", label="stretch at 95 um")
    ax.set_xlabel("spacing to the neighbour coil (um)")
    ax.set_ylabel("spur 20 MHz off 2.60 GHz (dBc)")
    ax.legend(fontsize=7, ncol=2)
    finish(fig, ax, "spur", "Neighbour spur against spacing (spur bench, after loop settling)", run)


def phase_noise(spec, run):
    pts = points(spec, "pn")
    fig, ax = plt.subplots(figsize=(5.5, 3.8))
    worst = None
    for name, (pt, f) in sorted(pts.items()):
        data = table(pt["dir"] / "pn_offsets.txt", 6)
        ax.semilogx(data[:, 0], data[:, 1], color=COLOUR[pt["corner"]],
                    ls="-" if pt["temp"] > 25 else "--", label=f"{pt['corner']} {pt['temp']:g} C")
        at1 = need(f, "pn_1mhz_dbc", pt["dir"])
        if worst is None or at1 > worst[0]:
            worst = (at1, pt, data)
    _, pt, data = worst
    for col, lab in zip(range(2, 6), ("tank", "control", "am", "loop")):
        ax.semilogx(data[:, 0], data[:, col], ":", lw=1, label=f"{lab} ({pt['corner']} "
                    f"{pt['temp']:g} C)")
    ax.plot([1e6], [-110], "kv", label="limit at 1 MHz")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("phase noise, estimate (dBc/Hz)")
    ax.legend(fontsize=6, ncol=2)
    finish(fig, ax, "pn", "Phase-noise ESTIMATE at 2.44 GHz (Leeson form from .ac and .noise)",
           run)


def tuning(spec, run):
    mpts = points(spec, "model")
    curves = None
    for pt, _ in mpts.values():
        p = pt["dir"] / "model_curves.txt"
        if p.is_file():
            curves = table(p, 4)
    if curves is None:
        raise PlotError("no model_curves.txt in the model bench's folders")
    fig, ax = plt.subplots(figsize=(5.5, 4.0))
    cmap = plt.get_cmap("viridis")
    temps = sorted(set(curves[:, 0]))
    for temp in temps:
        for b in range(8):
            sel = (curves[:, 0] == temp) & (curves[:, 1] == b)
            if not np.any(sel):
                raise PlotError(f"model_curves.txt has no band {b} at {temp:g} C")
            ax.plot(curves[sel, 2], curves[sel, 3] / 1e9, "-", color=cmap(b / 7),
                    label=f"band {b}" if temp == temps[0] else None)
    tpts = points(spec, "tune")
    for pt, f in tpts.values():
        if pt["corner"] != "tt":
            continue
        for b in range(8):
            for end, v in (("lo", 0.2), ("hi", 1.0)):
                ax.plot([v], [need(f, f"f_b{b}_{end}_ghz", pt["dir"])], "k.", ms=4)
    ax.axhspan(2.30, 2.60, color="grey", alpha=0.15)
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.legend(fontsize=7, ncol=2)
    finish(fig, ax, "tuning", "Tuning per band: model at tt " + ", ".join(f"{t:g}" for t in temps)
           + " C (lines), transistors' band ends at tt -25 and 125 C (dots)", run)


PLOTS = {"swing": swing, "startup": startup, "spur": spur, "pn": phase_noise, "tuning": tuning}


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1]
    spec = Path(argv[2]) if len(argv) > 2 else ROOT / "build/signoff/diatank/spec"
    bad = 0
    for name, plot in PLOTS.items():
        try:
            plot(spec, run)
            print(f"doc/datasheet_{name}.png from {spec}")
        except PlotError as exc:
            print(f"plots: {name}: {exc}", file=sys.stderr)
            bad = 1
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv))
