import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_become_one_device():
    text, before, after = merge_fingers.merge(CASE)
    assert (before, after) == (4, 2)
    first = devices(text)[0]
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = parameters(first)
    assert values["w"] == "15u" and values["ng"] == "3" and values["l"] == "1u"
    # the flipped finger's source area lands on the drain side
    assert values["ad"] == "10p" and values["as"] == "11p"
    assert values["pd"] == "100u" and values["ps"] == "110u"
    assert values["pre_layout"] == "0"


def test_other_gate_stays_apart_and_capacitors_are_kept():
    text, _, _ = merge_fingers.merge(CASE)
    second = devices(text)[1]
    assert second[2] == "b" and parameters(second)["ng"] == "1"
    assert "C0 a b 1.5e-15" in text.splitlines()


def test_missing_parameter_fails():
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge(CASE.replace("ad=3p ", ""))


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge(CASE.replace("as=4p", "as=4q"))


def test_no_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError, match="no .subckt"):
        merge_fingers.merge("X0 a g b vss sg13_lv_nmos w=5u l=1u as=1p ad=1p ps=1u pd=1u\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "does not exist" in result.stderr


def test_ports_take_the_schematic_order():
    text, _, _ = merge_fingers.merge(CASE, "pair", ["vss", "g", "b", "a"])
    assert ".subckt pair vss g b a" in text.splitlines()
    assert ".ends pair" in text.splitlines()


def test_other_ports_fail():
    with pytest.raises(merge_fingers.MergeError, match="are not"):
        merge_fingers.merge(CASE, "pair", ["vss", "g", "b", "c"])


def test_node_with_capacitors_only_is_tied():
    text, _, _ = merge_fingers.merge(CASE.replace("Cw0 a b 1.5e-15", "Cw0 a poly 1.5e-15\nCw1 poly vss 2e-15"))
    assert "Rfloat0 poly 0 1e15" in text.splitlines()
    assert not any(line.startswith("Rfloat") and " a " in line for line in text.splitlines())


def test_capacitor_order_is_fixed():
    capacitors = ["Cw0 a b 1.5e-15", "Cw1 g vss 2e-15", "Cw2 a g 0.5f", "Cw3 a g 0.25f"]
    forward = CASE.replace("Cw0 a b 1.5e-15", "\n".join(capacitors))
    backward = CASE.replace("Cw0 a b 1.5e-15", "\n".join(reversed(capacitors)))
    first, _, _ = merge_fingers.merge(forward)
    second, _, _ = merge_fingers.merge(backward)
    assert first == second
    lines = [line for line in first.splitlines() if line.startswith("C")]
    assert lines == ["C0 a b 1.5e-15", "C1 a g 0.25f", "C2 a g 0.5f", "C3 g vss 2e-15"]


def test_garbled_capacitor_fails():
    with pytest.raises(merge_fingers.MergeError, match="capacitor line"):
        merge_fingers.merge(CASE.replace("Cw0 a b 1.5e-15", "Cw0 a"))


def extract_once(gds, folder):
    """One Magic extraction of the op-amp and its merge, in a folder of its own."""
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "build" / "gds" / "opamp.gds").write_bytes(gds.read_bytes())
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "extract.tcl")],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    merged = folder / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                    str(folder / "build" / "extracted" / "opamp_magic.spice"), str(merged)],
                   capture_output=True, check=True)
    return merged.read_text()


def test_two_extractions_give_the_same_netlist(tmp_path):
    # needs the drawn op-amp (make layout) and Magic, and fails without them
    gds = ROOT / "build" / "gds" / "opamp.gds"
    assert gds.is_file(), "build/gds/opamp.gds is missing; run make layout first"
    first = extract_once(gds, tmp_path / "first")
    second = extract_once(gds, tmp_path / "second")
    assert first.count("\nC") > 100
    assert first == second
