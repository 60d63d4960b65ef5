#!/usr/bin/env python3
"""Draw the datasheet's curves from the data files that the benches write and a run's values.csv."""

import argparse
import csv
import os
import re
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90
BITS = ["trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def table(path, columns):
    if not os.path.isfile(path):
        sys.exit(f"missing data file: {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns:
        sys.exit(f"{path}: expected {columns} columns and more than one row, got {data.shape}")
    return data


def samples(values, row, corner="typ"):
    found = {}
    with open(values) as handle:
        for entry in csv.DictReader(handle):
            match = re.fullmatch(rf"{corner} sample (\d+)", entry.get("where", ""))
            if entry.get("row") == row and match:
                found[int(match.group(1))] = float(entry["value"])
    if not found:
        sys.exit(f"{values}: no samples of row {row} at {corner}")
    return found


def loop(runs, out, label):
    data = table(os.path.join(runs, "loop", "typ", "loop_dm.dat"), 4)
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    crossing = numpy.argmax(magnitude < 0)
    figure, gain_axis = pyplot.subplots(figsize=SIZE)
    gain_axis.semilogx(frequency, magnitude, color="tab:blue")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylabel("loop gain (dB)", color="tab:blue")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis = gain_axis.twinx()
    phase_axis.semilogx(frequency, phase, color="tab:red")
    phase_axis.set_ylabel("phase (deg)", color="tab:red")
    if crossing:
        gain_axis.axvline(frequency[crossing], color="grey", linestyle=":", linewidth=0.8)
    gain_axis.set_title(f"Differential loop gain in unity feedback, double injection ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_loop.png"), dpi=DPI)
    pyplot.close(figure)


def noise(runs, out, label):
    data = table(os.path.join(runs, "noise", "typ", "noise.dat"), 2)
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.loglog(data[:, 0], 1e9 * data[:, 1])
    axis.axvline(1e5, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise density, an estimate from .noise ({label})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_noise.png"), dpi=DPI)
    pyplot.close(figure)


def chopped_noise(runs, out, label):
    data = table(os.path.join(runs, "noise", "typ", "chop_noise.dat"), 3)
    # the chopped estimate folds to baseband, so it is drawn only well below the chop frequency
    shown = data[:, 0] <= 1e6
    baseband = data[:, 0] <= 1e5
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.loglog(data[shown, 0], 1e9 * data[shown, 1], label="unchopped")
    axis.loglog(data[baseband, 0], 1e9 * data[baseband, 2], label="chopped at 500 kHz, baseband")
    axis.axvspan(0.5, 150, color="grey", alpha=0.15, linewidth=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise, estimates from .noise in both chop states ({label})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_chop_noise.png"), dpi=DPI)
    pyplot.close(figure)


def calibration(runs, out, label):
    data = table(os.path.join(runs, "cal", "typ", "cal.dat"), 2 * (3 + len(BITS)))
    time = 1e6 * data[:, 0]
    outp, outn, done = data[:, 1], data[:, 3], data[:, 5]
    level = 0.5 * numpy.max(done)
    if level <= 0:
        sys.exit("cal.dat: done never rises")
    code = sum((data[:, 7 + 2 * index] > level) * (1 << (7 - index)) for index in range(len(BITS)))
    figure, (output_axis, code_axis) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    output_axis.plot(time, outp, label="outp", linewidth=0.8)
    output_axis.plot(time, outn, label="outn", linewidth=0.8)
    output_axis.set_ylabel("output (V)")
    output_axis.legend(fontsize=8, loc="upper right")
    output_axis.set_title(f"Start-up calibration ({label})", fontsize=9)
    code_axis.step(time, code, where="post")
    code_axis.set_ylabel("trim code")
    code_axis.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_calibration.png"), dpi=DPI)
    pyplot.close(figure)


def offsets(values, out, label):
    before = samples(values, "offset_untrimmed")
    after = samples(values, "trim_mismatch")
    if sorted(before) != sorted(after):
        sys.exit(f"{values}: the samples before and after calibration differ")
    index = numpy.array(sorted(before))
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.bar(index - 0.2, [before[sample] for sample in index], 0.4, label="before calibration")
    axis.bar(index + 0.2, [after[sample] for sample in index], 0.4, label="after calibration")
    axis.axhline(250, color="grey", linestyle=":", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("mismatch sample at typ")
    axis.set_ylabel("input offset magnitude (uV)")
    axis.set_xticks(index)
    axis.legend(fontsize=8)
    axis.set_title(f"Input offset over mismatch samples ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_offsets.png"), dpi=DPI)
    pyplot.close(figure)


def trim(runs, out, label):
    data = table(os.path.join(runs, "dac", "typ", "dac_trim.dat"), 2)
    if data.shape[0] != 256:
        sys.exit(f"dac_trim.dat: expected 256 codes, got {data.shape[0]}")
    code, transfer = data[:, 0], data[:, 1]
    figure, (transfer_axis, step_axis) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    transfer_axis.plot(code, 1e3 * transfer)
    transfer_axis.set_ylabel("trim, input-referred (mV)")
    transfer_axis.grid(True, linewidth=0.3)
    transfer_axis.set_title(f"Trim transfer and code-to-code steps ({label})", fontsize=9)
    step_axis.plot(code[1:], 1e6 * numpy.diff(transfer), ".", markersize=2)
    step_axis.axhline(120, color="grey", linestyle=":", linewidth=0.8)
    step_axis.axhline(250, color="grey", linestyle=":", linewidth=0.8)
    step_axis.set_ylabel("step (uV)")
    step_axis.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_trim.png"), dpi=DPI)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="spec folder of a signoff sim run of loop, noise, cal and dac at typ")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run with the cal bench's samples")
    parser.add_argument("--label", required=True, help="the run of the curves, named on each plot")
    parser.add_argument("--values-label", required=True, help="the run of the values, named on the offset plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    loop(args.runs, args.out, args.label)
    noise(args.runs, args.out, args.label)
    chopped_noise(args.runs, args.out, args.label)
    calibration(args.runs, args.out, args.label)
    trim(args.runs, args.out, args.label)
    offsets(args.values, args.out, args.values_label)


if __name__ == "__main__":
    main()
