#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "pontrim.osdi"
LOAD = 1e-12
BITS = 8
CODES = [0] + [1 << bit for bit in range(BITS)] + [255]
ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"Cannot open shared library|no such command|no such vector|not available or has zero length|"
                   r"can.t find model", re.I)


class BenchError(Exception):
    pass


TRANSISTOR_DECK = """pontrim model: transistor figures for the model
.include {header}
.include {netlist}
.include {root}/spice/pontrim_core.spice
.include {root}/benches/fixture_core.spice
vcode code 0 128

* inputs through the front end's source resistance, held by the differential servo
vincm incm 0 0.35
einp inp_servo incm value={{v(dmheld)/2}}
einn inn_servo incm value={{-v(dmheld)/2}}
vacp inp_ac inp_servo dc 0 ac 0
vacn inn_ac inn_servo dc 0 ac 0
rsourcep inp_ac inp 1k
rsourcen inn_ac inn 1k

* differential test current into the outputs
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
* differential gain, from the sources and from the gates
alter vacp ac = 0.5
alter vacn ac = -0.5
ac dec 20 1 1e9
let output = v(outp) - v(outn)
let gates = v(inp) - v(inn)
wrdata gain.txt output gates
alter vacp ac = 0
alter vacn ac = 0

* output impedance of one side with the inputs held, loads included
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 20 1 1e9
let output = v(outp) - v(outn)
wrdata impedance.txt output
alter iinjp ac = 0
alter iinjn ac = 0

* trim at single bits and at the ends, each from its own operating point
{sweep}
.endc
.end
"""

SWEEP_POINT = """alter vcode dc = {code}
op
let trim = -v(dmheld)
echo "dac_code {code} $&trim"
"""

MODEL_DECK = """pontrim model: the verilog-a model with the bench's loads
vcmref vcmref 0 0.55
vincm incm 0 0.35
vacp inp incm dc 0 ac 0.5
vacn inn incm dc 0 ac -0.5
vshort short 0 0
vround round 0 0
vmsb msb 0 {vdd}
vlow low 0 0
namp inp inn outp outn vcmref short round msb low low low low low low low pontrim_model
.model pontrim_model pontrim_model {parameters}
cloadp outp 0 1p
cloadn outn 0 1p
.control
pre_osdi {osdi}
ac dec 20 1 1e9
let output = v(outp) - v(outn)
wrdata gain.txt output
.endc
.end
"""


def read_wrdata(path, vectors):
    """Rows of ngspice wrdata for complex vectors: frequency and one complex value per vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    frequencies, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * vectors:
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {3 * vectors}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path}:{number}: not finite: {line.strip()}")
        if any(numbers[3 * index] != numbers[0] for index in range(vectors)):
            raise BenchError(f"{path}:{number}: frequency columns differ")
        if frequencies and numbers[0] <= frequencies[-1]:
            raise BenchError(f"{path}:{number}: frequency does not rise")
        frequencies.append(numbers[0])
        values.append([complex(numbers[3 * index + 1], numbers[3 * index + 2]) for index in range(vectors)])
    if len(frequencies) < 2:
        raise BenchError(f"{path}: fewer than two points")
    return frequencies, values


def interpolate(frequencies, values, frequency):
    """Complex value at frequency, linear in log frequency between the points either side."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency:.4g} Hz is outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def unity_crossing(frequencies, gains):
    """First frequency where the gain magnitude falls through 1, in log-log interpolation."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise BenchError("gain is below unity at the start of the sweep")
    for index in range(1, len(magnitudes)):
        if magnitudes[index] <= 1:
            low, high = magnitudes[index - 1], magnitudes[index]
            share = math.log(low) / math.log(low / high) if high > 0 else 0
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    raise BenchError("gain does not fall to unity within the sweep")


def amplifier_figures(gain_sweep, impedance_sweep, load=LOAD, low_frequency=1e6):
    """gm, rout, cout and the second pole of one output from the two ac runs.

    gm is the short-circuit transconductance, the gate gain times the loaded output admittance.
    The frequency where gm over the output capacitance at low_frequency and the load reaches
    unity is where cout is read again, and where the gain's phase beyond the dominant pole sets
    the second pole."""
    frequencies, gains = gain_sweep
    impedance_frequencies, impedances = impedance_sweep
    if impedance_frequencies != frequencies:
        raise BenchError("the gain and impedance sweeps have different frequencies")

    transconductance, admittance = [], []
    for frequency, (output, gates), (impedance,) in zip(frequencies, gains, impedances):
        if gates == 0 or impedance == 0:
            raise BenchError("zero gate drive or output impedance")
        transconductance.append(output / gates / impedance)
        admittance.append(1 / impedance - 2j * math.pi * frequency * load)

    if transconductance[0].real <= 0:
        raise BenchError("the transconductance is inverting")
    if admittance[0].real <= 0:
        raise BenchError("the output conductance is not positive")
    gm = abs(transconductance[0])
    rout = 1 / admittance[0].real

    def capacitance(frequency):
        value = interpolate(frequencies, admittance, frequency).imag / (2 * math.pi * frequency)
        if value <= 0:
            raise BenchError(f"output capacitance not positive at {frequency:.4g} Hz")
        return value

    crossing = gm / (2 * math.pi * (capacitance(low_frequency) + load))
    cout = capacitance(crossing)

    gain = interpolate(frequencies, [output for output, _ in gains], crossing)
    dominant = math.atan(2 * math.pi * crossing * (cout + load) * rout)
    lag = cmath.phase(gains[0][0]) - cmath.phase(gain) - dominant
    lag = (lag + math.pi) % (2 * math.pi) - math.pi
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"excess phase of {math.degrees(lag):.3g} deg at {crossing:.4g} Hz")
    pole2 = crossing / math.tan(lag)
    return dict(gm=gm, rout=rout, cout=cout, pole2=pole2, crossing=crossing)


def read_trim(log_text, codes=CODES):
    """Trim voltage at each code from the deck's dac_code lines; every code exactly once."""
    trim = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "dac_code":
            continue
        if len(fields) != 3:
            raise BenchError(f"garbled trim line: {line.strip()}")
        try:
            code, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"garbled trim line: {line.strip()}") from None
        if not math.isfinite(value) or code in trim:
            raise BenchError(f"bad or repeated trim line: {line.strip()}")
        trim[code] = value
    missing = [code for code in codes if code not in trim]
    if missing:
        raise BenchError(f"no trim at codes {missing}")
    return trim


def trim_figures(trim):
    """Step, per-bit weights in steps, and the offset at the code whose weights add to 128."""
    step = (trim[255] - trim[0]) / 255
    if step <= 0:
        raise BenchError("a higher code does not raise outp")
    weights = [(trim[1 << bit] - trim[0]) / step for bit in range(BITS)]
    return dict(step=step, weights=weights, offset=trim[0] + 128 * step, offset_at_128=trim[128])


def model_parameters(amplifier, trim):
    values = dict(gm=amplifier["gm"], rout=amplifier["rout"], cout=amplifier["cout"],
                  pole2=amplifier["pole2"], offset=trim["offset"], step=trim["step"])
    for bit, weight in enumerate(trim["weights"]):
        values[f"weight{bit}"] = weight
    return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def ugf_error_pct(model_ugf, transistor_ugf):
    if not (transistor_ugf > 0 and model_ugf > 0):
        raise BenchError("unity-gain frequency not positive")
    return 100 * abs(model_ugf - transistor_ugf) / transistor_ugf


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}.sp: exit {done.returncode}, {errors[:3]}")
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make all")
    transistors = folder / "transistors"
    model = folder / "model"
    transistors.mkdir(parents=True, exist_ok=True)
    model.mkdir(parents=True, exist_ok=True)

    sweep = "".join(SWEEP_POINT.format(code=code) for code in CODES)
    log = run_ngspice(transistors, "transistors", TRANSISTOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, sweep=sweep))
    gain_sweep = read_wrdata(transistors / "gain.txt", 2)
    impedance_sweep = read_wrdata(transistors / "impedance.txt", 1)
    amplifier = amplifier_figures(gain_sweep, impedance_sweep)
    trim = trim_figures(read_trim(log))
    transistor_ugf = unity_crossing(gain_sweep[0], [output for output, _ in gain_sweep[1]])

    run_ngspice(model, "model", MODEL_DECK.format(vdd=vdd, parameters=model_parameters(amplifier, trim), osdi=OSDI))
    model_sweep = read_wrdata(model / "gain.txt", 1)
    model_ugf = unity_crossing(model_sweep[0], [output for output, in model_sweep[1]])

    figures = dict(
        ugf_error_pct=ugf_error_pct(model_ugf, transistor_ugf),
        ugf_mhz=transistor_ugf / 1e6,
        model_ugf_mhz=model_ugf / 1e6,
        gain_db=20 * math.log10(abs(gain_sweep[1][0][0])),
        model_gain_db=20 * math.log10(abs(model_sweep[1][0][0])),
        gm_us=amplifier["gm"] * 1e6,
        rout_mohm=amplifier["rout"] / 1e6,
        cout_pf=amplifier["cout"] * 1e12,
        pole2_mhz=amplifier["pole2"] / 1e6,
        lsb_uv=trim["step"] * 1e6,
        offset_uv=trim["offset_at_128"] * 1e6,
    )
    for bit, weight in enumerate(trim["weights"]):
        figures[f"bit{bit}_lsb"] = weight
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
