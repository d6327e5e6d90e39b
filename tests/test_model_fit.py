import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import parameters  # noqa: E402
from fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_read_known_columns(tmp_path):
    waves = fit.read(write(tmp_path / "a.txt", ["time", "v(x)"], [[0, 1e-6, 2e-6], [0.1, 0.2, 0.3]]))
    assert waves["v(x)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "no_time.txt"])
def test_read_garbled(name):
    with pytest.raises(FitError):
        fit.read(CASES / "model_fit" / name)


def test_read_missing(tmp_path):
    with pytest.raises(FitError):
        fit.read(tmp_path / "absent.txt")


def test_column_missing():
    with pytest.raises(FitError):
        fit.column({"time": np.zeros(2)}, "v(env)")


# carrier amplifier

FREQUENCY = np.logspace(2, 7, 101)


def test_band_pass_known_answer():
    magnitude = fit.band_pass(FREQUENCY, 29.0, 350.0, 320e3)
    result = fit.fit_band_pass(FREQUENCY, magnitude, 200.0, 700e3)
    assert result["gain_db"] == pytest.approx(29.0, abs=0.01)
    assert result["corner_low"] == pytest.approx(350.0, rel=0.01)
    assert result["corner_high"] == pytest.approx(320e3, rel=0.01)
    assert result["rms_error_db"] < 0.01


def test_band_pass_two_poles():
    # two equal poles: 6 dB down at the corner, 20.8 dB down at ten times the corner less a decade of gain
    assert 20 * np.log10(fit.band_pass(np.array([1e5]), 0.0, 1.0, 1e5))[0] == pytest.approx(-6.02, abs=0.01)


def test_band_pass_too_few_points():
    with pytest.raises(FitError):
        fit.fit_band_pass(FREQUENCY, fit.band_pass(FREQUENCY, 29.0, 350.0, 320e3), 1e5, 1.2e5)


def test_band_pass_nonpositive():
    magnitude = fit.band_pass(FREQUENCY, 29.0, 350.0, 320e3)
    magnitude[50] = 0.0
    with pytest.raises(FitError):
        fit.fit_band_pass(FREQUENCY, magnitude, 200.0, 700e3)


def test_gain_at():
    assert fit.gain_at([1e5, 1e6], [10.0, 100.0], 10 ** 5.5) == pytest.approx(30.0)
    with pytest.raises(FitError):
        fit.gain_at([1e5, 1e6], [10.0, 100.0], 2e6)


@pytest.mark.parametrize("model, transistor", [([29.5, 10.0], [29.0, 10.8]), ([10.0, 29.5], [10.8, 29.0])])
def test_worst_error_either_order(model, transistor):
    assert fit.worst_error(model, transistor) == pytest.approx(0.8)


def test_worst_error_below_is_positive():
    assert fit.worst_error([28.0], [29.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("model, transistor", [([], []), ([29.0], [29.0, 10.0])])
def test_worst_error_bad_input(model, transistor):
    with pytest.raises(FitError):
        fit.worst_error(model, transistor)


# envelope detector

TIME = np.arange(0, 1e-3, 0.2e-6)


def test_carrier_amplitude():
    signal = 0.3 + 0.05 * np.sin(2 * np.pi * 125e3 * TIME)
    assert fit.carrier_amplitude(TIME, signal, 0.2e-3, 0.6e-3) == pytest.approx(0.05, rel=0.005)


def test_carrier_amplitude_window_outside():
    with pytest.raises(FitError):
        fit.carrier_amplitude(TIME, np.zeros_like(TIME), 0.5e-3, 2e-3)


def test_conversion_known_answer():
    amplitudes = np.array([0.015, 0.03, 0.06, 0.09, 0.12, 0.18])
    result = fit.fit_conversion(amplitudes, fit.conversion(amplitudes, 1.8, 9.0, -26.0, 0.18))
    assert result["conversion_square"] == pytest.approx(1.8, rel=0.001)
    assert result["conversion_cube"] == pytest.approx(9.0, rel=0.001)
    assert result["conversion_fourth"] == pytest.approx(-26.0, rel=0.001)
    assert result["amplitude_top"] == pytest.approx(0.18)
    assert result["worst_relative_error"] < 1e-6


def test_conversion_square_law():
    # square term alone: twice the amplitude, four times the step
    small = fit.conversion([1e-3, 2e-3], 0.5, 0.0, 0.0, 0.1)
    assert small[1] / small[0] == pytest.approx(4.0, rel=1e-9)


def test_conversion_tangent_above_top():
    # above the top the step rises along the tangent, 2 * 0.5 * 0.1 per volt
    steps = fit.conversion([0.1, 0.2], 0.5, 0.0, 0.0, 0.1)
    assert steps[1] - steps[0] == pytest.approx(0.1 * 0.1)


def test_conversion_falling_fit_refused():
    amplitudes = np.array([0.02, 0.04, 0.06, 0.08, 0.10])
    with pytest.raises(FitError):
        fit.fit_conversion(amplitudes, np.array([1.0, 4.0, 9.0, 4.0, 1.0]) * 1e-3)


@pytest.mark.parametrize("amplitudes, steps", [([0.01, 0.02, 0.03], [0.001, 0.004, 0.009]),
                                               ([0.03, 0.02, 0.04, 0.05], [1e-3, 2e-3, 3e-3, 4e-3]),
                                               ([0.01, 0.02, 0.03, 0.04], [1e-3, 2e-3, 3e-3]),
                                               ([0.01, 0.02, 0.03, 0.04], [1e-3, 0.0, 3e-3, 4e-3])])
def test_conversion_bad_input(amplitudes, steps):
    with pytest.raises(FitError):
        fit.fit_conversion(amplitudes, steps)


def test_time_constant_rise_and_fall():
    rise = np.where(TIME < 0.2e-3, 0.0, 0.02 * (1 - np.exp(-(TIME - 0.2e-3) / 15e-6)))
    fall = np.where(TIME < 0.2e-3, 0.02, 0.02 * np.exp(-(TIME - 0.2e-3) / 30e-6))
    assert fit.time_constant(TIME, rise, 0.2e-3, 0.0, 0.02) == pytest.approx(15e-6, rel=0.02)
    assert fit.time_constant(TIME, fall, 0.2e-3, 0.02, 0.0) == pytest.approx(30e-6, rel=0.02)


def test_time_constant_wrong_edge():
    rise = np.where(TIME < 0.2e-3, 0.0, 0.02 * (1 - np.exp(-(TIME - 0.2e-3) / 15e-6)))
    with pytest.raises(FitError):
        fit.time_constant(TIME, rise, 0.2e-3, 0.02, 0.0)


def test_crossing_edges():
    pulse = np.where((TIME > 0.3e-3) & (TIME < 0.6e-3), 1.0, 0.0)
    assert fit.crossing(TIME, pulse, 0.5, 0.0) == pytest.approx(0.3e-3, abs=0.3e-6)
    assert fit.crossing(TIME, pulse, 0.5, 0.0, rising=False) == pytest.approx(0.6e-3, abs=0.3e-6)


# slicer

def test_delay_time_constant():
    assert fit.delay_time_constant(20e-6) == pytest.approx(20e-6 / math.log(2))
    with pytest.raises(FitError):
        fit.delay_time_constant(-1e-6)


def test_settling_known_answer():
    signal = 0.004 + (0.001 - 0.004) * np.exp(-TIME / 0.2e-3)
    final, tau = fit.fit_settling(TIME, signal, 0.0, 0.9e-3)
    assert final == pytest.approx(0.004, rel=0.01)
    assert tau == pytest.approx(0.2e-3, rel=0.01)


# deck output

def test_printed():
    log = "Circuit: x\nnoise_terminal_nv = 2.443213e+02\n"
    assert parameters.printed(log, "noise_terminal_nv") == pytest.approx(244.3213)


@pytest.mark.parametrize("log", ["", "noise_terminal_nv = nan-ish\n", "other = 1\n"])
def test_printed_missing_or_garbled(log):
    with pytest.raises(FitError):
        parameters.printed(log, "noise_terminal_nv")


# deck runs

GOOD_DECK = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_run_good_deck(tmp_path):
    log = parameters.run(tmp_path, "divider", GOOD_DECK, [])
    assert parameters.printed(log, "v(b)") == pytest.approx(0.5)


def test_run_missing_output(tmp_path):
    with pytest.raises(parameters.SimulationError):
        parameters.run(tmp_path, "divider", GOOD_DECK, ["divider.txt"])


def test_run_broken_deck(tmp_path):
    with pytest.raises(parameters.SimulationError):
        parameters.run(tmp_path, "broken", GOOD_DECK.replace("R2 b 0 1k", "R2 b 0 1k\nXU1 b c nosuchcell"), [])


# whole block fits on synthetic waveforms

def write_waves(path, waves):
    names = list(waves)
    return write(path, names, [waves[name] for name in names])


def test_detector_fit_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: "")
    time = np.arange(0, 0.9e-3, 0.2e-6)
    gain_db, square, cube, fourth = 29.0, 1.8, 9.0, -26.0
    gain = 10 ** (gain_db / 20)
    burst = (time >= parameters.BURST_ON) & (time < parameters.BURST_OFF)
    for index, amplitude in enumerate([0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3, 6e-3], start=1):
        waves = {"time": time, "v(field)": burst.astype(float)}
        carrier = amplitude / 2 * np.sin(2 * np.pi * 125e3 * time) * burst
        level = float(fit.conversion([amplitude * gain], square, cube, fourth, 6e-3 * gain)[0])
        after_on = np.clip(time - parameters.BURST_ON, 0, None)
        after_off = np.clip(time - parameters.BURST_OFF, 0, None)
        rise = level * (1 - np.exp(-after_on / 15e-6))
        step = np.where(time < parameters.BURST_OFF, rise, level * np.exp(-after_off / 25e-6))
        waves.update({f"v(x{index}.inp)": 0.8 + carrier, f"v(x{index}.inn)": 0.8 - carrier,
                      f"v(x{index}.xrx.outp)": 0.75 + gain * carrier, f"v(x{index}.xrx.outn)": 0.75 - gain * carrier,
                      f"v(x{index}.xrx.env)": 0.33 + step, f"v(x{index}.xrx.ref)": np.full_like(time, 0.33)})
        write_waves(tmp_path / f"detector_{index}.txt", waves)
    result, runs = parameters.detector(tmp_path, "", "", gain_db)
    assert result["conversion_square"] == pytest.approx(square, rel=0.02)
    assert result["conversion_cube"] == pytest.approx(cube, rel=0.05)
    assert result["tau_charge"] == pytest.approx(15e-6, rel=0.03)
    assert result["tau_discharge"] == pytest.approx(25e-6, rel=0.03)
    assert result["ref_level"] == pytest.approx(0.33)
    assert runs["inputs"][3] == pytest.approx(3e-3, rel=0.01)


def test_detector_fit_missing_column(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: "")
    time = np.arange(0, 0.9e-3, 1e-6)
    for index in range(1, 7):
        write_waves(tmp_path / f"detector_{index}.txt", {"time": time, "v(field)": np.zeros_like(time)})
    with pytest.raises(FitError):
        parameters.detector(tmp_path, "", "", 29.0)


def synthetic_slicer(delta=5e-3, k=0.18, offset=-0.3e-3, tau=2.1e-3, step=15e-3, release=65.0, charge=2.5e3,
                     peak_offset=1.5e-3, rise_delay=20e-6, fall_delay=38e-6, vdd=1.8):
    dt = 1e-6
    time = np.arange(0, 15e-3, dt)
    points = [(0, -24e-3), (0.5e-3, -24e-3), (3.5e-3, 24e-3), (3.501e-3, 20e-3), (7e-3, 20e-3), (7.001e-3, 150e-3),
              (7.2e-3, 150e-3), (7.201e-3, 60e-3), (8.2e-3, 60e-3), (8.3e-3, 0), (14e-3, 0), (14.001e-3, 20e-3),
              (14.5e-3, 20e-3), (14.501e-3, 0), (15e-3, 0)]
    env = np.interp(time, *zip(*points))
    average, peak, raw = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    average[0], peak[0] = offset + k * env[0], env[0] - peak_offset
    for i in range(1, len(time)):
        average[i] = average[i - 1] + dt * (k * env[i] + offset - average[i - 1]) / tau
        target = env[i] - peak_offset
        # the release speeds up far above REF, as the transistor's diode does
        falling = release * (1 + 5 * (peak[i - 1] > 40e-3))
        peak[i] = min(peak[i - 1] + charge * dt, target) if target > peak[i - 1] else peak[i - 1] - falling * dt
        raw[i] = env[i] > average[i] + delta and env[i] > peak[i] + peak_offset - step
    edges = np.nonzero(np.diff(raw))[0] + 1
    shifted = [time[i] + (rise_delay if raw[i] else fall_delay) for i in edges]
    slice_out = np.zeros_like(time)
    for i, when in zip(edges, shifted):
        slice_out = np.where(time >= when, vdd * raw[i], slice_out)
    reference = np.full_like(time, 0.28)
    return {"time": time, "v(vdda)": np.full_like(time, vdd), "v(slice)": slice_out, "v(env)": reference + env,
            "v(ref)": reference, "v(xslicer.avg)": reference + average, "v(xslicer.peak)": reference + peak}


def test_slicer_fit_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: "")
    write_waves(tmp_path / "slicer.txt", synthetic_slicer())
    result = parameters.slicer(tmp_path, "", "")
    assert result["delta"] == pytest.approx(5e-3, abs=0.4e-3)
    assert result["k"] == pytest.approx(0.18, rel=0.03)
    assert result["average_offset"] == pytest.approx(-0.3e-3, abs=0.1e-3)
    assert result["tau_average"] == pytest.approx(2.1e-3, rel=0.03)
    assert result["cut_step"] == pytest.approx(15e-3, abs=1.5e-3)
    assert result["release_rate"] == pytest.approx(65.0, rel=0.03)
    assert result["charge_rate"] == pytest.approx(2.5e3, rel=0.03)
    assert result["tau_rise"] == pytest.approx(20e-6 / math.log(2), rel=0.1)
    assert result["tau_fall"] == pytest.approx(38e-6 / math.log(2), rel=0.1)


def test_slicer_fit_no_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "run", lambda *arguments, **options: "")
    write_waves(tmp_path / "slicer.txt", synthetic_slicer(delta=40e-3))
    with pytest.raises(FitError):
        parameters.slicer(tmp_path, "", "")
