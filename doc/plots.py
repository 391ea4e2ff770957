#!/usr/bin/env python3
# Datasheet curves

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from linearity import TAPS, BadInput, read_table, tap_figures  # noqa: E402
from caval_model.blocks import read_string  # noqa: E402
from caval_model.runs import RunError  # noqa: E402
from caval_model.spread import INL_LIMIT, linearity_yield, unit_spread  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.0, 3.0)


def runs(root, bench, name):
    """Data files of one bench under a signoff run folder, keyed by its run folder."""
    found = {}
    for path in sorted(glob.glob(os.path.join(root, "spec", bench, "**", name), recursive=True)):
        found[os.path.relpath(os.path.dirname(path), os.path.join(root, "spec", bench))] = path
    if not found:
        raise BadInput(f"no {name} of the {bench} bench under {root}")
    return found


def columns(path, count):
    """Numbers of a wrdata file: the scale and one value column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BadInput(f"cannot read {path}: {error}")
    if data.shape[1] < 2 * count or not np.isfinite(data).all():
        raise BadInput(f"{path}: expected {count} vectors with their scale")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def corner_of(key):
    return key.replace("_sample_", " sample ").replace("_ramp_us_", ", ramp us ")


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def linearity(root, out):
    worst = None
    for key, path in runs(root, "taps", "taps.txt").items():
        voltage = read_table(path, 2, TAPS)[:, 0]
        inl = tap_figures(voltage)["inl_lsb"]
        if worst is None or inl > worst[0]:
            worst = (inl, key, voltage)
    inl, key, voltage = worst
    print(f"plots: worst INL {inl:.3f} LSB at {corner_of(key)}")

    # DNL and INL of the worst sample, endpoint fit
    lsb = (voltage[1023] - voltage[0]) / 1023
    code = np.arange(1024)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.0))
    axes[0].plot(code[1:], np.diff(voltage[:1024]) / lsb - 1, lw=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(code, (voltage[:1024] - voltage[0]) / lsb - code, lw=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"taps, {corner_of(key)}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "linearity.png")


def spectrum(root, out, bench, name, scale, label, title, output, logarithmic=False):
    figure, axis = plt.subplots(figsize=SIZE)
    for key, path in runs(root, bench, name).items():
        frequency, (value,) = columns(path, 1)
        axis.semilogx(frequency, scale(value), label=corner_of(key))
    if logarithmic:
        axis.set_yscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out, output)


def step(root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for key, path in runs(root, "settle", "settle.txt").items():
        time, (output,) = columns(path, 1)
        axis.plot(time * 1e3, output, label=corner_of(key))
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("out (V)")
    axis.set_title("full-scale steps, code 1023 to 0 at 0.05 ms and back at 2.55 ms", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out, "step.png")


def powerup(root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for key, path in runs(root, "startup", "startup.txt").items():
        time, (supply, output) = columns(path, 2)
        line = axis.plot(time * 1e3, output, label=f"out, {corner_of(key)}")[0]
        axis.plot(time * 1e3, supply, ls=":", color=line.get_color())
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title("power-up: vdd (dotted) and out, write of 512 after ready_sync", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "powerup.png")


def model_yield(root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for key, path in runs(root, "codes", "string.txt").items():
        if not key.endswith("_sample_1"):
            continue
        try:
            taps = read_string(os.path.dirname(path))[0]
        except RunError as error:
            raise BadInput(str(error))
        spread = unit_spread(np.diff(taps))
        share, _, inl = linearity_yield(spread)
        print(f"plots: {key}, unit sigma {spread * 100:.3f} %, {share * 100:.2f} % of 10,000 strings pass")
        worst = np.sort(inl)
        axis.plot(worst, 1 - np.arange(worst.size) / worst.size,
                  label=f"{key.replace('_sample_1', '')}, sigma {spread * 100:.2f} %")
    axis.axvline(INL_LIMIT, color="k", lw=0.8, ls="--")
    axis.set_xlabel("worst INL (LSB)")
    axis.set_ylabel("share of strings above")
    axis.set_yscale("log")
    axis.set_title("model: worst INL of 10,000 strings, measured unit spread", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out, "yield.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff run folder")
    parser.add_argument("run", help="run folder, for example build/signoff/caval")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "img"))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    try:
        linearity(arguments.run, arguments.out)
        spectrum(arguments.run, arguments.out, "noise", "noise.txt", lambda v: v * 1e9,
                 "nV/sqrt(Hz)", "output noise density, code 512", "noise.png", logarithmic=True)
        spectrum(arguments.run, arguments.out, "psrr", "psrr.txt", lambda v: -v,
                 "rejection (dB)", "rejection of the 1.8 V rail, code 512", "psrr.png")
        step(arguments.run, arguments.out)
        powerup(arguments.run, arguments.out)
        model_yield(arguments.run, arguments.out)
    except BadInput as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
