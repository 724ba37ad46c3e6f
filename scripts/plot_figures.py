#!/usr/bin/env python3
"""Small PNG plots for the README, from the files that a signoff run leaves behind.

  plot_figures.py butterfly FAST.dat LL.dat OUT.png TITLE
      the read butterfly of both modes from the snm bench's wrdata files (sweep, v(q),
      v(qb)), with each mode's SNM as scripts/snm.py computes it

Needs matplotlib (pip install matplotlib); not run by CI.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import snm  # noqa: E402


def butterfly(fast, ll, out, title):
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


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "butterfly":
        butterfly(*sys.argv[2:])
    else:
        sys.stderr.write(__doc__)
        sys.exit(2)
