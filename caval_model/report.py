# Model datasheet figures

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, dac, linearity, noise, pair, spread, string, tub, wiring
from .runs import RunError, run_temperature

CORNERS = ["tt", "ss_cold", "ff_hot"]
GAINS = [30, 50]
SEEDS = 10000
SLOPE = 1e-5
PAIR_GRADIENT = 1e-6
NOMINAL_UNIT = 243.0
TRIM_FIGURES = ["trim_lo", "trim_hi", "trimmed_offset_lsb", "trimmed_span_lsb"]


def samples(roots):
    """Run folders of the codes bench by corner, sample order."""
    found = {}
    for root in roots:
        for folder in sorted(Path(root).glob("spec/codes/*_sample_*")):
            corner, number = re.fullmatch(r"(.+)_sample_(\d+)", folder.name).groups()
            found.setdefault(corner, []).append((int(number), folder, root))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RunError(f"no codes bench run at {', '.join(missing)} under {', '.join(map(str, roots))}")
    return {corner: sorted(found[corner]) for corner in CORNERS}


def printed(folder):
    """Figures the bench printed in its run."""
    text = (Path(folder) / "command.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def drawn_wiring(layout):
    jumps = wiring.read_jumps(Path(layout) / "caval_string.jumps")
    placement = wiring.read_placement(Path(layout) / "caval_string.placement")
    return jumps, placement


def figures_of_units(units):
    taps = np.concatenate(([0.0], np.cumsum(units)))
    return linearity.worst(linearity.tap_dnl(taps)), linearity.worst(linearity.tap_inl(taps))


def corner_figures(folder, jumps):
    """Model figures of one block run."""
    parameters = blocks.read(folder, run_temperature(folder))
    unit = parameters.units[:-1].mean()
    jumped = wiring.chain(unit, jumps) - unit
    low, high = parameters.window
    bare = dac.Model(parameters, jumped)
    model = dac.Model(parameters, jumped, tub.leakage(parameters.temperature, high - low))
    codes = np.arange(1024)
    output = model.output(codes)
    offset, gain = model.offset_and_gain()
    ideal = dac.LOW + codes * dac.LSB
    inl = linearity.endpoint_inl(output, codes)
    calibrated = np.abs(inl).max() * (output[-1] - output[0]) / 1023

    # unit spread and yield, with the drawn wiring on each string
    sigma = spread.unit_spread(parameters.units)
    pattern = 1 + jumped / unit
    share, dnl, worst_inl = spread.linearity_yield(sigma, SEEDS, seed=1, pattern=pattern)
    middle = model.levels[512]
    return {
        "parameters": parameters,
        "unit": unit,
        "sigma": sigma,
        "yield": share,
        "dnl_median": np.median(dnl),
        "dnl_worst": dnl.max(),
        "inl_median": np.median(worst_inl),
        "inl_999": np.quantile(worst_inl, 0.999),
        "inl_worst": worst_inl.max(),
        "offset_mv": offset * 1e3,
        "gain_pct": gain * 100,
        "inl_all": linearity.worst(inl),
        "error_mv": np.abs(output - ideal).max() * 1e3,
        "calibrated_mv": calibrated * 1e3,
        "noise_uv": model.noise() * 1e6,
        "white_nv": model.buffer_noise[0] * 1e9,
        "flicker_nv": model.buffer_noise[1] * 1e9,
        "well_na": bare.drawn(512)[-1] * 1e9,
        "tub_na": model.tub * 1e9,
        "shift_uv": np.abs(bare.taps(512) - bare.levels).max() * 1e6,
        "noise_run_uv": noise.rms(parameters.noise[:, 0], parameters.noise[:, 2] ** 2) * 1e6,
        "model_noise_run_uv": noise.rms(parameters.noise[:, 0], noise.pin_density(
            parameters.noise[:, 0], noise.amplifier(parameters.noise[:, 0], *model.buffer_noise),
            parameters.filter_resistance, parameters.capacitance, parameters.temperature)) * 1e6,
        "path_kohm": parameters.leakage("path")(middle) / 1e3,
        "thevenin_kohm": string.thevenin(parameters.units, *parameters.ends)[512] / 1e3,
        "buffer_offset_mv": (model.stages([512])[2][0] - model.stages([512])[1][0]) * 1e3,
        "filter_kohm": parameters.filter_resistance / 1e3,
        "capacitance_pf": parameters.capacitance * 1e12,
    }


def trimmed_figures(folders):
    """Words and readback of every sample's trim, and the worst over the samples of one corner."""
    readbacks = []
    for _, folder, _ in folders:
        if not (Path(folder) / "trim.txt").is_file():
            raise RunError(f"{folder} holds no trim.txt, so its codes bench ran without the window-end trim")
        p = printed(folder)
        missing = [name for name in TRIM_FIGURES if name not in p]
        if missing:
            raise RunError(f"{Path(folder) / 'command.log'} prints no {', '.join(missing)}")
        if not np.isfinite([p[name] for name in TRIM_FIGURES]).all():
            raise RunError(f"{Path(folder) / 'command.log'}: a trim figure is not finite")
        offset, span = p["trimmed_offset_lsb"], p["trimmed_span_lsb"]
        readbacks.append({"folder": folder, "words": (round(p["trim_lo"]), round(p["trim_hi"])),
                          "offset": offset, "span": span, "end": max(abs(offset), abs(offset + span))})

    # worst of each figure, with the folder of the worst end
    worst = lambda name: max((sample[name] for sample in readbacks), key=abs)
    return {
        "samples": len(readbacks),
        "lo": [sample["words"][0] for sample in readbacks],
        "hi": [sample["words"][1] for sample in readbacks],
        "offset": worst("offset"),
        "span": worst("span"),
        "end": worst("end"),
        "folder": max(readbacks, key=lambda sample: sample["end"])["folder"],
    }


def word_range(words):
    return f"{min(words)}" if min(words) == max(words) else f"{min(words)} to {max(words)}"


def pair_table(layout, temperatures):
    """Offset of a 1 mV/mm threshold gradient, drawn pair against side by side, at each corner's temperature."""
    first, second = pair.read_placement(Path(layout) / "caval_ota.placement")
    side_first, side_second = pair.side_by_side(first, second)
    rows = ["| Corner | Temperature, C | Drawn, common centroid, uV | Side by side, uV |", "|---|---|---|---|"]
    for corner in CORNERS:
        temperature = temperatures[corner]
        drawn = pair.worst_offset(first, second, PAIR_GRADIENT, temperature)[0]
        side = pair.worst_offset(side_first, side_second, PAIR_GRADIENT, temperature)[0]
        rows.append(f"| {corner} | {temperature:.0f} | {abs(drawn) * 1e6:.2e} | {abs(side) * 1e6:.2f} |")
    return "\n".join(rows)


def write(roots, layout, run_name):
    runs = samples(roots)
    trimmed = {corner: trimmed_figures(runs[corner]) for corner in CORNERS}
    jumps, placement = drawn_wiring(layout)
    first = {corner: corner_figures(runs[corner][0][1], jumps) for corner in CORNERS}
    lines = []
    add = lines.append

    # header and parameters
    add("# Error and noise model")
    add("")
    add("This page is written by caval_model/report.py, which `make model` runs after the codes bench. Every figure on it comes from the model, "
        "the Python package caval_model, whose parameters come from the block runs of the codes bench, except the "
        "transistors' INL in the agreement table and the trimmed offset and span, which come from the codes bench's "
        "whole-DAC run. "
        f"{run_name} The block runs hold caval_string, caval_ota, caval_filter and caval_bias extracted from their layouts and the schematics of every other cell. "
        "Where a table gives one sample, its parameters are those of sample 1 of the codes bench at that corner "
        "(folder named in the last column).")
    add("")
    add("The model follows the datasheet's transfer function. The string's taps come from the unit values and the "
        "ladder's ends. The tree draws its junction currents from every tap, in proportion to the diffusions that "
        "each tap reaches through conducting switches, and feeds them from its n-well on tap 1024 to its p-well on "
        "tap 0. The selected tap passes the tree's path resistance, the buffer adds its measured offset and gain, "
        "and R_f divides against the pin's 1 GOhm. The tub's leakage from the deep n-well on tap 1024 into the p-well on "
        "tap 0 is added as an estimate (below). Noise densities of the string's Thevenin resistance, the tree "
        "path and the buffer pass the filter, and R_f adds its own kT/C on the filter and pin capacitance.")
    add("")
    add("## Parameters from the block runs")
    add("")
    add("| Corner | Unit, Ohm | Unit sigma, % | Thevenin at 512, kOhm | Path at 512, kOhm | Tree's n-well current, nA | "
        "Tap shift by the tree, worst, uV | Tub leakage, estimate, nA | Buffer offset, mV | R_f, kOhm | C on the pin, pF | "
        "Buffer white, nV/rtHz | Buffer flicker at 1 Hz, nV/rtHz | Noise block run at the pin, run and model, uV | Run folder |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        f = first[corner]
        add(f"| {corner} | {f['unit']:.1f} | {f['sigma'] * 100:.3f} | {f['thevenin_kohm']:.0f} | {f['path_kohm']:.1f} | "
            f"{f['well_na']:.3f} | {f['shift_uv']:.0f} | {f['tub_na']:.2g} | {f['buffer_offset_mv']:.3f} | {f['filter_kohm']:.0f} | "
            f"{f['capacitance_pf']:.1f} | {f['white_nv']:.1f} | {f['flicker_nv']:.0f} | "
            f"{f['noise_run_uv']:.2f}, {f['model_noise_run_uv']:.2f} | {runs[corner][0][1]} |")
    add("")
    add("The tree's n-well current is what its junctions draw from tap 1024 at code 512 and return to tap 0 "
        "through the taps. At 27 C and below it is set by the simulator's minimum junction conductance (1 pS), "
        "which the whole-DAC runs hold as well, and at ff_hot by the junctions themselves. The noise block run "
        "drives the buffer from a noiseless source, and the model of the same circuit (the buffer's fitted "
        "densities through the filter, and R_f's own noise) is set beside it.")
    add("")
    add("The tub's leakage is an estimate, not simulated. The kit's pw2dn diode model breaks current balance in "
        "ngspice, so the whole-DAC runs hold the tub as capacitors only. The model takes the diode's saturation "
        f"currents and temperature law from the kit's card over an estimated tub of {tub.AREA:,.0f} um2 and "
        f"{tub.EDGE:,.0f} um of edge (9 um2 and 6 um in each of the 1,023 cells, as caval_mux2 carries its "
        "capacitors), reverse biased by the window. The current bypasses the string, so it moves the window's "
        "ends and bows no tap. It is added to the offset and gain below, and left out where the model is compared "
        "with the transistors.")
    add("")

    # agreement
    add("## Model against the transistors")
    add("")
    add("The codes bench prints these figures in each run. The transistors' INL is that of the whole DAC's "
        "output at the 32 codes of its sweep, the model's that of its own output at the same codes, both "
        "with the endpoint fit over those codes. The tree's loading is what the model adds to the string block "
        "run's taps. The model's taps, so loaded, are compared with the whole DAC's at the 32 codes, and the bench "
        "withholds the difference of INL where one lies more than 10 uV away, because the string block run then "
        "drew other units. The row model_agreement holds the difference to 0.15 LSB.")
    add("")
    add("| Corner | Sample | Model INL, LSB | Transistor INL, LSB | Difference, LSB | String alone, LSB | "
        "Tree's loading on the taps, worst, uV | Taps against the whole DAC, worst, uV | Run folder |")
    add("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for number, folder, _ in runs[corner]:
            p = printed(folder)
            if "model_inl_lsb" not in p:
                add(f"| {corner} | {number} | | | not finished | | | | {folder} |")
                continue
            difference = f"{p['inl_agreement_lsb']:.4f}" if "inl_agreement_lsb" in p else "withheld"
            add(f"| {corner} | {number} | {p['model_inl_lsb']:.4f} | {p['transistor_inl_lsb']:.4f} | "
                f"{difference} | {p['string_inl_lsb']:.4f} | {p['leakage_shift_uv']:.1f} | "
                f"{p['tap_difference_uv']:.2f} | {folder} |")
    add("")

    # yield
    add("## Linearity yield")
    add("")
    add(f"Each corner's unit sigma, measured over the 1,023 units of its block run, draws {SEEDS:,} strings "
        "(generator seed 1) with the drawn string's 31 jumps (nominal wiring) in each. The taps are read as the "
        "taps bench reads them, against the specification's limits of 0.5 LSB of DNL and 1 LSB of INL, and a "
        "string passes if it also rises at every step.")
    add("")
    add("| Corner | Unit sigma, % | Strings passing | DNL, worst, LSB | INL, median, LSB | INL, 99.9 %, LSB | INL, worst, LSB | Run folder |")
    add("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        f = first[corner]
        add(f"| {corner} | {f['sigma'] * 100:.3f} | {round(f['yield'] * SEEDS):,} of {SEEDS:,} | {f['dnl_worst']:.3f} | "
            f"{f['inl_median']:.3f} | {f['inl_999']:.3f} | {f['inl_worst']:.3f} | {runs[corner][0][1]} |")
    add("")

    # gradient and wiring
    add("## Gradients and wiring of the drawn string")
    add("")
    add("The placement is read from the layout script's output (build/layout/caval_string.placement) and the jumps "
        "from its report (build/layout/caval_string.jumps), both written by `make layout`. A linear gradient of "
        "1 % per mm is laid across the array's centre, with the pitches of 6.21 um and 7.78 um.")
    add("")
    add("| Gradient, 1 %/mm | Drawn (columns 0, 31, 1, 30 ...), INL, LSB | Plain serpentine (columns in order), INL, LSB |")
    add("|---|---|---|")
    for axis, slopes in (("along x (across columns)", (SLOPE, 0)), ("along y (along columns)", (0, SLOPE))):
        drawn = figures_of_units(wiring.gradient(placement, 1.0, *slopes))[1]
        plain = figures_of_units(wiring.gradient(wiring.serpentine(), 1.0, *slopes))[1]
        add(f"| {axis} | {drawn:.4f} | {plain:.4f} |")
    add("")
    add("| Wiring | Jump, Ohm | Unit, Ohm | DNL, LSB | INL, LSB |")
    add("|---|---|---|---|---|")
    for label, corner, unit in (("nominal sheet and vias", "nominal", NOMINAL_UNIT), ("high sheet and vias", "high", 200.0)):
        resistance = np.mean([wiring.jump_resistance(jump, corner) for jump in jumps])
        dnl, inl = figures_of_units(wiring.chain(unit, jumps, corner))
        add(f"| {label} | {resistance:.2f} | {unit:.0f} | {dnl:.4f} | {inl:.4f} |")
    add("")
    add("The extraction used in sign-off holds capacitance only, so the whole-DAC runs and the codes bench leave "
        "the jumps out. The yield above adds them.")
    add("")

    # gradient of the drawn input pair
    add("## Gradient offset of the drawn input pair")
    add("")
    add("The pair's placement is read from the OTA's layout script output (build/layout/caval_ota.placement), one "
        "gate centre a finger. A linear gradient of threshold of 1 mV/mm is laid across the pair in the direction "
        "that gives the largest offset, and each device's threshold is that of its fingers in parallel in weak "
        "inversion. The same fingers side by side in one row, M1's all left of M2's, are the comparison.")
    add("")
    add(pair_table(layout, {corner: run_temperature(runs[corner][0][1]) for corner in CORNERS}))
    add("")
    # offset, gain and the SiPM
    add("## Offset, gain and the error at the SiPM")
    add("")
    add("Offset is the output at code 0 less 0.750 V, and gain error the output's span from code 0 to 1023 against "
        "1023 x 244.14 uV, both untrimmed and with the R_f divider on the pin. The error after calibration is the "
        "worst INL over all 1,024 codes in volts, which is what remains once the regulator's current monitor has "
        "trimmed offset and gain. At the SiPM every error and the noise are multiplied by the regulator's gain. "
        "The string's taps hold the drawn jumps at nominal sheet resistance and the tub's estimated leakage. "
        "The buffer's mismatch in the block run is not the whole DAC's, because the tree precedes the buffer in "
        "caval_dac and the buffer's block deck leaves the tree out, so the offset of each sample is the buffer's "
        "own draw.")
    add("")
    head = "| Corner | Offset, mV | Gain error, % | INL, all codes, LSB | Worst error, untrimmed, mV | After calibration, mV | Noise, 1 Hz to 10 MHz, uV |"
    for gain in GAINS:
        head += f" At the SiPM, gain {gain}: untrimmed, calibrated, noise |"
    add(head + " Run folder |")
    add("|" + "---|" * (8 + len(GAINS)))
    for corner in CORNERS:
        f = first[corner]
        row = (f"| {corner} | {f['offset_mv']:.3f} | {f['gain_pct']:.4f} | {f['inl_all']:.3f} | {f['error_mv']:.3f} | "
               f"{f['calibrated_mv']:.4f} | {f['noise_uv']:.2f} |")
        for gain in GAINS:
            row += f" {gain * f['error_mv']:.0f} mV, {gain * f['calibrated_mv']:.2f} mV, {gain * f['noise_uv']:.0f} uV |"
        add(row + f" {runs[corner][0][1]} |")
    add("")
    add("The noise is read at mid-code from the densities of the string's Thevenin resistance and the tree path "
        "(thermal), the bias and buffer (white and flicker, fitted to the noise block run up to 10 kHz), and R_f with "
        "the pin's resistance on the filter and pin capacitance.")
    add("")

    # trimmed budget
    add("A die whose window ends are trimmed at test keeps the offset and span error that the codes bench reads "
        "back at its corner, with the words it found at 27 C and 1.8 V. These two figures come from the transistors "
        "of the whole DAC, in which caval_string, caval_ota, caval_filter and caval_bias are extracted from their "
        "layouts and every other cell, the ladder's trim network among them, is a schematic. Each is the worst over "
        "the corner's samples. The line through the trimmed ends is furthest from the ideal at code 0 or code 1023, "
        "where the endpoint INL is zero, so the trimmed worst error is bounded by the worse end plus the model's INL "
        "over all codes, which is the sum given here. INL and noise are the model's, as in the untrimmed budget above.")
    add("")
    head = ("| Corner | Samples | Bottom word | Top word | Offset, worst, LSB | Span error, worst, LSB | "
            "Worse end, worst, LSB | INL, all codes, LSB | Worst error, trimmed, mV | Noise, 1 Hz to 10 MHz, uV |")
    for gain in GAINS:
        head += f" At the SiPM, gain {gain}: trimmed, noise |"
    add(head + " Run folder of the worst end |")
    add("|" + "---|" * (11 + len(GAINS)))
    for corner in CORNERS:
        f, t = first[corner], trimmed[corner]
        error = (t["end"] + f["inl_all"]) * dac.LSB * 1e3
        row = (f"| {corner} | {t['samples']} | {word_range(t['lo'])} | {word_range(t['hi'])} | "
               f"{t['offset']:.3f} | {t['span']:.3f} | {t['end']:.3f} | {f['inl_all']:.3f} | {error:.4f} | "
               f"{f['noise_uv']:.2f} |")
        for gain in GAINS:
            row += f" {gain * error:.2f} mV, {gain * f['noise_uv']:.0f} uV |"
        add(row + f" {t['folder']} |")
    add("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the model's datasheet figures from codes bench runs.")
    parser.add_argument("runs", nargs="+", help="signoff output folders of the codes bench")
    parser.add_argument("--layout", default="build/layout", help="folder of the placement and jump report")
    parser.add_argument("--run-name", default="", help="sentence that names the run")
    parser.add_argument("--out", default="doc/model.md")
    arguments = parser.parse_args()
    try:
        text = write(arguments.runs, arguments.layout, arguments.run_name)
    except (RunError, OSError) as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"report: wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
