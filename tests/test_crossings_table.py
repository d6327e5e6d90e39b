import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
from table import TableError, read, table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(HEADER + text)
    return path


def cells(text):
    return [line.split("- ", 1)[1] for line in text.splitlines() if line.strip().startswith(("* -", "-"))]


def test_known_table(tmp_path):
    path = write(tmp_path / "values.csv",
                 "gain_high,ss_000C_1v98,30.5518,dB,schematic\n"
                 "gain_high,ff_070C_1v62,28.1,dB,schematic\n"
                 "noise,ss_000C_1v98,222.36,nV/rtHz,schematic\n"
                 "noise,ff_070C_1v62,283.1,nV/rtHz,schematic\n")
    assert cells(table(read(path))) == ["Row", "Unit", "ss_000C_1v98", "ff_070C_1v62", "Netlist",
                                        "gain_high", "dB", "30.55", "28.1", "schematic",
                                        "noise", "nV/rtHz", "222.4", "283.1", "schematic"]


def test_corner_order_is_kept(tmp_path):
    path = write(tmp_path / "values.csv", "wakes,ff_070C_1v62,1,wakes,schematic\nwakes,ss_000C_1v98,0,wakes,schematic\n")
    forward = cells(table(read(path), ["ss_000C_1v98", "ff_070C_1v62"]))
    backward = cells(table(read(path), ["ff_070C_1v62", "ss_000C_1v98"]))
    assert forward[7:9] == ["0", "1"]
    assert backward[7:9] == ["1", "0"]


def test_samples_give_a_span(tmp_path):
    path = write(tmp_path / "values.csv", "gain,tt_027C_1v80 sample 2,29.5,dB,schematic\n"
                                          "gain,tt_027C_1v80 sample 1,27.75,dB,schematic\n")
    assert "27.75 to 29.5" in table(read(path))


def test_missing_cell_is_marked(tmp_path):
    path = write(tmp_path / "values.csv", "a,ss_000C_1v98,1,V,schematic\nb,ff_070C_1v62,2,V,schematic\n")
    assert cells(table(read(path)))[7:9] == ["1", "not run"]


def test_command_prints_table(tmp_path):
    path = write(tmp_path / "values.csv", "current,ff_070C_1v62,0.43,uA,schematic\n")
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "table.py"), str(path)],
                            capture_output=True, text=True, check=True)
    assert result.stdout.startswith(".. list-table::")
    assert "     - 0.43" in result.stdout


@pytest.mark.parametrize("text, message", [
    ("gain,ss_000C_1v98,high,dB,schematic\n", "not a number"),
    ("gain,ss_000C_1v98,nan,dB,schematic\n", "not finite"),
    ("gain,ss_000C_1v98,1,dB\n", "fields"),
    ("gain,ss_000C_1v98,1,dB,schematic\ngain,ff_070C_1v62,1,mV,schematic\n", "in mV here"),
    ("", "no values"),
])
def test_garbled_input(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        read(write(tmp_path / "values.csv", text))


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\n")
    with pytest.raises(TableError, match="header"):
        read(path)


def test_missing_file(tmp_path):
    with pytest.raises(TableError):
        read(tmp_path / "absent.csv")


def test_unknown_row_or_corner(tmp_path):
    rows = read(write(tmp_path / "values.csv", "gain,ss_000C_1v98,1,dB,schematic\n"))
    with pytest.raises(TableError, match="no values for noise"):
        table(rows, names=["noise"])
    with pytest.raises(TableError, match="no values at ff_070C_1v62"):
        table(rows, corners=["ss_000C_1v98", "ff_070C_1v62"])


def test_command_fails_without_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "table.py"), str(tmp_path / "absent.csv")],
                            capture_output=True, text=True)
    assert result.returncode != 0
