import math
import re
import tomllib

import pytest

import runner
from sizing import kit

STEP = ["beta", "settle_ns", "settle_rise_ns", "settle_fall_ns", "step_error_pct", "cm_peak_mv",
        "input_cm_rise_mv", "input_cm_fall_mv"]
SIZES = runner.ROOT / "sizing" / "ota_sizes.toml"

# the bench's front end and reset switches, and the input capacitance of the stand-in
LOAD = 2e-12
FEEDBACK = 1e-12
SAMPLING = 0.586e-12
RESET_OHM = 100.0
INPUT = 0.414e-12
CM_GAIN = 1e-3
BETA = FEEDBACK / (FEEDBACK + SAMPLING + INPUT)
DRIVE = 0.5 * FEEDBACK / SAMPLING

# each output settles to half of the 1 mV band, loaded by its capacitor and Cf in series with Cs and the input
HALF_BAND = 0.5e-3
OUTPUT = LOAD + (1 - BETA) * FEEDBACK

# the drive step first pushes each output the wrong way, through Cs onto the input and its load, and
# from there through Cf and the output's load in series
ACROSS = INPUT + FEEDBACK * LOAD / (FEEDBACK + LOAD)
START = 0.5 + DRIVE * SAMPLING / (SAMPLING + ACROSS) * FEEDBACK / (FEEDBACK + LOAD)

# the rising edge has a high current limit and the lower output resistance, the falling edge slews
# at a low limit and kicks the common mode, and the mirrored stand-in swaps the two edges
STANDIN = {
    "gm": 1.25e-3, "input_cap": INPUT,
    "limit_rise": 500e-6, "limit_fall": 62.5e-6,
    "rout_rise": 1.0e6, "rout_fall": 4.0e6,
    "kick_rise": 0.0, "kick_fall": 0.02,
    "cm_gain": 0.0, "cm_offset": 0.0, "cm_from": 0.0, "hold_from": 1.0,
}
MIRRORED = {**STANDIN, "limit_rise": 62.5e-6, "limit_fall": 500e-6, "rout_rise": 4.0e6, "rout_fall": 1.0e6,
            "kick_rise": 0.02, "kick_fall": 0.0}


def header(values):
    return "".join(f".param {name}={value!r}\n" for name, value in values.items())


def run(values, bench="step.sp", names=STEP):
    return runner.run(bench, "bench_step.sp", names, header(values))


def settle_ns(limit, gm=STANDIN["gm"]):
    """Slewing at the limit down to the error where gm takes over, then one pole."""
    tau = OUTPUT / (2 * gm * BETA)
    knee = limit / (2 * gm * BETA)
    if START <= knee:
        return tau * math.log(START / HALF_BAND) * 1e9
    return ((START - knee) * OUTPUT / limit + tau * math.log(knee / HALF_BAND)) * 1e9


def step_error_pct(rout, gm=STANDIN["gm"]):
    return 100 / (1 + 2 * gm * BETA * rout)


def cm_peak_mv(kick):
    # the kick carries kick times the charge of the edge onto the common mode, whose load is OUTPUT too
    return kick * START * 1e3


def pulled(input_cm, start=0.0):
    """Stand-in values that put the inputs input_cm above vcm in each reset from start on. The pull
    flows through the short across Cf and the tie to vcm, and only the tie lies between input and vcm."""
    offset = input_cm * (1 + 2 * CM_GAIN * RESET_OHM) / (CM_GAIN * RESET_OHM)
    return {**STANDIN, "cm_gain": CM_GAIN, "cm_offset": offset, "cm_from": start}


@pytest.mark.parametrize("values, worse", [(STANDIN, "fall"), (MIRRORED, "rise")])
def test_figures_of_the_stand_in_follow_by_hand(values, worse):
    measured = run(values)
    assert measured["beta"] == pytest.approx(BETA, abs=1e-5)
    for edge in ("rise", "fall"):
        assert measured[f"settle_{edge}_ns"] == pytest.approx(settle_ns(values[f"limit_{edge}"]), rel=0.05)
    better = "rise" if worse == "fall" else "fall"

    # settling and common mode are worse on one edge, the step error on the other
    assert measured["settle_ns"] == measured[f"settle_{worse}_ns"] > measured[f"settle_{better}_ns"]
    assert measured["step_error_pct"] == pytest.approx(step_error_pct(values[f"rout_{better}"]), rel=0.05)
    assert measured["cm_peak_mv"] == pytest.approx(cm_peak_mv(values[f"kick_{worse}"]), rel=0.05)
    assert abs(measured["input_cm_rise_mv"]) < 0.01
    assert abs(measured["input_cm_fall_mv"]) < 0.01


def input_cap_for(target):
    return FEEDBACK / target - FEEDBACK - SAMPLING


@pytest.mark.parametrize("target", [0.491, 0.509])
def test_beta_just_inside_the_band_passes(target):
    measured = run({**STANDIN, "input_cap": input_cap_for(target)})
    assert measured["beta"] == pytest.approx(target, abs=1e-5)


@pytest.mark.parametrize("target, message", [(0.489, "under 0.49"), (0.511, "over 0.51")])
def test_beta_just_outside_the_band_fails(target, message):
    with pytest.raises(kit.SimError, match=f"beta of the front end is {message}") as error:
        run({**STANDIN, "input_cap": input_cap_for(target)})
    assert runner.figures(str(error.value), ["beta"])["beta"] == pytest.approx(target, abs=1e-5)


def test_input_common_mode_just_inside_the_limit_is_read():
    measured = run(pulled(0.045))
    assert measured["input_cm_rise_mv"] == pytest.approx(45, abs=0.5)
    assert measured["input_cm_fall_mv"] == pytest.approx(45, abs=0.5)


@pytest.mark.parametrize("start, edge", [(0.0, "rising"), (100e-9, "falling")])
def test_input_common_mode_just_past_the_limit_fails(start, edge):
    with pytest.raises(kit.SimError, match=f"more than 50 mV from vcm at the {edge} edge"):
        run(pulled(0.055, start))


@pytest.mark.parametrize("edge, word", [("rise", "rising"), ("fall", "falling")])
def test_step_error_just_past_the_limit_fails(edge, word):
    # 0.11 % short of the ideal step
    rout = (100 / 0.11 - 1) / (2 * STANDIN["gm"] * BETA)
    with pytest.raises(kit.SimError, match=f"the {word} edge ends more than 0.1 %"):
        run({**STANDIN, f"rout_{edge}": rout})


def test_stand_in_that_does_not_settle_inside_the_phase_fails():
    # a pole at 3.2 MHz leaves the step half made at the end of the phase
    with pytest.raises(kit.SimError, match="more than 0.1 % from the ideal step"):
        run({**STANDIN, "gm": 0.05e-3})


@pytest.mark.parametrize("start, edge", [(0.0, "rising"), (100e-9, "falling")])
def test_output_that_never_leaves_the_band_fails(start, edge):
    # outputs held together from start on never cross into the band, so the measure of that edge fails
    with pytest.raises(kit.SimError, match=f"the {edge} edge does not settle"):
        run({**STANDIN, "hold_from": start})


def test_missing_stand_in_fails():
    with pytest.raises(kit.SimError, match="exited"):
        runner.run("step.sp", "nokit.sp", STEP, header(STANDIN))


def test_stand_in_without_its_values_fails():
    values = dict(STANDIN)
    del values["gm"]
    with pytest.raises(kit.SimError):
        run(values)


def test_waveform_for_the_tail_fit(tmp_path):
    output = kit.run(runner.deck("step.sp", "bench_step.sp", header(STANDIN)), tmp_path, "step")
    assert not runner.ERROR.search(output)
    assert runner.figures(output, STEP)["settle_ns"] == pytest.approx(settle_ns(STANDIN["limit_fall"]), rel=0.05)
    lines = (tmp_path / "step_wave.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "vdiff", "reset"]
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    assert all(len(row) == 3 for row in rows)
    times = [row[0] for row in rows]
    assert times == sorted(times) and times[-1] == pytest.approx(200e-9)
    # reset is high before each edge, low through its phase and high again at the end, so that each
    # amplify phase is closed by a reset point
    assert all(row[2] == pytest.approx(1) for row in rows if row[0] < 49.8e-9 or 100e-9 <= row[0] < 149.8e-9)
    assert all(row[2] == pytest.approx(0) for row in rows if 50e-9 <= row[0] <= 99.8e-9 or 150e-9 <= row[0] <= 199.8e-9)
    assert rows[-1][2] == pytest.approx(1)
    assert [row[1] for row in rows if row[0] <= 197.9e-9][-1] == pytest.approx(-1, abs=0.002)


def test_failed_run_writes_no_waveform(tmp_path):
    with pytest.raises(kit.SimError):
        kit.run(runner.deck("step.sp", "bench_step.sp", header(pulled(0.055))), tmp_path, "step")
    assert not (tmp_path / "step_wave.txt").exists()


# the device deck

def deck_lines(bench):
    return (runner.BENCHES / bench).read_text().splitlines()


def circuit(bench):
    """Element and option lines between the title and the control section, without comments."""
    lines = deck_lines(bench)
    body = lines[1:lines.index(".control")]
    return [line for line in body if line.strip() and not line.startswith("*")]


def test_device_deck_runs_the_circuit_of_the_step_bench():
    assert circuit("step_devices.sp") == circuit("step.sp")
    tran = [[line for line in deck_lines(bench) if line.startswith("tran ")] for bench in ("step.sp", "step_devices.sp")]
    assert tran[0] == tran[1] and len(tran[0]) == 1


def test_device_deck_lists_every_finger_of_m4():
    with open(SIZES, "rb") as handle:
        role = tomllib.load(handle)["ota_core"]["m4"]
    # one copy of the role on each side, each written finger by finger
    assert role["count"] == 2
    text = (runner.BENCHES / "step_devices.sp").read_text()
    listed = re.findall(r"^set fingers = \(([\d ]+)\)$", text, re.MULTILINE)
    assert len(listed) == 1
    assert [int(finger) for finger in listed[0].split()] == list(range(role["fingers"] * role["multiplier"]))
    assert "xm4p_{$finger}" in text and "xm4n_{$finger}" in text


# fingers of the device stand-in, square law with kp = 1e-4 at w = l
FINGERS = 16
HALF_KP = 0.5e-4


def side_ua(overdrive):
    return FINGERS * HALF_KP * overdrive**2 * 1e6


@pytest.mark.parametrize("values", [
    {**STANDIN, "ov_p": 0.5, "ov_n": 0.6, "ov_gain": 400.0},
    {**MIRRORED, "ov_p": 0.6, "ov_n": 0.5, "ov_gain": 400.0},
    {**STANDIN, "ov_p": 0.5, "ov_n": 0.6, "ov_gain": -400.0},
    {**MIRRORED, "ov_p": 0.6, "ov_n": 0.5, "ov_gain": -400.0},
])
def test_m4_figures_of_the_device_stand_in_follow_by_hand(values):
    measured = runner.run("step_devices.sp", "bench_step_devices.sp", ["m4_min_ua", "m4_quiescent_ua"],
                          header(values))
    # each edge slews at its limit, which moves the two sides apart, so that the four cases make
    # each side on each edge the least in turn
    swing_rise = values["ov_gain"] * values["limit_rise"]
    swing_fall = values["ov_gain"] * values["limit_fall"]
    least = min(values["ov_p"] + swing_rise, values["ov_n"] - swing_rise,
                values["ov_p"] - swing_fall, values["ov_n"] + swing_fall)
    assert measured["m4_min_ua"] == pytest.approx(side_ua(least), rel=0.01)
    assert measured["m4_quiescent_ua"] == pytest.approx(side_ua(min(values["ov_p"], values["ov_n"])), rel=0.01)


def test_device_deck_refuses_a_circuit_without_the_fingers():
    with pytest.raises(kit.SimError, match="exited"):
        run(STANDIN, "step_devices.sp", ["m4_min_ua", "m4_quiescent_ua"])
