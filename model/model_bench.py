#!/usr/bin/env python3
"""Model bench: block simulations at the corner, fitted model parameters, and the model against the transistors."""

import argparse
import sys

import numpy as np

import fit
import parameters
from fit import FitError
from parameters import SimulationError

# the baseband amplifier drops only the transient of the high-pass corner, so its steady gain must
# match the carrier form's to within rounding
BASEBAND_TOLERANCE_DB = 0.02


def model_card(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def amplifier_card(amplifier):
    return {
        "gain_high_db": amplifier["gain_high_db"], "gain_low_db": amplifier["gain_low_db"],
        "corner_low_high": amplifier["corner_low_high"], "corner_low_low": amplifier["corner_low_low"],
        "corner_high_high": amplifier["corner_high_high"], "corner_high_low": amplifier["corner_high_low"],
        "noise_density": amplifier["noise_nv"] * 1e-9,
    }


def amplifier_cards(amplifier):
    """.model lines of the carrier and baseband amplifiers."""
    baseband = {name: value for name, value in amplifier_card(amplifier).items() if name != "noise_density"}
    return "\n".join([
        f".model amplifier carrier_amp_model {model_card(amplifier_card(amplifier))}",
        f".model amplifier_envelope carrier_amp_envelope {model_card(baseband)} carrier={parameters.CARRIER:g}",
    ])


def model_cards(amplifier, detector, slicer):
    """.model lines of the three blocks, for wake_rx_model and wake_rx_envelope."""
    return "\n".join([
        amplifier_cards(amplifier),
        f".model detector envelope_detector_model {model_card(detector)}",
        f".model detector_envelope envelope_detector_envelope {model_card(detector)}",
        f".model slicer slicer_model {model_card(slicer)}",
    ])


def model_gains(directory, vdd, amplifier):
    text = parameters.deck_text("model_amp.sp", "", "", **{"@VDD@": vdd, "@AMPLIFIER@": model_card(amplifier_card(amplifier))})
    parameters.run(directory, "model_amp", text, ["model_amp_high.txt", "model_amp_low.txt"])
    gains = {}
    for key in ("high", "low"):
        waves = fit.read(directory / f"model_amp_{key}.txt", first="frequency")
        gains[key] = fit.gain_at(waves["frequency"], fit.column(waves, "gain_mag"), parameters.CARRIER)
    return gains


def envelope_gains(directory, vdd, cards):
    """Gain of the baseband amplifier for a steady carrier, from its operating point in both ranges."""
    text = parameters.deck_text("model_amp_envelope.sp", "", "", **{"@VDD@": vdd, "@CARDS@": cards})
    log = parameters.run(directory, "model_amp_envelope", text, [])
    gains = {}
    for key in ("high", "low"):
        magnitude = parameters.printed(log, f"magnitude_{key}")
        if not magnitude > 0:
            raise FitError(f"baseband amplifier gives no output in {key} range")
        gains[key] = 20 * np.log10(magnitude)
    return gains


def model_detector(directory, vdd, cards, inputs):
    """ENV - REF of the model, on the carrier and at baseband, for the same bursts as the transistor detector deck."""
    instances, vectors = [cards], ["v(field)"]
    for index, amplitude in enumerate(inputs, start=1):
        instances.append(f"x{index} vdda 0 inp{index} inn{index} range slice{index} wake_rx_model\n"
                         f"xdrive{index} inp{index} inn{index} 0 field drive amplitude={amplitude:.6g}\n"
                         f"xb{index} vdda 0 ini{index} 0 range sliceb{index} wake_rx_envelope\n"
                         f"bb{index} ini{index} 0 v={amplitude:.6g}*v(field)")
        vectors.append(f"v(x{index}.env) v(x{index}.ref) v(xb{index}.env) v(xb{index}.ref)")
    text = parameters.deck_text("model_detector.sp", "", "", **{
        "@VDD@": vdd, "@INSTANCES@": "\n".join(instances), "@VECTORS@": " ".join(vectors)})
    parameters.run(directory, "model_detector", text, ["model_detector.txt"])
    waves = fit.read(directory / "model_detector.txt")
    time, steps = waves["time"], {"carrier": [], "envelope": []}
    for index in range(1, len(inputs) + 1):
        for form, prefix in (("carrier", "x"), ("envelope", "xb")):
            step = fit.column(waves, f"v({prefix}{index}.env)") - fit.column(waves, f"v({prefix}{index}.ref)")
            steps[form].append(fit.average(time, step, parameters.BURST_OFF - parameters.SETTLED, parameters.BURST_OFF)
                               - fit.average(time, step, parameters.BURST_ON - parameters.SETTLED, parameters.BURST_ON))
    return steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true",
                        help="also fit the detector and slicer and compare the detector with the transistors")
    arguments = parser.parse_args()
    try:
        directory, header, netlist = parameters.signoff_paths()
        vdd = parameters.vdd()
        parameters.write_spiceinit(directory)
        amplifier = parameters.amplifier(directory, header, netlist)
        gains = model_gains(directory, vdd, amplifier)
        baseband = envelope_gains(directory, vdd, amplifier_cards(amplifier))
        error = fit.worst_error([gains["high"], gains["low"]],
                                [amplifier["transistor_high_db"], amplifier["transistor_low_db"]])

        # the baseband form must give the carrier form's gain at 125 kHz
        baseband_error = fit.worst_error([baseband["high"], baseband["low"]], [gains["high"], gains["low"]])
        if baseband_error > BASEBAND_TOLERANCE_DB:
            raise FitError(f"baseband amplifier is {baseband_error:.3g} dB from the carrier form at 125 kHz")

        if arguments.blocks:
            detector, detector_runs = parameters.detector(directory, header, netlist, amplifier["model_high_db"])
            slicer = parameters.slicer(directory, header, netlist)
            model_steps = model_detector(directory, vdd, model_cards(amplifier, detector, slicer), detector_runs["inputs"])
    except (FitError, SimulationError, OSError) as failure:
        sys.exit(f"model: {failure}")

    figures = {
        "model_gain_high_db": gains["high"],
        "model_gain_low_db": gains["low"],
        "baseband_gain_high_db": baseband["high"],
        "baseband_gain_error_db": baseband_error,
        "transistor_gain_high_db": amplifier["transistor_high_db"],
        "transistor_gain_low_db": amplifier["transistor_low_db"],
        "gain_error_db": error,
        "fit_rms_high_db": amplifier["fit_rms_high_db"],
        "fit_rms_low_db": amplifier["fit_rms_low_db"],
        "corner_low_high_hz": amplifier["corner_low_high"],
        "corner_high_high_khz": amplifier["corner_high_high"] / 1e3,
        "noise_nv": amplifier["noise_nv"],
    }
    if arguments.blocks:
        figures.update({
            "conversion_error_pct": detector_runs["conversion_error_pct"],
            "tau_charge_us": detector["tau_charge"] * 1e6,
            "tau_discharge_us": detector["tau_discharge"] * 1e6,
            "delta_mv": slicer["delta"] * 1e3,
            "k": slicer["k"],
            "tau_average_ms": slicer["tau_average"] * 1e3,
            "cut_step_mv": slicer["cut_step"] * 1e3,
            "release_rate_mv_per_us": slicer["release_rate"] * 1e-3,
            "slicer_tau_rise_us": slicer["tau_rise"] * 1e6,
            "slicer_tau_fall_us": slicer["tau_fall"] * 1e6,
        })
        for amplitude, transistor, model, baseband_step in zip(detector_runs["inputs"], detector_runs["steps"],
                                                               model_steps["carrier"], model_steps["envelope"]):
            label = f"{amplitude * 1e3:.1f}".replace(".", "p")
            figures[f"env_{label}mv_transistor_mv"] = transistor * 1e3
            figures[f"env_{label}mv_model_mv"] = model * 1e3
            figures[f"env_{label}mv_baseband_mv"] = baseband_step * 1e3
    if not all(np.isfinite(value) for value in figures.values()):
        sys.exit("model: a figure is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
