import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from chain_measure import MeasureError  # noqa: E402
from trip_measure import measure  # noqa: E402

VDD = 1.8
WINDOWS = (0.5e-3, 1e-3, 3e-3)


def write(path, idle_mv, trip_mv, data_high_at=None, trips=True):
    """REF at 0.3 V, ENV idle_mv above it, then a ramp of 10 mV/ms from 1 ms; DATA rises where ENV - REF reaches trip_mv."""
    time = np.arange(0, 3.1e-3, 2e-6)
    ref = np.full_like(time, 0.3)
    step = idle_mv * 1e-3 + np.clip(time - 1e-3, 0, None) * 10
    trip_time = np.interp(trip_mv * 1e-3, step[time >= 1e-3], time[time >= 1e-3]) if trips else np.inf
    data = VDD * np.clip((time - trip_time) / 1e-6, 0, 1)
    if data_high_at is not None:
        data[(time > data_high_at) & (time < data_high_at + 20e-6)] = VDD
    with open(path, "w") as handle:
        handle.write("time v(env) v(ref) v(data)\n")
        for row in zip(time, ref + step, ref, data):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("idle_mv, trip_mv", [(0.5, 4.0), (-1.0, 6.0)])
def test_known_margin(tmp_path, idle_mv, trip_mv):
    figures = measure(write(tmp_path / "trip.txt", idle_mv, trip_mv), VDD / 2, *WINDOWS)
    assert figures["idle_env_ref_mv"] == pytest.approx(idle_mv, abs=0.02)
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=0.05)
    assert figures["margin_mv"] == pytest.approx(trip_mv - idle_mv, abs=0.05)


def test_data_high_at_idle(tmp_path):
    with pytest.raises(MeasureError, match="high at idle"):
        measure(write(tmp_path / "trip.txt", 0.5, 4.0, data_high_at=0.7e-3), VDD / 2, *WINDOWS)


def test_no_trip(tmp_path):
    with pytest.raises(MeasureError, match="does not trip"):
        measure(write(tmp_path / "trip.txt", 0.5, 4.0, trips=False), VDD / 2, *WINDOWS)


def test_windows_out_of_order(tmp_path):
    with pytest.raises(MeasureError):
        measure(write(tmp_path / "trip.txt", 0.5, 4.0), VDD / 2, 1e-3, 0.5e-3, 3e-3)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.txt", VDD / 2, *WINDOWS)


def test_missing_column(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text("time v(env) v(data)\n0 0.3 0\n1e-3 0.3 0\n")
    with pytest.raises(MeasureError, match="v\\(ref\\)"):
        measure(path, VDD / 2, *WINDOWS)


def test_command(tmp_path):
    path = write(tmp_path / "trip.txt", 0.5, 4.0)
    script = str(ROOT / "benches" / "trip_measure.py")
    good = subprocess.run([sys.executable, script, str(path), "--vdd", "1.8", "--windows", "0.5e-3,1e-3,3e-3"],
                          capture_output=True, text=True)
    assert good.returncode == 0 and "margin_mv = 3.5" in good.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(env) v(ref) v(data)\n0 0.3 x 0\n")
    bad = subprocess.run([sys.executable, script, str(garbled), "--vdd", "1.8", "--windows", "0.5e-3,1e-3,3e-3"],
                         capture_output=True, text=True)
    assert bad.returncode != 0


@pytest.mark.parametrize("trip_mv, offset_mv", [(6.0, 2.0), (-3.0, -7.0)])
def test_offset_from_nominal(tmp_path, trip_mv, offset_mv):
    figures = measure(write(tmp_path / "trip.txt", -10.0, trip_mv), VDD / 2, *WINDOWS, nominal_mv=4.0)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.05)


def test_no_offset_without_nominal(tmp_path):
    assert "offset_mv" not in measure(write(tmp_path / "trip.txt", 0.5, 4.0), VDD / 2, *WINDOWS)


def test_other_reference(tmp_path):
    path = write(tmp_path / "trip.txt", 0.5, 4.0)
    lines = path.read_text().splitlines()
    shifted = [lines[0] + " v(avg)"] + [f"{line} {float(line.split()[2]) - 2e-3:.9e}" for line in lines[1:]]
    path.write_text("\n".join(shifted) + "\n")
    figures = measure(path, VDD / 2, *WINDOWS, nominal_mv=4.0, reference="v(avg)")
    assert figures["trip_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.05)


def test_missing_reference(tmp_path):
    with pytest.raises(MeasureError, match="v\\(avg\\)"):
        measure(write(tmp_path / "trip.txt", 0.5, 4.0), VDD / 2, *WINDOWS, reference="v(avg)")
