import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
GM, ROUT, COUT, POLE2 = 1.2e-3, 1.4e6, 1.7e-12, 60e6


def sweeps():
    return model.read_wrdata(CASES / "gain.txt", 2), model.read_wrdata(CASES / "impedance.txt", 1)


# reading ngspice output

def test_wrdata_reads_complex_columns():
    frequencies, values = model.read_wrdata(CASES / "gain.txt", 2)
    assert len(frequencies) == 181
    assert frequencies[0] == 1 and frequencies[-1] == pytest.approx(1e9)
    assert values[0][0] == pytest.approx(GM * ROUT, rel=1e-4)
    assert values[0][1] == 1


@pytest.mark.parametrize("name, vectors", [("impedance_garbled.txt", 1), ("impedance.txt", 2),
                                           ("absent.txt", 1)])
def test_wrdata_garbled_or_missing_fails(name, vectors):
    with pytest.raises(model.BenchError):
        model.read_wrdata(CASES / name, vectors)


def test_wrdata_empty_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(model.BenchError):
        model.read_wrdata(tmp_path / "empty.txt", 1)


def test_trim_lines():
    trim = model.read_trim((CASES / "trim.log").read_text())
    assert trim[0] == -0.021 and trim[255] == 0.030 and trim[128] == 0.0048
    figures = model.trim_figures(trim)
    assert figures["step"] == pytest.approx(200e-6, rel=1e-9)
    assert figures["weights"] == pytest.approx([1, 2, 4, 8, 16, 32, 64, 129], rel=1e-9)
    assert figures["offset"] == pytest.approx(4.6e-3, rel=1e-9)
    assert figures["offset_at_128"] == pytest.approx(4.8e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["trim_missing.log", "trim_garbled.log"])
def test_trim_missing_or_garbled_fails(name):
    with pytest.raises(model.BenchError):
        model.read_trim((CASES / name).read_text())


def test_trim_repeated_code_fails():
    text = (CASES / "trim.log").read_text() + "dac_code 8 -0.019300\n"
    with pytest.raises(model.BenchError):
        model.read_trim(text)


def test_trim_falling_with_code_fails():
    trim = {code: -value for code, value in model.read_trim((CASES / "trim.log").read_text()).items()}
    with pytest.raises(model.BenchError):
        model.trim_figures(trim)


# figures of the amplifier

def test_amplifier_known_answer():
    figures = model.amplifier_figures(*sweeps())
    assert figures["gm"] == pytest.approx(GM, rel=1e-4)
    assert figures["rout"] == pytest.approx(ROUT, rel=1e-4)
    assert figures["cout"] == pytest.approx(COUT, rel=0.01)
    assert figures["crossing"] == pytest.approx(GM / (2 * math.pi * (COUT + 1e-12)), rel=0.01)
    assert figures["pole2"] == pytest.approx(POLE2, rel=0.02)


def test_amplifier_inverted_fails():
    (frequencies, gains), impedance = sweeps()
    inverted = [[-output, gates] for output, gates in gains]
    with pytest.raises(model.BenchError):
        model.amplifier_figures((frequencies, inverted), impedance)


def test_amplifier_sweeps_must_match():
    gain, _ = sweeps()
    with pytest.raises(model.BenchError):
        model.amplifier_figures(gain, model.read_wrdata(CASES / "impedance_short.txt", 1))


def test_unity_crossing_known_answer():
    (frequencies, gains), _ = sweeps()
    crossing = model.unity_crossing(frequencies, [output for output, _ in gains])
    # |gm/(1 + jf/p2)| = |1/rout + j 2 pi f c| at the crossing, solved by bisection
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        gain = abs(GM / (1 + 1j * middle / POLE2) / (1 / ROUT + 2j * math.pi * middle * (COUT + 1e-12)))
        low, high = (middle, high) if gain > 1 else (low, middle)
    assert crossing == pytest.approx(low, rel=0.005)


def test_unity_crossing_missing_fails():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(model.BenchError):
        model.unity_crossing(frequencies, [100, 10, 2])
    with pytest.raises(model.BenchError):
        model.unity_crossing(frequencies, [0.5, 0.2, 0.1])


@pytest.mark.parametrize("model_ugf, transistor_ugf, error", [(55e6, 50e6, 10), (45e6, 50e6, 10),
                                                                (50e6, 55e6, 100 * 5 / 55)])
def test_ugf_error_magnitude(model_ugf, transistor_ugf, error):
    assert model.ugf_error_pct(model_ugf, transistor_ugf) == pytest.approx(error, rel=1e-9)


def test_ugf_error_needs_positive():
    with pytest.raises(model.BenchError):
        model.ugf_error_pct(50e6, 0)


# the bench's own failures

def test_bench_without_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("deck", [
    "missing vector\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n",
    "missing model\nv1 a 0 1\nd1 a 0 nomodel\n.control\nop\n.endc\n.end\n",
])
def test_failed_simulation_raises(tmp_path, deck):
    with pytest.raises(model.BenchError):
        model.run_ngspice(tmp_path, "broken", deck)


# the verilog-a model

DC_DECK = """pontrim model dc
vcmref vcmref 0 0.55
vinp inp 0 0.35
vinn inn 0 0.35
vshort short 0 {short}
vround round 0 {round}
{bits}
namp inp inn outp outn vcmref short round b7 b6 b5 b4 b3 b2 b1 b0 pontrim_model
.model pontrim_model pontrim_model gm=1m rout=1meg cout=1p pole2=100meg offset={offset} step=100u weight3={weight3}
.control
pre_osdi {osdi}
op
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
echo "difference $&difference"
echo "common $&common"
.endc
.end
"""


def model_dc(tmp_path, code, round_cell=0, short=0, offset=0, weight3=8):
    bits = "\n".join(f"vb{bit} b{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(8))
    deck = DC_DECK.format(short=1.2 * short, round=1.2 * round_cell, bits=bits, offset=offset, weight3=weight3,
                          osdi=model.OSDI)
    log = model.run_ngspice(tmp_path, f"dc_{code}_{round_cell}_{short}_{offset}_{weight3}", deck)
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("difference", "common"):
            values[fields[0]] = float(fields[1])
    assert set(values) == {"difference", "common"}, log
    return values


@pytest.mark.parametrize("code, difference", [(129, 0.1), (127, -0.1), (255, 12.7), (0, -12.8)])
def test_model_trim_raises_outp(tmp_path, code, difference):
    values = model_dc(tmp_path, code)
    assert values["difference"] == pytest.approx(difference, rel=1e-3)
    assert values["common"] == pytest.approx(0.55, abs=1e-6)


def test_model_round_offset_and_weight(tmp_path):
    assert model_dc(tmp_path, 128, round_cell=1)["difference"] == pytest.approx(-0.05, rel=1e-3)
    assert model_dc(tmp_path, 128, offset=-30e-6)["difference"] == pytest.approx(-0.03, rel=1e-3)
    assert model_dc(tmp_path, 136, weight3=9)["difference"] == pytest.approx(0.9, rel=1e-3)


def test_model_short_ties_outputs(tmp_path):
    assert abs(model_dc(tmp_path, 129, short=1)["difference"]) < 1e-3


def test_model_ugf_known_answer(tmp_path):
    parameters = "gm=1m rout=1meg cout=0.5p pole2=100meg offset=0 step=100u"
    model.run_ngspice(tmp_path, "model", model.MODEL_DECK.format(vdd=1.2, parameters=parameters, osdi=model.OSDI))
    frequencies, values = model.read_wrdata(tmp_path / "gain.txt", 1)
    crossing = model.unity_crossing(frequencies, [output for output, in values])
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        gain = abs(1e-3 / (1 + 1j * middle / 100e6) / (1e-6 + 2j * math.pi * middle * 1.5e-12))
        low, high = (middle, high) if gain > 1 else (low, middle)
    assert crossing == pytest.approx(low, rel=0.005)
    assert abs(values[0][0]) == pytest.approx(1000, rel=1e-3)
