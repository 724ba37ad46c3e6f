"""Tests of the repository as a whole: it stands alone."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTSIDE_NAMES = ["architecture.md", "design-review.md", "the plan", "architecture section"]


def test_no_file_names_a_document_outside_the_repository():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files, "git ls-files listed nothing"
    hits = []
    for name in files:
        path = ROOT / name
        if name.endswith(".png") or not path.is_file():
            continue
        text = path.read_text(errors="replace").lower()
        hits += [f"{name}: {word}" for word in OUTSIDE_NAMES if word in text and name != "tests/test_repository.py"]
    print(f"searched {len(files)} files")
    assert not hits, hits
