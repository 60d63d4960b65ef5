#!/usr/bin/env python3
"""Build the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 0.6
QUANTITIES = ["ids", "gm", "gds", "cgg", "sfl"]

DECK = """gm/ID sweep {device} l={length}u
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
xm1 d g s b {device} w={width}u l={length}u ng=1 m=1
vd d 0 {vd}
vg g 0 0
vs s 0 0
vb b 0 0
.control
save {saves}
dc vg {start} {stop} {step}
wrdata {out} {saves}
.endc
.end
"""


def sweep(device, length_um, process, temp, work):
    polarity = -1.0 if "pmos" in device else 1.0
    inner = "n.xm1.n" + device
    saves = " ".join(f"@{inner}[{name}]" for name in QUANTITIES)
    out = os.path.join(work, f"{device}_{length_um}.txt")
    deck = DECK.format(
        device=device, length=length_um, width=WIDTH_UM, vd=polarity * VDS,
        start=0.0, stop=polarity * 1.2, step=polarity * 0.005, saves=saves,
        out=out, process=process, temp=temp,
        models=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.tech/ngspice/models"),
    )
    path = os.path.join(work, f"{device}_{length_um}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out):
        sys.exit(f"gmid_sweep: ngspice failed for {device} l={length_um}u\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    raw = np.loadtxt(out)
    vgs = np.abs(raw[:, 0])
    columns = {name: raw[:, 1 + 2 * index] for index, name in enumerate(QUANTITIES)}
    return vgs, columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the .npz tables")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--spiceinit", required=True)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        with open(args.spiceinit) as source, open(os.path.join(work, ".spiceinit"), "w") as target:
            target.write(source.read())
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            table = {"lengths_um": np.array(LENGTHS_UM), "width_um": WIDTH_UM, "vds": VDS}
            rows = []
            for length_um in LENGTHS_UM:
                vgs, columns = sweep(device, length_um, args.process, args.temp, work)
                rows.append(columns)
            table["vgs"] = vgs
            for name in QUANTITIES:
                table[name] = np.abs(np.array([row[name] for row in rows]))
            np.savez(os.path.join(args.out, f"{device}_{args.process}.npz"), **table)
            print(f"gmid_sweep: {device} {args.process} {len(LENGTHS_UM)} lengths, {len(vgs)} points")


if __name__ == "__main__":
    main()
