import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from gmid import COLUMNS, Table, TableError  # noqa: E402

A, B = 30.0, 25.0
WIDTH = 4.0
LENGTHS = (1.0, 4.0)
GRID = np.round(np.arange(0, 1.0001, 0.05), 4)


def exact(vgs, length):
    """ln(ID/W) = ln(1e-7/L) + A v - B v^2 / 2, so gm/ID = A - B v exactly."""
    id_w = 1e-7 / length * math.exp(A * vgs - B * vgs * vgs / 2)
    return id_w, A - B * vgs


def write(path, rows=None, header=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for length in LENGTHS:
            for vgs in GRID:
                id_w, gm_id = exact(vgs, length)
                current = id_w * WIDTH
                writer.writerow((length, WIDTH, 0.9, vgs, current, gm_id * current, current / 50, 2e-15 * WIDTH * length))
        for row in rows or []:
            writer.writerow(row)
    return path


@pytest.fixture
def table(tmp_path):
    return Table.load(write(tmp_path / "synthetic.csv"))


def test_values_on_the_grid(table):
    assert table.value(1.0, "gm_id", 0.4) == pytest.approx(A - B * 0.4, rel=1e-9)
    assert table.value(4.0, "id_w", 0.4) == pytest.approx(exact(0.4, 4.0)[0], rel=1e-9)
    assert table.value(1.0, "gm_gds", 0.2) == pytest.approx(50 * (A - B * 0.2), rel=1e-9)


def test_between_grid_points(table):
    # gm/ID is linear in VGS, so interpolation is exact between points
    assert table.value(1.0, "gm_id", 0.425) == pytest.approx(A - B * 0.425, rel=1e-9)
    # ln(ID/W) is quadratic here, so interpolation in log is close but not exact
    assert table.value(1.0, "id_w", 0.425) == pytest.approx(exact(0.425, 1.0)[0], rel=0.01)


def test_between_lengths(table):
    # ID/W goes as 1/L and the capacitance as L, both exact in log L
    assert table.value(2.0, "id_w", 0.3) == pytest.approx(exact(0.3, 2.0)[0], rel=1e-9)
    assert table.value(2.0, "cgg_w", 0.3) == pytest.approx(2e-15 * 2.0, rel=1e-9)
    assert table.value(2.0, "gm_id", 0.3) == pytest.approx(A - B * 0.3, rel=1e-9)


def test_lookup_both_ways(table):
    vgs = table.lookup(1.0, "gm_id", 20.0, "vgs")
    assert vgs == pytest.approx((A - 20.0) / B, rel=1e-9)
    assert table.value(1.0, "gm_id", vgs) == pytest.approx(20.0, rel=1e-9)
    id_w = table.lookup(4.0, "gm_id", 12.5, "id_w")
    assert id_w == pytest.approx(exact(0.7, 4.0)[0], rel=1e-9)
    assert table.lookup(4.0, "id_w", id_w, "gm_id") == pytest.approx(12.5, rel=1e-6)


def test_width_for_a_current(table):
    id_w = exact(0.4, 1.0)[0]
    assert table.width(1.0, A - B * 0.4, 3 * id_w) == pytest.approx(3.0, rel=1e-9)
    # a longer device carries a quarter of the current per um, so it needs four times the width
    assert table.width(4.0, A - B * 0.4, 3 * id_w) == pytest.approx(12.0, rel=1e-9)


def test_outside_the_table(table):
    with pytest.raises(TableError):
        table.lookup(1.0, "gm_id", 40.0, "id_w")
    with pytest.raises(TableError):
        table.value(0.5, "gm_id", 0.3)


def test_missing_table(tmp_path):
    with pytest.raises(TableError):
        Table.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("case", ["header", "text", "short", "nan", "empty", "negative"])
def test_garbled_table(tmp_path, case):
    path = tmp_path / "bad.csv"
    if case == "header":
        write(path, header=("l_um", "w_um", "vds", "vgs", "id", "gm", "cgg", "gds"))
    elif case == "text":
        write(path, rows=[(1.0, WIDTH, 0.9, 1.05, "1e-6x", 1e-5, 1e-8, 1e-14)])
    elif case == "short":
        write(path, rows=[(1.0, WIDTH, 0.9, 1.05, 1e-6)])
    elif case == "nan":
        write(path, rows=[(1.0, WIDTH, 0.9, 1.05, "nan", 1e-5, 1e-8, 1e-14)])
    elif case == "empty":
        path.write_text(",".join(COLUMNS) + "\n")
    elif case == "negative":
        write(path, rows=[(1.0, WIDTH, 0.9, 1.05, -1e-6, 1e-5, 1e-8, 1e-14)])
    with pytest.raises(TableError):
        Table.load(path)
