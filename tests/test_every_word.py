"""Tests of scripts/every_word.tcl: the slowest words read from the every-word decks' logs."""
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def logs(fast=None, lowleak=None, bits=128, drop=None):
    """Run logs of the four decks: 3.1 ns fast and 3.9 ns low-leakage for every word,
    with the given words slower."""
    fast, lowleak = fast or {}, lowleak or {}
    out = {}
    for p in range(4):
        lines = [f"bits_correct = {bits}", "reads_checked = 128", "fast_sense_margin_ns = 2.4",
                 f"ll_sense_margin_ns = {1.5 + 0.01 * p}"]
        for a in range(16 * p, 16 * p + 16):
            lines.append(f"t_fast_w{a}_ns = {fast.get(a, 3.1)}")
            lines.append(f"t_lowleak_w{a}_ns = {lowleak.get(a, 3.9)}")
        out[p] = "\n".join(line for line in lines if line.split(" = ")[0] != drop) + "\n"
    return out


def report(tmp_path, texts, stamp=True):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    out = tmp_path / "out"
    for p, text in texts.items():
        folder = out / "spec" / f"every_word_{p}" / "ss_cold"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text(text)
    if stamp:
        (tmp_path / "out.commit").write_text("abc1234\n")
    result = tmp_path / "every_word.md"
    env = {"PATH": "/usr/bin:/bin", "OUT": str(out), "RESULT": str(result)}
    print(f"running every_word.tcl --report-only on {out}")
    done = subprocess.run([tclsh, str(ROOT / "scripts" / "every_word.tcl"), "--report-only"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done, result


def test_the_slowest_word_of_each_mode_is_named(tmp_path):
    done, result = report(tmp_path, logs(fast={45: 3.2}, lowleak={7: 4.05}))
    assert done.returncode == 0
    text = result.read_text()
    slowest = next(line for line in text.splitlines() if line.startswith("| slowest"))
    assert "3.2000 ns, word 45 (row 11, mux position 1)" in slowest
    assert "4.0500 ns, word 7 (row 1, mux position 3)" in slowest
    assert "on commit abc1234" in text
    # the row of row 11 holds word 45's pair of figures at position 1
    assert "| 11 | 3.100 / 3.900 | 3.200 / 3.900 | 3.100 / 3.900 | 3.100 / 3.900 |" in text
    assert "| least sense margin of the run | 2.400 | 1.500 |" in text


def test_words_within_a_picosecond_are_named_together_slowest_first(tmp_path):
    done, result = report(tmp_path, logs(fast={3: 3.2, 60: 3.2005, 9: 3.198}))
    assert done.returncode == 0
    slowest = next(line for line in result.read_text().splitlines() if line.startswith("| slowest"))
    fast = slowest.split(" | ")[1]
    assert fast.index("word 60") < fast.index("word 3 ") and "word 9 " not in fast


def test_a_missing_figure_fails(tmp_path):
    done, result = report(tmp_path, logs(drop="t_lowleak_w17_ns"))
    assert done.returncode != 0 and "t_lowleak_w17_ns" in done.stderr
    assert not result.exists()


def test_a_wrong_bit_fails(tmp_path):
    done, result = report(tmp_path, logs(bits=127))
    assert done.returncode != 0 and "127 of 128" in done.stderr


def test_a_missing_deck_fails(tmp_path):
    texts = logs()
    del texts[2]
    done, _ = report(tmp_path, texts)
    assert done.returncode != 0 and "every_word_2" in done.stderr


def test_a_run_without_its_commit_fails(tmp_path):
    done, _ = report(tmp_path, logs(), stamp=False)
    assert done.returncode != 0 and "commit" in done.stderr
