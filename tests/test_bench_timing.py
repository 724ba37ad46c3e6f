"""Timing of every committed bench deck, read from the deck's text.

Every PWL source's times must strictly increase. In the macro decks, every address, data,
CEN and WEN change must start 0.1 ns after a rising clock edge, SLEEP and LL must not
move within 0.2 ns of one, and every Q check (meas ... find ... at=) must lie 0.1 ns
before the next rising edge or the end of the run.
"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "blocks").glob("*.sp"))
MACRO_DECKS = [d for d in DECKS if re.search(r"^X1 clk cen wen ", d.read_text(), re.M)]
LAUNCH = 0.1
CHECK_BEFORE = 0.1
TOL = 1e-6
SCALE = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3}


def ns(token, params=None):
    """A SPICE time as ns: 12.5n, 0, 1e-9, or a sum of those and the deck's .params in
    braces ({2.6n+tsae})."""
    if token.startswith("{") and token.endswith("}"):
        terms = re.findall(r"([-+]?)\s*([^-+\s]+)", token[1:-1])
        assert terms, f"not a time: {token}"
        total = 0.0
        for sign, term in terms:
            value = ns((params or {})[term.lower()] if term.lower() in (params or {}) else term)
            total += -value if sign == "-" else value
        return total
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)s?", token, re.I)
    assert m, f"not a plain time: {token}"
    value = float(m.group(1))
    return value * SCALE[m.group(2).lower()] if m.group(2) else value * 1e9


def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def pwl_sources(text):
    """Name and (ns, value text) points of every PWL voltage source."""
    sources = {}
    params = {k.lower(): v for k, v in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I)}
    for line in logical_lines(text):
        m = re.match(r"^(V\S+)\s+(\S+)\s+\S+\s+PWL\s*\((.*)\)\s*$", line, re.I)
        if m:
            words = m.group(3).split()
            assert len(words) % 2 == 0, f"{m.group(1)}: odd number of PWL words"
            sources[m.group(1).lower()] = [(ns(words[i], params), words[i + 1]) for i in range(0, len(words), 2)]
    return sources


def transitions(points):
    """Start and end times of each change of level."""
    return [(points[i][0], points[i + 1][0]) for i in range(len(points) - 1) if points[i][1] != points[i + 1][1]]


def rising_edges(sources):
    clk = sources["vclk"]
    return [t0 for t0, t1 in transitions(clk) if clk[[p[0] for p in clk].index(t1)][1] != "0"]


def end_of_run(text):
    m = re.search(r"^tran\s+\S+\s+(\S+)", text, re.M)
    assert m, "no tran line"
    return ns(m.group(1))


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: str(p.relative_to(ROOT)))
def test_pwl_times_strictly_increase(deck):
    print(f"reading {deck.relative_to(ROOT)}")
    for name, points in pwl_sources(deck.read_text()).items():
        times = [t for t, _ in points]
        bad = [(a, b) for a, b in zip(times, times[1:]) if not b > a]
        assert not bad, f"{deck.name} {name}: times do not increase at {bad[:3]}"


def test_macro_decks_are_found():
    names = {d.name for d in MACRO_DECKS}
    assert {"read.sp", "checker.sp", "pattern.sp", "power.sp", "wake.sp", "b2b.sp", "modes.sp"} <= names


@pytest.mark.parametrize("deck", MACRO_DECKS, ids=lambda p: p.name)
def test_inputs_launch_just_after_a_rising_edge(deck):
    sources = pwl_sources(deck.read_text())
    edges = rising_edges(sources)
    assert len(edges) > 3
    for name, points in sources.items():
        pin = name[1:]
        if not re.fullmatch(r"a[0-5]|d[0-3]|cen|wen|sleep|ll", pin):
            continue
        for start, end in transitions(points):
            assert end - start == pytest.approx(0.1, abs=TOL), f"{deck.name} {name}: edge at {start} ns"
            nearest = min(edges, key=lambda e: abs(start - e))
            if pin in ("sleep", "ll"):
                assert abs(start - nearest) > 0.2 - TOL, f"{deck.name} {name}: moves at {start} ns, by the edge at {nearest} ns"
            else:
                assert start - nearest == pytest.approx(LAUNCH, abs=TOL), \
                    f"{deck.name} {name}: launched at {start} ns, the nearest rising edge is at {nearest} ns"


@pytest.mark.parametrize("deck", MACRO_DECKS, ids=lambda p: p.name)
def test_checks_lie_just_before_the_next_edge(deck):
    text = deck.read_text()
    edges = rising_edges(pwl_sources(text))
    ends = edges + [end_of_run(text)]
    checks = [ns(t) for t in re.findall(r"^meas tran \S+ find v\(q\d\) at=(\S+)", text, re.M)]
    assert checks, f"{deck.name}: no Q checks"
    for t in checks:
        following = [e for e in ends if e > t]
        assert following, f"{deck.name}: check at {t} ns after the end of the run"
        assert following[0] - t == pytest.approx(CHECK_BEFORE, abs=TOL), \
            f"{deck.name}: check at {t} ns, next rising edge at {following[0]} ns"
