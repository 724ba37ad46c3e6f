"""Tests of the repository as a whole: it stands alone."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTSIDE_NAMES = ["architecture.md", "design-review.md", "the plan", "architecture section"]
# whole words only: "the planted fault" is not "the plan"
PATTERN = re.compile("|".join(r"\b" + re.escape(name) + r"\b" for name in OUTSIDE_NAMES))


def test_no_file_names_a_document_outside_the_repository():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files, "git ls-files listed nothing"
    hits = []
    for name in files:
        path = ROOT / name
        if name.endswith(".png") or not path.is_file():
            continue
        text = path.read_text(errors="replace").lower()
        if name != "tests/test_repository.py":
            hits += [f"{name}: {found}" for found in PATTERN.findall(text)]
    print(f"searched {len(files)} files")
    assert not hits, hits


def test_the_search_finds_each_name_as_a_word():
    assert PATTERN.findall("see the plan, architecture.md and design-review.md") == ["the plan", "architecture.md", "design-review.md"]
    assert PATTERN.findall("the planted fault and the planner") == []
