#!/usr/bin/env python3
import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "pontrim.osdi"
COSIM = ROOT / "build" / "logic" / "pontrim_sar_cosim.so"
BITS = 8
LIMIT_UV = 250
DRAWN = ["offset_uv", "lsb_uv"] + [f"bit{bit}_lsb" for bit in range(BITS)]
NOMINAL = ["gm_us", "rout_mohm", "cout_pf", "pole2_mhz"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"Cannot open shared library|no such command|no such vector|not available or has zero length|"
                   r"can.t find model|Segmentation fault", re.I)


class SweepError(Exception):
    pass


# spread from the transistors

def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"{path}: garbled figure: {line.strip()}") from None
    return figures


def collect_spread(folder):
    """One row per mismatch sample of the model bench, from each run's command.log."""
    rows = []
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    for run in runs:
        figures = read_figures(run / "command.log")
        missing = [name for name in DRAWN + NOMINAL if name not in figures]
        if missing:
            raise SweepError(f"{run}: no {missing}")
        rows.append(dict(sample=run.name, **{name: figures[name] for name in DRAWN + NOMINAL}))
    if len(rows) < 2:
        raise SweepError(f"{folder}: fewer than two mismatch samples")
    return rows


def write_spread(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["sample"] + DRAWN + NOMINAL)
        writer.writeheader()
        writer.writerows(rows)


def read_spread(path):
    """Mean and sample standard deviation of every drawn and nominal column."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two samples")
    spread = {}
    for name in DRAWN + NOMINAL:
        try:
            values = np.array([float(row[name]) for row in rows])
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path}: column {name} is missing or garbled") from None
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{path}: column {name} is not finite")
        spread[name] = (float(values.mean()), float(values.std(ddof=1)))
    spread["samples"] = len(rows)
    return spread


def draw_dies(spread, count, seed):
    """Offsets, steps and bit weights drawn independently from normal distributions, a row per die,
    so that a die does not depend on the count."""
    generator = np.random.default_rng(seed)
    means = [spread[name][0] for name in DRAWN]
    sigmas = [spread[name][1] for name in DRAWN]
    draws = generator.normal(means, sigmas, size=(count, len(DRAWN)))
    return [dict(offset=float(row[0]) * 1e-6, step=float(row[1]) * 1e-6, weights=[float(value) for value in row[2:]])
            for row in draws]


# the search on one die

def trim_input(die, code, round_cell):
    """Input-referred offset of the model at a code, as model/pontrim.va adds it."""
    weighted = sum(weight for bit, weight in enumerate(die["weights"]) if code >> bit & 1)
    return die["offset"] + die["step"] * (weighted - 128 - 0.5 * round_cell)


def reference_search(die):
    """The code that the search logic must reach with an ideal comparator."""
    code = 1 << (BITS - 1)
    for bit in reversed(range(BITS)):
        if trim_input(die, code, round_cell=True) > 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


# simulation

DECK = """pontrim yield: die {index}, the model with the search logic
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 1.3u 0 1.302u {vdd})
vcmref vcmref 0 0.55
vincm incm 0 0.35
vchop chop 0 0

* search logic as in spice/pontrim.spice, with a latch on the strobe for the comparator
ainput [clk rst_n chop] [clk_d rst_n_d chop_d] pontrim_input
asearch [chop_d comp_d rst_n_d clk_d] [chop_phase_d done_d round_d strobe_d short_d cal_d ~trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] pontrim_search
aoutput [done_d round_d short_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done round short trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] pontrim_output
bsign sign 0 v = 0.5*(1 + tanh((v(outp) - v(outn))/1m))
asign [sign] [sign_d] pontrim_sign
alatch sign_d strobe_d null null comp_d comp_b_d pontrim_latch
.model pontrim_input adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model pontrim_sign adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.model pontrim_search d_cosim simulation="{cosim}" delay=200p
.model pontrim_output dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=2n t_fall=2n
.model pontrim_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* model with its inputs at the common mode, as during a trial
namp incm incm outp outn vcmref short round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pontrim_model
.model pontrim_model pontrim_model gm={gm:.9g} rout={rout:.9g} cout={cout:.9g} pole2={pole2:.9g} vth={half}
+ offset={offset:.9g} step={step:.9g} {weights}
cloadp outp 0 1p
cloadn outn 0 1p

bcode code 0 v = {code}
.control
pre_osdi {osdi}
save v(code) v(done)
tran 100n 94u
let last = length(time) - 1
let code_final = v(code)[last]
let done_final = v(done)[last]
echo "die {index} $&code_final $&done_final"
.endc
.end
"""


def write_deck(die, index, spread, vdd=1.2):
    code = " + ".join(f"{1 << bit}*u(v(trim{bit}) - {vdd / 2})" for bit in reversed(range(BITS)))
    weights = " ".join(f"weight{bit}={weight:.9g}" for bit, weight in enumerate(die["weights"]))
    return DECK.format(index=index, vdd=vdd, half=vdd / 2, cosim=COSIM, osdi=OSDI, code=code,
                       gm=spread["gm_us"][0] * 1e-6, rout=spread["rout_mohm"][0] * 1e6,
                       cout=spread["cout_pf"][0] * 1e-12, pole2=spread["pole2_mhz"][0] * 1e6,
                       offset=die["offset"], step=die["step"], weights=weights)


def read_dies(log_text, indices, vdd=1.2):
    """Final code and done of each die from the deck's die lines; every die exactly once."""
    results = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "die":
            continue
        try:
            index, code, done = int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise SweepError(f"garbled die line: {line.strip()}") from None
        if len(fields) != 4 or index in results or not 0 <= code <= 255 or code != round(code):
            raise SweepError(f"bad or repeated die line: {line.strip()}")
        results[index] = (int(code), done > vdd / 2)
    missing = [index for index in indices if index not in results]
    if missing:
        raise SweepError(f"no result for dies {missing[:10]}")
    return results


def simulate(folder, die, index, spread):
    """One die in its own ngspice run.

    The installed co-simulation shim frees its Verilator context at set-up, so a second instance of
    the logic in one process, in the same deck or after a reset, can read freed memory. Two
    instances in one deck crashed, and a reset loop ended some 4 % of dies on a wrong code."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"die{index}.sp"
    deck.write_text(write_deck(die, index, spread))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"die{index}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SweepError(f"{deck}: exit {done.returncode}, {errors[:3]}")
    return read_dies(log, [index])[index]


# results

def summarise(residuals, finished=None, limit=LIMIT_UV * 1e-6):
    """Share of dies that finished within the limit, and the largest residual in magnitude."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise SweepError("no residuals, or some are not finite")
    finished = np.ones(residuals.size, dtype=bool) if finished is None else np.asarray(finished, dtype=bool)
    if finished.size != residuals.size:
        raise SweepError("a finish flag for every die is needed")
    magnitudes = np.abs(residuals)
    worst = int(np.argmax(magnitudes))
    fraction = float(np.mean((magnitudes <= limit) & finished))
    return dict(fraction=fraction, worst=float(residuals[worst]), worst_index=worst)


def histogram(path, residuals_uv, span_uv=300, bin_uv=10, limit_uv=LIMIT_UV, title="", note=""):
    """Residual counts in bins of bin_uv from -span_uv to span_uv, drawn with the limits."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    edges = np.arange(-span_uv, span_uv + bin_uv, bin_uv)
    counts, _ = np.histogram(np.clip(residuals_uv, -span_uv, span_uv - 1e-9), bins=edges)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.bar(edges[:-1] + bin_uv / 2, counts, width=0.8 * bin_uv)
    for limit in (-limit_uv, limit_uv):
        axis.axvline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlim(-span_uv, span_uv)
    axis.set_xlabel("offset after calibration (uV)")
    axis.set_ylabel(f"dies per {bin_uv} uV")
    axis.set_title(title or f"Calibration of {len(residuals_uv)} model dies", fontsize=9)
    if note:
        axis.text(0.01, 0.97, note, transform=axis.transAxes, fontsize=7, va="top")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return counts


def run(arguments):
    spread = read_spread(arguments.spread)
    for path in (OSDI, COSIM):
        if not path.is_file():
            raise SweepError(f"{path} is missing, run make all")
    dies = draw_dies(spread, arguments.dies, arguments.seed)
    out = Path(arguments.out)
    if out.exists():
        shutil.rmtree(out)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda index: simulate(out, dies[index], index, spread), range(len(dies))))

    residuals = [trim_input(die, code, round_cell=False) for die, (code, _) in zip(dies, results)]
    finished = [done for _, done in results]
    mismatches = sum(code != reference_search(die) for die, (code, _) in zip(dies, results))
    not_done = finished.count(False)
    summary = summarise(residuals, finished)
    counts = histogram(arguments.histogram, np.array(residuals) * 1e6,
                       title=f"Calibration of {len(dies)} model dies, seed {arguments.seed}, spread {arguments.spread}",
                       note=f"{summary['fraction'] * 100:.1f} % within {LIMIT_UV} uV, worst {abs(summary['worst']) * 1e6:.1f} uV")

    print(f"spread = {arguments.spread}, {spread['samples']} samples")
    for name in DRAWN:
        mean, sigma = spread[name]
        print(f"  {name}: mean {mean:.6g}, sigma {sigma:.4g}")
    print(f"dies = {len(dies)}")
    print(f"seed = {arguments.seed}")
    print(f"within_{LIMIT_UV}uv_fraction = {summary['fraction']:.6g}")
    print(f"worst_residual_uv = {abs(summary['worst']) * 1e6:.6g}")
    print(f"worst_die = {summary['worst_index']}")
    print(f"dies_without_done = {not_done}")
    print(f"code_mismatches = {mismatches}")
    print(f"histogram = {arguments.histogram}, bins of 10 uV from -300 to 300 uV: {' '.join(map(str, counts))}")
    if not_done or mismatches:
        raise SweepError("some dies did not finish, or ended on another code than the reference search")


def spread_command(arguments):
    rows = collect_spread(arguments.folder)
    write_spread(rows, arguments.out)
    print(f"{len(rows)} samples written to {arguments.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration yield of the model over drawn dies")
    commands = parser.add_subparsers(dest="command", required=True)
    spread = commands.add_parser("spread", help="collect the mismatch samples of the model bench")
    spread.add_argument("folder", help="the model bench's run folders, spec/model under the --out of signoff sim")
    spread.add_argument("--out", required=True)
    spread.set_defaults(function=spread_command)
    sweep = commands.add_parser("run", help="simulate the drawn dies")
    sweep.add_argument("spread")
    sweep.add_argument("--dies", type=int, default=1000)
    sweep.add_argument("--seed", type=int, default=1)
    sweep.add_argument("--jobs", type=int, default=2)
    sweep.add_argument("--out", default="build/yield")
    sweep.add_argument("--histogram", default="doc/yield_histogram.png")
    sweep.set_defaults(function=run)
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (SweepError, OSError, subprocess.SubprocessError) as error:
        print(f"yield sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
