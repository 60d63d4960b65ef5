import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "op"
LOGIC_CELLS = Path(__file__).resolve().parent / "cases" / "benches" / "kit.spice"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WORST = re.compile(r"^worst of (\w+): (\w+)$")
DEVICE = re.compile(r"^(\w+) (\w+): vds (\S+) mV, vdsat (\S+) mV, margin (\S+) mV$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|Cannot open shared library|no such command|not found$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)

# probe devices of the stand-in blocks, nmos first
PROBES = {"ota": ("xm3a", "xm7p"), "bias": ("xb9", "xf5"), "dac": ("xmkn", "xms7p")}
# mV; the ota's pmos probe is the schematic's own device, wider than the reference device, whose vdsat it
# misses by up to 3 mV, and its nmos probe is swept at its own size
TOLERANCE = {"ota": 5.0, "bias": 0.3, "dac": 0.3}

# the ota's nmos probe is driven at 0.45 V, which leaves room for its cascode under the 0.55 V output
OTA_NMOS_GATE = 0.45
STANDINS = ["ota.spice", "bias.spice", "dac.spice", "cmref.spice", "others.spice"]
LISTED = 15 + 10 + 25 + 5


class Run:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.log = stdout + stderr
        self.figures, self.worst, self.devices = {}, {}, {}
        for line in stdout.splitlines():
            if match := FIGURE.match(line):
                self.figures[match[1]] = float(match[2])
            elif match := WORST.match(line):
                self.worst[match[1]] = match[2]
            elif match := DEVICE.match(line):
                self.devices[(match[1], match[2])] = tuple(float(value) for value in match.group(3, 4, 5))
        self.errors = [line.strip() for line in self.log.splitlines() if ERROR.search(line)]

    def clean(self):
        return self.returncode == 0 and not self.errors


def ngspice(folder, deck, cells=""):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [f"osdi {KIT / 'osdi' / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout, done.stderr)


def header(params):
    lines = [f".param vdd={VDD}", ".temp 27", f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
             f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ", f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ"]
    return lines + [f".param {name}={value}" for name, value in params.items()]


def bench(folder, params, standins=STANDINS):
    """op.sp as the sign-off tool runs it, on the stand-in blocks and the project's own core."""
    title, *body = (BENCHES / "op.sp").read_text().splitlines()
    lines = [title, *header(params), ".include cells.spice"]
    for line in body:
        match = INCLUDE.match(line)
        lines.append((BENCHES / match[1]).resolve().read_text() if match else line)
    cells = "\n".join(path.read_text() for path in [LOGIC_CELLS] + [CASES / name for name in standins])
    return ngspice(folder, "\n".join(lines) + "\n", cells)


def sweep(folder, gate, nmos=("2u", "2u", "1")):
    """Drain sweeps of one nmos, of size (w, l, ng), and one pmos at a gate drive of `gate` volts."""
    title, *body = (CASES / "device.sp").read_text().splitlines()
    params = dict(gate=gate, nmos_w=nmos[0], nmos_l=nmos[1], nmos_ng=nmos[2])
    run = ngspice(folder, "\n".join([title, *header(params), *body]) + "\n")
    assert run.clean(), run.log[-3000:]
    curves = {}
    for polarity in ("nmos", "pmos"):
        data = np.loadtxt(folder / f"{polarity}.txt")
        curves[polarity] = dict(vds=data[:, 0], current=np.abs(data[:, 1]), vdss=data[:, 3],
                                reported_vds=data[:, 5], sdint=data[:, 7])
    return curves


def knee(vds, current):
    """Where the output conductance bends: its steepest tangent meets its value at the end of the sweep."""
    gds = np.gradient(current, vds)
    slope = np.gradient(gds, vds)
    steepest = np.argmin(slope[2:-2]) + 2
    return vds[steepest] + (gds[-1] - gds[steepest]) / slope[steepest]


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    curves = sweep(tmp_path_factory.mktemp("reference"), 0.6)
    vdss = {polarity: float(np.median(curve["vdss"])) for polarity, curve in curves.items()}
    low = sweep(tmp_path_factory.mktemp("reference_low"), OTA_NMOS_GATE, probe_size("XM3A"))
    vdss["ota_nmos"] = float(np.median(low["nmos"]["vdss"]))
    return vdss


def probe_size(name):
    """(w, l, ng) of a device of the bench's copy of the ota schematic."""
    copy = (ROOT / "build" / "op" / "pontrim_ota_copy.spice").read_text()
    match = re.search(rf"^{name} .* w=(\S+) l=(\S+) ng=(\S+)", copy, re.M)
    assert match, f"no {name} in the ota copy"
    return match.groups()


def probe_params(reference, margins):
    """Probe drain voltages for the wanted margins in mV, as (nmos, pmos) for each block."""
    params = {}
    for block, (nmos, pmos) in margins.items():
        params[f"op_{block}_n"] = reference["ota_nmos" if block == "ota" else "nmos"] + nmos / 1000
        params[f"op_{block}_p"] = reference["pmos"] + pmos / 1000
    return params


# vdsat against the bend of the output conductance

def test_knee_of_square_law():
    vds = np.linspace(0, 1.2, 601)
    overdrive = 0.4
    current = np.where(vds < overdrive, overdrive * vds - vds**2 / 2, overdrive**2 / 2) * (1 + 0.05 * vds)
    assert knee(vds, current) == pytest.approx(overdrive, abs=0.01)


def test_vdsat_at_knee_in_strong_inversion(tmp_path):
    for polarity, curve in sweep(tmp_path, 0.9).items():
        vdss = np.median(curve["vdss"])
        assert np.ptp(curve["vdss"]) < 1e-3, polarity
        assert vdss == pytest.approx(knee(curve["vds"], curve["current"]), rel=0.05), polarity


def test_vdsat_above_knee_in_moderate_inversion(tmp_path):
    for polarity, curve in sweep(tmp_path, 0.6).items():
        excess = np.median(curve["vdss"]) - knee(curve["vds"], curve["current"])
        assert 0.02 < excess < 0.08, polarity


def test_pmos_reported_in_own_sign(tmp_path):
    curve = sweep(tmp_path, 0.9)["pmos"]
    saturated = curve["vds"] > 0.1
    assert np.allclose(curve["reported_vds"][saturated], curve["vds"][saturated], atol=1e-6)
    assert np.all(curve["sdint"][saturated] == 1)
    assert np.all(curve["vdss"] > 0)


# the bench on stand-in blocks, margins in mV as (nmos, pmos)

CASES_MARGINS = {
    "nmos_lower": dict(ota=(30, 80), bias=(-40, 20), dac=(60, 15)),
    "pmos_lower": dict(ota=(80, 30), bias=(20, -40), dac=(15, 60)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, reference):
    return {name: bench(tmp_path_factory.mktemp(name), probe_params(reference, margins))
            for name, margins in CASES_MARGINS.items()}


@pytest.mark.parametrize("case", CASES_MARGINS)
def test_smallest_margin_and_worst_device(runs, case):
    run = runs[case]
    assert run.clean(), run.errors[:5] or run.log[-3000:]
    for block, margins in CASES_MARGINS[case].items():
        lower = 0 if margins[0] < margins[1] else 1
        assert run.figures[f"{block}_sat_mv"] == pytest.approx(margins[lower], abs=TOLERANCE[block]), block
        assert run.worst[block] == PROBES[block][lower], block


@pytest.mark.parametrize("case", CASES_MARGINS)
def test_every_listed_device_once(runs, case):
    run = runs[case]
    assert len(run.devices) == LISTED
    assert {block for block, _ in run.devices} == set(PROBES) | {"cmref"}
    for (block, device), (vds, vdsat, margin) in run.devices.items():
        assert margin == pytest.approx(vds - vdsat, abs=0.01), device


def test_unlisted_switches_left_out(runs):
    devices = {device for _, device in runs["nmos_lower"].devices}
    assert not devices & {"xmsp1", "xmo1", "xms7n", "xml0p", "xml0n", "xmhk"}


def test_probe_voltages_reported(runs, reference):
    vds, vdsat, margin = runs["pmos_lower"].devices[("ota", "xm7p")]
    assert vds == pytest.approx(1000 * reference["pmos"] + 30, abs=0.01)
    assert vdsat == pytest.approx(1000 * reference["pmos"], abs=TOLERANCE["ota"])
    vds, vdsat, margin = runs["nmos_lower"].devices[("bias", "xb9")]
    assert vds == pytest.approx(1000 * reference["nmos"] - 40, abs=0.01)
    assert margin < 0


def test_reversed_device_negative(tmp_path, reference):
    params = probe_params(reference, CASES_MARGINS["nmos_lower"])
    params["op_ota_n"] = -0.1
    run = bench(tmp_path, params)
    assert run.clean(), run.errors[:5]
    assert run.devices[("ota", "xm3a")][0] == pytest.approx(-100, abs=0.01)
    assert run.figures["ota_sat_mv"] < -100 - 1000 * reference["ota_nmos"] + TOLERANCE["ota"]
    assert run.worst["ota"] == "xm3a"


def test_missing_device_fails(tmp_path, reference):
    standins = ["ota.spice", "bias.spice", "dac_without_xms4n.spice", "cmref.spice", "others.spice"]
    run = bench(tmp_path, probe_params(reference, CASES_MARGINS["nmos_lower"]), standins)
    assert not run.clean()
    assert "dac_sat_mv" not in run.figures
    assert "ota_sat_mv" in run.figures


def test_missing_block_fails(tmp_path, reference):
    standins = ["ota.spice", "dac.spice", "cmref.spice", "others.spice"]
    run = bench(tmp_path, probe_params(reference, CASES_MARGINS["nmos_lower"]), standins)
    assert not run.clean()
    assert "bias_sat_mv" not in run.figures
