"""Tests of scripts/gen_array_standby.tcl, the writer of benches/array_standby.sp."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_array_standby.tcl"


def written(tmp_path):
    out = tmp_path / "array_standby.sp"
    subprocess.run(["tclsh", str(SCRIPT), "--out", str(out)], check=True, cwd=ROOT, capture_output=True)
    return out.read_text()


def test_committed_deck_is_the_generators_output(tmp_path):
    assert written(tmp_path) == (ROOT / "benches" / "array_standby.sp").read_text()


def test_both_arrays_preload_a_checkerboard(tmp_path):
    text = written(tmp_path)
    for tag in "sr":
        found = {}
        for r, c, q, qb, half in re.findall(
                rf"^\.ic v\(xarr{tag}\.xr(\d+)c(\d+)_q\)=(\S+) v\(xarr{tag}\.xr\1c\2_qb\)=(\S+) "
                rf"v\(xarr{tag}\.xr\1c\2_(x[12])_mid\)=0$", text, re.M):
            bit = (int(r) + int(c)) % 2
            assert (q, qb, half) == (("{vdd}", "0", "x2") if bit else ("0", "{vdd}", "x1"))
            found[int(r), int(c)] = bit
        assert len(found) == 256


def test_sleep_is_asserted_in_one_array_and_released_in_the_other(tmp_path):
    text = written(tmp_path)
    assert re.search(r"^Xbwks lo_s 0 0 vddb vddb wks sky130_fd_sc_hd__buf_2$", text, re.M)
    assert re.search(r"^Xbwkr hi_s 0 0 vddb vddb wkr sky130_fd_sc_hd__buf_2$", text, re.M)
    # every word line and RWL low through a kit buffer, every precharge gate low
    for tag in "sr":
        for r in range(16):
            assert re.search(rf"^Xbwl{tag}{r} lo_s 0 0 vddb vddb wl{tag}{r} sky130_fd_sc_hd__buf_2$", text, re.M)
        assert re.search(rf"^Xbrwl{tag} lo_s 0 0 vddb vddb rwl{tag} sky130_fd_sc_hd__buf_2$", text, re.M)
        assert re.search(rf"^Xbpre{tag} lo_s ", text, re.M)
        assert len(re.findall(rf"^XMP\w+{tag}\d+ \S+ pre{tag} \S+ vp{tag} ", text, re.M)) == 48
        # the replica bitlines precharged like a column
        assert re.search(rf"^XMPU1{tag}r rbl{tag} pre{tag} vp{tag} vp{tag} ", text, re.M)
        assert re.search(rf"^XMPU2{tag}r rblb{tag} pre{tag} vp{tag} vp{tag} ", text, re.M)
        assert re.search(rf"^XMPEQ{tag}r rbl{tag} pre{tag} rblb{tag} vp{tag} ", text, re.M)
    joined = re.sub(r"\n\+", "", text)
    assert re.search(r"^Xarrs (bls\d+ ){16}(blbs\d+ ){16}(wls\d+ ){16}rbls rblbs rwls wks vas 0 yd_array$", joined, re.M)
    assert re.search(r"^Xarrr (blr\d+ ){16}(blbr\d+ ){16}(wlr\d+ ){16}rblr rblbr rwlr wkr var 0 yd_array$", joined, re.M)


def test_current_is_averaged_late_and_the_reduction_printed(tmp_path):
    text = written(tmp_path)
    assert "tran 1n 400n 0 10n" in text
    for source in ("VAs", "VPs", "VAr", "VPr"):
        assert f"avg i({source}) from=300n to=400n" in text
    assert "let reduction_pct = 100*(1 - (i_vas + i_vps)/(i_var + i_vpr))" in text
    assert 'echo "reduction_pct = $&reduction_pct"' in text
    assert "set num_threads=1" in text


def test_bad_arguments_fail(tmp_path):
    r = subprocess.run(["tclsh", str(SCRIPT), "--wrong", str(tmp_path / "x.sp")], cwd=ROOT, capture_output=True)
    assert r.returncode != 0
    assert not (tmp_path / "x.sp").exists()
