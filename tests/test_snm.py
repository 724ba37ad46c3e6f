"""Tests of scripts/snm.py, the read-SNM measurement of the bench snm.

Known answers come from ideal step inverters: inverter 1 gives VDD below its trip t1
and L1 above it, inverter 2 the same with t2 and L2. In the (QB, Q) plane the lobes are
rectangles, so the largest squares are
    lobe A (Q high): min(t1 - L2, VDD - t2)
    lobe B (Q low):  min(VDD - t1, t2 - L1).
A finite-gain case is checked against a brute-force search over square positions.
"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("snm", ROOT / "scripts" / "snm.py")
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 1e-3
TOL = 3e-3  # one or two sweep steps


def step_inv(x, trip, low, vdd=VDD):
    return np.where(x < trip, vdd, low)


def write_dat(path, sweep, f1, f2, header=True):
    with open(path, "w") as fh:
        if header:
            fh.write(" v-sweep        v(q)           v(qb)         \n")
        for s, a, b in zip(sweep, f1, f2):
            fh.write(f" {s:.7e}  {a:.7e}  {b:.7e} \n")


def sweep(vdd=VDD):
    return np.arange(0.0, vdd + STEP / 2, STEP)


def test_ideal_steps_equal_lobes():
    s = sweep()
    a, b = snm.lobes(s, step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))
    assert a == pytest.approx(0.9, abs=TOL)
    assert b == pytest.approx(0.9, abs=TOL)


def test_unequal_lobes_known_values():
    s = sweep()
    # t1 0.7, L1 0.2; t2 0.9, L2 0.3: lobe A = min(0.4, 0.9) = 0.4, lobe B = min(1.1, 0.7) = 0.7
    a, b = snm.lobes(s, step_inv(s, 0.7, 0.2), step_inv(s, 0.9, 0.3))
    assert a == pytest.approx(0.4, abs=TOL)
    assert b == pytest.approx(0.7, abs=TOL)


def test_lobes_swapped_smaller_is_chosen(tmp_path):
    s = sweep()
    f1, f2 = step_inv(s, 0.7, 0.2), step_inv(s, 0.9, 0.3)
    write_dat(tmp_path / "one.dat", s, f1, f2)
    write_dat(tmp_path / "two.dat", s, f2, f1)
    a1, b1, m1 = snm.snm_of(tmp_path / "one.dat")
    a2, b2, m2 = snm.snm_of(tmp_path / "two.dat")
    assert a1 < b1 and a2 > b2  # the small lobe comes first, then second
    assert m1 == pytest.approx(0.4, abs=TOL)
    assert m2 == pytest.approx(0.4, abs=TOL)


def test_scaling_by_two_doubles_the_margin():
    # the same butterfly at twice the voltages: catches a lost factor (sqrt 2, 2)
    s1 = sweep(0.9)
    a1, b1 = snm.lobes(s1, step_inv(s1, 0.35, 0.1, 0.9), step_inv(s1, 0.45, 0.15, 0.9))
    s2 = sweep(1.8)
    a2, b2 = snm.lobes(s2, step_inv(s2, 0.7, 0.2), step_inv(s2, 0.9, 0.3))
    assert a1 == pytest.approx(0.2, abs=TOL)
    assert a2 == pytest.approx(2 * a1, abs=2 * TOL)
    assert b2 == pytest.approx(2 * b1, abs=2 * TOL)


def brute_force(s, f1, f2):
    """Largest axis-parallel square in each lobe, by search (independent of the rotation)."""
    # curve 1: y = f1(x) falling; curve 2: x = f2(y) falling, i.e. y = f2^-1(x)
    def c1(x):
        return np.interp(x, s, f1)

    def c2x(y):
        return np.interp(y, s, f2)

    best_a = best_b = 0.0
    for y0 in s[::5]:
        x0 = c2x(y0)  # a point on curve 2
        # lobe A: lower-left corner on curve 2, upper-right must stay under curve 1
        lo, hi = 0.0, VDD
        for _ in range(40):
            mid = (lo + hi) / 2
            ok = y0 + mid <= c1(x0 + mid) and x0 + mid <= VDD
            lo, hi = (mid, hi) if ok else (lo, mid)
        best_a = max(best_a, lo)
        # lobe B: upper-right corner on curve 2, lower-left must stay above curve 1
        lo, hi = 0.0, VDD
        for _ in range(40):
            mid = (lo + hi) / 2
            ok = y0 - mid >= c1(x0 - mid) and x0 - mid >= 0
            lo, hi = (mid, hi) if ok else (lo, mid)
        best_b = max(best_b, lo)
    return best_a, best_b


def test_finite_gain_against_brute_force():
    s = sweep()

    def inv(x, vm, gain, low):
        return low + (VDD - low) / (1 + np.exp(gain * (x - vm)))

    f1, f2 = inv(s, 0.65, 25.0, 0.25), inv(s, 0.95, 12.0, 0.15)
    a, b = snm.lobes(s, f1, f2)
    ba, bb = brute_force(s, f1, f2)
    assert a == pytest.approx(ba, abs=5e-3)
    assert b == pytest.approx(bb, abs=5e-3)
    assert abs(a - b) > 0.02  # the case is unequal


def test_monostable_cell_gives_no_lobe():
    s = sweep()
    # inverter 1's low level (0.85) lies above inverter 2's trip (0.8): the Q-low lobe
    # is missing (step formula: min(0.9, 0.8 - 0.85) = -0.05)
    a, b = snm.lobes(s, step_inv(s, 0.9, 0.85), step_inv(s, 0.8, 0.0))
    # the curves still touch at the corner (0, VDD), so the missing lobe reads zero
    assert b <= 1e-9
    assert a == pytest.approx(0.9, abs=TOL)


def test_main_picks_worse_mode_both_orders(tmp_path, capsys):
    s = sweep()
    big = (step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))  # 900 mV
    small = (step_inv(s, 0.7, 0.2), step_inv(s, 0.9, 0.3))  # 400 mV
    for fast, ll in ((big, small), (small, big)):
        write_dat(tmp_path / "snm_fast.dat", s, *fast)
        write_dat(tmp_path / "snm_ll.dat", s, *ll)
        assert snm.main(["snm.py", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        line = [ln for ln in out.splitlines() if ln.startswith("read_snm_mv = ")]
        assert len(line) == 1
        assert float(line[0].split("=")[1]) == pytest.approx(400.0, abs=3.0)


def test_reads_dir_from_environment(tmp_path, capsys, monkeypatch):
    s = sweep()
    write_dat(tmp_path / "snm_fast.dat", s, step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))
    write_dat(tmp_path / "snm_ll.dat", s, step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["snm.py"]) == 0
    line = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("read_snm_mv")]
    assert float(line[0].split("=")[1]) == pytest.approx(900.0, abs=3.0)


def _good(tmp_path):
    s = sweep()
    write_dat(tmp_path / "snm_fast.dat", s, step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))
    write_dat(tmp_path / "snm_ll.dat", s, step_inv(s, 0.9, 0.0), step_inv(s, 0.9, 0.0))


def _fails(tmp_path, capsys):
    rc = snm.main(["snm.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc != 0
    assert "read_snm_mv" not in out


def test_missing_file_fails(tmp_path, capsys):
    _good(tmp_path)
    (tmp_path / "snm_ll.dat").unlink()
    _fails(tmp_path, capsys)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main(["snm.py"]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out


def test_truncated_case_file_fails(tmp_path, capsys):
    _good(tmp_path)
    (tmp_path / "snm_fast.dat").write_text((CASES / "snm_truncated.dat").read_text())
    _fails(tmp_path, capsys)


@pytest.mark.parametrize("garble", ["text", "nan", "columns", "empty", "sweep", "flat"])
def test_garbled_input_fails(tmp_path, capsys, garble):
    _good(tmp_path)
    p = tmp_path / "snm_fast.dat"
    lines = p.read_text().splitlines()
    if garble == "text":
        lines[300] = " 3.0e-01  oops  1.8e+00"
    elif garble == "nan":
        lines[300] = " 3.0000000e-01  nan  1.8000000e+00"
    elif garble == "columns":
        lines[300] = " 3.0000000e-01  1.8000000e+00"
    elif garble == "empty":
        lines = []
    elif garble == "sweep":
        lines[300], lines[301] = lines[301], lines[300]
    elif garble == "flat":
        lines = [lines[0]] + [f" {i * 1e-3:.7e}  1.0e+00  1.0e+00" for i in range(1000)]
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_ngspice_format_parses():
    # a file as ngspice's wrdata writes it (header, padded columns): the first lines
    # of a tt run of benches/snm.sp, fast mode, kept as a case
    s, f1, f2 = snm.read_curves(CASES / "snm_tt_fast.dat")
    assert s[0] == 0.0 and s[-1] == pytest.approx(1.8, abs=1e-6)
    assert f1[0] == pytest.approx(1.8, abs=0.01) and f1[-1] < 0.4
    a, b = snm.lobes(s, f1, f2)
    assert 0.2 < a < 0.6 and 0.2 < b < 0.6
    assert not math.isnan(a)
