#!/usr/bin/env python3
"""Small PNG plots for the README, from the files that a signoff run leaves behind.

  plot_figures.py butterfly FAST.dat LL.dat OUT.png TITLE
      the read butterfly of both modes from the snm bench's wrdata files (sweep, v(q),
      v(qb)), with each mode's SNM as scripts/snm.py computes it
  plot_figures.py layout GDS OUT_DIR
      yd_cell_layout.png, the cell, and yd_array_layout.png, the array's row-0, column-0
      corner, from the array's GDS in the kit's KLayout colours, labelled, with a scale bar
  plot_figures.py access VDD_RUNS TEMP_RUNS OUT.png
      fast and low-leakage access time against supply and against temperature, from the
      run folders of `signoff sim ... read_wl --at vdd=...` and `--at temp=...`
  plot_figures.py standby OUT.png RUNS [RUNS ...]
      the array's standby current asleep and released against temperature, one pair of
      curves for each folder of `signoff sim ... array_standby --at temp=...`
  plot_figures.py macro_standby OUT.png RUNS
      the whole macro's supply current in gated standby and awake with the clock stopped
      against temperature, a pair of curves for each corner of `signoff sim ... gated
      --corner tt,ff_hot --at temp=...`
  plot_figures.py wake_trace DATA OUT.png
      the waveforms of a wake from gated standby, from the wake_trace bench's wrdata file
  plot_figures.py model_supply DATA OUT.png TITLE
      the real-number model's access time against supply in both modes beside the read
      bench's points, from the table that scripts/model_supply.tcl writes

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


# Process and supply of each sign-off corner, for curves whose temperature is swept
CORNER_TEXT = {"tt": "tt, 1.80 V", "ss_cold": "ss, 1.62 V", "ff_hot": "ff, 1.98 V", "sf_cold": "sf, 1.62 V",
               "fs_hot": "fs, 1.98 V"}


def sweep_figures(runs):
    """Figures of each run of a signoff sweep: {(corner, value): {name: number}} from the
    run.log of every folder named CORNER_PARAMETER_VALUE under runs/spec/BENCH."""
    import glob
    import re

    found = {}
    for log in sorted(glob.glob(os.path.join(runs, "spec", "*", "*", "run.log"))):
        m = re.fullmatch(r"(.+?)_(vdd|temp)_(-?[0-9.]+)", os.path.basename(os.path.dirname(log)))
        if not m:
            sys.exit(f"plot_figures: {log} is not in a folder of a sweep")
        figures = {}
        for line in open(log):
            f = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if f:
                try:
                    figures[f.group(1)] = float(f.group(2))
                except ValueError:
                    pass
        found[m.group(1), float(m.group(3))] = figures
    if not found:
        sys.exit(f"plot_figures: no run of a sweep under {runs}")
    return found


def series(found, names):
    """Points (value, figure) of each corner for each name; a missing figure stops the plot."""
    out = {}
    for (corner, value), figures in sorted(found.items(), key=lambda kv: kv[0][1]):
        for name in names:
            if name not in figures:
                sys.exit(f"plot_figures: {name} missing at {corner}, {value}")
            out.setdefault((corner, name), []).append((value, figures[name]))
    return out


def access(vdd_runs, temp_runs, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = (("t_fast_ns", "fast mode", "-o"), ("t_lowleak_ns", "low-leakage mode", "--s"))
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100, sharey=True)
    for ax, runs, label in ((axes[0], vdd_runs, "VDD (V)"), (axes[1], temp_runs, "temperature (C)")):
        points = series(sweep_figures(runs), [n for n, _, _ in names])
        for (corner, name), xy in points.items():
            style, text = next((st, tx) for n, tx, st in names if n == name)
            ax.plot([x for x, _ in xy], [y for _, y in xy], style, lw=1.2, ms=4, label=f"{text}, {corner}")
        ax.set_xlabel(label)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("CLK to Q (ns)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


def model_supply(data, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = []
    for line in open(data):
        if line.strip() and not line.startswith("#"):
            rows.append([float(x) for x in line.split()])
    if len(rows) < 2 or any(len(r) != 5 for r in rows):
        sys.exit(f"plot_figures: {data} holds no table of five columns")
    vdd = [r[0] for r in rows]
    fig, ax = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for col, name, color in ((1, "fast mode", "C0"), (3, "low-leakage mode", "C1")):
        ax.plot(vdd, [r[col] for r in rows], "-", color=color, lw=1.2, label=f"{name}, model")
        ax.plot(vdd, [r[col + 1] for r in rows], "o", color=color, ms=4, label=f"{name}, transistors")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("CLK to Q (ns)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


def standby(out, *runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(4.6, 3.4), dpi=100)
    for k, folder in enumerate(runs):
        points = series(sweep_figures(folder), ["i_array_sleep_na", "i_array_released_na"])
        for (corner, name), xy in points.items():
            asleep = name == "i_array_sleep_na"
            ax.semilogy([x for x, _ in xy], [y for _, y in xy], "-o" if asleep else "--s", color=f"C{k}",
                        lw=1.2, ms=4, label=f"{CORNER_TEXT.get(corner, corner)}, {'sleep asserted' if asleep else 'sleep released'}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("array standby current (nA)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


def macro_standby(out, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(4.6, 3.4), dpi=100)
    points = series(sweep_figures(runs), ["i_standby_ua", "i_awake_ua"])
    corners = sorted({corner for corner, _ in points})
    for (corner, name), xy in sorted(points.items()):
        standby = name == "i_standby_ua"
        ax.semilogy([x for x, _ in xy], [y for _, y in xy], "-o" if standby else "--s",
                    color=f"C{corners.index(corner)}", lw=1.2, ms=4,
                    label=f"{CORNER_TEXT.get(corner, corner)}, {'gated standby' if standby else 'awake, clock stopped'}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("macro supply current (uA)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


def wake_trace(data, out):
    """The wrdata file holds a time column before each vector, in the bench's order."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = ["CLK", "SLEEP", "PWR_G", "VDDP", "RAIL_RDY", "ISO", "WK far end", "FAST", "Q0"]
    rows = []
    for line in open(data):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            sys.exit(f"plot_figures: unparsed line in {data}: {line.strip()}")
    if not rows or len(rows[0]) != 2 * (len(names) + 1):
        sys.exit(f"plot_figures: {data} does not hold the {len(names) + 1} vectors of the wake trace")
    # SLEEP (second vector, column 3) falling through half the clock's swing
    half = 0.5 * max(r[1] for r in rows)
    falls = [b[0] for a, b in zip(rows, rows[1:]) if a[3] > half >= b[3]]
    if not falls:
        sys.exit(f"plot_figures: SLEEP never falls in {data}")
    release = falls[-1]
    t0 = release - 2e-9
    window = [r for r in rows if t0 <= r[0] <= release + 10e-9]
    fig, axes = plt.subplots(len(names) + 1, 1, figsize=(6.0, 7.0), dpi=100, sharex=True)
    for k, name in enumerate(names):
        ax = axes[k]
        ax.plot([(r[0] - t0) * 1e9 for r in window], [r[2 * k + 1] for r in window], lw=1.0, color="C0")
        ax.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=7)
        ax.set_yticks([])
        ax.grid(alpha=0.3)
    ax = axes[-1]
    ax.plot([(r[0] - t0) * 1e9 for r in window], [-1e3 * r[2 * len(names) + 1] for r in window], lw=1.0, color="C3")
    ax.set_ylabel("I(VDD) (mA)", rotation=0, ha="right", va="center", fontsize=7)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.set_xlabel("time from 2 ns before SLEEP falls (ns)")
    fig.tight_layout(h_pad=0.1)
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


# Drawing layers shown in the layout pictures, with the names of the legend
LAYERS = (("n-well", 64, 20), ("diffusion", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("licon", 66, 44),
          ("local interconnect", 67, 20), ("mcon", 67, 44), ("metal 1", 68, 20), ("via1", 68, 44),
          ("metal 2", 69, 20), ("via2", 69, 44), ("metal 3", 70, 20))


def render(gds, cell, box, px_per_um, png):
    """Draw a box of one cell of a GDS file (x1, y1, x2, y2 in um) with the kit's KLayout
    colours; return the fill colour of each layer in LAYERS."""
    import klayout.db as db
    import klayout.lay as lay

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    top = view.cellview(0).layout().cell(cell)
    if top is None:
        sys.exit(f"plot_figures: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    x1, y1, x2, y2 = box
    view.zoom_box(db.DBox(x1, y1, x2, y2))
    view.save_image(png, int((x2 - x1) * px_per_um), int((y2 - y1) * px_per_um))
    colours = {}
    wanted = {(layer, datatype): name for name, layer, datatype in LAYERS}
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        name = wanted.get((current.source_layer, current.source_datatype))
        if name:
            colours[name] = "#%06x" % (current.fill_color & 0xFFFFFF)
        node.next()
    return colours


def layout_figure(gds, cell, box, px_per_um, out, size, labels, arrows, scale_um):
    """A layout picture with net labels beside it, arrows to inner points, a scale bar and a
    legend of the layers."""
    import tempfile

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.patches as patches
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as scratch:
        png = os.path.join(scratch, "layout.png")
        colours = render(gds, cell, box, px_per_um, png)
        image = mpimg.imread(png)
    x1, y1, x2, y2 = box
    fig, ax = plt.subplots(figsize=size, dpi=100)
    ax.imshow(image, extent=(x1, x2, y1, y2), interpolation="nearest")
    ax.set_xlim(x1, x2)
    ax.set_ylim(y1, y2)
    ax.set_xticks([])
    ax.set_yticks([])
    # Label lines at the picture's edges
    for text, side, where in labels:
        if side == "left":
            ax.annotate(text, (x1, where), xytext=(-4, 0), textcoords="offset points", ha="right", va="center",
                        fontsize=7, annotation_clip=False)
        elif side == "right":
            ax.annotate(text, (x2, where), xytext=(4, 0), textcoords="offset points", ha="left", va="center",
                        fontsize=7, annotation_clip=False)
        elif side == "bottom":
            ax.annotate(text, (where, y1), xytext=(0, -4), textcoords="offset points", ha="center", va="top",
                        fontsize=7, annotation_clip=False)
        else:
            ax.annotate(text, (where, y2), xytext=(0, 4), textcoords="offset points", ha="center", va="bottom",
                        fontsize=7, annotation_clip=False)
    # Point at inner features
    for text, point, place in arrows:
        ax.annotate(text, point, xytext=place, ha="center", va="center", fontsize=7, color="white",
                    bbox=dict(boxstyle="round,pad=0.2", fc="black", ec="white", lw=0.6),
                    arrowprops=dict(arrowstyle="->", color="white", lw=0.9))
    # Draw the scale bar below the legend's right end
    bar_y = y1 - 0.3 * (y2 - y1)
    ax.add_patch(patches.Rectangle((x2 - scale_um, bar_y), scale_um, 0.025 * (y2 - y1), color="black",
                                   clip_on=False))
    ax.annotate(f"{scale_um:g} um", (x2 - scale_um, bar_y), xytext=(-4, 0), textcoords="offset points", ha="right",
                va="bottom", fontsize=7, annotation_clip=False)
    handles = [patches.Patch(facecolor=colours[name], edgecolor="black", lw=0.4, label=name)
               for name, _, _ in LAYERS if name in colours]
    ax.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=6, fontsize=6.5,
              frameon=False, handlelength=1.2, columnspacing=1.0)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_figures: wrote {out}")


def layout(gds, out_dir):
    """The cell picture, the picture of the array's row-0, column-0 corner and that of the
    replica column's upper rows."""
    cell_box = (-0.45, -0.45, 9.05, 2.55)
    layout_figure(
        gds, "yd_cell", cell_box, 90, os.path.join(out_dir, "yd_cell_layout.png"), (7.6, 3.1),
        [("VSS", "left", 0.0), ("WK", "left", 0.385), ("WL", "left", 1.665), ("VSS", "right", 0.0),
         ("WK", "right", 0.385), ("WL", "right", 1.665), ("BL", "bottom", 0.85), ("VDD", "bottom", 4.3),
         ("BLB", "bottom", 7.75)],
        [("Q", (2.405, 1.0), (1.9, 0.62)), ("QB", (6.195, 1.0), (6.9, 0.62)),
         ("Q stub", (2.9, 1.295), (2.9, 2.3)), ("QB bridge", (5.5, 1.025), (5.5, 2.3))],
        1.0)
    corner_box = (-4.8, -3.9, 26.3, 6.8)
    layout_figure(
        gds, "yd_array", corner_box, 40, os.path.join(out_dir, "yd_array_layout.png"), (9.6, 4.3),
        [("WL0", "left", 1.665), ("WL1", "left", 2.535), ("WL2", "left", 5.865), ("VSS join", "left", -2.6),
         ("row 0", "right", 1.05), ("row 1", "right", 3.15), ("row 2", "right", 5.25), ("VSS rail", "right", 0.0),
         ("VSS rail", "right", 4.2), ("bitline contacts", "right", 2.1), ("WK", "bottom", -4.05),
         ("VSS", "bottom", -1.41), ("BL0", "top", 0.85), ("BLB0", "top", 7.75), ("BLB1", "top", 9.45),
         ("BL1", "top", 16.35), ("BL2", "top", 18.05), ("BLB2", "top", 24.95)],
        [("substrate tap", (8.6, 4.2), (11.5, -1.0)), ("n-well tap", (12.9, 4.2), (15.5, -1.0)),
         ("WK trunk", (-4.05, 3.0), (-2.6, 6.2)), ("VSS trunk", (-1.41, 3.5), (2.5, 6.2)),
         ("VSS join, its middle (x = 68.8 um) the pin", (24.0, -2.6), (10.0, -2.6))],
        5.0)
    replica_box = (128.0, 14.0, 152.0, 37.5)
    layout_figure(
        gds, "yd_array", replica_box, 30, os.path.join(out_dir, "yd_replica_layout.png"), (7.2, 7.4),
        [("column 15", "bottom", 133.3), ("replica column", "bottom", 141.9), ("row 8", "left", 17.85),
         ("row 15", "left", 32.55), ("RWL", "top", 149.9)],
        [("RWL along the top (metal 1)", (134.0, 35.3), (134.0, 36.7)),
         ("RWL down to rows 8 to 15 (metal 2)", (148.9, 26.0), (140.0, 15.3))],
        5.0)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "butterfly":
        butterfly(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "layout":
        layout(*sys.argv[2:])
    elif len(sys.argv) == 5 and sys.argv[1] == "access":
        access(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "macro_standby":
        macro_standby(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "wake_trace":
        wake_trace(*sys.argv[2:])
    elif len(sys.argv) == 5 and sys.argv[1] == "model_supply":
        model_supply(*sys.argv[2:])
    elif len(sys.argv) >= 4 and sys.argv[1] == "standby":
        standby(*sys.argv[2:])
    else:
        sys.stderr.write(__doc__)
        sys.exit(2)
