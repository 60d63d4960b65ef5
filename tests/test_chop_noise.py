import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import chop_noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "chop_noise"
FREQUENCY = np.geomspace(0.1, 1e8, 181)
PAIR = "onoise_n.xdut.xota.xm1.nsg13_lv_pmos"
CASCODE = "onoise_n.xdut.xota.xm5.nsg13_lv_nmos"
SOURCE = "onoise_rsourcep"


def gain(frequency):
    return 1000 / np.sqrt(1 + (frequency / 4e4) ** 2)


def write_raw(path, devices, gain_of=gain):
    """An ascii noise plot with per-device output densities given as input-referred squares."""
    amplification = gain_of(FREQUENCY)
    columns = {"frequency": FREQUENCY}
    total = np.zeros_like(FREQUENCY)
    for name, input_squared in devices.items():
        output = np.sqrt(input_squared(FREQUENCY)) * amplification
        columns[name] = output
        columns[name + "_flicker"] = output / 2
        total += output ** 2
    columns["onoise_spectrum"] = np.sqrt(total)
    columns["inoise_spectrum"] = np.sqrt(total) / amplification
    names = list(columns)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        for index, name in enumerate(names):
            lead = f" {point}" if index == 0 else ""
            lines.append(f"{lead}\t{columns[name][point]:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def white(level):
    return lambda frequency: np.full_like(frequency, level)


def band(level, low=3e5, high=7e5):
    return lambda frequency: np.where((frequency > low) & (frequency < high), level, 1e-40)


def flicker(level_at_1hz):
    return lambda frequency: level_at_1hz / frequency


def figures(tmp_path, states, netlist="cells.spice"):
    cells = chop_noise.subcircuits(CASES / netlist)
    raws = [chop_noise.read_raw(write_raw(tmp_path / f"state{index}.raw", devices))
            for index, devices in enumerate(states)]
    return chop_noise.estimate(raws, cells, 500e3)[0]


# known answers

def test_white_upstream_noise_passes_at_its_own_density(tmp_path):
    result = figures(tmp_path, [{PAIR: white(1e-16), CASCODE: white(1e-30)}])
    assert result["chop_vn_1hz_nv"] == pytest.approx(10.0, rel=5e-3)
    assert result["chop_noise_uvrms"] == pytest.approx(1e-2 * math.sqrt(149.5), rel=5e-3)
    assert result["vn_1hz_nv"] == pytest.approx(10.0, rel=1e-3)


def test_upstream_noise_at_the_chop_frequency_folds_with_its_first_weight(tmp_path):
    result = figures(tmp_path, [{PAIR: band(1e-16), CASCODE: white(1e-30)}])
    assert result["chop_vn_1hz_nv"] == pytest.approx(10.0 * math.sqrt(8 / math.pi ** 2), rel=5e-3)
    assert result["vn_1hz_nv"] < 1e-3


def test_downstream_flicker_passes_unmodulated(tmp_path):
    result = figures(tmp_path, [{PAIR: white(1e-30), CASCODE: flicker(4e-14), SOURCE: white(1e-30)}])
    assert result["chop_vn_1hz_nv"] == pytest.approx(200.0, rel=5e-3)
    assert result["chop_noise_uvrms"] == pytest.approx(0.2 * math.sqrt(math.log(300)), rel=5e-3)


def folded_flicker_uvrms(level_at_1hz):
    """Flicker folded from every odd harmonic of 500 kHz, the sum over 1/n^3 being 7 zeta(3)/8."""
    density = 8 / math.pi ** 2 * 7 / 8 * 1.2020569 * level_at_1hz / 500e3
    return 1e6 * math.sqrt(density * 149.5)


def test_upstream_flicker_leaves_the_band(tmp_path):
    result = figures(tmp_path, [{PAIR: flicker(4e-14), CASCODE: white(1e-30)}])
    assert result["vn_1hz_nv"] == pytest.approx(200.0, rel=5e-3)
    assert result["noise_band_uvrms"] == pytest.approx(0.2 * math.sqrt(math.log(300)), rel=5e-3)
    assert result["chop_noise_uvrms"] == pytest.approx(folded_flicker_uvrms(4e-14), rel=5e-3)


def test_states_are_averaged_in_power(tmp_path):
    result = figures(tmp_path, [{PAIR: white(1e-16), CASCODE: white(1e-30)},
                                {PAIR: white(3e-16), CASCODE: white(1e-30)}])
    assert result["chop_vn_1hz_nv"] == pytest.approx(10.0 * math.sqrt(2), rel=5e-3)
    assert result["vn_1hz_nv"] == pytest.approx(10.0, rel=1e-3)


def test_swapped_sides_miss_the_known_answer(tmp_path):
    states = [{PAIR: flicker(4e-14), CASCODE: band(1e-16)}]
    right = figures(tmp_path, states)
    swapped = figures(tmp_path, states, "cells_swapped.spice")
    assert right["chop_noise_uvrms"] == pytest.approx(folded_flicker_uvrms(4e-14), rel=5e-3)
    assert swapped["chop_noise_uvrms"] != pytest.approx(folded_flicker_uvrms(4e-14), rel=0.5)


def test_curves_give_both_densities(tmp_path):
    cells = chop_noise.subcircuits(CASES / "cells.spice")
    raw = chop_noise.read_raw(write_raw(tmp_path / "state.raw", {PAIR: flicker(4e-14), CASCODE: white(1e-16)}))
    curves = chop_noise.estimate([raw], cells, 500e3)[1]
    at_10hz = np.argmin(abs(curves[:, 0] - 10))
    assert curves[at_10hz, 0] == pytest.approx(10, rel=0.05)
    assert curves[at_10hz, 1] ** 2 == pytest.approx(4e-14 / curves[at_10hz, 0] + 1e-16, rel=1e-3)
    assert curves[at_10hz, 2] ** 2 == pytest.approx(1e-16, rel=0.01)


def test_command_writes_figures_and_curves(tmp_path):
    for name in ("noise_straight.raw", "noise_crossed.raw"):
        write_raw(tmp_path / name, {PAIR: white(1e-16), CASCODE: white(1e-30)})
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "chop_noise.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "chop_noise_uvrms = " in result.stdout
    assert np.loadtxt(tmp_path / "chop_noise.dat").shape == (len(FREQUENCY), 3)


# inputs that must fail

# an ascii plot whose first point holds two of its three values
GARBLED = (
    'Title: noise\n'
    'Plotname: Noise Spectral Density Curves\n'
    'Flags: real\n'
    'No. Variables: 3\n'
    'No. Points: 2\n'
    'Variables:\n'
    '\t0\tfrequency\tfrequency\n'
    '\t1\tinoise_spectrum\tvoltage-density\n'
    '\t2\tonoise_spectrum\tvoltage-density\n'
    'Values:\n'
    ' 0\t1.0\n'
    '\t2e-9\n'
    ' 1\t10.0\n'
    '\t1.0e-9\n'
    '\t3e-7\n'
)


def test_garbled_plot_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text(GARBLED)
    with pytest.raises(chop_noise.NoiseError):
        chop_noise.read_raw(tmp_path / "garbled.raw")


def test_missing_plot_fails(tmp_path):
    with pytest.raises(chop_noise.NoiseError):
        chop_noise.read_raw(tmp_path / "absent.raw")


def test_transistor_on_unknown_nets_fails(tmp_path):
    with pytest.raises(chop_noise.NoiseError, match="no known side"):
        figures(tmp_path, [{PAIR: white(1e-16), "onoise_n.xdut.xota.xmx.nsg13_lv_nmos": white(1e-16)}])


def test_device_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(chop_noise.NoiseError, match="no instance"):
        figures(tmp_path, [{PAIR: white(1e-16), "onoise_n.xdut.xota.xm9.nsg13_lv_nmos": white(1e-16)}])


def test_contributions_that_miss_the_total_fail(tmp_path):
    path = write_raw(tmp_path / "state.raw", {PAIR: white(1e-16)})
    text = path.read_text().replace("onoise_n.xdut.xota.xm1.nsg13_lv_pmos\t", "other\t", 1)
    path.write_text(text)
    with pytest.raises(chop_noise.NoiseError):
        chop_noise.estimate([chop_noise.read_raw(path)], chop_noise.subcircuits(CASES / "cells.spice"), 500e3)[0]


def test_command_fails_without_its_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "chop_noise.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "Error" in result.stdout
    assert " = " not in result.stdout
