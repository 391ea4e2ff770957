#!/usr/bin/env python3
# Codes bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from caval_model import blocks, dac, linearity, noise, runs, spread, tree, trim, tub  # noqa: E402
from caval_model.runs import RunError  # noqa: E402
from linearity import BadInput, added_figures  # noqa: E402

# KLU and Sparse put the whole DAC's taps 1.4 uV to 2.4 uV apart, and one ss_cold sample gave
# 3.25 uV, so 10 uV holds three times the solver's worst; a block run that drew other units
# moves the 32 taps by a median worst of 56 uV, and none of 20,000 such draws stays under 10 uV.
TAP_BOUND = 10e-6
BLOCKS = [
    ("string", ["string.txt", "ladder.txt"]),
    ("tree", ["tree.txt"]),
    ("buffer", ["buffer.txt", "filter.txt"]),
    ("noise", ["noise.txt"]),
]
WHOLE = ("dac", ["dac.txt", "trim.txt"])

# trim.txt: stage, words and outputs at codes 0 and 1023 of each search trial at 27 C and 1.8 V,
# then of the readback with the chosen words at the corner
SEARCH, READBACK = 0, 1


def progress(message):
    print(f"codes: {message}", file=sys.stderr, flush=True)


def environment():
    """Run folder, models, cells and temperature from signoff's environment."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    for name in names[1:3]:
        if not Path(os.environ[name]).is_file():
            raise RunError(f"{name} names {os.environ[name]}, which is missing")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise RunError(f"SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a number") from None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperature


def read_trim(folder):
    """Trials and readback of trim.txt, with the deck's search replayed by the model's search."""
    path = Path(folder) / "trim.txt"
    table = runs.read_table(path, 5)
    if not table[-1, 0] == READBACK or not (table[:-1, 0] == SEARCH).all():
        raise RunError(f"{path}: expected search trials and then one readback row")
    if (table[:, 1:3] != np.round(table[:, 1:3])).any():
        raise RunError(f"{path}: a word is not an integer")
    trials = iter(table[:-1])

    # replay: the deck must have measured exactly the words that the search asks for, in order
    def measure(words):
        row = next(trials, None)
        if row is None or tuple(row[1:3].astype(int)) != words:
            taken = "no further trial" if row is None else f"words {tuple(row[1:3].astype(int))}"
            raise RunError(f"{path}: the search asks for words {words}, where the deck measured {taken}")
        return row[3], row[4]

    try:
        words, searched, jacobian = trim.search(measure)
    except trim.TrimError as error:
        raise RunError(f"{path}: {error}") from None
    if next(trials, None) is not None:
        raise RunError(f"{path}: the deck measured more trials than the search asks for")
    if tuple(table[-1, 1:3].astype(int)) != words:
        raise RunError(f"{path}: the readback holds words {tuple(table[-1, 1:3].astype(int))}, "
                       f"but the search chose {words}")
    return searched, jacobian, words, trim.errors(*table[-1, 3:5])


def trim_figures(trim_run):
    trials, jacobian, words, error = trim_run
    untrimmed, searched = trials.error(trim.RESET), trials.error(words)
    first, last = np.array([[1, 0], [1, 1]]) @ jacobian
    return {
        "trim_lo": words[0],
        "trim_hi": words[1],
        "trimmed_offset_lsb": error[0],
        "trimmed_span_lsb": error[1],
        "search_offset_lsb": searched[0],
        "search_span_lsb": searched[1],
        "untrimmed_offset_lsb": untrimmed[0],
        "untrimmed_span_lsb": untrimmed[1],
        "lo_step_code0_lsb": first[0],
        "lo_step_code1023_lsb": last[0],
        "hi_step_code0_lsb": first[1],
        "hi_step_code1023_lsb": last[1],
    }


def model_trim_figures(parameters, trim_run):
    """The model's own words from the same search, and the model at the transistors' words against their readback."""
    _, _, words, readback = trim_run

    # The model's ladder leaves the tub out, as the whole DAC does, and its block runs are made at
    # the corner, so its words are those of a die trimmed at the corner's temperature and supply.
    try:
        found, trials, _ = trim.model_search(parameters)
    except trim.TrimError as error:
        raise RunError(f"the model's trim search: {error}") from None
    searched = trials.error(found)
    difference = trim.errors(*trim.model_ends(parameters, words)) - readback
    return {
        "model_trim_lo": found[0],
        "model_trim_hi": found[1],
        "model_trimmed_offset_lsb": searched[0],
        "model_trimmed_span_lsb": searched[1],
        "trim_agreement_lsb": trim.worst(difference),
    }


def simulate(folder, header, netlist, temperature):
    """Block runs, then the whole DAC at the 32 codes and its trim, each timed."""
    seconds = {}
    for name, outputs in BLOCKS:
        window = {}
        if name != "string":
            low, high = blocks.read_string(folder)[0][[0, -1]]
            window = {"window_low": float(low), "window_high": float(high)}
        seconds[name] = runs.simulate(name, folder, header, netlist, window, outputs)
        progress(f"{name} block run took {seconds[name]:.1f} s")
    name, outputs = WHOLE
    seconds[name] = runs.simulate(name, folder, header, netlist, {"corner_temperature": temperature}, outputs)
    progress(f"whole DAC at 32 codes and its trim took {seconds[name]:.1f} s")
    return seconds


def read_whole(folder):
    """Tap, buffer, output, tap 512 and tap 1024 of the whole DAC at each of the 32 codes."""
    table = runs.read_table(Path(folder) / "dac.txt", 6)
    codes = table[:, 0]
    if sorted(codes) != sorted(linearity.CODES) or len(codes) != len(linearity.CODES):
        raise RunError(f"{Path(folder) / 'dac.txt'}: the codes are not the 32 of the sweep")
    return table[np.argsort(codes)]


def figures(parameters, whole):
    """Added linearity of the whole DAC, and the model against it at the same corner and seed."""
    codes = linearity.CODES
    added = added_figures(whole[:, [1, 3]])

    # The whole DAC holds the tub as capacitors only, so the model that is compared with it
    # leaves the tub's leakage out, and the datasheet's model adds it.
    simulated = dac.Model(parameters)
    low, high = parameters.window
    tub_current = tub.leakage(parameters.temperature, high - low)
    model = dac.Model(parameters, tub=tub_current)
    tap, selected, buffered, output = simulated.stages(codes)
    model_inl = linearity.worst(linearity.endpoint_inl(output, codes))
    transistor_inl = linearity.worst(linearity.endpoint_inl(whole[:, 3], codes))
    tub_inl = linearity.endpoint_inl(model.output(codes), codes) - linearity.endpoint_inl(output, codes)

    # noise block run at the pin, from an ideal source, against the model of the same circuit
    frequency, density = parameters.noise[:, 0], parameters.noise[:, 2]
    source = noise.amplifier(frequency, *simulated.buffer_noise)
    model_density = noise.pin_density(frequency, source, parameters.filter_resistance, parameters.capacitance,
                                      parameters.temperature)

    # Off switches draw what the off input's own junctions draw at its end of the window, and
    # the rest is channel leakage, which the model leaves out.
    signal = parameters.leakage("signal")
    off_switch = max(np.abs(parameters.tree[:, 4] - signal(high) / tree.PAIRS_PER_CELL).max(),
                     np.abs(parameters.tree[:, 5] - signal(low) / tree.PAIRS_PER_CELL).max())

    middle = list(codes).index(512)
    offset, gain = model.offset_and_gain()
    bare_offset, bare_gain = simulated.offset_and_gain()
    first, last = whole[0, 3], whole[-1, 3]
    return {
        "dnl_added_lsb": added["dnl_added_lsb"],
        "inl_added_lsb": added["inl_added_lsb"],
        "inl_agreement_lsb": abs(model_inl - transistor_inl),
        "offset_mv": offset * 1e3,
        "gain_error_pct": gain * 100,
        "added_offset_mv": added["added_offset_mv"],
        "added_gain_error_pct": added["added_gain_error_pct"],
        "model_inl_lsb": model_inl,
        "transistor_inl_lsb": transistor_inl,
        "string_inl_lsb": linearity.worst(linearity.endpoint_inl(parameters.taps[codes], codes)),
        "tap_difference_uv": np.abs(whole[:, 1] - tap).max() * 1e6,
        "leakage_shift_uv": np.abs(tap - parameters.taps[codes]).max() * 1e6,
        "transistor_offset_mv": (first - dac.LOW) * 1e3,
        "transistor_gain_error_pct": ((last - first) / (linearity.TOP_CODE * dac.LSB) - 1) * 100,
        "tub_leakage_na": tub_current * 1e9,
        "tub_offset_uv": (offset - bare_offset) * 1e6,
        "tub_gain_error_pct": (gain - bare_gain) * 100,
        "tub_inl_lsb": linearity.worst(tub_inl),
        "buffer_offset_mv": (buffered[middle] - selected[middle]) * 1e3,
        "divider_pct": (output[middle] / buffered[middle] - 1) * 100,
        "path_kohm": parameters.leakage("path")(tap[middle]) / 1e3,
        "off_switch_fa": off_switch * 1e15,
        "unit_sigma_pct": spread.unit_spread(parameters.units) * 100,
        "noise_uv": model.noise() * 1e6,
        "noise_run_uv": noise.rms(frequency, density**2) * 1e6,
        "model_noise_run_uv": noise.rms(frequency, model_density) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="Sweep the whole DAC over 32 codes and compare it with the model "
                                                 "built from block runs of the same corner and seed.")
    parser.add_argument("--from", dest="folder", help="rebuild from the files of an earlier run, simulating nothing")
    parser.add_argument("--temperature", type=float, help="with --from, the run's temperature in C, else its header's")
    arguments = parser.parse_args()
    try:
        if arguments.folder:
            folder, temperature = Path(arguments.folder), arguments.temperature
            if temperature is None:
                temperature = runs.run_temperature(folder)
        else:
            folder, header, netlist, temperature = environment()
            simulate(folder, header, netlist, temperature)
        parameters = blocks.read(folder, temperature)
        whole = read_whole(folder)
        with np.errstate(all="raise"):
            results = figures(parameters, whole)
        trim_run = read_trim(folder)
        results.update(trim_figures(trim_run))
        results.update(model_trim_figures(parameters, trim_run))
        if not np.isfinite(list(results.values())).all():
            raise RunError(f"{folder}: a figure is not finite")
    except (RunError, BadInput, FloatingPointError, ValueError) as error:
        print(f"codes: error: {error}", file=sys.stderr)
        return 1

    # Withhold the agreement alone when the string block run drew other units than the whole
    # DAC, so that the added linearity keeps its figures.
    if results["tap_difference_uv"] > TAP_BOUND * 1e6:
        del results["inl_agreement_lsb"]
        print(f"codes: error: the 32 taps of the whole DAC lie up to {results['tap_difference_uv']:.3f} uV from "
              f"the model's, over {TAP_BOUND * 1e6:g} uV, so the string block run drew other units; "
              f"inl_agreement_lsb is withheld", file=sys.stderr)

    # print figures
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
