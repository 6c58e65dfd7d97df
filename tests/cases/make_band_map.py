"""Writes tests/cases/band_map_standin.txt: a made-up stand-in for the behavioural model's band map,
for the band search's tests and development only, not a transistor or model result.

Rows `temp_c band vtune_v f_hz`, the format the model's map writer uses, at -25, 25 and 125 C,
bands 0..7, VTUNE 0.2, 0.6 (held mid during the search) and 1.0 V. An analytic LC tank:
f = 1 / (2 pi sqrt(L C)), C = C0 + band * C_LSB + C_var(VTUNE):
- L(T): the coil's Ls from the specification's table (1.94 nH at -25 C, 1.99 at 25 C, linear
  from 1.99 at 25 to 2.39 at 200 C, so 2.219 at 125 C);
- C0 and the spans: at 25 C band 0 at VTUNE 1.0 V reaches 2.88 GHz and band 7 at 0.2 V 2.13 GHz
  (the architecture's aim, about 2.13 to 2.88 GHz at tt 25 C);
- C_LSB = 2/3 of the varactor's span, so that adjacent bands overlap by a third of a band, the
  architecture's least;
- C_var falls with VTUNE along a tanh (0.25 V wide) about 0.6 V, like a MOS varactor.
Run: python3 tests/cases/make_band_map.py (rewrites the file beside it).
"""

import math
from pathlib import Path

OUT = Path(__file__).resolve().parent / "band_map_standin.txt"
L_H = {-25: 1.94e-9, 25: 1.99e-9, 125: 1.99e-9 + 0.40e-9 * 100 / 175}
F_TOP, F_BOTTOM = 2.88e9, 2.13e9        # Hz at 25 C: band 0 at 1.0 V, band 7 at 0.2 V
V_MID, V_HALF, V_WIDTH = 0.6, 0.4, 0.25  # V
VTUNES = (0.2, 0.6, 1.0)


def c_of(f, l):
    return 1 / ((2 * math.pi * f) ** 2 * l)


C0 = c_of(F_TOP, L_H[25])
C_SPAN = (c_of(F_BOTTOM, L_H[25]) - C0) / (7 * 2 / 3 + 1)   # the varactor's span
C_LSB = 2 / 3 * C_SPAN


def c_var(v):
    """Falls from C_SPAN at 0.2 V to 0 at 1.0 V."""
    t = math.tanh(V_HALF / V_WIDTH)
    return C_SPAN * (math.tanh((V_MID - v) / V_WIDTH) + t) / (2 * t)


def f_hz(temp, band, v):
    return 1 / (2 * math.pi * math.sqrt(L_H[temp] * (C0 + band * C_LSB + c_var(v))))


def main():
    lines = ["# Made-up stand-in for tests, not a transistor or model result: an analytic LC tank",
             "# written by tests/cases/make_band_map.py (its docstring gives the formula).",
             "# temp_c band vtune_v f_hz"]
    for temp in sorted(L_H):
        for band in range(8):
            for v in VTUNES:
                lines.append(f"{temp} {band} {v:.1f} {f_hz(temp, band, v):.6e}")
    OUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
