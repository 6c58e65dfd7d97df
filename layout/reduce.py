"""Device reduction of a drawn block's extracted netlist, for the whole VCO's benches.

Magic's extraction (`signoff extract`, build/extracted/BLOCK.spice) lists every finger of a
multi-finger transistor as a device and every straight segment of a long resistor as a
resistor: the band's 24-finger switches and 56-finger varactors, the tail's 100-segment filter
resistor. Simulated so, the whole VCO's transients ran several times slower than on the
schematic. This writes the same circuit with

  - the fingers of one transistor merged: fingers of one model, width and length between the
    same nets (drain and source either way round) become m copies of one finger (ng=1, m their
    count), its junction areas and perimeters the fingers' means, each on its own side, so the
    copies simulate as the fingers do (merge_mos);
  - each chain of series resistor segments merged: segments of one model, width and body joined
    at nets that nothing else but capacitors touches; at each end that is not one of the
    block's quiet nets (QUIET) the end segment and its joint are kept, and the segments between
    become one resistor, l their sum, with the wiring capacitors of the joints between moved to
    its two nets, half to each (merge_series);
  - every floating conductor (a net that only capacitors touch, such as a metal pad over a
    resistor's head that no via reaches) eliminated: its capacitors C_i to nets n_i become
    C_i C_j / sum(C) between each pair n_i, n_j, which is exact for a network of capacitors
    (the node's charge is zero). Kept, such nets sit on signoff's 1e15 ohm leaks to ground,
    and the whole VCO's run deck at typical took over eight times as long (scratch copies of
    its first 50 ns: 110 s and more against 13.5 s on the schematic; 12.3 s with them gone);
  - parallel wiring capacitors between the same two nets summed into one.

All of Magic's wiring capacitance on a net that a device touches is kept (a capacitor across
one chain's own joints becomes one across the merged segment and is dropped only where both its
ends land on one net). `signoff help drawn` says that a netlist a configuration names as a
cell's `extracted` one must match the schematic and hold at least half of Magic's capacitance.
Of Magic's wiring capacitance the reduced netlists keep all of the core's, 69% of the band's and
74% of the tail's (sums of their capacitors, the drawn blocks of c5ba1f2): what goes is the
floating conductors' own capacitance to the substrate, which loads no net.

The reduction is the same circuit as the extraction, checked by simulation in
tests/test_reduce_sim.py: the tank (coil, core, band) resonates within 0.1% of the extraction
as written at band 0, 4 and 7, tt 25 C. Merging a chain whole and moving its joints'
capacitance onto a net that tunes the tank is not: the band's bias chains then put it on the
varactor gates and the switches' nodes (-0.8% at band 0).

    python3 layout/reduce.py build/extracted/band.spice build/extracted/band.reduced.spice

Generated netlists go to build/ and are never committed."""

import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES = ("rppd", "rhigh", "rsil")
# Quiet nets of each drawn block (by its .subckt name): nets that are AC ground at the carrier
# beside a resistor segment (supplies, nets that logic drives, bias nodes held by a large MIM).
# A resistor chain keeps its end segment, and the joint behind it, at every end that is not
# quiet: there the chain meets a net whose capacitance tunes the tank (TP, TN, a switch's node
# between its MIMs, a varactor's gate), and the joints' capacitance sits behind that segment's
# resistance (8 kohm of rppd, 120 kohm of rhigh), not on the net. At a quiet end the joint's
# capacitance may move onto the net, since there it tunes nothing. A name given here that the
# block's netlist lacks fails.
QUIET = {
    # supplies; the switches' gate drive bb0..bb2 (inverter outputs); vbias, on its 26 um MIM
    "band": ("VDD", "VSS", "bb0", "bb1", "bb2", "vbias"),
    # supplies; the filter's two ends (the ota's output VG and the tail's gate g, on the filter
    # MIMs) and the timers' EN, pd1 and td: no carrier reaches them
    "tail": ("VDD", "VSS", "VG", "g", "EN", "pd1", "td"),
}


def value(text):
    """A SPICE number with its scale suffix (1.5u, 0.95p, 2meg) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def fmt(x):
    return f"{x:.6g}"


class Device:
    def __init__(self, line):
        tokens = line.split()
        first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        self.name = tokens[0]
        self.model = tokens[first_param - 1]
        self.nodes = tokens[1:first_param - 1]
        self.params = dict(t.split("=", 1) for t in tokens[first_param:])
        self.line = line

    def num(self, key, default=0.0):
        return value(self.params[key]) if key in self.params else default


def parse(text):
    """(header lines, subckt line, ports, devices, caps, others) of a one-subckt netlist."""
    header, devices, caps, others = [], [], [], []
    sub = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            raise ValueError("a continuation line: reduce.py reads one device a line")
        low = line.lower()
        if low.startswith(".subckt"):
            if sub is not None:
                raise ValueError("more than one .subckt")
            sub = line
        elif low.startswith(".ends"):
            pass
        elif line.startswith("*") or sub is None:
            header.append(line)
        elif line[0] in "Cc":
            t = line.split()
            if len(t) != 4:
                raise ValueError(f"a capacitor of another form: {line}")
            caps.append((t[1], t[2], value(t[3])))
        elif line[0] in "Xx":
            devices.append(Device(line))
        else:
            others.append(line)
    if sub is None:
        raise ValueError("no .subckt")
    return header, sub, sub.split()[2:], devices, caps, others


# The kit's sg13_lv_nmos and sg13_lv_pmos (sg13g2_moslv_mod.lib) ignore a device's given
# junction areas when its as is 0 and take them from their own formula instead; for one finger
# (ng=1): as = ad = max(w, wmin) z1 and ps = pd = 2 (max(w, wmin) + z1), with the subcircuits'
# defaults z1 = 0.34 um and wmin = 0.15 um. Magic writes as=0 for a finger whose source
# diffusion it gave to a neighbour, so such a finger is simulated with the formula's areas.
KIT_Z1 = 0.34e-6
KIT_WMIN = 0.15e-6
AS_ZERO = 1e-50          # the kit's test for "as not given": as <= 1e-50


def finger_areas(f):
    """(ad, as, pd, ps) that the kit simulates for one extracted finger f (ng=1)."""
    a_s = f.num("as")
    if a_s <= AS_ZERO:
        w = max(f.num("w"), KIT_WMIN)
        area, perim = w * KIT_Z1, 2 * (w + KIT_Z1)
        return area, area, perim, perim
    return f.num("ad"), a_s, f.num("pd"), f.num("ps")


def merge_mos(devices):
    """The transistors with parallel fingers merged; other devices unchanged.

    Fingers of one model, w and l between the same nets (drain and source either way round)
    become m copies of one finger: ng=1, its own w, and on each side the fingers' mean junction
    area and perimeter (as the kit simulates each finger, finger_areas), so that the copies
    carry the fingers' sums. One device of ng=N and w the fingers' sum is not the same circuit:
    for it the kit's model gives about 1 fF less drain capacitance for each finger beyond the
    first (24 fingers of 5u/0.13u, gate, source and bulk at 0 V and the drain at 0.5 V, equal
    junction areas: 91.1 fF as m=24 single fingers, 68.1 fF as one w=120u ng=24 device; tt 25 C,
    .ac at 2.44 GHz, a scratch deck beside this change). The kit's subcircuits take m as the PSP
    model's mult (24 single fingers and m=24 drew the same drain current to 7 digits in a
    scratch .op) and scale their mismatch by the copies' whole area. A device that is not one
    plain finger (ng or m given other than 1) is kept as written."""
    groups = defaultdict(list)
    rest = []
    for d in devices:
        if d.model in MOS:
            dn, g, sn, b = d.nodes
            if d.num("ng", 1.0) != 1.0 or d.num("m", 1.0) != 1.0:
                rest.append(d)
                continue
            key = (d.model, tuple(sorted((dn, sn))), g, b, d.params.get("l"), d.num("w"),
                   d.params.get("pre_layout"))
            groups[key].append(d)
        else:
            rest.append(d)
    out = []
    for (model, (na, nb), g, b, l, w, pre), fingers in groups.items():
        ad = as_ = pd = ps = 0.0
        for f in fingers:
            a_d, a_s, p_d, p_s = finger_areas(f)
            if f.nodes[0] == na:
                ad, as_, pd, ps = ad + a_d, as_ + a_s, pd + p_d, ps + p_s
            else:
                ad, as_, pd, ps = ad + a_s, as_ + a_d, pd + p_s, ps + p_d
        n = len(fingers)
        params = (f"w={fmt(w)} l={l} ng=1 m={n} ad={fmt(ad / n)} as={fmt(as_ / n)} "
                  f"pd={fmt(pd / n)} ps={fmt(ps / n)}"
                  + (f" pre_layout={pre}" if pre is not None else ""))
        out.append(f"{fingers[0].name} {na} {g} {nb} {b} {model} {params}")
    return out, rest


def merge_series(devices, ports, caps, quiet=()):
    """(resistor lines, other devices, caps, the nets gone) with every chain of series segments
    merged. At each end not in quiet the chain's first segment and its joint are kept; the
    segments between are merged into one (l their sum), and the joints between move their
    capacitors to the two nets that the merged segment joins, half to each."""
    res = [d for d in devices if d.model in RES]
    other = [d for d in devices if d.model not in RES]
    touch = defaultdict(list)             # net -> [(resistor index, terminal)]
    busy = set(ports)                     # nets that some other device touches
    for d in other:
        busy.update(d.nodes)
    for i, r in enumerate(res):
        if len(r.nodes) != 3:
            raise ValueError(f"a resistor with {len(r.nodes)} nets: {r.line}")
        busy.add(r.nodes[2])              # the body
        touch[r.nodes[0]].append(i)
        touch[r.nodes[1]].append(i)

    def kind(i):
        r = res[i]
        return (r.model, r.params.get("w"), r.nodes[2])

    def inner(net):
        ends = touch.get(net, [])
        return (net not in busy and len(ends) == 2 and ends[0] != ends[1]
                and kind(ends[0]) == kind(ends[1]))

    seen = set()
    lines = []
    moved = {}                            # inner net -> (end a, end b)
    for i in range(len(res)):
        if i in seen:
            continue
        # walk to one end of i's chain, then along it
        start, net = i, res[i].nodes[0]
        visited = {i}
        while inner(net):
            j = next(k for k in touch[net] if k != start)
            if j in visited:
                break
            visited.add(j)
            start = j
            a, b = res[j].nodes[:2]
            net = b if a == net else a
        end_a = net
        chain, inners = [], []
        cur, net = start, end_a
        while True:
            chain.append(cur)
            a, b = res[cur].nodes[:2]
            net = b if a == net else a
            if not inner(net):
                break
            inners.append(net)
            nxt = next(k for k in touch[net] if k != cur)
            if nxt in chain:
                break
            cur = nxt
        end_b = net
        seen.update(chain)
        # the chain's nets in order: end_a, the inner joints, end_b; segment k joins nets k, k+1
        nets = [end_a] + inners + [end_b]
        ka = 0 if end_a in quiet else 1
        kb = 0 if end_b in quiet else 1
        if len(chain) <= ka + kb + 1:
            lines += [res[k].line for k in chain]
            continue
        lines += [res[k].line for k in chain[:ka] + chain[len(chain) - kb:]]
        mid = chain[ka:len(chain) - kb]
        a_net, b_net = nets[ka], nets[len(nets) - 1 - kb]
        first = res[mid[0]]
        length = sum(res[k].num("l") for k in mid)
        params = " ".join(f"{k}={v}" for k, v in first.params.items() if k != "l")
        lines.append(f"{first.name} {a_net} {b_net} {first.nodes[2]} {first.model} "
                     f"l={fmt(length)} {params}".rstrip())
        for n in nets[ka + 1:len(nets) - 1 - kb]:
            moved[n] = (a_net, b_net)
    new_caps = []
    for a, b, c in caps:
        for ea in moved.get(a, (a,)):
            for eb in moved.get(b, (b,)):
                share = c / (len(moved.get(a, (a,))) * len(moved.get(b, (b,))))
                if ea != eb:
                    new_caps.append((ea, eb, share))
    return lines, other, new_caps, set(moved)


def eliminate_floating(caps, devices, res_lines, ports, others):
    """(caps, eliminated nets): every net that only capacitors touch (and signoff's leak
    resistors Rfloat*) removed by the star-mesh transform of its capacitors, one net at a time.
    devices: the other devices; res_lines: the resistors' lines (a net that a resistor
    touches is no floating conductor)."""
    touched = set(ports)
    for d in devices:
        touched.update(d.nodes)
    for line in res_lines:
        touched.update(line.split()[1:4])
    for o in others:
        t = o.split()
        if not t[0].lower().startswith("rfloat"):
            touched.update(t[1:3])
    adj = defaultdict(lambda: defaultdict(float))
    for a, b, c in caps:
        if a != b:
            adj[a][b] += c
            adj[b][a] += c
    floating = [n for n in adj if n not in touched and n != "0"]
    for f in floating:
        nbrs = {n: c for n, c in adj.pop(f).items()}
        for n in nbrs:
            adj[n].pop(f, None)
        total = sum(nbrs.values())
        names = sorted(nbrs)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                c = nbrs[a] * nbrs[b] / total
                adj[a][b] += c
                adj[b][a] += c
    out = [(a, b, c) for a in adj for b, c in adj[a].items() if a < b and c > 0]
    return out, set(floating)


def sum_caps(caps):
    total = defaultdict(float)
    for a, b, c in caps:
        total[tuple(sorted((a, b)))] += c
    return [(a, b, c) for (a, b), c in sorted(total.items())]


def reduce_netlist(text, source="the extraction", quiet=None):
    """The reduced netlist of one block; quiet: its quiet nets (default QUIET[its name], or
    none for a block not in QUIET)."""
    header, sub, ports, devices, caps, others = parse(text)
    name = sub.split()[1]
    quiet = set(QUIET.get(name, ()) if quiet is None else quiet)
    nets = set(ports) | {n for d in devices for n in d.nodes} | {n for c in caps for n in c[:2]}
    missing = sorted(quiet - nets)
    if missing:
        raise ValueError(f"{name}: quiet nets not in the netlist: {' '.join(missing)}")
    res_lines, devices, caps, gone = merge_series(devices, ports, caps, quiet)
    mos_lines, rest = merge_mos(devices)
    caps, floating = eliminate_floating(caps, devices, res_lines, ports, others)
    gone = gone | floating
    caps = sum_caps(caps)
    kept = [o for o in others if not (o.split()[1] in gone if len(o.split()) > 1 else False)]
    name = sub.split()[1]
    out = [f"* {name}: {source} reduced by layout/reduce.py (generated; not committed):",
           "* parallel fingers merged, series resistor segments merged, floating conductors",
           "* eliminated by the star-mesh transform, the rest of the wiring capacitance kept",
           sub]
    out += mos_lines + res_lines + [d.line for d in rest]
    out += [f"Cw{k} {a} {b} {fmt(c)}" for k, (a, b, c) in enumerate(caps)]
    out += kept + [f".ends {name}"]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce.py IN.spice OUT.spice")
    text = open(argv[1]).read()
    out = reduce_netlist(text, f"Magic's extraction {argv[1]}")
    with open(argv[2], "w") as f:
        f.write(out)
    count = lambda t, c: sum(1 for l in t.splitlines() if l[:1] in c)
    print(f"reduce: {argv[1]} -> {argv[2]}: devices {count(text, 'Xx')} -> {count(out, 'Xx')}, "
          f"capacitors {count(text, 'Cc')} -> {count(out, 'Cc')}")


if __name__ == "__main__":
    main(sys.argv)
