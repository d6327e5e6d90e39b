import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_measure  # noqa: E402
from chain_measure import MeasureError, farthest_from_one, measure  # noqa: E402

VDD = 1.8
STEP = 1e-6


def pulse_train(time, edges):
    """1.8 V between each pair of (rise, fall) times, with 0.5 us edges."""
    signal = np.zeros_like(time)
    for rise, fall in edges:
        signal += np.clip((time - rise) / 0.5e-6, 0, 1) * np.clip((fall - time) / 0.5e-6 + 1, 0, 1)
    return VDD * np.clip(signal, 0, 1)


def write(path, bursts, up, tail, wake_times, columns=None):
    time = np.arange(0, 3e-3, STEP)
    envelope = pulse_train(time, bursts) / VDD
    data = pulse_train(time, [(start + delay_up, end + delay_tail) for (start, end), delay_up, delay_tail in zip(bursts, up, tail)])
    waves = {"v(env)": envelope, "v(data)": data}
    for index, times in enumerate(wake_times):
        waves[f"v(wake{index})"] = pulse_train(time, [(t, t + 62.5e-6) for t in times])
    names = columns or list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for index, t in enumerate(time):
            handle.write(" ".join([f"{t:.9e}", *(f"{waves[name][index]:.6e}" for name in names)]) + "\n")
    return path


BURSTS = [(0.5e-3, 1.0e-3), (1.5e-3, 1.75e-3)]


def test_known_timing(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 100e-6], [[2e-3]] * 4)
    figures = measure(path, VDD / 2)
    assert figures["t_up_us"] == pytest.approx(40, abs=1)
    assert figures["t_tail_us"] == pytest.approx(100, abs=1)
    assert figures["wakes"] == 1 and figures["missed_bursts"] == 0 and figures["bursts"] == 2


@pytest.mark.parametrize("up, tail", [([30e-6, 60e-6], [80e-6, 120e-6]), ([60e-6, 30e-6], [120e-6, 80e-6])])
def test_worst_in_either_order(tmp_path, up, tail):
    figures = measure(write(tmp_path / "chain.txt", BURSTS, up, tail, [[2e-3]] * 4), VDD / 2)
    assert figures["t_up_us"] == pytest.approx(60, abs=1)
    assert figures["t_tail_us"] == pytest.approx(120, abs=1)


def test_tail_into_the_next_burst(tmp_path):
    figures = measure(write(tmp_path / "chain.txt", BURSTS, [20e-6, 20e-6], [600e-6, 50e-6], [[2e-3]] * 4), VDD / 2)
    assert figures["t_tail_us"] == pytest.approx(500, abs=1)


def test_missed_burst(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6, 400e-6], [50e-6, 50e-6], [[2e-3]] * 4)
    assert measure(path, VDD / 2)["missed_bursts"] == 1


def test_wake_counts(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6] * 2, [50e-6] * 2, [[2e-3], [], [2e-3], [2.1e-3, 2.4e-3]])
    figures = measure(path, VDD / 2)
    assert (figures["wakes"], figures["wakes_min"], figures["wakes_max"]) == (0, 0, 2)


@pytest.mark.parametrize("counts, worst", [([1, 1, 0, 1], 0), ([1, 0, 1, 1], 0), ([2, 1, 1, 1], 2), ([1, 1, 1, 3], 3),
                                           ([1, 0, 2, 1], 0), ([1, 2, 0, 1], 0), ([1, 1, 1, 1], 1)])
def test_farthest_from_one(counts, worst):
    assert farthest_from_one(counts) == worst


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.txt", VDD / 2)


def test_missing_column(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6] * 2, [50e-6] * 2, [[2e-3]] * 3)
    with pytest.raises(MeasureError):
        measure(path, VDD / 2)


def test_garbled_line(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6] * 2, [50e-6] * 2, [[2e-3]] * 4)
    path.write_text(path.read_text() + "3e-3 0 x 0 0 0 0\n")
    with pytest.raises(MeasureError):
        measure(path, VDD / 2)


def test_command_fails_without_a_supply(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6] * 2, [50e-6] * 2, [[2e-3]] * 4)
    done = subprocess.run([sys.executable, chain_measure.__file__, str(path)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "supply" in done.stderr


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [20e-6] * 2, [50e-6] * 2, [[2e-3]] * 4)
    done = subprocess.run([sys.executable, chain_measure.__file__, str(path), "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "wakes = 1" in done.stdout.split("\n")


def test_idle_edges_counted_in_the_window(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 100e-6], [[2e-3]] * 4)
    # DATA rises at 0.54 ms and 1.54 ms: one inside the first window, both inside the second
    assert measure(path, VDD / 2, (0.2e-3, 1.2e-3))["data_edges_idle"] == 1
    assert measure(path, VDD / 2, (0.2e-3, 2.5e-3))["data_edges_idle"] == 2
    # a falling edge alone (DATA falls at 1.1 ms) is not counted
    assert measure(path, VDD / 2, (1.0e-3, 1.4e-3))["data_edges_idle"] == 0


@pytest.mark.parametrize("window", [(1.2e-3, 0.2e-3), (0.2e-3, 5e-3)])
def test_idle_window_reversed_or_outside(tmp_path, window):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 100e-6], [[2e-3]] * 4)
    with pytest.raises(MeasureError):
        measure(path, VDD / 2, window)


def test_command_idle_option(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 100e-6], [[2e-3]] * 4)
    good = subprocess.run([sys.executable, str(ROOT / "benches" / "chain_measure.py"), str(path), "--vdd", "1.8",
                           "--idle", "0.2e-3,2.5e-3"], capture_output=True, text=True)
    assert good.returncode == 0 and "data_edges_idle = 2" in good.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "benches" / "chain_measure.py"), str(path), "--vdd", "1.8",
                          "--idle", "0.2e-3"], capture_output=True, text=True)
    assert bad.returncode != 0


def write_waves(path, time, waves):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *waves]) + "\n")
        for index, t in enumerate(time):
            handle.write(" ".join([f"{t:.9e}", *(f"{wave[index]:.6e}" for wave in waves.values())]) + "\n")
    return path


def idle_run(tmp_path, data_edges, wake_times):
    time = np.arange(0, 3e-3, STEP)
    waves = {"v(data)": pulse_train(time, data_edges)}
    for index, times in enumerate(wake_times):
        waves[f"v(wake{index})"] = pulse_train(time, [(t, t + 62.5e-6) for t in times])
    return write_waves(tmp_path / "chain.txt", time, waves)


def test_no_word_counts_edges_and_wakes(tmp_path):
    path = idle_run(tmp_path, [(1.2e-3, 1.25e-3), (2.2e-3, 2.3e-3)], [[], [], [2.5e-3], []])
    figures = measure(path, VDD / 2, idle=(1e-3, 2e-3), word=False)
    assert figures == {"wakes_max": 1, "data_edges_idle": 1}
    assert measure(path, VDD / 2, idle=(1e-3, 2.9e-3), word=False)["data_edges_idle"] == 2


def test_no_word_needs_data(tmp_path):
    time = np.arange(0, 1e-3, STEP)
    path = write_waves(tmp_path / "chain.txt", time, {f"v(wake{index})": np.zeros_like(time) for index in range(4)})
    with pytest.raises(MeasureError):
        measure(path, VDD / 2, idle=(0.1e-3, 0.9e-3), word=False)


def test_no_word_refuses_word_options(tmp_path):
    path = idle_run(tmp_path, [], [[]] * 4)
    with pytest.raises(MeasureError):
        measure(path, VDD / 2, word=False, word_start=1e-3)


@pytest.mark.parametrize("wake_times, early, wakes", [
    ([[0.2e-3, 2e-3]] * 4, 1, 1),
    ([[0.2e-3], [2e-3], [2e-3], [2e-3]], 1, 0),
    ([[2e-3], [2e-3], [2e-3], [0.3e-3, 0.4e-3, 2e-3]], 2, 1),
    ([[2e-3]] * 4, 0, 1),
])
def test_wakes_before_and_after_the_word(tmp_path, wake_times, early, wakes):
    # the word starts at 0.4 ms; a false pulse before it and a missed word read 1 wake in a lone count
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6] * 2, [100e-6] * 2, wake_times)
    figures = measure(path, VDD / 2, word_start=0.45e-3)
    assert (figures["wakes_early"], figures["wakes"]) == (early, wakes)


def quiet_run(tmp_path, level, until):
    time = np.arange(0, 3e-3, STEP)
    envelope = pulse_train(time, BURSTS) / VDD
    data = pulse_train(time, [(start + 40e-6, end + 100e-6) for start, end in BURSTS])
    data = np.where(time < until, level, data)
    waves = {"v(env)": envelope, "v(data)": data}
    waves.update({f"v(wake{index})": pulse_train(time, [(2e-3, 2.0625e-3)]) for index in range(4)})
    return write_waves(tmp_path / "chain.txt", time, waves)


@pytest.mark.parametrize("level, until, quiet", [(1.8, 0.3e-3, 300), (0.52, 0.2e-3, 200), (0.1, 0.2e-3, 0), (0, 0, 0)])
def test_quiet_time(tmp_path, level, until, quiet):
    # a DATA pin floating at 0.52 V is not quiet, though it lies below half the supply
    figures = measure(quiet_run(tmp_path, level, until), VDD / 2, quiet_from=0)
    assert figures["data_quiet_us"] == pytest.approx(quiet, abs=2)


def test_quiet_time_from_a_later_start(tmp_path):
    figures = measure(quiet_run(tmp_path, 1.8, 0.3e-3), VDD / 2, quiet_from=0.1e-3)
    assert figures["data_quiet_us"] == pytest.approx(200, abs=2)


def test_not_quiet_at_the_word(tmp_path):
    with pytest.raises(MeasureError):
        measure(quiet_run(tmp_path, 1.8, 0.6e-3), VDD / 2, quiet_from=0)


def test_data_tail(tmp_path):
    # DATA falls 100 us after the first burst ends at 1 ms
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 30e-6], [[2e-3]] * 4)
    assert measure(path, VDD / 2, tail=(1.0e-3, 1.5e-3))["data_tail_us"] == pytest.approx(100, abs=1)
    assert measure(path, VDD / 2, tail=(1.75e-3, 2.5e-3))["data_tail_us"] == pytest.approx(30, abs=1)
    assert measure(path, VDD / 2, tail=(1.2e-3, 1.5e-3))["data_tail_us"] == 0


@pytest.mark.parametrize("tail", [(1.0e-3, 1.05e-3), (1.5e-3, 1.0e-3), (2.5e-3, 4e-3)])
def test_data_tail_unsettled_or_bad_window(tmp_path, tail):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 30e-6], [[2e-3]] * 4)
    with pytest.raises(MeasureError):
        measure(path, VDD / 2, tail=tail)


def test_command_new_options(tmp_path):
    script = str(ROOT / "benches" / "chain_measure.py")
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 30e-6], [[0.1e-3, 2e-3]] * 4)
    done = subprocess.run([sys.executable, script, str(path), "--vdd", "1.8", "--word-start", "0.45e-3",
                           "--quiet-from", "0", "--tail", "1e-3,1.5e-3"], capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if line)
    assert (figures["wakes_early"], figures["wakes"], figures["data_quiet_us"]) == ("1", "1", "0")
    assert float(figures["data_tail_us"]) == pytest.approx(100, abs=1)
    for option in (["--tail", "1e-3"], ["--word-start", "x"], ["--no-word", "--word-start", "1e-3"]):
        bad = subprocess.run([sys.executable, script, str(path), "--vdd", "1.8", *option], capture_output=True, text=True)
        assert bad.returncode != 0


def test_idle_window_and_word_start_together(tmp_path):
    # a false DATA pulse at 0.2 ms and a false wake at 0.3 ms fall before the word at 0.45 ms
    time = np.arange(0, 3e-3, STEP)
    bursts = [(start + 0.3e-3, end + 0.3e-3) for start, end in BURSTS]
    data_edges = [(0.2e-3, 0.25e-3)] + [(start + 40e-6, end + 100e-6) for start, end in bursts]
    waves = {"v(env)": pulse_train(time, bursts) / VDD, "v(data)": pulse_train(time, data_edges)}
    for index in range(4):
        waves[f"v(wake{index})"] = pulse_train(time, [(0.3e-3, 0.3625e-3)] * (index == 2) + [(2.3e-3, 2.3625e-3)])
    path = write_waves(tmp_path / "chain.txt", time, waves)
    figures = measure(path, VDD / 2, idle=(0.1e-3, 0.45e-3), word_start=0.45e-3)
    assert (figures["data_edges_idle"], figures["wakes_early"], figures["wakes"]) == (1, 1, 1)
    figures = measure(path, VDD / 2, idle=(0.3e-3, 0.45e-3), word_start=0.45e-3)
    assert figures["data_edges_idle"] == 0


@pytest.mark.parametrize("tail, span, settled", [(100e-6, 1e-3, True), (100e-6, 1.2e-3, False), (600e-6, 1e-3, False)])
def test_low_at_end(tmp_path, tail, span, settled):
    # the last burst ends at 1.75 ms and DATA falls after its tail, in a run that ends at 3 ms
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, tail], [[2e-3]] * 4)
    if settled:
        assert measure(path, VDD / 2, low_end=span)["wakes"] == 1
    else:
        with pytest.raises(MeasureError):
            measure(path, VDD / 2, low_end=span)


@pytest.mark.parametrize("level, settled", [(0.45, True), (0.7, False)])
def test_low_at_end_threshold(tmp_path, level, settled):
    # DATA left at 0.7 V lies below half the supply but above the correlator's low threshold
    time = np.arange(0, 3e-3, STEP)
    waves = {"v(env)": pulse_train(time, BURSTS) / VDD,
             "v(data)": pulse_train(time, [(start + 40e-6, end + 100e-6) for start, end in BURSTS])}
    waves["v(data)"] = np.where(time > 2.5e-3, level, waves["v(data)"])
    waves.update({f"v(wake{index})": pulse_train(time, [(2e-3, 2.0625e-3)]) for index in range(4)})
    path = write_waves(tmp_path / "chain.txt", time, waves)
    if settled:
        assert measure(path, VDD / 2, low_end=1e-3)["wakes"] == 1
    else:
        with pytest.raises(MeasureError):
            measure(path, VDD / 2, low_end=1e-3)


def test_low_at_end_longer_than_the_run(tmp_path):
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 100e-6], [[2e-3]] * 4)
    with pytest.raises(MeasureError):
        measure(path, VDD / 2, low_end=4e-3)


def test_command_low_end_option(tmp_path):
    script = str(ROOT / "benches" / "chain_measure.py")
    path = write(tmp_path / "chain.txt", BURSTS, [40e-6, 40e-6], [100e-6, 600e-6], [[2e-3]] * 4)
    good = subprocess.run([sys.executable, script, str(path), "--vdd", "1.8", "--low-end", "0.5e-3"],
                          capture_output=True, text=True)
    assert good.returncode == 0 and "wakes = 1" in good.stdout
    for option in ("1e-3", "x", "1e-3,2e-3"):
        bad = subprocess.run([sys.executable, script, str(path), "--vdd", "1.8", "--low-end", option],
                             capture_output=True, text=True)
        assert bad.returncode != 0
