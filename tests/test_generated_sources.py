"""The committed schematics that a script types out equal what the script writes now."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_periphery_schematics_are_the_generators_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_periph_sch.py"), str(tmp_path)], check=True, cwd=ROOT)
    names = sorted(p.name for p in tmp_path.glob("*.sch"))
    assert names == ["yd_pre_col.sch", "yd_sa_slice.sch", "yd_wr_col.sch", "yd_wr_drv.sch"]
    for name in names:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
