import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "benches"

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15
VDD = 1.2
LOAD = 1e-12

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|Cannot open shared library|no such command")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


class Run:
    def __init__(self, bench, returncode, stdout, stderr):
        self.bench = bench
        self.returncode = returncode
        self.log = stdout + stderr
        self.figures = {}
        for line in stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    value = float(match[2])
                except ValueError:
                    continue
                if math.isfinite(value):
                    self.figures[match[1]] = value
        self.errors = [line.strip() for line in self.log.splitlines() if ERROR.search(line)]

    def __getitem__(self, name):
        assert name in self.figures, f"{self.bench}: no figure {name}\n{self.log[-3000:]}"
        return self.figures[name]

    def missing(self):
        return [name for name in printed_figures(self.bench) if name not in self.figures]

    def failed(self):
        return self.returncode != 0 or bool(self.errors) or bool(self.missing())


def printed_figures(bench):
    return re.findall(r'^\s*echo\s+"(\w+) = \$&', (BENCHES / bench).read_text(), re.M)


def build(bench, cells, params, standin_core=True, root=ROOT, probes=()):
    """Bench text as the sign-off tool runs it, with the stand-in cells in cells.spice.

    probes are control lines put in just before .endc, to read the bench's own nodes."""
    title, *body = (BENCHES / bench).read_text().splitlines()
    lines = [title, f".param vdd={VDD}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines.append(".include cells.spice")
    for line in body:
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
        elif not (standin_core and match[1] == "../spice/pontrim_core.spice"):
            lines.append((BENCHES / match[1]).resolve().read_text())
    if probes:
        end = [line.strip().lower() for line in lines].index(".endc")
        lines[end:end] = list(probes)
    cells_text = "\n".join((CASES / cell).read_text() for cell in cells)
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n", cells_text + "\n"


def simulate(folder, bench, cells, params, standin_core=True, root=ROOT, probes=()):
    deck, cells_text = build(bench, cells, params, standin_core, root, probes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "cells.spice").write_text(cells_text)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return Run(bench, done.returncode, done.stdout, done.stderr)


def assert_clean(run):
    assert run.returncode == 0, f"{run.bench}: exit {run.returncode}\n{run.log[-3000:]}"
    assert not run.errors, f"{run.bench}: {run.errors[:5]}"
    assert not run.missing(), f"{run.bench}: missing {run.missing()}"


def assert_fails(run):
    assert run.failed(), f"{run.bench} ran clean on a broken deck: {run.figures}"


def single_run(factory, name, *args, **keywords):
    return simulate(factory.mktemp(name), *args, **keywords)


# ac

AC = dict(ac_gm=188e-6, ac_rout=10.6e6, ac_sign=1, ac_crossed=1)
AC_CELLS = ["kit.spice", "core_ac.spice"]
AC_CASES = {
    "base": AC,
    "double": dict(AC, ac_gm=2 * AC["ac_gm"]),
    "inverted": dict(AC, ac_sign=-1),
    "crossed_double": dict(AC, ac_crossed=2),
}


def ac_expected(params):
    gain = params["ac_gm"] * params["ac_rout"]
    pole = 1 / (2 * math.pi * params["ac_rout"] * LOAD)
    return 20 * math.log10(gain / math.hypot(1, 10 / pole)), pole * math.sqrt(gain**2 - 1) / 1e6


@pytest.fixture(scope="module")
def ac_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"ac_{name}", "ac.sp", AC_CELLS, params)
            for name, params in AC_CASES.items()}


@pytest.mark.parametrize("case", AC_CASES)
def test_ac_known_gain_and_ugf(ac_runs, case):
    run = ac_runs[case]
    gain_db, ugf_mhz = ac_expected(AC_CASES[case])
    assert_clean(run)
    assert 10 ** ((run["gain_db"] - gain_db) / 20) == pytest.approx(1, abs=0.01)
    assert run["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.01)


def test_ac_double_gain_adds_6db(ac_runs):
    step = ac_runs["double"]["gain_db"] - ac_runs["base"]["gain_db"]
    assert step == pytest.approx(20 * math.log10(2), abs=0.05)


def test_ac_crossed_state_measured_apart(ac_runs):
    base, crossed = ac_runs["base"], ac_runs["crossed_double"]
    assert base["gain_crossed_db"] == pytest.approx(base["gain_db"], abs=0.01)
    assert crossed["gain_db"] == pytest.approx(base["gain_db"], abs=0.01)
    assert crossed["gain_crossed_db"] - crossed["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert crossed["ugf_crossed_mhz"] == pytest.approx(2 * crossed["ugf_mhz"], rel=0.02)


def test_ac_output_sign_ignored(ac_runs):
    assert ac_runs["inverted"]["gain_db"] == pytest.approx(ac_runs["base"]["gain_db"], abs=0.01)


def test_ac_ugf_beyond_sweep_fails(tmp_path):
    # unity gain near 3.2 GHz, past the 1 GHz end of the sweep
    run = simulate(tmp_path, "ac.sp", AC_CELLS, dict(AC, ac_gm=20e-3, ac_rout=100e3))
    assert_fails(run)
    assert "ugf_mhz" not in run.figures


# dac

DAC = dict(dac_gm=1e-3, dac_rout=1e6, dac_ioffset=1.3e-6, dac_ilsb_lower=190e-9, dac_ilsb_upper=210e-9,
           dac_jump_code=300, dac_ijump=0, dac_iround=0, dac_break_code=1000)
DAC_CELLS = ["kit.spice", "core_dac.spice"]


def dac_trim(params, code, round_cell=False):
    step = params["dac_ilsb_lower"] if code < 128 else params["dac_ilsb_upper"]
    current = params["dac_ioffset"] + step * (code - 128)
    current += params["dac_ijump"] * (code >= params["dac_jump_code"]) + params["dac_iround"] * round_cell
    return current / params["dac_gm"]


def dac_average_step(params):
    return (dac_trim(params, 255) - dac_trim(params, 0)) / 255


def dac_case(round_sign, **changes):
    params = dict(DAC, **changes)
    params["dac_iround"] = round_sign * 0.5 * dac_average_step(params) * params["dac_gm"]
    return params


DAC_CASES = {
    "lower_smaller": dac_case(-1),
    "upper_smaller": dac_case(-1, dac_ilsb_lower=210e-9, dac_ilsb_upper=190e-9),
    "jump_round_reversed": dac_case(+1, dac_jump_code=77, dac_ijump=-285e-9),
}


@pytest.fixture(scope="module")
def dac_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"dac_{name}", "dac.sp", DAC_CELLS, params)
            for name, params in DAC_CASES.items()}


@pytest.mark.parametrize("case", DAC_CASES)
def test_dac_figures(dac_runs, case):
    run = dac_runs[case]
    params = DAC_CASES[case]
    trim = [dac_trim(params, code) for code in range(256)]
    steps = [high - low for low, high in zip(trim, trim[1:])]
    lsb = dac_average_step(params)
    assert_clean(run)
    assert run["lsb_uv"] == pytest.approx(1e6 * lsb, rel=0.002)
    assert run["min_step_uv"] == pytest.approx(1e6 * min(steps), rel=0.01)
    assert run["max_step_uv"] == pytest.approx(1e6 * max(steps), rel=0.01)
    assert run["span_mv"] == pytest.approx(1e3 * min(trim[255] - trim[128], trim[128] - trim[0]), rel=0.002)
    assert run["round_step_lsb"] == pytest.approx((dac_trim(params, 128, True) - trim[128]) / lsb, abs=0.01)


def test_dac_span_takes_smaller_side(dac_runs):
    lower = dac_runs["lower_smaller"]["span_mv"]
    upper = dac_runs["upper_smaller"]["span_mv"]
    assert lower == pytest.approx(128 * 0.190, rel=0.002)
    assert upper == pytest.approx(127 * 0.190, rel=0.002)


def test_dac_planted_step_found(dac_runs):
    assert dac_runs["jump_round_reversed"]["min_step_uv"] == pytest.approx(190 - 285, rel=0.01)
    assert dac_runs["lower_smaller"]["min_step_uv"] == pytest.approx(190, rel=0.01)


def test_dac_round_sign(dac_runs):
    assert dac_runs["lower_smaller"]["round_step_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert dac_runs["jump_round_reversed"]["round_step_lsb"] == pytest.approx(0.5, abs=0.01)


def test_dac_missing_core_fails(tmp_path):
    assert_fails(simulate(tmp_path, "dac.sp", ["kit.spice"], DAC))


DAC_BREAKS = {
    "sweep": (219, "Error: sweep of the codes failed"),
    "first_op": (100, "Error: operating point at code 128 failed"),
}


@pytest.mark.parametrize("case", DAC_BREAKS)
def test_dac_stops_at_failed_analysis(tmp_path, case):
    code, message = DAC_BREAKS[case]
    run = simulate(tmp_path, "dac.sp", DAC_CELLS, dict(DAC, dac_break_code=code))
    assert run.returncode != 0
    assert message in run.log
    assert not set(run.figures) & set(printed_figures("dac.sp")), run.figures


# noise

NOISE = dict(noise_r=10e3, noise_gain=1000)
NOISE_CELLS = ["kit.spice", "core_noise.spice"]


def test_noise_known_density(tmp_path):
    run = simulate(tmp_path, "noise.sp", NOISE_CELLS, NOISE)
    # the two 50 ohm source resistors add to the stand-in's own resistor
    density = math.sqrt(4 * BOLTZMANN * KELVIN * (NOISE["noise_r"] + 2 * 50))
    assert_clean(run)
    assert run["noise_frequency"] == pytest.approx(1e5, rel=1e-3)
    assert run["vn_100k_nv"] == pytest.approx(1e9 * density, rel=0.02)
    assert run["vn_1k_nv"] == pytest.approx(1e9 * density, rel=0.02)


def test_noise_missing_kit_cell_fails(tmp_path):
    assert_fails(simulate(tmp_path, "noise.sp", ["core_noise.spice"], NOISE))


# startup, idle and cal

TOP = dict(top_rclk=1e12, top_rsupply=6e3, top_ical=50e-6, top_vos=3.06e-3, top_cm_slope=1e-3, top_lsb=200e-6,
           top_gain=1e5, top_limit=0.4, top_cm_early=0.15, top_cm_at=22e-6,
           top_cm_final=-3e-3, top_cm_high=-3e-3, top_cm_low=-3e-3, top_clk_start=0, top_clk_stop=1,
           top_vdown=0)
TOP_CELLS = ["core_top.spice"]

# final, peak and dip of the output common mode in the 20 to 30 us window, the error expected in mV, and the
# settling cycle: the fall from 150 mV at 2 us to the final value at 15 us enters the 10 mV band at
# 2 + 13*(0.15 - 0.01)/(0.15 - final) us, a 12 mV peak at 22.5 us leaves it until 22.58 us and a 20 mV dip
# at 24 us until 24.25 us
STARTUP_CASES = {
    "low_20mv": (-20e-3, -20e-3, -20e-3, 20, 31),
    "high_5mv": (5e-3, 5e-3, 5e-3, 5, 15),
    "dip_worse": (0, 5e-3, -20e-3, 20, 25),
    "peak_worse": (0, 12e-3, -3e-3, 12, 23),
}


@pytest.fixture(scope="module")
def startup_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"startup_{name}", "startup.sp", TOP_CELLS,
                             dict(TOP, top_cm_final=final, top_cm_high=high, top_cm_low=low))
            for name, (final, high, low, _, _) in STARTUP_CASES.items()}


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_startup_cm_error_magnitude(startup_runs, case):
    run = startup_runs[case]
    assert_clean(run)
    assert run["cm_error_mv"] == pytest.approx(STARTUP_CASES[case][3], abs=0.05)


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_startup_settle_cycles(startup_runs, case):
    assert startup_runs[case]["cm_settle_cycles"] == STARTUP_CASES[case][4]


def entry_time(early, final, band):
    """Time in us at which the stand-in's fall from early at 2 us to final at 15 us enters the band."""
    return 2 + 13 * (abs(early) - band) / abs(early - final)


@pytest.mark.parametrize("early,final,cycles", [(0.05, -3e-3, 12), (0.05, 3e-3, 14), (-0.05, 3e-3, 12)])
def test_startup_settle_on_the_fall(tmp_path, early, final, cycles):
    assert math.ceil(entry_time(early, final, 0.01)) == cycles
    # a band of 5 or 20 mV would give another cycle
    assert math.ceil(entry_time(early, final, 0.005)) > cycles > math.ceil(entry_time(early, final, 0.02))
    run = simulate(tmp_path, "startup.sp", TOP_CELLS,
                   dict(TOP, top_cm_early=early, top_cm_final=final, top_cm_high=final, top_cm_low=final))
    assert_clean(run)
    assert run["cm_settle_cycles"] == cycles


def test_startup_missing_core_fails(tmp_path):
    assert_fails(simulate(tmp_path, "startup.sp", [], TOP))


def test_idle_supply_current(tmp_path):
    run = simulate(tmp_path, "idle.sp", TOP_CELLS, TOP)
    assert_clean(run)
    # reset released at 2.3 us, done on the 91st rising clock edge from 2.5 us
    assert 92.5 < run["done_us"] < 92.51
    assert run["idd_ua"] == pytest.approx(1e6 * VDD / TOP["top_rsupply"], rel=0.002)
    assert run["idd_chop_ua"] == pytest.approx(1e6 * VDD / TOP["top_rsupply"], rel=0.002)
    # calibrated with chop asserted, as a chop-low search ends: code 113 leaves 3.06 mV - 15 steps of 200 uV
    assert run["chop_cal_code"] == 113
    assert run["chop_cal_offset_uv"] == pytest.approx(60, abs=2)
    assert run["chop_offset_idle_uv"] < 1


def test_idle_downstream_offset_stays_in_chop_mode(tmp_path):
    run = simulate(tmp_path, "idle.sp", TOP_CELLS, dict(TOP, top_vdown=-23e-6))
    assert_clean(run)
    assert run["chop_offset_idle_uv"] == pytest.approx(23, abs=1)
    assert run["chop_cal_code"] == 113


def test_idle_stopped_clock_fails(tmp_path):
    # a 1 ohm load on clk against the fixture's 100 ohm keeps the logic from seeing a clock, so done never rises
    run = simulate(tmp_path, "idle.sp", TOP_CELLS, dict(TOP, top_rclk=1))
    assert_fails(run)
    assert "done_us" not in run.figures


# reset released at 11.3 us, so done rises on the 91st rising clock edge from 11.5 us. The window of
# cm_after_mv runs from done to the common-mode step 3 us later.
DONE = 101.5e-6


def cm_events(done, first):
    """top_cm_at that puts the stand-in's first excursion at first after done, and its second 1.5 us later."""
    return done + first - 0.5e-6


# offsets of 15.3, -20.4, 6.15 and -13.05 steps give thresholds of 112.7, 148.4, 121.85 and 141.05, so the
# nearest codes leave residuals of +0.3, -0.4, +0.15 and -0.05 steps. The two late cases hold the clock until
# 12.2 us, so done rises one cycle later, and their first excursion ends just as the window opens at done.
CAL_CASES = {
    "dip_first_worse": dict(TOP, top_vos=3.06e-3, top_cm_slope=1e-3, top_cm_at=cm_events(DONE, 0.25e-6),
                            top_cm_final=0, top_cm_high=-7e-3, top_cm_low=2e-3),
    "peak_second_worse": dict(TOP, top_vos=-4.08e-3, top_cm_slope=1e-4, top_cm_at=cm_events(DONE, 0.25e-6),
                              top_cm_final=0, top_cm_high=-2e-3, top_cm_low=6e-3),
    "late_peak_before": dict(TOP, top_vos=1.23e-3, top_cm_slope=3e-4, top_clk_start=12.2e-6,
                             top_cm_at=cm_events(DONE + 1e-6, -0.5e-6),
                             top_cm_final=1e-3, top_cm_high=15e-3, top_cm_low=-4e-3),
    "late_dip_before": dict(TOP, top_vos=-2.61e-3, top_cm_slope=3e-5, top_clk_start=12.2e-6,
                            top_cm_at=cm_events(DONE + 1e-6, -0.5e-6),
                            top_cm_final=-1e-3, top_cm_high=-15e-3, top_cm_low=4e-3),
}
# done in us, cycles, code, residual offset in uV, common-mode error after done in mV
CAL_EXPECTED = {
    "dip_first_worse": (101.5, 91, 113, 60, 7),
    "peak_second_worse": (101.5, 91, 148, -80, 6),
    "late_peak_before": (102.5, 92, 122, 30, 4),
    "late_dip_before": (102.5, 92, 141, -10, 4),
}

# the servo read just before and after the release at 11.3 us, half a cycle before done and 0.3 us after it
SERVO_PROBES = [
    "meas tran probe_released find v(servo) at=11.4u",
    "let probe_time = settled - 0.5e-6",
    "meas tran probe_search find v(servo) at=$&probe_time",
    "let probe_time = settled + 0.3e-6",
    "meas tran probe_closed find v(servo) at=$&probe_time",
    "meas tran probe_reset find v(servo) at=11.25u",
    'echo "servo_mv = $&probe_reset $&probe_released $&probe_search $&probe_closed"',
]


def servo_states(run):
    line = next(line for line in run.log.splitlines() if line.startswith("servo_mv = "))
    return [1e3 * float(value) for value in line.split("=")[1].split()]


@pytest.fixture(scope="module")
def cal_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"cal_{name}", "cal.sp", TOP_CELLS, params, probes=SERVO_PROBES)
            for name, params in CAL_CASES.items()}


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_runs_clean(cal_runs, case):
    assert_clean(cal_runs[case])


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_code_and_cycles(cal_runs, case):
    run = cal_runs[case]
    assert run["code"] == CAL_EXPECTED[case][2]
    assert run["cycles"] == CAL_EXPECTED[case][1]
    assert 1e6 * run["settled"] == pytest.approx(CAL_EXPECTED[case][0], abs=0.01)


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_offsets(cal_runs, case):
    run = cal_runs[case]
    assert run["offset_before_uv"] == pytest.approx(1e6 * abs(CAL_CASES[case]["top_vos"]), rel=0.001)
    assert run["offset_after_uv"] == pytest.approx(abs(CAL_EXPECTED[case][3]), abs=2)


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_cmrr_and_common_mode(cal_runs, case):
    params = CAL_CASES[case]
    run = cal_runs[case]
    assert run["cmrr_db"] == pytest.approx(-20 * math.log10(params["top_cm_slope"]), abs=0.2)
    assert run["cm_after_mv"] == pytest.approx(CAL_EXPECTED[case][4], abs=0.05)


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_chopped_offset_leaves_the_residual_out(cal_runs, case):
    # the residual of 10 to 80 uV lies inside the choppers, so the mean over whole chop periods is near zero
    assert cal_runs[case]["chop_offset_after_uv"] < 1


def test_cal_chopped_offset_is_the_offset_outside_the_choppers(tmp_path):
    run = simulate(tmp_path, "cal.sp", TOP_CELLS, dict(CAL_CASES["dip_first_worse"], top_vdown=7e-6))
    assert_clean(run)
    assert run["code"] == 113
    assert run["offset_after_uv"] == pytest.approx(67, abs=2)
    assert run["chop_offset_after_uv"] == pytest.approx(7, abs=0.5)


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_servo_follows_reset_and_done(cal_runs, case):
    params = CAL_CASES[case]
    reset, released, search, closed = servo_states(cal_runs[case])
    # closed, the servo cancels the offset at the pins, and held, it is the 10 mV difference
    assert reset == pytest.approx(-1e3 * params["top_vos"], rel=0.01)
    assert released == pytest.approx(10, abs=1e-6)
    assert search == pytest.approx(10, abs=1e-6)
    assert closed == pytest.approx(-1e-3 * CAL_EXPECTED[case][3], abs=0.005)


def assert_cal_void(run):
    assert_fails(run)
    assert run.returncode != 0
    assert "Error: no done, or done too late" in run.log
    assert not set(printed_figures("cal.sp")) & set(run.figures), run.figures


def test_cal_stopped_clock_fails(tmp_path):
    run = simulate(tmp_path, "cal.sp", TOP_CELLS, dict(TOP, top_rclk=1))
    assert_cal_void(run)
    assert "settled" not in run.figures


def test_cal_clock_stopped_in_search_fails(tmp_path):
    # the clock stops at 50.2 us, half way through the search, so done never rises
    run = simulate(tmp_path, "cal.sp", TOP_CELLS, dict(TOP, top_clk_stop=50.2e-6))
    assert_cal_void(run)
    assert "settled" not in run.figures


def test_cal_done_past_the_run_fails(tmp_path):
    # a clock held until 18.2 us moves done to 108.5 us, whose windows end past the run
    run = simulate(tmp_path, "cal.sp", TOP_CELLS, dict(TOP, top_clk_start=18.2e-6))
    assert_cal_void(run)
    assert 1e6 * run["settled"] == pytest.approx(108.5, abs=0.01)


# cmrr

CMRR = dict(cm_gm=1e-3, cm_gm_slope=0.2, cm_ilsb=165e-9, cm_ioffset=50e-9, cm_icm=0, cm_break_code=1000)
CMRR_CELLS = ["kit.spice", "core_cmrr.spice"]
CMRR_CASES = {
    "gm_slope": CMRR,
    "raised_worse": dict(CMRR, cm_icm=-0.1e-6),
    "lowered_worse": dict(CMRR, cm_icm=0.1e-6),
}


def cmrr_servo(params, code, common, round_cell=False):
    """Input that nulls the stand-in's output, which the bench's servo finds to a part in a million."""
    current = params["cm_ioffset"] + params["cm_ilsb"] * (code - 128) - round_cell * params["cm_ilsb"] / 2
    current += params["cm_icm"] * (common - 0.35)
    return -current / (params["cm_gm"] * (1 + params["cm_gm_slope"] * (common - 0.35)))


def cmrr_expected(params, side):
    shift = side * 1.6e-3
    code = 0
    for bit in (128, 64, 32, 16, 8, 4, 2, 1):
        if cmrr_servo(params, code + bit, 0.35, True) + shift > 0:
            code += bit
    low, high = cmrr_servo(params, code, 0.35), cmrr_servo(params, code, 0.40)
    return code, 1e6 * abs(low + shift), 20 * math.log10(0.05 / (abs(high - low) + 1e-12))


@pytest.fixture(scope="module")
def cmrr_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"cmrr_{name}", "cmrr.sp", CMRR_CELLS, params)
            for name, params in CMRR_CASES.items()}


@pytest.mark.parametrize("case", CMRR_CASES)
def test_cmrr_codes_residuals_and_cmrr(cmrr_runs, case):
    run = cmrr_runs[case]
    assert_clean(run)
    for side, name in ((1, "raised"), (-1, "lowered")):
        code, residual, cmrr = cmrr_expected(CMRR_CASES[case], side)
        assert run[f"code_{name}"] == code
        assert run[f"residual_{name}_uv"] == pytest.approx(residual, abs=0.05)
        assert run[f"cmrr_{name}_db"] == pytest.approx(cmrr, abs=0.01)


def test_cmrr_codes_ten_steps_each_way(cmrr_runs):
    # 1.6 mV over a step of 165 uV, from an offset of 50 uV at midscale
    assert cmrr_runs["gm_slope"]["code_raised"] == 137
    assert cmrr_runs["gm_slope"]["code_lowered"] == 118


def test_cmrr_takes_worse_side(cmrr_runs):
    raised, lowered = cmrr_runs["raised_worse"], cmrr_runs["lowered_worse"]
    assert raised["cmrr_raised_db"] < raised["cmrr_lowered_db"] - 3
    assert lowered["cmrr_lowered_db"] < lowered["cmrr_raised_db"] - 3
    assert raised["large_trim_cmrr_db"] == pytest.approx(raised["cmrr_raised_db"], abs=1e-3)
    assert lowered["large_trim_cmrr_db"] == pytest.approx(lowered["cmrr_lowered_db"], abs=1e-3)


def test_cmrr_gm_slope_sets_the_figure(cmrr_runs):
    # 10 steps move by 2 % of their weight over 100 mV, so about 1 % over the 50 mV step, about 70 dB
    assert cmrr_runs["gm_slope"]["large_trim_cmrr_db"] == pytest.approx(70, abs=1)


def test_cmrr_missing_core_fails(tmp_path):
    assert_fails(simulate(tmp_path, "cmrr.sp", ["kit.spice"], CMRR))


def test_cmrr_stops_at_failed_analysis(tmp_path):
    run = simulate(tmp_path, "cmrr.sp", CMRR_CELLS, dict(CMRR, cm_break_code=150))
    assert run.returncode != 0
    assert "Error: operating point failed" in run.log
    assert not set(run.figures) & set(printed_figures("cmrr.sp")), run.figures


# swing

SWING = dict(swing_gain=1600, swing_offset=1.5e-3, swing_pos=0.2, swing_neg=0.3)
SWING_CELLS = ["kit.spice", "core_swing.spice"]
SWING_CASES = {
    "positive_smaller": SWING,
    "negative_smaller": dict(SWING, swing_pos=0.3, swing_neg=0.2, swing_offset=-0.8e-3),
    "double_gain": dict(SWING, swing_gain=3200, swing_pos=0.5, swing_neg=0.4),
}


def swing_expected(params, drop_db):
    """Differential output in mV where the gain of S tanh(A x / S) has fallen drop_db, on the smaller side.

    The incremental gain is A (1 - tanh^2), so it reaches A g where the output is S sqrt(1 - g)."""
    limit = min(params["swing_pos"], params["swing_neg"])
    return 1e3 * limit * math.sqrt(1 - 10 ** (-drop_db / 20))


@pytest.fixture(scope="module")
def swing_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"swing_{name}", "swing.sp", SWING_CELLS, params)
            for name, params in SWING_CASES.items()}


@pytest.mark.parametrize("case", SWING_CASES)
def test_swing_known_points(swing_runs, case):
    run = swing_runs[case]
    params = SWING_CASES[case]
    assert_clean(run)
    assert run["null_gain_db"] == pytest.approx(20 * math.log10(params["swing_gain"]), abs=0.01)
    assert run["swing_1db_mv"] == pytest.approx(swing_expected(params, 1), rel=0.005)
    assert run["swing_6db_mv"] == pytest.approx(swing_expected(params, 6), rel=0.005)


def test_swing_takes_smaller_side(swing_runs):
    # the same 200 mV limit on opposite sides gives the same figures
    for name in ("swing_1db_mv", "swing_6db_mv"):
        assert swing_runs["positive_smaller"][name] == pytest.approx(swing_runs["negative_smaller"][name], rel=0.005)
    assert swing_runs["positive_smaller"]["swing_6db_mv"] == pytest.approx(141.2, abs=0.5)


@pytest.mark.parametrize("positive,negative", [(10, 0.2), (0.2, 10)])
def test_swing_beyond_sweep_fails(tmp_path, positive, negative):
    # a 10 V limit keeps the gain on its side within 1 dB over the whole +-1 mV sweep
    run = simulate(tmp_path, "swing.sp", SWING_CELLS, dict(SWING, swing_pos=positive, swing_neg=negative))
    assert_fails(run)
    assert "swing_1db_mv" not in run.figures and "swing_6db_mv" not in run.figures


def test_swing_missing_core_fails(tmp_path):
    run = simulate(tmp_path, "swing.sp", ["kit.spice"], SWING)
    assert_fails(run)
    assert "swing_6db_mv" not in run.figures


# chop and ripple, on the transient stand-in whose offset inside the choppers changes sign in the crossed state

CHOP_CELLS = ["kit.spice", "core_top.spice"]

def test_chop_offset_inside_is_removed_and_outside_stays(tmp_path):
    # code 160 adds 32 steps of 200 uV to -1.4 mV, so 5 mV lies inside the choppers and 3 uV outside
    run = simulate(tmp_path, "chop.sp", CHOP_CELLS, dict(TOP, top_vos=-1.4e-3, top_vdown=3e-6))
    assert_clean(run)
    assert run["offset_unchopped_mv"] == pytest.approx(5.003, abs=0.01)
    assert run["chop_offset_uv"] == pytest.approx(3, abs=0.3)


def test_chop_offset_without_outside_offset(tmp_path):
    run = simulate(tmp_path, "chop.sp", CHOP_CELLS, dict(TOP, top_vos=-1.4e-3))
    assert_clean(run)
    assert run["offset_unchopped_mv"] == pytest.approx(5.0, abs=0.01)
    assert run["chop_offset_uv"] < 0.3


def test_ripple_square_wave_in_unity_and_gain_ten(tmp_path):
    # at code 128 the offset is 80 uV inside the choppers, a square wave of 160 uV peak to peak in unity
    # feedback and eleven times that at the noise gain of the capacitive stage
    run = simulate(tmp_path, "ripple.sp", CHOP_CELLS, dict(TOP, top_vos=80e-6, top_cm_slope=0))
    assert_clean(run)
    assert run["ripple_unity_uv"] == pytest.approx(160, rel=0.02)
    assert run["ripple_stage_uv"] == pytest.approx(1760, rel=0.02)
    assert run["ripple_stage_pp_mv"] >= 1.76 * 0.98
