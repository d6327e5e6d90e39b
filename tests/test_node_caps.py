import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from node_caps import CapacitanceError, totals  # noqa: E402

CASE = (ROOT / "tests/cases/node_caps.spice").read_text()


def test_known_totals():
    result = totals(CASE, ["OUT", "B", "A"])
    assert result["OUT"] == pytest.approx(13.0, abs=1e-9)
    assert result["B"] == pytest.approx(6.5, abs=1e-9)
    assert result["A"] == pytest.approx(3.5, abs=1e-9)


def test_capacitor_between_two_asked_nets_counts_once_on_each():
    result = totals("C1 P N 2f\nC2 P VSS 1f\n", ["P", "N"])
    assert result == pytest.approx({"P": 3.0, "N": 2.0})


def test_suffixes():
    result = totals("C1 X 0 1.5p\nC2 X 0 20a\nC3 X 0 4e-15\n", ["X"])
    assert result["X"] == pytest.approx(1504.02)


def test_missing_net_fails():
    with pytest.raises(CapacitanceError, match="O1P"):
        totals(CASE, ["OUT", "O1P"])


@pytest.mark.parametrize("line", ["C9 OUT VSS", "C9 OUT VSS 3.1.2f", "C9 OUT VSS abc", "+ 2f"])
def test_garbled_line_fails(line):
    with pytest.raises(CapacitanceError):
        totals(line + "\n" + CASE if line.startswith("+") else CASE.replace(".ends", line + "\n.ends"), ["OUT"])


def test_command_prints_and_fails(tmp_path):
    script = ROOT / "layout/node_caps.py"
    case = ROOT / "tests/cases/node_caps.spice"
    good = subprocess.run([sys.executable, script, case, "OUT", "B"], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.split("\n")[:2] == ["out_ff = 13.00", "b_ff = 6.50"]
    assert subprocess.run([sys.executable, script, case, "NOPE"], capture_output=True).returncode != 0
    assert subprocess.run([sys.executable, script, tmp_path / "absent.spice", "OUT"], capture_output=True).returncode != 0
