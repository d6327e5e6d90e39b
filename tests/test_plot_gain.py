import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from plot_gain import SweepError, decibels, figures, read  # noqa: E402

CASE = ROOT / "tests/cases/amp_sweep_gain.txt"
SCRIPT = ROOT / "doc/plot_gain.py"


def test_known_gain():
    frequency, gain = read(CASE)
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1.25e5, 1e6])
    assert np.abs(gain) == pytest.approx([10, 10, math.sqrt(50), 4, 1])
    assert gain[1] == pytest.approx(8 - 6j)
    result = figures(frequency, decibels(gain))
    assert result["gain_125k_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert result["peak_db"] == pytest.approx(20.0, abs=1e-9)
    assert result["peak_khz"] == pytest.approx(1.0)
    # 100 kHz lies 3.01 dB down, so the corner falls just short of it
    corner = 1e4 * 10 ** (3 / (20 - 20 * math.log10(math.sqrt(50))))
    assert result["upper_3db_khz"] == pytest.approx(corner / 1e3, rel=1e-9)
    assert result["upper_3db_khz"] == pytest.approx(99.22, abs=0.01)


def test_peak_between_lower_points_in_both_orders():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    rising = figures(frequency, np.array([10.0, 20.0, 18.0, 0.0]))
    falling = figures(frequency, np.array([18.0, 20.0, 10.0, 0.0]))
    assert (rising["peak_db"], rising["peak_khz"]) == (20.0, 10.0)
    assert (falling["peak_db"], falling["peak_khz"]) == (20.0, 10.0)
    assert rising["upper_3db_khz"] > 100 > falling["upper_3db_khz"] > 10


def test_no_fall_within_sweep_fails():
    with pytest.raises(SweepError, match="does not fall"):
        figures(np.array([1e3, 1e5, 1e6]), np.array([20.0, 19.0, 18.0]))


def test_carrier_outside_sweep_fails():
    with pytest.raises(SweepError, match="outside"):
        figures(np.array([1e3, 1e4, 1e5]), np.array([20.0, 10.0, 0.0]))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("v(outp) v(outp) v(outn) v(outn)", "v(outn) v(outn) v(outp) v(outp)"), "columns"),
    (lambda text: text.replace(" v(inn) v(inn)", "", 1), "columns"),
    (lambda text: text.replace("2.0 0.0 -2.0", "2.0 x -2.0"), "not a number"),
    (lambda text: text.replace(" 0.5 0.0 -0.5 0.0\n", "\n"), "fields"),
    (lambda text: text.replace("1.25e+05", "1.0e+05"), "does not rise"),
    (lambda text: text.replace("1.0e+06 0.5 0.0 -0.5", "1.0e+06 0.0 0.0 0.0"), "no input"),
    (lambda text: text.split("\n")[0] + "\n" + text.split("\n")[1] + "\n", "fewer than two"),
    (lambda text: "", "columns"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    path = tmp_path / "gain_high.txt"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(SweepError, match=message):
        read(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="no such"):
        read(tmp_path / "gain_high.txt")


def test_command_prints_plots_and_fails(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    for band in ("high", "low"):
        (runs / "tt" / f"gain_{band}.txt").write_text(CASE.read_text())
    target = tmp_path / "gain.png"
    good = subprocess.run([sys.executable, SCRIPT, runs, target, "--corners", "tt"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "tt high gain_125k_db = 12.04" in good.stdout
    assert target.stat().st_size > 0
    missing = subprocess.run([sys.executable, SCRIPT, runs, target, "--corners", "tt,ss"], capture_output=True, text=True)
    assert missing.returncode != 0 and "no such" in missing.stderr
