"""The leaf schematics drawn with wires netlist to the devices of tests/cases/leaf_netlists.spice.

Each drawn schematic is netlisted with xschem as the Makefile does. Instance names,
models, every parameter (W, L, nf, junction areas and perimeters) and the port order
must be equal. Nets must be equal up to a renaming of internal nets, one to one, except
the internal nets that benches and the array reach by name, which must keep them.
"""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leaf_netlists.spice"
XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
CELLS = ["yd_half", "yd_cell", "yd_pre_col", "yd_wr_col", "yd_wr_drv", "yd_sa_slice", "yd_dec_wldrv", "yd_dec_dly2",
         "yd_pwr", "yd_clamp"]

# Internal nets that benches and the model bench probe by name
KEPT = {"yd_half": {"MID"}, "yd_cell": {"Q", "QB"}, "yd_sa_slice": {"QI", "QBI", "SETN", "RSTN"},
        "yd_pwr": {"PWR_G", "RDX"}}


def parse(text):
    """Subcircuits of a netlist: name -> (ports, {instance: (nets, model, params)})."""
    text = re.sub(r"\n\+", " ", text.replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        devices = {}
        for line in match.group(3).splitlines():
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            if tokens[0] in devices:
                raise ValueError(f"{match.group(1)}: instance {tokens[0]} twice")
            devices[tokens[0]] = (tuple(words[:-1]), words[-1], params)
        found[match.group(1)] = (match.group(2).split(), devices)
    if not found:
        raise ValueError("no .subckt found")
    return found


def differences(expected, actual, kept=()):
    """What differs between two parsed subcircuits, as a list of messages."""
    (ports, want), (got_ports, got) = expected, actual
    errors = []
    if ports != got_ports:
        errors.append(f"ports {got_ports} instead of {ports}")
    if sorted(want) != sorted(got):
        errors.append(f"instances {sorted(got)} instead of {sorted(want)}")
    fixed = set(ports) | set(kept)
    rename = {}
    for name in sorted(set(want) & set(got)):
        nets, model, params = want[name]
        got_nets, got_model, got_params = got[name]
        if (model, params) != (got_model, got_params):
            errors.append(f"{name}: {got_model} {got_params} instead of {model} {params}")
        if len(nets) != len(got_nets):
            errors.append(f"{name}: {len(got_nets)} terminals instead of {len(nets)}")
            continue
        for net, got_net in zip(nets, got_nets):
            if net in fixed or got_net in fixed:
                if net != got_net:
                    errors.append(f"{name}: {got_net} where {net} was")
            elif rename.setdefault(net, got_net) != got_net:
                errors.append(f"{name}: internal net {net} split into {rename[net]} and {got_net}")
    merged = {}
    for net, got_net in rename.items():
        merged.setdefault(got_net, []).append(net)
    errors += [f"internal nets {sorted(nets)} joined as {got_net}" for got_net, nets in merged.items() if len(nets) > 1]
    return errors


@pytest.fixture(scope="module")
def expected():
    return parse(CASES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("leaf")
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    netlists = {}
    for cell in CELLS:
        print(f"netlisting xschem/{cell}.sch")
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
                        "-o", str(out), "-N", f"{cell}.spice", f"{cell}.sch"],
                       cwd=ROOT / "xschem", env=env, check=True, capture_output=True)
        path = out / f"{cell}.spice"
        if not path.exists():
            pytest.fail(f"xschem wrote no netlist of {cell}")
        netlists[cell] = parse(path.read_text())
    return netlists


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_schematic_keeps_devices_and_nets(cell, expected, drawn):
    assert cell in drawn[cell], f"no .subckt {cell} in the netlist"
    errors = differences(expected[cell], drawn[cell][cell], KEPT.get(cell, ()))
    assert not errors, errors


def test_every_case_is_checked(expected):
    assert sorted(expected) == sorted(CELLS)


def test_a_moved_wire_is_caught(expected):
    ports, devices = expected["yd_sa_slice"]
    moved = dict(devices)
    nets, model, params = moved["XMN1"]
    moved["XMN1"] = ((nets[1], nets[0]) + nets[2:], model, params)
    assert differences(expected["yd_sa_slice"], (ports, moved), KEPT["yd_sa_slice"])


def test_a_joined_internal_net_is_caught(expected):
    ports, devices = expected["yd_dec_dly2"]
    joined = dict(devices)
    nets, model, params = joined["XMP3"]
    joined["XMP3"] = (("X",) + nets[1:], model, params)  # drain PM shorted to X
    errors = differences(expected["yd_dec_dly2"], (ports, joined))
    assert any("joined" in e or "split" in e for e in errors), errors


def test_a_renamed_kept_net_is_caught(expected):
    ports, devices = expected["yd_half"]
    renamed = {name: (tuple("net9" if n == "MID" else n for n in nets), model, params)
               for name, (nets, model, params) in devices.items()}
    assert not differences(expected["yd_half"], (ports, renamed))
    assert differences(expected["yd_half"], (ports, renamed), KEPT["yd_half"])


def test_a_changed_size_or_missing_device_is_caught(expected):
    ports, devices = expected["yd_pre_col"]
    wider = dict(devices)
    nets, model, params = wider["XMPEQ"]
    wider["XMPEQ"] = (nets, model, dict(params, W="0.84"))
    assert differences(expected["yd_pre_col"], (ports, wider))
    fewer = {k: v for k, v in devices.items() if k != "XMPU2"}
    assert differences(expected["yd_pre_col"], (ports, fewer))


def test_a_garbled_netlist_fails():
    with pytest.raises(ValueError):
        parse("XMP1 a b c d sky130_fd_pr__pfet_01v8 W=1\n")
