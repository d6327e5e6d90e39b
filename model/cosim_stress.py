#!/usr/bin/env python3
"""model_wake decks of full length over nudged model parameters and noise seeds; every deck must finish
without a step of no length at the correlator."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fit
import model_bench
import model_wake
import parameters
import wake_count
from fit import FitError
from parameters import SimulationError

# printed by d_cosim each time ngspice hands it a time no later than its own
SAME_TIME = "XSPICE time is behind vtime"


def same_time_steps(log):
    """Steps of no length that d_cosim reported in a deck's log."""
    return sum(SAME_TIME in line for line in log.split("\n"))


def nudged(values, generator, spread):
    """Every number of values scaled by its own factor, uniform within 1 +- spread."""
    return {name: value * (1 + spread * generator.uniform(-1, 1)) if isinstance(value, float) else value
            for name, value in values.items()}


def stress_deck(directory, index, words, peak, spread, fitted, vdd, vddd):
    generator = np.random.default_rng(index)
    amplifier, detector, slicer = (nudged(values, generator, spread) for values in fitted)
    cards = model_bench.model_cards(amplifier, detector, slicer)
    sigma = model_wake.noise_sigma(amplifier["noise_nv"] * 1e-9, model_wake.NOISE_STEP)
    first = index * words % 1000
    stop = model_wake.FIRST_WORD + words * model_wake.SLOT + model_wake.PERIOD
    text, starts = model_wake.deck(index, first, words, stop, peak, sigma, cards, vdd, vddd, seed=1000 + index)
    folder = directory / f"stress_{index}"
    folder.mkdir(exist_ok=True)
    parameters.write_spiceinit(folder)
    log = parameters.run(folder, "model_wake", text, ["model_wake.txt"])
    waves = fit.read(folder / "model_wake.txt")
    result = wake_count.count(waves["time"], fit.column(waves, "v(wake)"), starts, vddd / 2)
    result["same_time_steps"] = same_time_steps(log)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sets", type=int, default=24, help="parameter sets, each with its own noise seed")
    parser.add_argument("--words", type=int, default=125, help="words a deck, as in model_wake")
    parser.add_argument("--spread", type=float, default=0.01, help="largest relative nudge of a parameter")
    arguments = parser.parse_args()
    jobs = int(os.environ.get("MODEL_JOBS", 2))
    try:
        if arguments.sets < 1 or arguments.words < 1 or jobs < 1:
            raise FitError("need at least one set, one word and one job")
        directory, vdd, vddd, *fitted = model_wake.fitted_blocks()

        with ThreadPoolExecutor(jobs) as pool:
            results = list(pool.map(lambda index: stress_deck(directory, index, arguments.words, 2e-3,
                                                              arguments.spread, fitted, vdd, vddd),
                                    range(arguments.sets)))
    except (FitError, SimulationError, OSError, ValueError) as failure:
        sys.exit(f"cosim_stress: {failure}")

    same = [result["same_time_steps"] for result in results]
    print(f"decks = {len(results)}")
    print(f"decks_finished = {len(results)}")
    print(f"same_time_steps = {sum(same)}")
    print(f"decks_with_same_time_steps = {sum(count > 0 for count in same)}")
    print(f"words = {sum(result['words'] for result in results)}")
    print(f"missed = {sum(result['missed'] for result in results)}")
    print(f"false_wakes = {sum(result['false_wakes'] for result in results)}")
    if sum(same):
        sys.exit("cosim_stress: ngspice took steps of no length at the correlator")


if __name__ == "__main__":
    main()
