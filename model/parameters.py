"""Block simulations at one corner and the model parameters fitted to them."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import fit
from fit import FitError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "wake_chain.osdi"

CARRIER = 125e3

# the band-pass fit spans both corners; above 700 kHz feed-through past the stages takes over
FIT_LOW, FIT_HIGH = 200.0, 700e3

# detector decks: bursts from 0.4 to 0.7 ms at six peak amplitudes at INP - INN, one deck each
DETECTOR_AMPLITUDES = (0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3, 6e-3)
BURST_ON, BURST_OFF = 0.4e-3, 0.7e-3
SETTLED = 0.1e-3

# slicer deck, in the order of its ENV waveform
RAMP = (0.5e-3, 3.5e-3)
HOLD = (3.5e-3, 7e-3)
CHARGE = (7e-3, 7.2e-3)
CUT = (7.2e-3, 8.2e-3)
REST = 8.3e-3
REST_END = 14e-3
PULSE = (14e-3, 14.5e-3)
RELEASE = (30e-3, 5e-3)


class SimulationError(RuntimeError):
    pass


def signoff_paths():
    """Run folder, header and netlist that sign-off gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not a number") from None


def write_spiceinit(directory):
    # one thread a run, the kit's compatibility mode, and the model library
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is not built (make model)")
    (directory / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi '{OSDI}'\n")


def deck_text(template, header, netlist, **extra):
    text = (DECKS / template).read_text()
    replacements = {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": str(ROOT), **extra}
    for key, value in replacements.items():
        text = text.replace(key, str(value))
    return text


def run(directory, name, text, outputs):
    """Runs one deck in directory; fails on an ngspice error or a missing output file."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").split("\n")
    # a d_cosim library that fails to load leaves ngspice running with WAKE held low
    markers = ("fatal", "failed to load", "cannot open shared library", "timestep too small")
    errors = [line for line in lines if line.lstrip().lower().startswith("error") or any(m in line.lower() for m in markers)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}")
    missing = [output for output in outputs if not (directory / output).is_file()]
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(missing)}")
    return "\n".join(lines)


def printed(log, name):
    """Value of 'name = number' printed by a deck."""
    for line in log.split("\n"):
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1].split()[0])
            except (ValueError, IndexError):
                break
    raise FitError(f"no number printed for {name}")


# carrier amplifier

def amplifier(directory, header, netlist):
    log = run(directory, "amp", deck_text("amp.sp", header, netlist), ["amp_high.txt", "amp_low.txt"])
    result = {"noise_nv": printed(log, "noise_terminal_nv")}
    for key in ("high", "low"):
        waves = fit.read(directory / f"amp_{key}.txt", first="frequency")
        frequency, magnitude = waves["frequency"], fit.column(waves, "gain_mag")
        band = fit.fit_band_pass(frequency, magnitude, FIT_LOW, FIT_HIGH)
        result[f"gain_{key}_db"] = band["gain_db"]
        result[f"corner_low_{key}"] = band["corner_low"]
        result[f"corner_high_{key}"] = band["corner_high"]
        result[f"fit_rms_{key}_db"] = band["rms_error_db"]
        result[f"transistor_{key}_db"] = fit.gain_at(frequency, magnitude, CARRIER)
        result[f"model_{key}_db"] = float(20 * np.log10(fit.band_pass(CARRIER, band["gain_db"], band["corner_low"], band["corner_high"])))
    return result


# envelope detector

def detector(directory, header, netlist, gain_db):
    """Conversion against the amplitude that the amplifier model of gain_db at the carrier gives, and the time constants."""
    indices = range(1, len(DETECTOR_AMPLITUDES) + 1)

    def simulate(index):
        text = deck_text("detector.sp", header, netlist, **{
            "@INDEX@": index, "@AMPLITUDE@": f"{DETECTOR_AMPLITUDES[index - 1]:g}"})
        run(directory, f"detector_{index}", text, [f"detector_{index}.txt"])

    # MODEL_JOBS lowers the count of decks run at once
    jobs = int(os.environ.get("MODEL_JOBS", len(DETECTOR_AMPLITUDES)))
    with ThreadPoolExecutor(max(1, min(jobs, len(DETECTOR_AMPLITUDES)))) as pool:
        list(pool.map(simulate, indices))

    inputs, steps, rises, falls = [], [], [], []
    for index in indices:
        waves = fit.read(directory / f"detector_{index}.txt")
        time = waves["time"]
        if index == 1:
            reference = fit.average(time, fit.column(waves, "v(x1.xrx.ref)"), BURST_ON - SETTLED, BURST_ON)
        terminals = fit.column(waves, f"v(x{index}.inp)") - fit.column(waves, f"v(x{index}.inn)")
        step = fit.column(waves, f"v(x{index}.xrx.env)") - fit.column(waves, f"v(x{index}.xrx.ref)")
        idle = fit.average(time, step, BURST_ON - SETTLED, BURST_ON)
        settled = fit.average(time, step, BURST_OFF - SETTLED, BURST_OFF)
        inputs.append(fit.carrier_amplitude(time, terminals, BURST_OFF - SETTLED, BURST_OFF))
        steps.append(settled - idle)
        rises.append(fit.time_constant(time, step, BURST_ON, idle, settled))
        falls.append(fit.time_constant(time, step, BURST_OFF, settled, idle))
    amplitudes = [amplitude * 10 ** (gain_db / 20) for amplitude in inputs]
    conversion = fit.fit_conversion(amplitudes, steps)

    # time constants from the bursts near the sensitivity, 2 to 4 mV at the terminals
    near = [i for i, amplitude in enumerate(inputs) if 1.9e-3 <= amplitude <= 4.1e-3]
    if not near:
        raise FitError("no burst between 2 and 4 mV")
    return {
        "conversion_square": conversion["conversion_square"],
        "conversion_cube": conversion["conversion_cube"],
        "conversion_fourth": conversion["conversion_fourth"],
        "amplitude_top": conversion["amplitude_top"],
        "tau_charge": float(np.mean([rises[i] for i in near])),
        "tau_discharge": float(np.mean([falls[i] for i in near])),
        "ref_level": reference,
    }, {"inputs": inputs, "steps": steps, "conversion_error_pct": conversion["worst_relative_error"] * 100}


# slicer

def slicer(directory, header, netlist):
    run(directory, "slicer", deck_text("slicer.sp", header, netlist), ["slicer.txt"])
    waves = fit.read(directory / "slicer.txt")
    time = waves["time"]
    reference = fit.column(waves, "v(ref)")
    step = fit.column(waves, "v(env)") - reference
    average = fit.column(waves, "v(xslicer.avg)") - reference
    peak = fit.column(waves, "v(xslicer.peak)") - reference
    slice_out = fit.column(waves, "v(slice)")
    half = fit.column(waves, "v(vdda)")[0] / 2

    # threshold above the average, and the width of the decision, on the slow ramp
    trip = fit.crossing(time, slice_out, half, RAMP[0])
    if trip > RAMP[1]:
        raise FitError("the slicer does not trip on the ramp")
    difference = step - average
    delta = float(np.interp(trip, time, difference))
    low = fit.crossing(time, slice_out, 0.1 * 2 * half, RAMP[0])
    high = fit.crossing(time, slice_out, 0.9 * 2 * half, RAMP[0])
    width = max(float(np.interp(high, time, difference) - np.interp(low, time, difference)), 1e-6) / (2 * np.arctanh(0.8))

    # averaging ladder from its settling under the held step
    level = fit.average(time, step, HOLD[0] + SETTLED, HOLD[1])
    final, tau_average = fit.fit_settling(time, average, HOLD[0] + SETTLED, HOLD[1])
    rest, _ = fit.fit_settling(time, average, REST, REST_END)
    k = (final - rest) / level

    # peak charge rate on the large step, and its offset below ENV while held
    offset = level - fit.average(time, peak, HOLD[1] - SETTLED, HOLD[1])
    charge_rate = float(np.max(np.gradient(peak, time)[fit.window(time, *CHARGE)]))

    # delays from ENV passing the threshold to SLICE at half the supply
    threshold = difference - delta
    rise_delay = fit.crossing(time, slice_out, half, PULSE[0]) - fit.crossing(time, threshold, 0.0, PULSE[0])
    fall_delay = (fit.crossing(time, slice_out, half, PULSE[1], rising=False)
                  - fit.crossing(time, threshold, 0.0, PULSE[1], rising=False))

    # tail cut: with ENV dropped to the lower level the cut holds SLICE low until the peak has released
    # to within the cut step of ENV; the gap is read one rise delay before SLICE rises
    cut = fit.crossing(time, slice_out, half, CUT[0], rising=False)
    release = fit.crossing(time, slice_out, half, cut)
    if release > CUT[1]:
        raise FitError("the tail cut does not let SLICE rise before ENV returns to REF")
    release -= rise_delay
    cut_step = float(np.interp(release, time, peak) - np.interp(release, time, step)) + offset

    # peak release at rest, between the levels of ENV - REF that chips reach
    upper = fit.crossing(time, peak, RELEASE[0], REST, rising=False)
    lower = fit.crossing(time, peak, RELEASE[1], upper, rising=False)
    if lower > REST_END:
        raise FitError("the peak does not release before the pulse")
    release_rate = (RELEASE[0] - RELEASE[1]) / (lower - upper)

    return {
        "delta": delta, "k": k, "average_offset": rest, "tau_average": tau_average, "comparator_width": width,
        "charge_rate": charge_rate, "cut_step": cut_step, "release_rate": release_rate,
        "tau_rise": fit.delay_time_constant(rise_delay), "tau_fall": fit.delay_time_constant(fall_delay),
    }
