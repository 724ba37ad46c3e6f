#!/usr/bin/env python3
"""Small PNG plots for the README, from the files that a signoff run leaves behind.

  plot_figures.py butterfly FAST.dat LL.dat OUT.png TITLE
      the read butterfly of both modes from the snm bench's wrdata files (sweep, v(q),
      v(qb)), with each mode's SNM as scripts/snm.py computes it
  plot_figures.py layout GDS CELL OUT.png WIDTH
      a picture of one cell of a GDS file in the kit's KLayout colours, WIDTH pixels wide
  plot_figures.py access VDD_RUNS TEMP_RUNS OUT.png
      fast and low-leakage access time against supply and against temperature, from the
      run folders of `signoff sim ... read_wl --at vdd=...` and `--at temp=...`
  plot_figures.py standby OUT.png RUNS [RUNS ...]
      the array's standby current asleep and released against temperature, one pair of
      curves for each folder of `signoff sim ... array_standby --at temp=...`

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
    elif len(sys.argv) == 5 and sys.argv[1] == "access":
        access(*sys.argv[2:])
    elif len(sys.argv) >= 4 and sys.argv[1] == "standby":
        standby(*sys.argv[2:])
    else:
        sys.stderr.write(__doc__)
        sys.exit(2)
