import cmath
import math

import numpy
import pytest

from test_benches import assert_clean, assert_fails, simulate, single_run

LOAD = 1e-12

# loop bench: outputs of 1 mohm with 3 pF, 1 pF of bench load, 0.2 pF of cmfb sense and 1.2 pF of input,
# so a voltage injection alone leaves the input's capacitance off the output and reads the margin high;
# the follower drives 2 pF with 10 uS and 10 mohm, and its feedback input adds 1 pF
LOOP = dict(loop_gm=1e-3, loop_rout=1e6, loop_cout=3e-12, loop_cin=1.2e-12, loop_csense=0.2e-12,
            loop_dm_pole2=60e6, loop_dm_pole3=1e11, loop_gcm=0.2e-3, loop_cm_ota_pole=40e6, loop_cm_pole=20e6,
            loop_cm_gain_low=1, loop_cm_gain_high=4,
            ref_gm=10e-6, ref_rout=10e6, ref_cout=2e-12, ref_cin=1e-12, ref_pole2=1.5e6, ref_pole3=1e11)
LOOP_CELLS = ["kit.spice", "leaves_loop.spice"]
LOOP_CASES = {
    "clk_high_worse": LOOP,
    "clk_low_worse": dict(LOOP, loop_cm_gain_low=4, loop_cm_gain_high=1),
    "unstable": dict(LOOP, loop_dm_pole2=8e6, loop_dm_pole3=8e6, ref_pole2=0.15e6, ref_pole3=0.15e6),
}


def output_impedance(params, frequency):
    capacitance = params["loop_cout"] + LOAD + params["loop_cin"] + params["loop_csense"]
    return params["loop_rout"] / (1 + 2j * math.pi * frequency * params["loop_rout"] * capacitance)


def return_ratio(params, frequency, gain, poles):
    lag = 1
    for pole in poles:
        lag *= 1 + 1j * frequency / pole
    return gain * output_impedance(params, frequency) / lag


def margin(params, gain, poles):
    """Crossing frequency and phase margin of the true return ratio, found by bisection on |T| = 1."""
    low, high = 1e3, 1e9
    for _ in range(200):
        frequency = math.sqrt(low * high)
        above = abs(return_ratio(params, frequency, gain, poles)) > 1
        low, high = (frequency, high) if above else (low, frequency)
    phase = -math.atan(frequency * 2 * math.pi * params["loop_rout"] *
                       (params["loop_cout"] + LOAD + params["loop_cin"] + params["loop_csense"]))
    phase -= sum(math.atan(frequency / pole) for pole in poles)
    assert cmath.phase(return_ratio(params, frequency, gain, poles)) == pytest.approx(
        math.remainder(phase, 2 * math.pi), abs=1e-6)
    return frequency, 180 + math.degrees(phase)


def differential_margin(params):
    return margin(params, params["loop_gm"], [params["loop_dm_pole2"], params["loop_dm_pole3"]])


def common_mode_margin(params, state):
    gain = params["loop_gcm"] * params[f"loop_cm_gain_{state}"]
    return margin(params, gain, [params["loop_cm_pole"], params["loop_cm_ota_pole"]])[1]


def follower_margin(params, voltage_only=False):
    """Crossing and margin of the follower's loop; with voltage_only, of what a series voltage alone would read,
    where the feedback input's capacitance leaves the output and returns as a forward path."""
    resistance = params["ref_rout"]

    def ratio(frequency):
        s = 2j * math.pi * frequency
        lag = (1 + 1j * frequency / params["ref_pole2"]) * (1 + 1j * frequency / params["ref_pole3"])
        if voltage_only:
            return resistance / (1 + s * resistance * params["ref_cout"]) * (params["ref_gm"] / lag + s * params["ref_cin"])
        return params["ref_gm"] * resistance / (1 + s * resistance * (params["ref_cout"] + params["ref_cin"])) / lag

    low, high = 1e3, 1e9
    for _ in range(200):
        frequency = math.sqrt(low * high)
        low, high = (frequency, high) if abs(ratio(frequency)) > 1 else (low, frequency)
    phase = cmath.phase(ratio(frequency))
    if not voltage_only:
        unwrapped = -math.atan(2 * math.pi * frequency * resistance * (params["ref_cout"] + params["ref_cin"]))
        unwrapped -= math.atan(frequency / params["ref_pole2"]) + math.atan(frequency / params["ref_pole3"])
        assert phase == pytest.approx(math.remainder(unwrapped, 2 * math.pi), abs=1e-6)
        phase = unwrapped
    return frequency, 180 + math.degrees(phase)


@pytest.fixture(scope="module")
def loop_runs(tmp_path_factory):
    return {name: single_run(tmp_path_factory, f"loop_{name}", "loop.sp", LOOP_CELLS, params, standin_core=False)
            for name, params in LOOP_CASES.items()}


@pytest.mark.parametrize("case", ["clk_high_worse", "clk_low_worse"])
def test_loop_differential_margin(loop_runs, case):
    run = loop_runs[case]
    crossing, expected = differential_margin(LOOP_CASES[case])
    assert_clean(run)
    assert run["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert run["dm_loop_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


def test_loop_voltage_injection_alone_reads_high(loop_runs):
    run = loop_runs["clk_high_worse"]
    assert run["pm_voltage_only_deg"] - run["pm_deg"] > 5


def test_loop_unstable_margin_is_negative(loop_runs):
    # the phase passes -180 degrees before the crossing, which a phase read modulo 360 would print near +340
    run = loop_runs["unstable"]
    expected = differential_margin(LOOP_CASES["unstable"])[1]
    assert expected < -10
    assert_clean(run)
    assert run["pm_deg"] == pytest.approx(expected, abs=0.5)


def test_loop_follower_margin(loop_runs):
    run = loop_runs["clk_high_worse"]
    crossing, expected = follower_margin(LOOP)
    assert_clean(run)
    assert run["ref_pm_deg"] == pytest.approx(expected, abs=0.5)
    assert run["ref_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    # the loaded input moves a voltage-only reading far enough that the combination is what is tested
    assert follower_margin(LOOP, voltage_only=True)[1] - expected > 10


def test_loop_follower_unstable_margin_is_negative(loop_runs):
    run = loop_runs["unstable"]
    crossing, expected = follower_margin(LOOP_CASES["unstable"])
    assert expected < -10
    assert run["ref_pm_deg"] == pytest.approx(expected, abs=0.5)
    assert run["ref_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


@pytest.mark.parametrize("case", ["clk_high_worse", "clk_low_worse"])
def test_loop_common_mode_smaller_margin(loop_runs, case):
    run = loop_runs[case]
    params = LOOP_CASES[case]
    margins = {state: common_mode_margin(params, state) for state in ("low", "high")}
    assert abs(margins["low"] - margins["high"]) > 10
    assert run["cm_pm_clk_low_deg"] == pytest.approx(margins["low"], abs=0.5)
    assert run["cm_pm_clk_high_deg"] == pytest.approx(margins["high"], abs=0.5)
    assert run["cm_pm_deg"] == pytest.approx(min(margins.values()), abs=0.5)


@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_crossed_state_on_a_stand_in_without_choppers(loop_runs, case):
    # the stand-in has no choppers, so the crossed state reads as the straight one with the clock high
    run = loop_runs[case]
    params = LOOP_CASES[case]
    assert run["pm_crossed_deg"] == pytest.approx(differential_margin(params)[1], abs=0.5)
    assert run["cm_pm_crossed_deg"] == pytest.approx(common_mode_margin(params, "high"), abs=0.5)


@pytest.mark.parametrize("gain, figure", [("loop_gm", "pm_deg"), ("ref_gm", "ref_pm_deg")])
def test_loop_gain_below_unity_fails(tmp_path, gain, figure):
    run = simulate(tmp_path, "loop.sp", LOOP_CELLS, dict(LOOP, **{gain: 1e-9}), standin_core=False)
    assert_fails(run)
    assert figure not in run.figures


@pytest.mark.parametrize("state", ["low", "high"])
def test_loop_dead_common_mode_state_fails(tmp_path, state):
    run = simulate(tmp_path, "loop.sp", LOOP_CELLS, dict(LOOP, **{f"loop_cm_gain_{state}": 1e-6}), standin_core=False)
    assert_fails(run)


# step bench: a transconductor of 0.2 mS into 5 mohm and the fixture's 1 pF, with an inner pole

STEP = dict(step_gm=0.2e-3, step_rout=5e6, step_pole2=40e6)
STEP_CELLS = ["kit.spice", "core_step.spice"]
STEP_EDGE = 1e-9


def second_order_step(params, edge=STEP_EDGE):
    """Overshoot in percent of the unity-feedback loop's response to a ramp of the given rise time."""
    gain = params["step_gm"] * params["step_rout"]
    output_pole = 1 / (params["step_rout"] * LOAD)
    inner_pole = 2 * math.pi * params["step_pole2"]
    natural = math.sqrt((1 + gain) * output_pole * inner_pole)
    damping = (output_pole + inner_pole) / (2 * natural)
    damped = natural * math.sqrt(1 - damping**2)
    time = numpy.linspace(0, 400e-9, 400001)
    step = 1 - numpy.exp(-damping * natural * time) * (numpy.cos(damped * time) +
                                                      damping / math.sqrt(1 - damping**2) * numpy.sin(damped * time))
    spacing = time[1] - time[0]
    width = int(round(edge / spacing))
    area = numpy.concatenate(([0], numpy.cumsum(step) * spacing))
    ramp = (area[width:] - area[:-width]) / edge
    return 100 * (ramp.max() - 1), damping


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    return single_run(tmp_path_factory, "step", "step.sp", STEP_CELLS, STEP)


def test_step_overshoot(step_run):
    overshoot, damping = second_order_step(STEP)
    assert 0.4 < damping < 0.7
    assert_clean(step_run)
    gain = STEP["step_gm"] * STEP["step_rout"]
    assert step_run["step_mv"] == pytest.approx(20 * gain / (1 + gain), rel=0.002)
    assert step_run["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)


def test_step_missing_core_fails(tmp_path):
    assert_fails(simulate(tmp_path, "step.sp", ["kit.spice"], STEP))
