"""Compile a testbench with the search logic in Icarus, run it, and pass on its figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FINISH = re.compile(r"\$finish called at ")


class BenchError(Exception):
    pass


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", text):
            raise BenchError(f"{name} is not an integer: {text}")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    if not FINISH.search(log):
        raise BenchError("the testbench did not reach its $finish")
    return found


def run(testbench, rtl, names, folder, timeout=600):
    stem = os.path.splitext(os.path.basename(testbench))[0]
    image = os.path.join(folder, stem + ".vvp")
    for source in (testbench, rtl):
        if not os.path.isfile(source):
            raise BenchError(f"missing {source}")

    build = subprocess.run(["iverilog", "-g2012", "-o", image, testbench, rtl],
                           capture_output=True, text=True, timeout=timeout)
    if build.returncode != 0 or not os.path.isfile(image):
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    # vvp exits 0 after a $finish and 1 after a $fatal
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n" + log[-3000:])
    return log, figures(result.stdout, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("testbench")
    parser.add_argument("--rtl", default="logic/pontrim_sar.sv")
    parser.add_argument("--figure", action="append", required=True, help="a figure that must be printed")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = args.out or tempfile.mkdtemp(prefix="icarus_bench_")
    os.makedirs(folder, exist_ok=True)
    try:
        log, found = run(args.testbench, args.rtl, args.figure, folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}")
        return 1

    for line in log.splitlines():
        if line.startswith("FAIL") or FIGURE.match(line.strip()):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
