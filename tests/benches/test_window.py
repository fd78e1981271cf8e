import math
import re

import numpy as np
import pytest

import runner
from sizing import kit

FIGURES = ["beta", "beta_w5_mhz", "w4_p_mhz", "w4_n_mhz", "aux_p_pm_deg", "aux_n_pm_deg", "w6_p_mhz", "w6_n_mhz",
           "w6_mhz", "w4_p_position", "w4_n_position", "cap_p_ff", "cap_n_ff"]

# the bench's feedback network and load
LOAD = 2e-12
FEEDBACK = 1e-12
SAMPLING = 0.586e-12

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# a grid of 1000 points a decade, a decade past the bench's sweep
GRID = np.logspace(1, 11, 10001)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    suffix = match.group(2)
    return float(match.group(1)) * SCALE[suffix.lower() if suffix else None]


def values(case):
    """The .param values of a stand-in, those of the files it includes first, as ngspice takes the last."""
    found = {}
    for line in (runner.CASES / case).read_text().splitlines():
        include = INCLUDE.match(line)
        if include:
            found.update(values(include.group(1)))
        param = PARAM.match(line)
        if param:
            found[param.group(1).lower()] = number(param.group(2))
    return found


def beta(v):
    """Cf over Cs, Cf and the stand-in's input capacitance."""
    return FEEDBACK / (FEEDBACK + SAMPLING + v["input_cap"])


def responses(v, frequency):
    """Differential half circuit of the stand-in inside the bench's front end.

    The fold node is F = s (fold_cap + aux_p_input_cap) + 1/fold_res, the sink node S likewise with
    the series notch where a stand-in has one, the output D = s (LOAD + sense_cap + (1 - beta) Cf)
    + 1/output_res, and each auxiliary amplifier K = aux_gm / (s (aux_cap + gate_cap) + 1/aux_res)
    on its gate. With a = beta input_gm and Ct = Cs + Cf + input_cap:
      closed loop  (Cs/Ct)(s Cf - G) / (D + beta G),  G = input_gm gm4 (1 + Kp) / (F + gm4 (1 + Kp))
      aux_p loop   Kp gm4 (D + a) / (F D + gm4 (D + a))
      aux_n loop   Kn gm5 / (S + gm5)
      fold current gm4 / (F + gm4), sink current gm5 / (S + gm5)
    Short forms: beta w5 = beta input_gm / C of D, w4 = aux_gm / (aux_cap + gate_cap),
    w6 = (gm4 + 1/fold_res) / C of F and (gm5 + 1/sink_res) / C of S."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    fold = s * (v["fold_cap"] + v["aux_p_input_cap"]) + 1 / v["fold_res"]
    sink = s * (v["sink_cap"] + v["aux_n_input_cap"]) + 1 / v["sink_res"]
    if "notch_res" in v:
        sink = sink + 1 / (v["notch_res"] + s * v["notch_ind"] + 1 / (s * v["notch_cap"]))
    feedback = beta(v)
    output = s * (LOAD + v["sense_cap"] + (1 - feedback) * FEEDBACK) + 1 / v["output_res"]
    boost_p = v["aux_p_gm"] / (s * (v["aux_p_cap"] + v["pgate_cap"]) + 1 / v["aux_p_res"])
    boost_n = v["aux_n_gm"] / (s * (v["aux_n_cap"] + v["ngate_cap"]) + 1 / v["aux_n_res"])
    gm4 = v["pcascode_gm"]
    gm5 = v["ncascode_gm"]
    forward = feedback * v["input_gm"]
    transconductance = v["input_gm"] * gm4 * (1 + boost_p) / (fold + gm4 * (1 + boost_p))
    return {
        "closed": SAMPLING * feedback / FEEDBACK * (s * FEEDBACK - transconductance)
        / (output + feedback * transconductance),
        "loop_p": boost_p * gm4 * (output + forward) / (fold * output + gm4 * (output + forward)),
        "loop_n": boost_n * gm5 / (sink + gm5),
        "fold": gm4 / (fold + gm4),
        "sink": gm5 / (sink + gm5),
    }


def falls(v, name, level):
    """Frequencies at which |response| falls through level, each by bisection in log frequency."""
    magnitude = np.abs(responses(v, GRID)[name])
    found = []
    for index in np.nonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))[0]:
        low, high = math.log10(GRID[index]), math.log10(GRID[index + 1])
        for _ in range(50):
            middle = (low + high) / 2
            if abs(responses(v, 10**middle)[name]) >= level:
                low = middle
            else:
                high = middle
        found.append(10**low)
    return found


def three_db(v, name):
    """Falls of a response through 3 dB under its value at 10 Hz, as the bench reads them."""
    return falls(v, name, abs(responses(v, 10.0)[name]) / math.sqrt(2))


def hand(case):
    v = values(case)
    figures = {"beta": beta(v)}
    for name, figure in (("closed", "beta_w5_mhz"), ("fold", "w6_p_mhz"), ("sink", "w6_n_mhz")):
        figures[figure] = three_db(v, name)[0] / 1e6
    for side in "pn":
        (crossing,) = falls(v, f"loop_{side}", 1.0)
        figures[f"w4_{side}_mhz"] = crossing / 1e6
        figures[f"aux_{side}_pm_deg"] = 180 + math.degrees(np.angle(responses(v, crossing)[f"loop_{side}"]))
    figures["w6_mhz"] = min(figures["w6_p_mhz"], figures["w6_n_mhz"])
    for side in "pn":
        figures[f"w4_{side}_position"] = (math.log(figures[f"w4_{side}_mhz"] / figures["beta_w5_mhz"])
                                          / math.log(figures["w6_mhz"] / figures["beta_w5_mhz"]))
    figures["cap_p_ff"] = (v["aux_p_cap"] + v["pgate_cap"]) * 1e15
    figures["cap_n_ff"] = (v["aux_n_cap"] + v["ngate_cap"]) * 1e15
    return figures


def assert_near(measured, expected):
    for name in FIGURES:
        if name == "beta":
            assert measured[name] == pytest.approx(expected[name], abs=1e-5), name
        elif name.endswith("_deg"):
            assert measured[name] == pytest.approx(expected[name], abs=2), name
        elif name.endswith("_position"):
            assert measured[name] == pytest.approx(expected[name], rel=0.03, abs=0.02), name
        else:
            assert measured[name] == pytest.approx(expected[name], rel=0.03), name


@pytest.mark.parametrize("standin, lower, upper", [
    ("bench_window.sp", "w6_p_mhz", "w6_n_mhz"),
    ("bench_window_sink_slow.sp", "w6_n_mhz", "w6_p_mhz"),
])
def test_window_figures_and_the_lower_pole(standin, lower, upper):
    expected = hand(standin)
    assert expected[lower] < expected[upper]
    measured = runner.run("window.sp", standin, FIGURES)
    assert_near(measured, expected)
    assert measured["w6_mhz"] == measured[lower]


def test_bandwidth_is_the_first_fall_through_3_db():
    assert len(three_db(values("bench_window_sink_notch.sp"), "sink")) == 2
    expected = hand("bench_window_sink_notch.sp")
    measured = runner.run("window.sp", "bench_window_sink_notch.sp", FIGURES)
    assert_near(measured, expected)


def test_w4_above_w6_reads_above_one():
    expected = hand("bench_window_aux_fast.sp")
    assert expected["w4_p_position"] > 1.1
    measured = runner.run("window.sp", "bench_window_aux_fast.sp", FIGURES)
    assert_near(measured, expected)


def test_failing_stand_ins_lie_just_past_their_limits():
    assert 10e9 < three_db(values("bench_window_closed_wide.sp"), "closed")[0] < 13e9
    assert 10e9 < three_db(values("bench_window_fold_fast.sp"), "fold")[0] < 13e9
    assert 10e9 < three_db(values("bench_window_sink_fast.sp"), "sink")[0] < 13e9
    assert 10e9 < falls(values("bench_window_unbounded.sp"), "loop_n", 1.0)[-1] < 13e9
    assert 0.85 < abs(responses(values("bench_window_aux_weak.sp"), 10.0)["loop_p"]) < 1
    v = values("bench_window_lossy.sp")
    assert 0.1 < 1 / (v["aux_p_res"] * 2 * math.pi * 100e6 * (v["aux_p_cap"] + v["pgate_cap"])) < 0.12
    empty = hand("bench_window_empty.sp")
    assert 0.85 < empty["w6_mhz"] / empty["beta_w5_mhz"] < 1


@pytest.mark.parametrize("case, message", [
    ("bench_window_closed_wide.sp", "closed response is not under -3 dB at 10 GHz"),
    ("bench_window_fold_fast.sp", "fold response is not under -3 dB at 10 GHz"),
    ("bench_window_sink_fast.sp", "sink response is not under -3 dB at 10 GHz"),
    ("bench_window_aux_p_positive.sp", "aux_p loop gain at 10 Hz is not negative feedback"),
    ("bench_window_aux_n_positive.sp", "aux_n loop gain at 10 Hz is not negative feedback"),
    ("bench_window_unbounded.sp", "aux_n loop gain is above 1 at 10 GHz"),
    ("bench_window_aux_weak.sp", "aux_p loop gain never falls through 1"),
    ("bench_window_resonant.sp", "aux_p loop gain falls through 1 more than once"),
    ("bench_window_lossy.sp", "conductance of the aux_p output is not negligible"),
    ("bench_window_empty.sp", "window is empty"),
])
def test_stand_in_past_a_limit_fails(case, message):
    with pytest.raises(kit.SimError, match=message):
        runner.run("window.sp", case, FIGURES)


def variant(tmp_path, **params):
    """The window stand-in with some of its .param values replaced, as a file that includes it."""
    path = tmp_path / "variant_bench_window.sp"
    lines = [f".include {runner.CASES / 'bench_window.sp'}\n"]
    lines += [f".param {name}={value:.6g}\n" for name, value in params.items()]
    path.write_text("".join(lines))
    return str(path)


def input_cap_for(target):
    return FEEDBACK / target - FEEDBACK - SAMPLING


@pytest.mark.parametrize("target", [0.491, 0.509])
def test_beta_just_inside_the_band_passes(tmp_path, target):
    standin = variant(tmp_path, input_cap=input_cap_for(target))
    assert runner.run("window.sp", standin, ["beta"])["beta"] == pytest.approx(target, abs=1e-5)


@pytest.mark.parametrize("target, message", [(0.489, "under 0.49"), (0.511, "over 0.51")])
def test_beta_just_outside_the_band_fails(tmp_path, target, message):
    standin = variant(tmp_path, input_cap=input_cap_for(target))
    with pytest.raises(kit.SimError, match=f"beta of the front end is {message}") as error:
        runner.run("window.sp", standin, ["beta"])
    assert runner.figures(str(error.value), ["beta"])["beta"] == pytest.approx(target, abs=1e-5)


def test_stand_in_without_the_blocks_fails():
    with pytest.raises(kit.SimError):
        runner.run("window.sp", "bench_loop.sp", FIGURES)


def test_missing_stand_in_fails():
    with pytest.raises(kit.SimError, match="exited"):
        runner.run("window.sp", "nokit.sp", FIGURES)


@pytest.mark.parametrize("text, value", [("2m", 2e-3), ("0.25p", 0.25e-12), ("10meg", 1e7), ("1e-3", 1e-3),
                                         ("-0.6m", -0.6e-3), ("280k", 2.8e5)])
def test_param_values_parse(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2mm", "p", "1..2", "{gm}"])
def test_garbled_param_values_fail(text):
    with pytest.raises(ValueError):
        number(text)
