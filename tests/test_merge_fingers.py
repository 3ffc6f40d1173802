import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SOURCE)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* cell
.subckt cell a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.9p pd=6u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X2 y vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2u l=0.13u pre_layout=0
X3 y a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X4 y vss cap_cmim l=30u w=30u
Cw0 y vss 2e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def fields(words):
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_fingers_on_the_same_nets_become_one_device():
    found = devices(merge_fingers.merge(EXTRACTED.splitlines(keepends=True)))
    assert set(found) == {"X0", "X2", "X3", "X4"}
    merged = found["X0"]
    assert merged[1:6] == ["y", "a", "vss", "vss", "sg13_lv_nmos"]
    values = fields(merged)
    assert values["w"] == pytest.approx(4e-6)
    assert values["ng"] == 2
    # X1 runs from vss to y, so its source area lands on the drain at y
    assert values["ad"] == pytest.approx(0.9e-12)
    assert values["as"] == pytest.approx(1.7e-12)
    assert values["pd"] == pytest.approx(5e-6)
    assert values["ps"] == pytest.approx(11e-6)


def test_other_lines_are_kept_in_order():
    lines = merge_fingers.merge(EXTRACTED.splitlines(keepends=True))
    assert lines[0] == "* cell\n"
    assert lines[1].startswith(".subckt")
    assert lines[-1].startswith(".ends")
    assert any(line.startswith("Cw0 y vss 2e-15") for line in lines)
    assert any(line.startswith("X4 y vss cap_cmim") for line in lines)


def test_a_device_without_a_size_fails():
    garbled = EXTRACTED.replace(" w=4u", "")
    with pytest.raises(merge_fingers.NetlistError, match="line 6"):
        merge_fingers.merge(garbled.splitlines(keepends=True))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace("w=4u", "w=4x").splitlines(keepends=True))


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(source, tmp_path / "merged.spice")
