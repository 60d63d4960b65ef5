#!/usr/bin/env python3
"""Run benches over mismatch samples and give each row's least, greatest and out-of-limit count."""

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None

    def limit(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return ", ".join(words) or "none"

    def outside(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


def read_rows(config, benches, corner, root="."):
    """[[spec]] rows of config and the files it includes whose figure is printed by one of benches at corner."""
    rows, pending = [], [config]
    while pending:
        data = tomllib.loads((Path(root) / pending.pop(0)).read_text())
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench in benches and corner in spec.get("corners", [corner]):
                rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max")))
    return sorted(rows, key=lambda row: benches.index(row.bench))


def collect(spec_folder, benches, corner, values_file):
    """Every figure printed by each sample's run into a csv of bench, sample, figure and value."""
    with open(values_file, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "sample", "figure", "value"])
        for bench in benches:
            for folder in sorted(Path(spec_folder, bench).glob(f"{corner}_sample_*")):
                sample = folder.name.rpartition("_")[2]
                log = folder / "run.log"
                lines = log.read_text(errors="replace").splitlines() if log.exists() else []
                writer.writerow([bench, sample, "", ""])
                for line in lines:
                    if match := FIGURE.match(line):
                        writer.writerow([bench, sample, match[1], match[2]])


def read_values(values_file):
    values = {}
    with open(values_file, newline="") as handle:
        for record in csv.DictReader(handle):
            figures = values.setdefault((record["bench"], record["sample"]), {})
            if record["figure"]:
                figures.setdefault(record["figure"], []).append(record["value"])
    return values


def failed_runs(log, benches, corner):
    """Runs that signoff reports as failed, the samples it names, and benches it gave no mismatch summary for."""
    failures, named = [], set()
    for bench in benches:
        summary = [line for line in log.splitlines() if line.startswith(f"{bench} {corner} mismatch:")]
        if not summary:
            failures.append(f"{bench}: signoff printed no mismatch summary")
        for line in summary:
            if "failed" in line:
                failures.append(line)
                named |= {(bench, sample) for sample in re.findall(rf"/{bench}/{corner}_sample_(\d+)/", line)}
    return failures, named


def summarise(rows, values, benches, samples, failed=()):
    """Least, greatest and count outside the limit of each row over the samples that ran, and what could not be read."""
    failures = []
    found = {bench: sorted(sample for (owner, sample) in values if owner == bench) for bench in benches}
    for bench, names in found.items():
        if len(names) != samples:
            failures.append(f"{bench}: {len(names)} samples, expected {samples}")
        if names != found[benches[0]]:
            failures.append(f"{bench}: samples differ from those of {benches[0]}")

    results = []
    for row in rows:
        numbers, outside, used = [], 0, 0
        for sample in found[row.bench]:
            if (row.bench, sample) in failed:
                continue
            printed = values[(row.bench, sample)].get(row.figure)
            if not printed:
                failures.append(f"{row.bench} sample {sample}: no figure {row.figure}")
                continue
            try:
                read = [float(text) for text in printed]
            except ValueError:
                read = [math.nan]
            if not all(math.isfinite(number) for number in read):
                failures.append(f"{row.bench} sample {sample}: {row.figure} = {' '.join(printed)}")
                continue
            numbers += read
            outside += any(row.outside(number) for number in read)
            used += 1
        results.append(dict(row=row, least=min(numbers, default=math.nan), greatest=max(numbers, default=math.nan),
                            outside=outside, used=used))
    return results, failures


def report(results, failures):
    lines = [f"{'row':<22} {'figure':<22} {'least':>10} {'greatest':>10} {'outside':>10}  limit"]
    for result in results:
        row = result["row"]
        lines.append(f"{row.name:<22} {row.bench + '.' + row.figure:<22} {result['least']:>10.5g} "
                     f"{result['greatest']:>10.5g} {result['outside']:>4} of {result['used']:<3}  {row.limit()}")
    lines.append("failed:" if failures else "failed: none")
    lines += [f"  {failure}" for failure in failures]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/pontrim.toml")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--summarise", action="store_true",
                        help="read the last run in --out again, without signoff's exit status")
    options = parser.parse_args()

    out = Path(options.out)
    log = out / "sim.log"
    values_file = out / "samples.csv"
    returncode = 0
    if not options.summarise:
        command = ["signoff", "sim", options.config, *options.benches, "--corner", options.corner,
                   "--samples", str(options.samples), "--seed", str(options.seed), "-j", str(options.jobs),
                   "--out", options.out]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        returncode = done.returncode
        out.mkdir(parents=True, exist_ok=True)
        log.write_text(done.stdout + done.stderr)
        collect(out / "spec", options.benches, options.corner, values_file)

    failures, failed = failed_runs(log.read_text(), options.benches, options.corner)
    rows = read_rows(options.config, options.benches, options.corner)
    results, unread = summarise(rows, read_values(values_file), options.benches, options.samples, failed)
    failures += unread
    # signoff exits 1 when a row is not met, which a mismatch run may well show
    if returncode not in (0, 1):
        failures.insert(0, f"signoff sim exited {returncode}, see {log}")
    print(report(results, failures))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min; logs in {log} and {values_file}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
