#!/usr/bin/env python3
"""Baseband noise of the chopped amplifier, estimated from .noise runs in its two static chop states.

Each device's output noise is referred to the input by the signal gain at the same frequency. Devices
upstream of the demodulators are folded to baseband from the odd harmonics of the chop frequency, with
power weights 8/(pi^2 n^2); the rest pass unmodulated. The two states are averaged. ngspice has no
periodic noise analysis, so every figure printed here is an estimate.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# nets of pontrim_ota between the modulator and the demodulators, and past the demodulators
UPSTREAM_NETS = {"gp", "gn", "tail", "foldp", "foldn", "mirp", "mirn", "topp", "topn"}
DOWNSTREAM_NETS = {"csp", "csn", "tsp", "tsn", "outp", "outn", "outpc", "outnc"}
RAILS = {"vdd", "vss"}
SPLIT_CELLS = {"xdut.xota": "pontrim_ota"}
UPSTREAM_CELLS = ("xdut.xdac",)
HARMONICS = 199
BAND = (0.5, 150.0)
TOTAL = "onoise_spectrum"
GAIN_REFERENCE = "inoise_spectrum"


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and a (points, variables) array of an ascii ngspice raw file of one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count in its header") from error
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: a complex plot, where a noise plot is real")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    body = lines[index + 1 + count:]
    if not body or body[0].strip() != "Values:":
        raise NoiseError(f"{path}: no values after the variable list")
    values = []
    for line in body[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable value line {line!r}") from error
    if len(values) != count * points or len(names) != count:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables at {points} points")
    return names, np.array(values).reshape(points, count)


def subcircuits(path):
    """{subcircuit: {instance: [nets]}} of a spice netlist, instances lower-cased."""
    cells, current = {}, None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif word == ".ends":
            current = None
        elif current is not None and word[0] in "xmrc":
            nets = [field for field in fields[1:] if "=" not in field]
            current[word] = nets[:-1]
    return cells


def side(nets, instance):
    """'up' or 'down' for a device of a split cell, by the nets on its channel or its two ends."""
    transistor = len(nets) >= 4
    ends = set(nets[:1] + nets[2:3]) if transistor else set(nets[:2])
    if ends & DOWNSTREAM_NETS:
        return "down"
    if ends & UPSTREAM_NETS:
        return "up"
    if transistor and not ends <= RAILS:
        raise NoiseError(f"transistor {instance} on {sorted(ends)} lies on no known side of the choppers")
    return "down"


def device_totals(names):
    """Columns of the per-device totals, keyed by instance path. A part is named as its total plus a suffix."""
    contributions = [name for name in names if name.startswith("onoise_") and name != TOTAL]
    present = set(contributions)
    totals = {}
    for name in contributions:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if any(name[:index] in present for index in cuts):
            continue
        path = name[len("onoise_"):]
        if "." in path:
            path = path.split(".", 1)[1].rsplit(".", 1)[0]
        totals[path] = names.index(name)
    if not totals:
        raise NoiseError("no per-device noise contributions in the plot")
    return totals


def classify(path, cells):
    """'up' or 'down' for the device at an instance path."""
    for prefix, cell in SPLIT_CELLS.items():
        if path.startswith(prefix + "."):
            instance = path[len(prefix) + 1:].split(".")[0]
            if cell not in cells or instance not in cells[cell]:
                raise NoiseError(f"{path}: no instance {instance} in subcircuit {cell} of the netlist")
            return side(cells[cell][instance], path)
    if any(path.startswith(prefix + ".") for prefix in UPSTREAM_CELLS):
        return "up"
    return "down"


def referred(raw, cells):
    """Frequencies and the input-referred upstream and downstream densities squared of one state."""
    names, data = raw
    for needed in ("frequency", TOTAL, GAIN_REFERENCE):
        if needed not in names:
            raise NoiseError(f"no {needed} in the noise plot")
    frequency = data[:, names.index("frequency")]
    gain_squared = (data[:, names.index(TOTAL)] / data[:, names.index(GAIN_REFERENCE)]) ** 2
    parts = {"up": np.zeros_like(frequency), "down": np.zeros_like(frequency)}
    for path, column in device_totals(names).items():
        parts[classify(path, cells)] += data[:, column] ** 2
    listed = parts["up"] + parts["down"]
    total = data[:, names.index(TOTAL)] ** 2
    if not np.allclose(listed, total, rtol=1e-3, atol=0):
        worst = float(np.max(np.abs(listed / total - 1)))
        raise NoiseError(f"the listed contributions miss the total by up to {100 * worst:.2f} %")
    return frequency, parts["up"] / gain_squared, parts["down"] / gain_squared


def interpolate(frequency, density, at):
    """Density at the frequencies at, interpolated on log scales."""
    at = np.atleast_1d(at)
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise NoiseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{at.min():g} to {at.max():g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def folded(frequency, upstream, chop_hz):
    """Baseband density of upstream noise demodulated by a square wave at chop_hz."""
    orders = np.arange(1, HARMONICS + 1, 2)
    weights = 8 / (math.pi ** 2 * orders ** 2)
    return float(np.sum(weights * interpolate(frequency, upstream, orders * chop_hz)))


def band_rms(frequency, density, band=BAND):
    """rms over band of a density squared, on a fine log grid."""
    grid = np.geomspace(band[0], band[1], 2000)
    return math.sqrt(np.trapezoid(interpolate(frequency, density, grid), grid))


def estimate(states, cells, chop_hz):
    """Figures of the chopped and the unchopped amplifier from a list of per-state raw plots, and the
    curves (frequency, unchopped and chopped input-referred densities) on the first state's frequencies."""
    chopped_1hz, chopped_band, plain_1hz, plain_band, chopped_curves = [], [], [], [], []
    for raw in states:
        frequency, upstream, downstream = referred(raw, cells)
        floor = folded(frequency, upstream, chop_hz)
        chopped = downstream + floor
        plain = upstream + downstream
        chopped_1hz.append(float(interpolate(frequency, chopped, 1.0)[0]))
        chopped_band.append(band_rms(frequency, chopped) ** 2)
        plain_1hz.append(float(interpolate(frequency, plain, 1.0)[0]))
        plain_band.append(band_rms(frequency, plain) ** 2)
        if not chopped_curves:
            grid, unchopped = frequency, plain
        chopped_curves.append(interpolate(frequency, chopped, grid))
    figures = {
        "chop_vn_1hz_nv": 1e9 * math.sqrt(np.mean(chopped_1hz)),
        "chop_noise_uvrms": 1e6 * math.sqrt(np.mean(chopped_band)),
        "vn_1hz_nv": 1e9 * math.sqrt(plain_1hz[0]),
        "noise_band_uvrms": 1e6 * math.sqrt(plain_band[0]),
    }
    curves = np.column_stack([grid, np.sqrt(unchopped), np.sqrt(np.mean(chopped_curves, axis=0))])
    return figures, curves


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--netlist", default="cells.spice")
    parser.add_argument("--states", nargs="+", default=["noise_straight.raw", "noise_crossed.raw"])
    parser.add_argument("--chop-hz", type=float, default=500e3)
    args = parser.parse_args()
    try:
        folder = Path(args.dir)
        cells = subcircuits(folder / args.netlist)
        figures, curves = estimate([read_raw(folder / name) for name in args.states], cells, args.chop_hz)
    except NoiseError as error:
        print(f"Error: {error}")
        return 1
    np.savetxt(folder / "chop_noise.dat", curves, fmt="%.6e",
               header="frequency (Hz), unchopped and chopped input-referred density (V/rtHz), estimates")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
