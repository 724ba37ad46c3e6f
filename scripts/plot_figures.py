#!/usr/bin/env python3
"""Small PNG plots for the README, from the files that a signoff run leaves behind.

  plot_figures.py butterfly FAST.dat LL.dat OUT.png TITLE
      the read butterfly of both modes from the snm bench's wrdata files (sweep, v(q),
      v(qb)), with each mode's SNM as scripts/snm.py computes it
  plot_figures.py layout GDS CELL OUT.png WIDTH
      a picture of one cell of a GDS file in the kit's KLayout colours, WIDTH pixels wide

The butterfly needs matplotlib (pip install matplotlib), the layout KLayout's Python
module (the machine's $PYTHON_EXE has it); neither is run by CI.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def butterfly(fast, ll, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import snm

    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for path, name, style in ((fast, "fast (WK high)", "-"), (ll, "low-leakage (WK low)", "--")):
        x, f1, f2 = snm.read_curves(path)
        lobes = snm.lobes(x, f1, f2)
        ax.plot(x, f1, style, color="C0", lw=1.2)
        ax.plot(f2, x, style, color="C1", lw=1.2)
        ax.plot([], [], style, color="k", label=f"{name}: SNM {1e3 * min(lobes):.0f} mV")
    ax.set_xlabel("QB (V)")
    ax.set_ylabel("Q (V)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def layout(gds, cell, out, width):
    import klayout.lay as lay

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot_figures: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = int(width)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(out, width, height)
    print(f"plot_figures: wrote {out} ({width} x {height} px, {box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "butterfly":
        butterfly(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "layout":
        layout(*sys.argv[2:])
    else:
        sys.stderr.write(__doc__)
        sys.exit(2)
