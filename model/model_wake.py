#!/usr/bin/env python3
"""Missed and false wakes of many words through the receiver model at baseband, with the amplifier's input noise.

The noise is a pair of seeded random sources, in phase and in quadrature, sized from the .noise
density of the transistor amplifier at the same corner, so every figure here is an estimate from .noise."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import fit
import model_bench
import parameters
import wake_count
from fit import FitError
from parameters import SimulationError

PERIOD = 62.5e-6
CHIP = 250e-6
WORD = "0011010101101100"
FIRST_WORD = 0.5e-3

# a word every 6 ms and an eighth of a clock period, so successive words walk through the phases
SLOT = 6e-3 + PERIOD / 8

# a new noise value every 4 us, held in between, which is also the largest time step. Its density
# falls as sinc^2: 0.02 dB low at 10 kHz from the carrier, about the detector's bandwidth.
NOISE_STEP = 4e-6
OUTPUT_STEP = 5e-6

# ngspice merges breakpoints closer than this. Its default, 1e-10 of the largest step, is no more
# than a rounding step of the time late in a long deck, and then steps of no length follow a
# breakpoint (doc/failures.rst, "Model wake deck stalled in d_cosim").
MIN_BREAK = 1e-12


def noise_sigma(density, step):
    """Sigma of the in-phase and the quadrature values, a new one every step seconds, that give a
    carrier whose one-sided density near 125 kHz is density."""
    return density / math.sqrt(step)


def check_resolution(stop):
    """Refuses a deck so long that the first step after a breakpoint, a tenth of MIN_BREAK, spans
    fewer than 100 rounding steps of its time."""
    if not MIN_BREAK / 10 >= 100 * math.ulp(stop):
        raise FitError(f"a deck of {stop:g} s is too long for breakpoints {MIN_BREAK:g} s apart")


def fitted_blocks():
    """Run folder, supplies and the three blocks' parameters, fitted from block simulations at the corner."""
    directory, header, netlist = parameters.signoff_paths()
    vdd, vddd = parameters.vdd(), float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not math.isfinite(vddd):
        raise SimulationError("SIGNOFF_VDDD is not set")
    parameters.write_spiceinit(directory)
    amplifier = parameters.amplifier(directory, header, netlist)
    detector, _ = parameters.detector(directory, header, netlist, amplifier["model_high_db"])
    slicer = parameters.slicer(directory, header, netlist)
    return directory, vdd, vddd, amplifier, detector, slicer


def word_starts(first_index, words):
    """Start times of words first_index .. first_index + words - 1 within one deck, phases continuing across decks."""
    offset = (first_index % 8) * PERIOD / 8
    return [FIRST_WORD + offset + index * SLOT for index in range(words)]


def field(starts, stop):
    """PWL points of the carrier envelope, 1 us edges."""
    points = [(0.0, 0.0)]
    for start in starts:
        chips = [int(chip) for chip in WORD]
        for index, chip in enumerate(chips):
            before = chips[index - 1] if index else 0
            if chip != before:
                edge = start + index * CHIP
                points += [(edge, before), (edge + 1e-6, chip)]
        if chips[-1]:
            edge = start + len(chips) * CHIP
            points += [(edge, 1), (edge + 1e-6, 0)]
    points.append((stop, 0.0))
    return "\n+ ".join(f"{time:.9g} {level:g}" for time, level in points)


def correlator():
    # the library path in benches/correlator.spice names the project by $ROOT, which only sign-off's own decks expand
    return (parameters.ROOT / "benches" / "correlator.spice").read_text().replace("$ROOT", str(parameters.ROOT))


def deck(index, first_index, words, stop, peak, sigma, cards, vdd, vddd, seed=None):
    check_resolution(stop)
    starts = word_starts(first_index, words)
    text = parameters.deck_text("model_wake.sp", "", "", **{
        "@VDD@": vdd, "@VDDD@": vddd, "@PEAK@": f"{peak:.6g}", "@CARDS@": cards,
        "@FIELD@": field(starts, stop), "@STEP@": f"{NOISE_STEP:g}", "@SIGMA@": f"{sigma:.6g}",
        "@SEED@": index + 1 if seed is None else seed, "@OUTPUT_STEP@": f"{OUTPUT_STEP:g}",
        "@STOP@": f"{stop:.9g}", "@MIN_BREAK@": f"{MIN_BREAK:g}", "@CORRELATOR@": correlator()})
    return text, starts


def run_deck(directory, name, text, starts, level):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    parameters.write_spiceinit(folder)
    parameters.run(folder, "model_wake", text, ["model_wake.txt"])
    waves = fit.read(folder / "model_wake.txt")
    return wake_count.count(waves["time"], fit.column(waves, "v(wake)"), starts, level)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--peaks", default="2m", help="peak amplitudes at INP - INN, comma separated (m for mV)")
    parser.add_argument("--words", type=int, default=1000, help="words at each amplitude")
    parser.add_argument("--decks", type=int, default=8, help="decks at each amplitude, run in parallel")
    parser.add_argument("--seconds", type=float, help="noise alone for this long, in place of words")
    parser.add_argument("--table", help="also write the counts at each amplitude to this CSV file in the run folder")
    arguments = parser.parse_args()
    jobs = int(os.environ.get("MODEL_JOBS", arguments.decks))
    try:
        peaks = [float(value.replace("m", "e-3")) for value in arguments.peaks.split(",")]
        if arguments.words < arguments.decks or arguments.decks < 1 or jobs < 1:
            raise FitError("need at least one deck, one job and a word a deck")
        directory, vdd, vddd, amplifier, detector, slicer = fitted_blocks()
        cards = model_bench.model_cards(amplifier, detector, slicer)
        sigma = noise_sigma(amplifier["noise_nv"] * 1e-9, NOISE_STEP)
        print(f"noise_nv = {amplifier['noise_nv']:.6g}")
        print(f"noise_sigma_uv = {sigma * 1e6:.6g}")

        if arguments.seconds is not None:
            # noise alone: every wake is false
            length = arguments.seconds / arguments.decks
            work = [(f"quiet_{index}", deck(index, 0, 0, length, 0.0, sigma, cards, vdd, vddd)[0], []) for index in range(arguments.decks)]
            with ThreadPoolExecutor(jobs) as pool:
                counts = list(pool.map(lambda item: quiet_count(directory, *item, vddd / 2), work))
            print(f"noise_seconds = {arguments.seconds:.6g}")
            print(f"false_wakes = {sum(counts)}")
            return

        rows = []
        for peak in peaks:
            work = []
            share = [arguments.words // arguments.decks + (index < arguments.words % arguments.decks) for index in range(arguments.decks)]
            first = 0
            for index, words in enumerate(share):
                stop = FIRST_WORD + words * SLOT + PERIOD
                text, starts = deck(index, first, words, stop, peak, sigma, cards, vdd, vddd)
                work.append((f"words_{peak * 1e3:g}mv_{index}", text, starts))
                first += words
            with ThreadPoolExecutor(jobs) as pool:
                counts = list(pool.map(lambda item: run_deck(directory, *item, vddd / 2), work))
            result = wake_count.total(counts)
            suffix = "" if len(peaks) == 1 else f"_{peak * 1e3:g}mv".replace(".", "p")
            for name in ("words", "wakes", "missed", "false_wakes", "missed_pct"):
                print(f"{name}{suffix} = {result[name]:.6g}")
            rows.append(f"{peak * 1e3:g},{result['words']},{result['wakes']},{result['missed']},{result['false_wakes']},{result['missed_pct']:.6g}")
        if arguments.table:
            (directory / arguments.table).write_text("peak_mv,words,wakes,missed,false_wakes,missed_pct\n" + "\n".join(rows) + "\n")
    except (FitError, SimulationError, OSError, ValueError) as failure:
        sys.exit(f"model_wake: {failure}")


def quiet_count(directory, name, text, starts, level):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    parameters.write_spiceinit(folder)
    parameters.run(folder, "model_wake", text, ["model_wake.txt"])
    waves = fit.read(folder / "model_wake.txt")
    return len(wake_count.rising_edges(waves["time"], fit.column(waves, "v(wake)"), level))


if __name__ == "__main__":
    main()
