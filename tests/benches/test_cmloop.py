import math

import pytest

import runner
from sizing import kit

FIGURES = ["cm_gain_db", "cm_ugf_mhz", "cm_pm_deg", "cm_pm_phi1_deg", "cm_pm_phi2_deg",
           "cm_gain_phi1_db", "cm_gain_phi2_db", "cm_gain_least_db",
           "cm_p_gain_db", "cm_p_ugf_mhz", "cm_p_pm_deg", "cm_n_gain_db", "cm_n_ugf_mhz", "cm_n_pm_deg"]

# element values of bench_cmloop.sp, and the bench's feedback network and load
CORE_GM = 1e-3
OUTPUT_RES = 1e6
GATE_CAP = 1e-12
POLE_RES = 1e3
POLE_CAP = 5.3e-12
SENSE_CAP = 0.25e-12
REFRESH_CAP = 0.25e-12
INPUT_CAP = 0.5e-12
FEEDBACK_CAP = 1e-12
SAMPLING_CAP = 0.586e-12
LOAD_CAP = 2e-12


def two_pole(dc, first, second):
    """Gain, crossing and margin of dc/((1 + s/first)(1 + s/second)). |T| = 1 is a quadratic in w^2,
    and the margin is 180 degrees less the two pole angles."""
    total = first**2 + second**2
    crossing = math.sqrt((-total + math.sqrt(total**2 + 4 * (dc**2 - 1) * first**2 * second**2)) / 2)
    return (20 * math.log10(dc), crossing / (2 * math.pi) / 1e6,
            180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)))


def cmfb_loop(sense):
    """The cmfb loop of the stand-in by Tian's y21/(y11 + y22) at the break, y12 being zero because the
    gates reach the outputs only through the sinks. With sense the capacitance from each output to the
    cmfb node (Cc, or Cc and Cs in the phase that joins them),
    T = 2 gm ro sense/(cg + 2 sense) / ((1 + s/p1)(1 + s/p2)),
    p1 = (cg + 2 sense)/(ro (cg (ct + sense) + 2 sense ct)), p2 = 1/(r c) of the pole after the gates,
    where ct is the load with Cf in series with Cs and the input capacitance."""
    inputs = SAMPLING_CAP + INPUT_CAP
    ct = LOAD_CAP + FEEDBACK_CAP * inputs / (FEEDBACK_CAP + inputs)
    dc = 2 * CORE_GM * OUTPUT_RES * sense / (GATE_CAP + 2 * sense)
    first = (GATE_CAP + 2 * sense) / (OUTPUT_RES * (GATE_CAP * (ct + sense) + 2 * sense * ct))
    return two_pole(dc, first, 1 / (POLE_RES * POLE_CAP))


def aux_loop(gm, res, cap, gate_cap, follower_gm, follower_res, follower_cap):
    """An auxiliary loop of the stand-in: its common-mode stage gm into res and cap with the cascode
    gates, and the fold or sink node a follower of gain follower_gm follower_res with one pole."""
    return two_pole(gm * res * follower_gm * follower_res, 1 / (res * (cap + gate_cap)),
                    1 / (follower_res * follower_cap))


AUX_P = aux_loop(0.5e-3, 100e3, 3.8e-12, 0.2e-12, 1e-3, 1e3, 5e-12)
AUX_N = aux_loop(0.3e-3, 100e3, 4.8e-12, 0.2e-12, 1e-3, 1e3, 3.2e-12)


# meas interpolates the crossing linearly between points 10 a decade apart, which reads about 0.5 %
# high, and on this stand-in a current injected on one side only of a two-net break reads 2 % and
# 1 degree off
def held(measured, names, hand):
    gain, ugf, margin = names
    assert measured[gain] == pytest.approx(hand[0], abs=0.1)
    assert measured[ugf] == pytest.approx(hand[1], rel=0.01)
    assert measured[margin] == pytest.approx(hand[2], abs=0.3)


def test_loops_of_the_stand_in_follow_by_hand():
    measured = runner.run("cmloop.sp", "bench_cmloop.sp", FIGURES)
    alone, joined = cmfb_loop(SENSE_CAP), cmfb_loop(SENSE_CAP + REFRESH_CAP)

    assert measured["cm_pm_phi1_deg"] == pytest.approx(alone[2], abs=0.3)
    assert measured["cm_pm_phi2_deg"] == pytest.approx(joined[2], abs=0.3)
    assert alone[0] < joined[0]
    assert measured["cm_gain_phi1_db"] == pytest.approx(alone[0], abs=0.1)
    assert measured["cm_gain_least_db"] == measured["cm_gain_phi1_db"]
    held(measured, ["cm_gain_db", "cm_ugf_mhz", "cm_pm_deg"], joined)
    held(measured, ["cm_p_gain_db", "cm_p_ugf_mhz", "cm_p_pm_deg"], AUX_P)
    held(measured, ["cm_n_gain_db", "cm_n_ugf_mhz", "cm_n_pm_deg"], AUX_N)


def test_lower_margin_in_phi1_is_the_one_printed():
    measured = runner.run("cmloop.sp", "bench_cmloop_refresh_phi1.sp", FIGURES)
    alone, joined = cmfb_loop(SENSE_CAP), cmfb_loop(SENSE_CAP + REFRESH_CAP)

    assert measured["cm_pm_phi1_deg"] == pytest.approx(joined[2], abs=0.3)
    assert measured["cm_pm_phi2_deg"] == pytest.approx(alone[2], abs=0.3)
    assert measured["cm_gain_phi2_db"] == pytest.approx(alone[0], abs=0.1)
    assert measured["cm_gain_least_db"] == measured["cm_gain_phi2_db"]
    held(measured, ["cm_gain_db", "cm_ugf_mhz", "cm_pm_deg"], joined)


@pytest.mark.parametrize("standin, message", [
    ("bench_cmloop_positive.sp", "cm_phi1 loop gain at 10 Hz is not negative feedback"),
    ("bench_cmloop_above_unity.sp", "cm_phi1 loop gain is above 1 at 10 GHz"),
    ("bench_cmloop_resonant.sp", "cm_p loop gain falls through 1 more than once"),
    ("bench_cmloop_below_unity.sp", "cm_phi1 loop gain is below 1 at 10 Hz"),
    ("nokit.sp", "exited"),
])
def test_loop_that_cannot_be_judged_fails(standin, message):
    with pytest.raises(kit.SimError, match=message):
        runner.run("cmloop.sp", standin, FIGURES)
