"""gm/ID tables of the kit's transistors, as swept by sweep_gmid.py."""

import csv
import math
from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "w_um", "vds", "vgs", "id", "gm", "gds", "cgg")
KEYS = ("vgs", "id_w", "gm_id", "gm_gds", "cgg_w")
GEOMETRIC = ("id_w", "gm_gds", "cgg_w")


class TableError(ValueError):
    pass


class Table:
    """One device at one corner: for each channel length, every key as a function of VGS."""

    def __init__(self, curves, name=""):
        self.curves = curves
        self.name = name
        self.lengths = np.array(sorted(curves))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or tuple(header) != COLUMNS:
                raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
            rows = {}
            for number, row in enumerate(reader, start=2):
                if len(row) != len(COLUMNS):
                    raise TableError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
                try:
                    values = [float(field) for field in row]
                except ValueError:
                    raise TableError(f"{path}:{number}: a field is not a number") from None
                if not all(map(math.isfinite, values)):
                    raise TableError(f"{path}:{number}: a field is not finite")
                rows.setdefault(values[0], []).append(values)
        if not rows:
            raise TableError(f"{path}: no data")
        return cls({length: _curve(np.array(points), f"{path} L={length}") for length, points in rows.items()}, path.stem)

    def value(self, l_um, key, vgs):
        """key at a given VGS, interpolated in VGS and then in log L (currents, ratios and capacitances in log too)."""
        return self._between_lengths(l_um, lambda curve: _interp(vgs, curve["vgs"], curve[key], False, key in GEOMETRIC), key in GEOMETRIC)

    def lookup(self, l_um, given, value, wanted):
        """wanted where the key given equals value, on the part of the curve where given is monotonic."""
        def one(curve):
            x, y = _monotonic(curve[given], curve[wanted])
            if not x[0] <= value <= x[-1]:
                raise TableError(f"{self.name}: {given} = {value:g} lies outside {x[0]:g} to {x[-1]:g}")
            return _interp(value, x, y, given in GEOMETRIC, wanted in GEOMETRIC)
        return self._between_lengths(l_um, one, wanted in GEOMETRIC)

    def width(self, l_um, gm_id, current):
        """W in um that carries current (A) at the given gm/ID."""
        return current / self.lookup(l_um, "gm_id", gm_id, "id_w")

    def _between_lengths(self, l_um, function, geometric=False):
        if not self.lengths[0] <= l_um <= self.lengths[-1]:
            raise TableError(f"{self.name}: L = {l_um:g} um lies outside the swept {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        upper = int(np.searchsorted(self.lengths, l_um))
        if self.lengths[upper] == l_um:
            return float(function(self.curves[self.lengths[upper]]))
        low, high = self.lengths[upper - 1], self.lengths[upper]
        share = math.log(l_um / low) / math.log(high / low)
        below, above = function(self.curves[low]), function(self.curves[high])
        if geometric:
            return float(below ** (1 - share) * above ** share)
        return float((1 - share) * below + share * above)


def _interp(value, x, y, log_x, log_y):
    """Piecewise linear, in log where a quantity spans decades, so that an exponential current is exact."""
    if log_x:
        value, x = math.log(value), np.log(x)
    result = np.interp(value, x, np.log(y) if log_y else y)
    return math.exp(result) if log_y else result


def _curve(points, what):
    order = np.argsort(points[:, 3])
    points = points[order]
    vgs, current, gm, gds, cgg = (points[:, index] for index in range(3, 8))
    width = points[:, 1]
    if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
        raise TableError(f"{what}: VGS is not a rising grid")
    if np.any(current <= 0) or np.any(gds <= 0):
        raise TableError(f"{what}: a current or conductance is not positive")
    return {"vgs": vgs, "id_w": current / width, "gm_id": gm / current, "gm_gds": gm / gds, "cgg_w": cgg / width}


def _monotonic(x, y):
    """The branch of x on one side of its peak that spans most, kept strictly monotonic, in rising order, with its y."""
    peak = int(np.argmax(x))
    branches = []
    for indices in (range(peak, -1, -1), range(peak, len(x))):
        kept = []
        for index in indices:
            if not kept or x[index] < x[kept[-1]]:
                kept.append(index)
        branches.append(kept[::-1])
    kept = max(branches, key=lambda branch: x[branch[-1]] - x[branch[0]] if len(branch) > 2 else -1)
    if len(kept) < 3:
        raise TableError("the curve has no monotonic branch")
    return x[kept], y[kept]
