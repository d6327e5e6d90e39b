import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "correlator.sv"
DECK = ROOT / "tests" / "cases" / "correlator_cosim.sp"
COSIM_DIR = ROOT / "build" / "cosim"
LIBRARIES = [COSIM_DIR / f"correlator_cosim_{copy}.so" for copy in range(4)]
BUILD_LOG = COSIM_DIR / "vlnggen" / "vlnggen.log"

CHIPS = 16
VDDD = 1.8
CLOCK_PERIOD = 62.5e-6
INSTANCES = ["wake0", "wake1", "wake2", "wake3"]

# name, window start and end (s), wake pulses expected
CASES = [
    ("clean_word", 0.0, 6e-3, 1),
    ("one_chip_error", 6e-3, 12e-3, 1),
    ("two_chip_errors", 12e-3, 18e-3, 0),
    ("no_word", 18e-3, 24e-3, 0),
    ("word_twice", 24e-3, 34e-3, 2),
]

FAILURE_MARKERS = [
    "error",
    "message:",
    "cannot open",
    "failed to load",
    "duplicate value",
    "mismatched",
    "segmentation",
]


def read_word():
    text = RTL.read_text()
    found = re.search(
        r"localparam\s+logic\s*\[15:0\]\s*WORD\s*=\s*16'([hbd])([0-9a-f_]+)\s*;",
        text,
        re.IGNORECASE,
    )
    assert found, f"no 16-bit WORD constant in {RTL}"
    base = {"h": 16, "b": 2, "d": 10}[found.group(1).lower()]
    return int(found.group(2).replace("_", ""), base)


def chips_of(word):
    return [(word >> (CHIPS - 1 - i)) & 1 for i in range(CHIPS)]


def distance(a, b):
    return sum(x != y for x, y in zip(a, b))


def longest_run(chips):
    longest = run = 1
    for previous, current in zip(chips, chips[1:]):
        run = run + 1 if current == previous else 1
        longest = max(longest, run)
    return longest


def cyclic_distance(chips):
    return min(distance(chips, chips[s:] + chips[:s]) for s in range(1, CHIPS))


def meets_rule(chips):
    return (
        sum(chips) == CHIPS // 2
        and longest_run(chips) <= 2
        and distance(chips, [0] * CHIPS) >= 3
        and distance(chips, [1] * CHIPS) >= 3
        and cyclic_distance(chips) >= 3
    )


def test_word_rule():
    chips = chips_of(read_word())
    assert sum(chips) == CHIPS // 2, "word is not balanced"
    assert longest_run(chips) <= 2, "word has a run longer than two chips"
    assert distance(chips, [0] * CHIPS) >= 3
    assert distance(chips, [1] * CHIPS) >= 3
    for shift in range(1, CHIPS):
        shifted = chips[shift:] + chips[:shift]
        assert distance(chips, shifted) >= 3, f"cyclic shift {shift} is too close"


def test_word_has_largest_cyclic_distance():
    chips = chips_of(read_word())
    best = max(
        cyclic_distance(chips_of(word))
        for word in range(1 << CHIPS)
        if meets_rule(chips_of(word))
    )
    assert cyclic_distance(chips) == best


def flatten(deck_text):
    # the library path holds $ROOT, which signoff fills in; here the include
    # is inlined so that its $ROOT can be filled in too
    def inline(match):
        return (ROOT / match.group(1)).read_text()

    text = re.sub(r"^\.include\s+\$ROOT/(\S+)\s*$", inline, deck_text, flags=re.MULTILINE)
    return text.replace("$ROOT", str(ROOT))


def read_waves(path):
    lines = path.read_text().splitlines()
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    assert rows, f"no data in {path}"
    return names, rows


def pulses(times, values, threshold):
    found = []
    high = values[0] > threshold
    rise = None
    for time, value in zip(times, values):
        now_high = value > threshold
        if now_high and not high:
            rise = time
        elif high and not now_high and rise is not None:
            found.append((rise, time - rise))
        high = now_high
    if high and rise is not None:
        found.append((rise, float("inf")))
    return found


@pytest.fixture(scope="module")
def cosim_run(tmp_path_factory):
    build = subprocess.run(
        ["make", "-f", "rtl/cosim.mk", "cosim"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    for library in LIBRARIES:
        assert library.is_file(), f"{library} is missing"
    assert BUILD_LOG.is_file(), f"{BUILD_LOG} is missing"
    assert "-march=native" not in BUILD_LOG.read_text()

    run_dir = tmp_path_factory.mktemp("correlator_cosim")
    deck = run_dir / "correlator_cosim.sp"
    deck.write_text(flatten(DECK.read_text()))
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=run_dir,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    assert result.returncode == 0, log
    for line in log.splitlines():
        lowered = line.lower()
        assert not any(marker in lowered for marker in FAILURE_MARKERS), line

    waves = run_dir / "correlator_cosim.txt"
    assert waves.is_file(), log
    names, rows = read_waves(waves)
    times = [row[0] for row in rows]
    found = {}
    for instance in INSTANCES:
        column = names.index(instance)
        found[instance] = pulses(times, [row[column] for row in rows], VDDD / 2)
    return found


@pytest.mark.parametrize("instance", INSTANCES)
@pytest.mark.parametrize("case, start, end, expected", CASES, ids=[case[0] for case in CASES])
def test_wake_pulses(cosim_run, instance, case, start, end, expected):
    inside = [pulse for pulse in cosim_run[instance] if start <= pulse[0] < end]
    assert len(inside) == expected, f"{case}: {instance} pulses at {inside}"
    for rise, width in inside:
        assert width == pytest.approx(CLOCK_PERIOD, rel=0.02), f"{case}: pulse at {rise}"

