"""Draws a GDS to a small PNG for the docs (within width x width pixels), with the kit's layer colours (sg13g2.lyp).

    python3 layout/plot.py build/layout/core.gds doc/layout_core.png [width_px]

Generated plots say so in the docs, beside the run that drew the GDS."""

import os
import sys

import klayout.lay as lay


def plot(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot: the kit's layer properties {lyp} are missing")
    view.load_layer_props(lyp)
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    # the whole cell within width x width pixels, its aspect kept
    aspect = box.height() / max(box.width(), 1e-9)
    if aspect > 1:
        width, height = max(120, int(width / aspect)), width
    else:
        height = max(120, int(width * aspect))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot: {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot.py IN.gds OUT.png [width_px]")
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 640)
