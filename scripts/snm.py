#!/usr/bin/env python3
"""Read static noise margin from the transfer curves that benches/snm.sp writes.

The bench `snm` runs this as its post script, in the project's root, with the run's
folder in $SIGNOFF_DIR (or given as the first argument). For each mode it reads
snm_fast.dat and snm_ll.dat (ngspice wrdata with wr_singlescale and wr_vecnames: a
header line, then columns: swept input, v(q), v(qb)), where

    v(q)  = f1(in): output of the Q half when its input (standing for QB) is swept,
    v(qb) = f2(in): output of the QB half when its input (standing for Q) is swept.

The butterfly in the (QB, Q) plane is curve 1: (x, f1(x)) and curve 2: (f2(y), y).
The largest axis-parallel square in a lobe bounded by two falling curves has its
lower-left and upper-right corners on the two curves, on a line of slope +1. In axes
turned by 45 degrees, u = (y - x)/sqrt(2) and v = (x + y)/sqrt(2), each falling curve
is a single-valued v(u); the square's side is (v1(u) - v2(u))/sqrt(2) at the best u.
One lobe is where curve 1 lies above curve 2, the other where it lies below; each lobe's
SNM is the largest such side there. If a lobe is missing (a monostable cell), its
largest side is zero or negative.

Prints (mV): read_snm_fast_mv, read_snm_ll_mv (smaller lobe of each mode) and
read_snm_mv (the worse mode), plus each lobe. Exits non-zero, printing no figure, on a
missing, short or garbled input.
"""
import math
import os
import sys

import numpy as np

MODES = (("fast", "snm_fast.dat"), ("ll", "snm_ll.dat"))
MIN_POINTS = 50


class SnmError(Exception):
    """The input cannot give a noise margin."""


def read_curves(path):
    """Return (sweep, f1, f2) arrays from a wrdata file, or raise SnmError."""
    if not os.path.isfile(path):
        raise SnmError(f"{path}: missing")
    rows = []
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise SnmError(f"{path}: empty")
    start = 0
    try:
        [float(t) for t in lines[0].split()]
    except ValueError:
        start = 1  # the vector-name header
    for n, ln in enumerate(lines[start:], start + 1):
        parts = ln.split()
        if len(parts) != 3:
            raise SnmError(f"{path}:{n}: expected 3 columns, got {len(parts)}")
        try:
            rows.append([float(t) for t in parts])
        except ValueError:
            raise SnmError(f"{path}:{n}: not a number: {ln.strip()!r}")
    data = np.array(rows, dtype=float)
    if len(data) < MIN_POINTS:
        raise SnmError(f"{path}: {len(data)} points, need at least {MIN_POINTS}")
    if not np.all(np.isfinite(data)):
        raise SnmError(f"{path}: values that are not finite")
    sweep, f1, f2 = data[:, 0], data[:, 1], data[:, 2]
    if not np.all(np.diff(sweep) > 0):
        raise SnmError(f"{path}: the sweep does not rise monotonically")
    return sweep, f1, f2


def lobes(sweep, f1, f2):
    """Largest-square side of each lobe (lobe where curve 1 is above, lobe below), in V."""
    span = sweep[-1] - sweep[0]
    if span <= 0:
        raise SnmError("the sweep has no span")
    for name, f in (("v(q)", f1), ("v(qb)", f2)):
        if not f[0] - f[-1] > 0.5 * span:
            raise SnmError(f"{name} does not fall across the sweep: not an inverter's curve")
    r2 = math.sqrt(2.0)
    # curve 1: points (x, y) = (s, f1(s)); curve 2: (x, y) = (f2(s), s)
    u1, v1 = (f1 - sweep) / r2, (sweep + f1) / r2
    u2, v2 = (sweep - f2) / r2, (f2 + sweep) / r2
    # a falling curve has u monotonic in the sweep: u1 falls, u2 rises
    if not (np.all(np.diff(u1) < 0) and np.all(np.diff(u2) > 0)):
        raise SnmError("a transfer curve rises somewhere: cannot turn it into v(u)")
    o1, o2 = np.argsort(u1), np.argsort(u2)
    lo, hi = max(u1.min(), u2.min()), min(u1.max(), u2.max())
    if not hi > lo:
        raise SnmError("the two curves do not overlap")
    n = max(4 * len(sweep), 2000)
    u = np.linspace(lo, hi, n)
    d = np.interp(u, u1[o1], v1[o1]) - np.interp(u, u2[o2], v2[o2])
    return d.max() / r2, (-d).max() / r2


def snm_of(path):
    sweep, f1, f2 = read_curves(path)
    a, b = lobes(sweep, f1, f2)
    return a, b, min(a, b)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    out = {}
    try:
        for mode, fname in MODES:
            a, b, s = snm_of(os.path.join(folder, fname))
            out[mode] = (a, b, s)
    except SnmError as err:
        print(f"snm.py: {err}", file=sys.stderr)
        return 1
    for mode, (a, b, s) in out.items():
        print(f"snm_{mode}_lobe1_mv = {a * 1e3:.3f}")
        print(f"snm_{mode}_lobe2_mv = {b * 1e3:.3f}")
        print(f"read_snm_{mode}_mv = {s * 1e3:.3f}")
    worst = min(s for _, _, s in out.values())
    print(f"read_snm_mv = {worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
