#!/usr/bin/env python3
"""gm/ID lookup on the tables that tools/gmid_sweep.py builds."""

import argparse
import math
import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gmid")


class Table:
    def __init__(self, device, process="tt", folder=TABLES):
        path = os.path.join(folder, f"{device}_{process}.npz")
        if not os.path.exists(path):
            raise FileNotFoundError(f"no gm/ID table {path}; run make gmid")
        data = np.load(path)
        self.device = device
        self.vds = float(data["vds"])
        self.lengths = data["lengths_um"]
        self.width = float(data["width_um"])
        self.vgs = data["vgs"]
        self.ids = data["ids"]
        self.gm = data["gm"]
        self.gds = data["gds"]
        self.cgg = data["cgg"]
        self.sfl = data["sfl"]

    def row(self, length_um):
        matches = np.flatnonzero(np.isclose(self.lengths, length_um))
        if matches.size == 0:
            raise ValueError(f"length {length_um} um is not in the table {list(self.lengths)}")
        return int(matches[0])

    def at(self, length_um, gm_id):
        """Figures at one gm/ID, interpolated along the sweep where gm/ID falls with VGS."""
        index = self.row(length_um)
        ids = self.ids[index]
        valid = ids > 1e-12
        ratio = np.where(valid, self.gm[index] / np.where(valid, ids, 1.0), 0.0)
        peak = int(np.argmax(ratio))
        strong = slice(peak, len(ratio))
        falling = ratio[strong]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise ValueError(f"gm/ID {gm_id} is outside {falling[-1]:.1f} to {falling[0]:.1f} at L {length_um} um")
        order = np.argsort(falling)

        def pick(values):
            return float(np.interp(gm_id, falling[order], values[strong][order]))

        ids_at = pick(ids)
        gm_at = gm_id * ids_at
        cgg_at = pick(self.cgg[index])
        sfl_at = pick(self.sfl[index])
        area = self.width * length_um
        return {
            "vgs": pick(self.vgs),
            "id_per_w_ua_um": ids_at / self.width * 1e6,
            "gm_gds": gm_at / pick(self.gds[index]),
            "ft_mhz": gm_at / (2 * math.pi * cgg_at) / 1e6,
            "cgg_per_w_ff_um": cgg_at / self.width * 1e15,
            "flicker_100k_nv_1um2": math.sqrt(sfl_at / 1e5) / gm_at * math.sqrt(area) * 1e9,
        }

    def width_for(self, length_um, gm_id, current):
        return current / (self.at(length_um, gm_id)["id_per_w_ua_um"] * 1e-6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["nmos", "pmos"])
    parser.add_argument("length_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--current-ua", type=float, help="gives the width for this drain current")
    parser.add_argument("--process", default="tt")
    args = parser.parse_args()
    table = Table(f"sg13_lv_{args.device}", args.process)
    figures = table.at(args.length_um, args.gm_id)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if args.current_ua is not None:
        print(f"width_um = {table.width_for(args.length_um, args.gm_id, args.current_ua * 1e-6):.4g}")


if __name__ == "__main__":
    main()
