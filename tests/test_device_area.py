import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from device_area import AreaError, areas  # noqa: E402

CASE = (ROOT / "tests/cases/device_area.spice").read_text()
SCRIPT = ROOT / "doc/device_area.py"


def test_known_areas():
    result = areas(CASE)
    assert list(result) == ["first", "second"]
    assert result["first"] == pytest.approx({"mos": 32.0, "mim": 100.0, "resistor": 0.0})
    assert result["second"] == pytest.approx({"mos": 0.0, "mim": 400.0, "resistor": 55.7})


def test_multiplier_counts_and_fingers_do_not():
    single = areas(".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1\n.ends\n")["a"]["mos"]
    doubled = areas(".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=2\n.ends\n")["a"]["mos"]
    fingers = areas(".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2\n.ends\n")["a"]["mos"]
    assert (single, doubled, fingers) == pytest.approx((2.0, 4.0, 2.0))


@pytest.mark.parametrize("line, message", [
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 nf=1", "no l"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=abc L=1", "not a number"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W={w} L=1", "not a number"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=-1", "not positive"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1.5", "whole number"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=1", "unknown device"),
    ("XM9 A B W=1 L=1", "unknown device"),
    ("M9 A B VSS VSS nmos W=1 L=1", "unexpected line"),
    ("XC9 A VSS sky130_fd_pr__cap_mim_m3_1 w=4", "no l"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(AreaError, match=message):
        areas(CASE.replace(".ends first", line + "\n.ends first"))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    ("* only a comment\n", "no subcircuit"),
    (".subckt a X\nXM1 X X 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n", "no .ends"),
    ("XM1 X X 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n", "outside any subcircuit"),
    ("+ W=1\n.subckt a X\n.ends\n", "continuation"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside"),
    (".subckt a X\n.ends\n.subckt a X\n.ends\n", "twice"),
])
def test_garbled_file_fails(text, message):
    with pytest.raises(AreaError, match=message):
        areas(text)


def test_command_prints_and_fails(tmp_path):
    good = subprocess.run([sys.executable, SCRIPT, ROOT / "tests/cases/device_area.spice"], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.split("\n")[:4] == [
        "first.mos_um2 = 32.0", "first.mim_um2 = 100.0", "first.resistor_um2 = 0.0", "first.total_um2 = 132.0"]
    assert "second.total_um2 = 455.7" in good.stdout
    absent = subprocess.run([sys.executable, SCRIPT, tmp_path / "absent.spice"], capture_output=True, text=True)
    assert absent.returncode != 0 and "no such file" in absent.stderr
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.replace("L=2 W=3", "L=2 W=x"))
    assert subprocess.run([sys.executable, SCRIPT, broken], capture_output=True).returncode != 0
