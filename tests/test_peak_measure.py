import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import peak_measure  # noqa: E402
from chain_measure import MeasureError  # noqa: E402
from peak_measure import measure  # noqa: E402

CARRIER = 0.5e-3
SETTLED = (1.5e-3, 2e-3)
TOP = 0.33


def run(path, humps=((0.6e-3, 5e-3),), offset=-2e-3, ripple=0.4e-3, env_ripple=2e-3, columns=("env", "peak")):
    """ENV with a full-wave carrier ripple whose top is TOP, PEAK settling at TOP + offset with a
    triangular ripple, and a hump that peaks at TOP + height at each given time."""
    time = np.linspace(0, 2e-3, 20001)
    on = time >= CARRIER
    envelope = 0.30 + on * (TOP - env_ripple - 0.30 + env_ripple * np.abs(np.sin(2 * np.pi * 125e3 * time)))
    triangle = np.abs(((time / 4e-6) % 2) - 1) - 0.5
    peak = 0.30 + on * (TOP + offset - 0.30 + ripple * triangle)
    for when, height in humps:
        bump = np.exp(-(((time - when) / 20e-6) ** 2))
        peak = np.where(bump > 1e-3, np.maximum(peak, TOP + offset + (height - offset) * bump), peak)
    waves = {"env": envelope, "peak": peak}
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for index, t in enumerate(time):
            handle.write(" ".join([f"{t:.9e}", *(f"{waves[name][index]:.9e}" for name in columns)]) + "\n")
    return path


def test_known_answer(tmp_path):
    figures = measure(run(tmp_path / "peak_high.txt"), CARRIER, *SETTLED)
    assert figures["overshoot_mv"] == pytest.approx(5, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(-2, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(0.4, abs=0.02)


def test_peak_below_env(tmp_path):
    figures = measure(run(tmp_path / "peak_high.txt", humps=(), offset=-3e-3), CARRIER, *SETTLED)
    assert figures["overshoot_mv"] == pytest.approx(-3 + 0.2, abs=0.05)


@pytest.mark.parametrize("humps", [((0.6e-3, 5e-3), (0.9e-3, 2e-3)), ((0.6e-3, 2e-3), (0.9e-3, 5e-3))])
def test_largest_overshoot_in_either_order(tmp_path, humps):
    assert measure(run(tmp_path / "peak_low.txt", humps=humps), CARRIER, *SETTLED)["overshoot_mv"] == pytest.approx(5, abs=0.1)


def test_env_ripple_is_not_peak_ripple(tmp_path):
    figures = measure(run(tmp_path / "peak_low.txt", env_ripple=8e-3, ripple=0.1e-3), CARRIER, *SETTLED)
    assert figures["ripple_mv"] == pytest.approx(0.1, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-2, abs=0.05)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "peak_high.txt", CARRIER, *SETTLED)


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError):
        measure(run(tmp_path / "peak_high.txt", columns=("env",)), CARRIER, *SETTLED)


@pytest.mark.parametrize("times", [(CARRIER, 2e-3, 1.5e-3), (1.6e-3, 1.5e-3, 2e-3), (CARRIER, 1.5e-3, 3e-3)])
def test_windows_out_of_order(tmp_path, times):
    with pytest.raises(MeasureError):
        measure(run(tmp_path / "peak_high.txt"), *times)


def test_command(tmp_path):
    run(tmp_path / "peak_high.txt")
    run(tmp_path / "peak_low.txt", humps=((0.6e-3, 7e-3),))
    script = peak_measure.__file__
    done = subprocess.run([sys.executable, script, "--cases", "high,low", "--times", "0.5e-3,1.5e-3,2e-3",
                           "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.split("\n") if line)}
    assert figures["peak_overshoot_high_mv"] == pytest.approx(5, abs=0.1)
    assert figures["peak_overshoot_low_mv"] == pytest.approx(7, abs=0.1)
    for arguments in (["--cases", "high,mid", "--times", "0.5e-3,1.5e-3,2e-3"], ["--cases", "high", "--times", "0.5e-3,1.5e-3"]):
        bad = subprocess.run([sys.executable, script, *arguments, "--dir", str(tmp_path)], capture_output=True, text=True)
        assert bad.returncode != 0
