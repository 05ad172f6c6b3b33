"""Known-answer tests of the finger merge of the extracted tank"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers as mf

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X") and "sg13_" in line]


def values(line):
    return {key: mf.number(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_two_switch_fingers_become_one_device_with_areas_on_their_own_nets():
    text, fingers, count = mf.merge((CASES / "fingers_switch.spice").read_text())
    assert (fingers, count) == (2, 1)
    (line,) = devices(text)
    assert line.split()[:6] == ["X1", "an", "g", "ap", "vss", "sg13_lv_nmos"]
    found = values(line)
    assert found["w"] == pytest.approx(6e-6)
    assert found["ng"] == 2
    # an is the drain of the first finger and the source of the second
    assert found["ad"] == pytest.approx(0.57e-12 + 0.30e-12)
    assert found["as"] == pytest.approx(0.57e-12 + 0.27e-12)
    assert found["pd"] == pytest.approx(3.38e-6 + 1.70e-6)
    assert found["ps"] == pytest.approx(3.38e-6 + 1.60e-6)


def test_varactor_fingers_keep_rfmode_and_their_whole_diffusion():
    text, fingers, count = mf.merge((CASES / "fingers_varactor.spice").read_text())
    assert (fingers, count) == (4, 1)
    (line,) = devices(text)
    found = values(line)
    assert "rfmode=1" in line and "pre_layout=0" in line
    assert found["w"] == pytest.approx(22e-6)
    assert found["ng"] == 4
    assert found["as"] + found["ad"] == pytest.approx((43.8 + 1.045 * 3 + 1.87) * 1e-12)
    assert found["ps"] + found["pd"] == pytest.approx((464.56 + 5.88 * 3 + 11.68) * 1e-6)


def test_fingers_on_other_gates_or_lengths_stay_apart():
    text, fingers, count = mf.merge((CASES / "fingers_apart.spice").read_text())
    assert (fingers, count) == (3, 3)
    assert len(devices(text)) == 3


def test_capacitors_resistors_and_ports_pass_unchanged():
    source = (CASES / "fingers_switch.spice").read_text()
    text, _, _ = mf.merge(source)
    kept = [line for line in source.splitlines() if not line.startswith("X") or "rppd" in line]
    assert [line for line in text.splitlines() if not line.startswith("X") or "rppd" in line] == kept


def test_a_multiplier_fails():
    with pytest.raises(ValueError, match="multiplier"):
        mf.merge("X1 a g b vss sg13_lv_nmos w=1u l=0.13u m=2\n")


def test_a_garbled_width_fails():
    with pytest.raises(ValueError, match="not a number"):
        mf.merge("X1 a g b vss sg13_lv_nmos w=1x1u l=0.13u\nX2 a g b vss sg13_lv_nmos w=1u l=0.13u\n")


def test_a_transistor_without_its_bulk_fails():
    with pytest.raises(ValueError, match="nodes"):
        mf.merge("X1 a g b sg13_lv_nmos w=1u l=0.13u\n")


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "caps.spice"
    source.write_text(".subckt t a b\nC1 a b 1f\n.ends t\n")
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(tmp_path / "out.spice")],
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no transistor" in result.stderr
