import pytest

import runner
from sizing import kit

REFUSED = "more than 50 mV from vcm at the operating point"

# gain from cmfb to the output common mode of each stand-in, against the restorer's gain of 1
OTA_GAIN = 10
WINDOW_GAIN = 10
WINDOW_OUTPUT_RES = 10e6
CMLOOP_GAIN = 1e-3 * 1e6
CMLOOP_OUTPUT_RES = 1e6


def offset_mv(shift, gain):
    """Output common mode less vcm where the amplifier's own point lies shift from vcm."""
    return 1e3 * shift / (1 + gain)


def shift_for(distance_mv, gain):
    return distance_mv * 1e-3 * (1 + gain)


def refused(bench, standin, names, message=REFUSED):
    """The figures that a run printed ahead of the bench's refusal."""
    with pytest.raises(kit.SimError, match=message) as error:
        runner.run(bench, standin, names)
    return runner.figures(str(error.value), names)


def variant(tmp_path, standin, **params):
    """A stand-in with some of its .param values replaced, as a file that includes it."""
    path = tmp_path / f"variant_{standin}"
    lines = [f".include {runner.CASES / standin}\n"] + [f".param {name}={value:.6g}\n" for name, value in params.items()]
    path.write_text("".join(lines))
    return str(path)


# the stand-ins of the other tests

@pytest.mark.parametrize("bench, standin", [
    ("op.sp", "bench_op.sp"),
    ("op_devices.sp", "bench_op.sp"),
    ("loop.sp", "bench_loop.sp"),
    ("noise.sp", "bench_noise.sp"),
])
def test_ota_stand_ins_leave_an_eleventh_of_their_200_mv_shift(bench, standin):
    measured = runner.run(bench, standin, ["cm_offset_mv"])
    assert measured["cm_offset_mv"] == pytest.approx(offset_mv(0.2, OTA_GAIN), abs=0.01)


def test_window_stand_in_sits_at_vcm():
    measured = runner.run("window.sp", "bench_window.sp", ["cm_offset_mv"])
    assert measured["cm_offset_mv"] == pytest.approx(0, abs=0.01)


def test_cmloop_stand_in_sits_at_vcm_in_both_phases():
    # in phi2 the refresh switch of 1 S meets the restorer's 1e13 ohm, and the rounding of the current
    # through the switch moves the point by about 0.8 mV
    measured = runner.run("cmloop.sp", "bench_cmloop.sp", ["cm_offset_phi1_mv", "cm_offset_phi2_mv", "cm_offset_mv"])
    assert measured["cm_offset_phi1_mv"] == pytest.approx(0, abs=0.01)
    assert measured["cm_offset_phi2_mv"] == pytest.approx(0, abs=2)
    assert measured["cm_offset_mv"] == measured["cm_offset_phi2_mv"]


def test_op_devices_stand_in_with_kit_models_sits_at_vcm():
    measured = runner.run("op_devices.sp", "margin_saturated.sp", ["cm_offset_mv"], kit.header(kit.corner("tt")))
    assert measured["cm_offset_mv"] == pytest.approx(0, abs=0.01)


# points that the restorer cannot hold

@pytest.mark.parametrize("bench", ["op.sp", "op_devices.sp", "loop.sp", "noise.sp"])
def test_cmfb_input_that_saturates_is_refused(bench):
    # 10 mV of cmfb at a gain of 10 moves the outputs 100 mV of the 300 mV that they need
    printed = refused(bench, "bench_cm_saturated.sp", ["cm_offset_mv"])
    assert printed["cm_offset_mv"] == pytest.approx(-300 + 10 * OTA_GAIN, abs=0.01)


def test_window_outputs_pulled_down_are_refused():
    printed = refused("window.sp", "bench_window_cm_pulled.sp", ["cm_offset_mv"])
    assert printed["cm_offset_mv"] == pytest.approx(offset_mv(-0.1e-6 * WINDOW_OUTPUT_RES, WINDOW_GAIN), abs=0.01)


def test_cmloop_outputs_pulled_down_are_refused_in_phi1():
    printed = refused("cmloop.sp", "bench_cmloop_cm_pulled.sp", ["cm_offset_phi1_mv"], f"{REFUSED} of phi1")
    assert printed["cm_offset_phi1_mv"] == pytest.approx(offset_mv(-100e-6 * CMLOOP_OUTPUT_RES, CMLOOP_GAIN), abs=0.01)


def test_cmloop_outputs_pulled_down_in_phi2_alone_are_refused(tmp_path):
    standin = variant(tmp_path, "bench_cmloop_cm_pulled.sp", cm_pull_phi1=0)
    printed = refused("cmloop.sp", standin, ["cm_offset_phi1_mv", "cm_offset_phi2_mv"], f"{REFUSED} of phi2")
    assert printed["cm_offset_phi1_mv"] == pytest.approx(0, abs=0.01)
    assert printed["cm_offset_phi2_mv"] == pytest.approx(offset_mv(-100e-6 * CMLOOP_OUTPUT_RES, CMLOOP_GAIN), abs=2)


# either side of the limit, each stand-in's own point shifted so that the restorer leaves 48 or 52 mV

def test_op_just_inside_the_limit_passes(tmp_path):
    standin = variant(tmp_path, "bench_cm_saturated.sp", cmfb_reach=1, cm_shift=-shift_for(48, OTA_GAIN))
    measured = runner.run("op.sp", standin, ["cm_offset_mv"])
    assert measured["cm_offset_mv"] == pytest.approx(-48, abs=0.01)


def test_op_just_past_the_limit_fails(tmp_path):
    standin = variant(tmp_path, "bench_cm_saturated.sp", cmfb_reach=1, cm_shift=-shift_for(52, OTA_GAIN))
    assert refused("op.sp", standin, ["cm_offset_mv"])["cm_offset_mv"] == pytest.approx(-52, abs=0.01)


def test_window_just_inside_the_limit_passes(tmp_path):
    standin = variant(tmp_path, "bench_window_cm_pulled.sp", cm_pull=shift_for(48, WINDOW_GAIN) / WINDOW_OUTPUT_RES)
    measured = runner.run("window.sp", standin, ["cm_offset_mv", "w4_p_position"])
    assert measured["cm_offset_mv"] == pytest.approx(-48, abs=0.01)


def test_window_just_past_the_limit_fails(tmp_path):
    standin = variant(tmp_path, "bench_window_cm_pulled.sp", cm_pull=shift_for(52, WINDOW_GAIN) / WINDOW_OUTPUT_RES)
    assert refused("window.sp", standin, ["cm_offset_mv"])["cm_offset_mv"] == pytest.approx(-52, abs=0.01)


def test_cmloop_just_inside_the_limit_passes(tmp_path):
    pull = shift_for(48, CMLOOP_GAIN) / CMLOOP_OUTPUT_RES
    standin = variant(tmp_path, "bench_cmloop_cm_pulled.sp", cm_pull_phi1=pull, cm_pull_phi2=pull)
    measured = runner.run("cmloop.sp", standin, ["cm_offset_phi1_mv", "cm_offset_mv", "cm_pm_deg"])
    assert measured["cm_offset_phi1_mv"] == pytest.approx(-48, abs=0.01)
    assert measured["cm_offset_mv"] == pytest.approx(-48, abs=2)


def test_cmloop_just_past_the_limit_fails(tmp_path):
    pull = shift_for(52, CMLOOP_GAIN) / CMLOOP_OUTPUT_RES
    standin = variant(tmp_path, "bench_cmloop_cm_pulled.sp", cm_pull_phi1=pull, cm_pull_phi2=pull)
    printed = refused("cmloop.sp", standin, ["cm_offset_phi1_mv"], f"{REFUSED} of phi1")
    assert printed["cm_offset_phi1_mv"] == pytest.approx(-52, abs=0.01)

