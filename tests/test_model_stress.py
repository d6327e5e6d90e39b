import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cosim_stress  # noqa: E402
import model_bench  # noqa: E402
import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_stress"

AMPLIFIER = {"gain_high_db": 29.5, "gain_low_db": 9.8, "corner_low_high": 330.0, "corner_low_low": 340.0,
             "corner_high_high": 320e3, "corner_high_low": 300e3, "noise_nv": 244.0}
DETECTOR = {"ref_level": 0.33, "tau_charge": 15e-6, "tau_discharge": 22e-6}
SLICER = {"delta": 5e-3, "k": 0.18, "average_offset": -2.5e-4}


def test_same_time_steps_counted():
    assert cosim_stress.same_time_steps((CASES / "same_time.log").read_text()) == 3


def test_same_time_steps_none():
    assert cosim_stress.same_time_steps("Circuit: model_wake\nNo. of Data Rows : 10\n") == 0


def test_nudged_within_spread_and_apart():
    values = {"a": 1.0, "b": -2.0, "c": 3.0, "name": "x", "count": 4}
    first = cosim_stress.nudged(values, np.random.default_rng(1), 0.01)
    second = cosim_stress.nudged(values, np.random.default_rng(2), 0.01)
    for key in ("a", "b", "c"):
        assert first[key] / values[key] == pytest.approx(1, abs=0.01)
        assert first[key] != values[key]
        assert first[key] != second[key]
    assert first["name"] == "x" and first["count"] == 4


def card(cards, name):
    line = next(line for line in cards.split("\n") if line.split()[1] == name)
    return dict(field.split("=") for field in line.split()[3:])


def test_cards_of_both_forms():
    cards = model_bench.model_cards(AMPLIFIER, DETECTOR, SLICER)
    carrier, baseband = card(cards, "amplifier"), card(cards, "amplifier_envelope")
    assert float(carrier["noise_density"]) == pytest.approx(244e-9)
    assert "noise_density" not in baseband
    assert float(baseband["carrier"]) == pytest.approx(parameters.CARRIER)
    for key in ("gain_high_db", "corner_low_high", "corner_high_high", "corner_high_low"):
        assert float(baseband[key]) == pytest.approx(float(carrier[key]))
    assert card(cards, "detector_envelope") == card(cards, "detector")


def test_envelope_gains_from_the_log(tmp_path, monkeypatch):
    log = "magnitude_high = 2.98538e+01\nmagnitude_low = 3.09030e+00\n"
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: log)
    gains = model_bench.envelope_gains(tmp_path, 1.8, "")
    assert gains["high"] == pytest.approx(29.5, abs=0.001)
    assert gains["low"] == pytest.approx(9.8, abs=0.001)


@pytest.mark.parametrize("log", ["magnitude_high = 29.85\n", "magnitude_high = 0\nmagnitude_low = 3.09\n",
                                 "magnitude_high = nan\nmagnitude_low = 3.09\n"])
def test_envelope_gains_missing_or_zero(tmp_path, monkeypatch, log):
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: log)
    with pytest.raises(model_bench.FitError):
        model_bench.envelope_gains(tmp_path, 1.8, "")
