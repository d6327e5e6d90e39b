import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_wake  # noqa: E402
import wake_count  # noqa: E402
from fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_fit"
VDD = 1.8
STARTS = [0.5e-3, 6.5e-3, 12.5e-3, 18.5e-3]
TIME = np.arange(0, 25e-3, 5e-6)


def wake(times):
    """62.5 us pulses rising at each time."""
    signal = np.zeros_like(TIME)
    for t in times:
        signal[(TIME >= t) & (TIME < t + 62.5e-6)] = VDD
    return signal


def test_every_word_found():
    result = wake_count.count(TIME, wake([start + 4.1e-3 for start in STARTS]), STARTS, VDD / 2)
    assert result == {"words": 4, "wakes": 4, "missed": 0, "false_wakes": 0}


def test_missed_and_false():
    # the second word has no wake, and a wake falls between the third and fourth words
    times = [STARTS[0] + 4.1e-3, STARTS[2] + 4.1e-3, STARTS[2] + 5.5e-3, STARTS[3] + 4.1e-3]
    result = wake_count.count(TIME, wake(times), STARTS, VDD / 2)
    assert result == {"words": 4, "wakes": 4, "missed": 1, "false_wakes": 1}


def test_double_wake_is_false():
    times = [start + 4.1e-3 for start in STARTS] + [STARTS[1] + 4.5e-3]
    result = wake_count.count(TIME, wake(sorted(times)), STARTS, VDD / 2)
    assert (result["missed"], result["false_wakes"]) == (0, 1)


def test_early_wake_is_false_and_word_missed():
    # a wake before the window of its word does not count for it
    times = [STARTS[0] + 2.5e-3] + [start + 4.1e-3 for start in STARTS[1:]]
    result = wake_count.count(TIME, wake(times), STARTS, VDD / 2)
    assert (result["missed"], result["false_wakes"]) == (1, 1)


def test_total():
    summed = wake_count.total([{"words": 125, "wakes": 120, "missed": 5, "false_wakes": 0},
                               {"words": 125, "wakes": 126, "missed": 0, "false_wakes": 1}])
    assert summed["missed_pct"] == pytest.approx(2.0)
    assert (summed["words"], summed["wakes"], summed["false_wakes"]) == (250, 246, 1)


def test_total_empty():
    with pytest.raises(FitError):
        wake_count.total([])


@pytest.mark.parametrize("starts", [[], [0.5e-3, 1.5e-3], [0.5e-3, 22e-3]])
def test_bad_starts(starts):
    with pytest.raises(FitError):
        wake_count.count(TIME, wake([]), starts, VDD / 2)


def test_command_line(tmp_path):
    waveform = tmp_path / "wake.txt"
    with open(waveform, "w") as handle:
        handle.write("time v(wake)\n")
        for t, level in zip(TIME, wake([start + 4.1e-3 for start in STARTS[:3]])):
            handle.write(f"{t:.9e} {level:.6e}\n")
    starts = tmp_path / "starts.txt"
    starts.write_text("\n".join(f"{start:.9e}" for start in STARTS) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "wake_count.py"), str(waveform), str(starts), "--vdd", "1.8"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "missed = 1" in result.stdout and "missed_pct = 25" in result.stdout


@pytest.mark.parametrize("waveform", ["garbled.txt", "no_time.txt"])
def test_command_line_garbled(tmp_path, waveform):
    starts = tmp_path / "starts.txt"
    starts.write_text("0.5e-3\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "wake_count.py"), str(CASES / waveform), str(starts), "--vdd", "1.8"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_garbled_starts(tmp_path):
    starts = tmp_path / "starts.txt"
    starts.write_text("0.5e-3\nsoon\n")
    with pytest.raises(FitError):
        wake_count.read_starts(starts)


# words and noise of the model run

def test_noise_sigma():
    # each of the two values, new every 4 us, carries a one-sided density of sqrt(2) density
    assert model_wake.noise_sigma(244e-9, 4e-6) == pytest.approx(244e-9 / np.sqrt(4e-6))


def test_noise_sigma_gives_the_density_on_the_carrier():
    # values held between samples, as trrandom gives them, put on the carrier in phase and in
    # quadrature; the carrier's one-sided density near 125 kHz must come back
    generator = np.random.default_rng(7)
    density, step, points = 244e-9, 4e-6, 16
    sigma = model_wake.noise_sigma(density, step)
    samples = generator.normal(0, sigma, (2, 20000))
    coarse = np.arange(samples.shape[1]) * step
    time = np.arange(0, coarse[-1], step / points)
    held = np.minimum((time / step).astype(int), samples.shape[1] - 1)
    in_phase, quadrature = samples[0][held], samples[1][held]
    carrier = in_phase * np.cos(2 * np.pi * 125e3 * time) - quadrature * np.sin(2 * np.pi * 125e3 * time)
    spacing = time[1] - time[0]
    spectrum = np.abs(np.fft.rfft(carrier)) ** 2 * 2 * spacing / len(carrier)
    frequency = np.fft.rfftfreq(len(carrier), spacing)
    band = (np.abs(frequency - 125e3) > 1e3) & (np.abs(frequency - 125e3) < 10e3)
    assert np.sqrt(np.mean(spectrum[band])) == pytest.approx(density, rel=0.05)


def test_resolution_of_a_long_deck():
    model_wake.check_resolution(0.76)
    with pytest.raises(FitError):
        model_wake.check_resolution(100.0)


def test_word_starts_walk_the_phases():
    starts = np.array(model_wake.word_starts(0, 9))
    phases = np.round(((starts - starts[0]) % model_wake.PERIOD) / (model_wake.PERIOD / 8)) % 8
    assert list(phases) == [0, 1, 2, 3, 4, 5, 6, 7, 0]


def test_word_starts_continue_across_decks():
    later = model_wake.word_starts(125, 1)[0]
    assert ((later - model_wake.FIRST_WORD) % model_wake.PERIOD) == pytest.approx(5 * model_wake.PERIOD / 8)


def test_field_chips():
    text = model_wake.field([1e-3], 6e-3)
    points = [tuple(map(float, line.replace("+", "").split())) for line in text.split("\n")]
    time = np.array([p[0] for p in points])
    level = np.array([p[1] for p in points])
    chips = [np.interp(1e-3 + (index + 0.5) * model_wake.CHIP, time, level) for index in range(16)]
    assert "".join(str(int(chip)) for chip in chips) == model_wake.WORD
    assert np.all(np.diff(time) >= 0)


# sensitivity plot

def test_plot_from_table(tmp_path):
    import plot_sensitivity
    table = tmp_path / "sensitivity.csv"
    table.write_text("peak_mv,words,wakes,missed,false_wakes,missed_pct\n1,200,20,180,0,90\n2,200,199,1,0,0.5\n")
    rows = plot_sensitivity.read(table)
    assert [row["missed_pct"] for row in rows] == [90.0, 0.5]
    plot_sensitivity.plot(rows, tmp_path / "plot.png", "test")
    assert (tmp_path / "plot.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text", ["", "peak_mv,words\n1,200\n", "peak_mv,words,wakes,missed,false_wakes,missed_pct\n1,200,x,1,0,0.5\n"])
def test_plot_garbled_table(tmp_path, text):
    import plot_sensitivity
    table = tmp_path / "sensitivity.csv"
    table.write_text(text)
    with pytest.raises(ValueError):
        plot_sensitivity.read(table)
