import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing import kit

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "benches")]

import step_fit  # noqa: E402

HEADER = "".join(f" {name:<15}" for name in ("time", "vdiff", "reset")) + "\n"
SPACING_NS = 0.05
SLEW_PER_NS = 0.15
AMPLIFY_NS = 48.0


# synthetic waves in the layout of ngspice's wrdata

def wave(edges):
    """(time in ns, vdiff, reset) of a run with 50 ns of reset before each edge and 48 ns of amplify
    phase after it. Each edge is (sign, [(amplitude, tau_ns)]): vdiff slews at 0.15 of the step a
    nanosecond until the error is the sum of the amplitudes, then settles as those terms. Reset is
    0.5 at the edge, so the edge falls on a sample."""
    time = np.arange(0, 100 * len(edges) + 50 + SPACING_NS / 2, SPACING_NS)
    vdiff, reset = np.zeros_like(time), np.ones_like(time)
    for number, (sign, terms) in enumerate(edges):
        edge = 50 + 100 * number
        since = time - edge
        inside = (since > 1e-9) & (since <= AMPLIFY_NS + 1e-9)
        reset[np.abs(since) < 1e-9] = 0.5
        reset[inside] = 0
        slew = (1 - sum(amplitude for amplitude, _ in terms)) / SLEW_PER_NS
        after = np.maximum(since - slew, 0)
        settling = 1 - sum(amplitude * np.exp(-after / tau) for amplitude, tau in terms)
        vdiff[inside] = sign * np.where(since < slew, SLEW_PER_NS * since, settling)[inside]
    return time, vdiff, reset


def text(time, vdiff, reset):
    rows = ("".join(f"{value: .8e} " for value in row) for row in zip(time * 1e-9, vdiff, reset))
    return HEADER + "\n".join(rows) + "\n"


def expected(time, vdiff, reset, edge_ns, terms):
    """Fit start after the edge by the rule of the fit, and each term's amplitude there in per cent."""
    inside = np.flatnonzero((time > edge_ns + 1e-9) & (time <= edge_ns + AMPLIFY_NS + 1e-9))
    end = vdiff[inside[-1]]
    outside = inside[np.abs(vdiff[inside] - end) > step_fit.FIT_FROM * abs(end)]
    start = time[outside[-1] + 1] - edge_ns
    slew = (1 - sum(amplitude for amplitude, _ in terms)) / SLEW_PER_NS
    return start, [(100 * amplitude * math.exp(-(start - slew) / tau), tau) for amplitude, tau in terms]


def fitted(tmp_path, edges):
    path = tmp_path / step_fit.WAVE
    made = wave(edges)
    path.write_text(text(*made))
    return dict(step_fit.figures(step_fit.fit_wave(path))), made


def assert_edge(found, prefix, made, edge_ns, terms):
    start, sizes = expected(*made, edge_ns, terms)
    assert found[f"{prefix}_fit_start_ns"] == pytest.approx(start, abs=1e-6)
    fast, slow = sorted(sizes, key=lambda term: term[1])
    assert found[f"{prefix}_tail_resolved"] == 1
    assert found[f"{prefix}_fast_tau_ns"] == pytest.approx(fast[1], rel=0.05)
    assert found[f"{prefix}_tail_tau_ns"] == pytest.approx(slow[1], rel=0.05)
    assert found[f"{prefix}_tail_amp_pct"] == pytest.approx(slow[0], rel=0.05)
    return fast, slow


# two terms recovered

# (amplitude, tau_ns) of each term where the slew ends
SLOW_FIRST = [(0.10, 1.0), (0.20, 2.3)]
FAST_FIRST = [(0.25, 1.0), (0.05, 2.3)]
DOUBLET_SLOWER = [(0.28, 2.3), (0.02, 8.0)]
OVERSHOOT = [(0.33, 2.3), (-0.03, 6.0)]


@pytest.mark.parametrize("terms, fast_larger", [(SLOW_FIRST, False), (FAST_FIRST, True), (DOUBLET_SLOWER, True)])
def test_two_terms_of_both_edges_are_recovered(tmp_path, terms, fast_larger):
    found, made = fitted(tmp_path, [(1, terms), (-1, terms)])
    for prefix, edge_ns in (("rise", 50), ("fall", 150)):
        fast, slow = assert_edge(found, prefix, made, edge_ns, terms)
        assert (abs(fast[0]) > abs(slow[0])) == fast_larger
    assert found["tail_resolved"] == 1


def test_terms_in_either_order_in_time_give_the_same_fit(tmp_path):
    found, _ = fitted(tmp_path, [(1, SLOW_FIRST), (-1, SLOW_FIRST[::-1])])
    assert found["rise_tail_tau_ns"] == pytest.approx(found["fall_tail_tau_ns"], rel=1e-6)
    assert found["rise_tail_amp_pct"] == pytest.approx(found["fall_tail_amp_pct"], rel=1e-6)


def test_a_tail_that_overshoots_has_a_negative_amplitude(tmp_path):
    found, made = fitted(tmp_path, [(1, OVERSHOOT), (-1, OVERSHOOT)])
    for prefix, edge_ns in (("rise", 50), ("fall", 150)):
        _, slow = assert_edge(found, prefix, made, edge_ns, OVERSHOOT)
        assert slow[0] < 0


@pytest.mark.parametrize("rise, fall, worst", [
    ([(0.20, 1.0), (0.10, 2.3)], [(0.10, 1.0), (0.20, 2.3)], "fall"),
    ([(0.10, 1.0), (0.20, 2.3)], [(0.20, 1.0), (0.10, 2.3)], "rise"),
])
def test_worse_tail_of_the_two_edges_in_both_orders(tmp_path, rise, fall, worst):
    found, _ = fitted(tmp_path, [(1, rise), (-1, fall)])
    assert found["rise_tail_amp_pct"] != pytest.approx(found["fall_tail_amp_pct"], rel=0.1)
    assert found["tail_amp_pct"] == found[f"{worst}_tail_amp_pct"]
    assert found["tail_tau_ns"] == found[f"{worst}_tail_tau_ns"]
    assert found["fast_tau_ns"] == found[f"{worst}_fast_tau_ns"]


def test_edge_directions_follow_the_step_not_the_order(tmp_path):
    found, made = fitted(tmp_path, [(-1, SLOW_FIRST), (1, FAST_FIRST)])
    assert_edge(found, "fall", made, 50, SLOW_FIRST)
    assert_edge(found, "rise", made, 150, FAST_FIRST)


# a tail below the resolution

def assert_unresolved(found, prefix, tau_ns):
    assert found[f"{prefix}_tail_resolved"] == 0
    assert f"{prefix}_tail_tau_ns" not in found
    assert f"{prefix}_tail_amp_pct" not in found
    assert found[f"{prefix}_fast_tau_ns"] == pytest.approx(tau_ns, rel=0.05)


def test_single_exponential_leaves_the_tail_unresolved(tmp_path):
    found, _ = fitted(tmp_path, [(1, [(0.3, 2.3)]), (-1, [(0.3, 2.3)])])
    assert found["tail_resolved"] == 0
    assert "tail_tau_ns" not in found and "tail_amp_pct" not in found
    for prefix in ("rise", "fall"):
        assert_unresolved(found, prefix, 2.3)


def test_single_exponential_in_noise_leaves_the_tail_unresolved(tmp_path):
    time, vdiff, reset = wave([(1, [(0.3, 2.3)]), (-1, [(0.3, 2.3)])])
    vdiff = vdiff + np.random.default_rng(7).normal(0, 1e-4, len(vdiff))
    path = tmp_path / step_fit.WAVE
    path.write_text(text(time, vdiff, reset))
    found = dict(step_fit.figures(step_fit.fit_wave(path)))
    for prefix in ("rise", "fall"):
        assert_unresolved(found, prefix, 2.3)


def test_tail_smaller_than_the_resolution_is_unresolved(tmp_path):
    # 0.05 % of the step at the end of the slew is under 0.01 % where the fit starts
    found, _ = fitted(tmp_path, [(1, [(0.3, 2.3), (5e-4, 4.0)]), (-1, SLOW_FIRST)])
    assert_unresolved(found, "rise", 2.3)
    assert found["fall_tail_resolved"] == 1
    assert found["tail_resolved"] == 0
    assert "tail_tau_ns" not in found
    assert found["fast_tau_ns"] == pytest.approx(2.3, rel=0.05)


def test_tail_slower_than_the_phase_is_unresolved(tmp_path):
    found, _ = fitted(tmp_path, [(1, [(0.3, 2.3), (0.01, 200.0)]), (-1, SLOW_FIRST)])
    assert found["rise_tail_resolved"] == 0
    assert "rise_tail_tau_ns" not in found
    assert found["rise_misfit_pct"] > 0.01


def test_three_terms_leave_the_tail_unresolved(tmp_path):
    # from 5 % and from 10 % the best two terms differ, so neither is a resolved pair
    found, _ = fitted(tmp_path, [(1, [(0.1, 1.0), (0.15, 2.3), (0.05, 5.0)]), (-1, SLOW_FIRST)])
    assert found["rise_tail_resolved"] == 0
    assert "rise_tail_tau_ns" not in found
    assert found["rise_misfit_pct"] > 0.1
    assert found["fall_tail_resolved"] == 1


# waves on ngspice's own output

POLES = """* pole and doublet
vreset reset 0 pwl(0 1 50n 1 50.001n 0 98n 0 98.001n 1 150n 1 150.001n 0 198n 0 198.001n 1)
vdrive drive 0 pwl(0 0 50n 0 50.001n 1 98n 1 98.001n 0 150n 0 150.001n -1 198n -1 198.001n 0)
rmain drive main {main}
cmain main 0 1p
ebuffer buffer 0 main 0 1
rseries buffer out {series}
rshunt out doublet {shunt}
cdoublet doublet 0 1p
.option num_threads=1
.control
set num_threads=1
tran 0.01n 200n 0 0.05n
let vdiff = v(out)
let reset = v(reset)
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vdiff reset
.endc
.end
"""


def poles(folder, main_ns, zero_ns, pole_ns):
    """The fit of a pole and a doublet (1 + s zero)/((1 + s main)(1 + s pole)) in ngspice, 1 pF a stage."""
    deck = POLES.format(main=f"{main_ns}k", series=f"{pole_ns - zero_ns}k", shunt=f"{zero_ns}k")
    kit.run(deck, folder, "poles")
    return dict(step_fit.figures(step_fit.fit_wave(folder / step_fit.WAVE)))


def residues(main, zero, pole):
    """Amplitudes of the main and the doublet's term in the step response, as shares of the step."""
    return (main - zero) / (main - pole), (pole - zero) / (pole - main)


@pytest.mark.parametrize("zero, pole", [(9.5, 10.0), (1.0, 1.3)])
def test_wave_from_ngspice_recovers_a_pole_and_a_doublet(tmp_path, zero, pole):
    main = 2.3
    found = poles(tmp_path, main, zero, pole)
    amplitudes = residues(main, zero, pole)
    (fast_tau, _), (slow_tau, slow_amplitude) = sorted([(main, amplitudes[0]), (pole, amplitudes[1])])
    for prefix in ("rise", "fall"):
        start = found[f"{prefix}_fit_start_ns"]
        assert found[f"{prefix}_tail_resolved"] == 1
        assert found[f"{prefix}_fast_tau_ns"] == pytest.approx(fast_tau, rel=0.05)
        assert found[f"{prefix}_tail_tau_ns"] == pytest.approx(slow_tau, rel=0.05)
        assert found[f"{prefix}_tail_amp_pct"] == pytest.approx(100 * slow_amplitude * math.exp(-start / slow_tau), rel=0.05)


def test_wave_from_ngspice_of_one_pole_leaves_the_tail_unresolved(tmp_path):
    # a zero on the pole cancels it
    found = poles(tmp_path, 2.3, 10.0, 10.0 + 1e-6)
    for prefix in ("rise", "fall"):
        assert_unresolved(found, prefix, 2.3)


# refused waves

def test_missing_wave_fails(tmp_path):
    with pytest.raises(step_fit.FitError, match="cannot read"):
        step_fit.fit_wave(tmp_path / step_fit.WAVE)


@pytest.mark.parametrize("case, message", [
    ("step_fit_garbled.txt", "line 11 .* not numeric"),
    ("step_fit_truncated.txt", "ends inside an amplify phase"),
    ("step_fit_no_reset.txt", "0 columns named reset"),
])
def test_garbled_and_truncated_fixtures_fail(case, message):
    with pytest.raises(step_fit.FitError, match=message):
        step_fit.fit_wave(CASES / case)


def good_text():
    return text(*wave([(1, SLOW_FIRST), (-1, SLOW_FIRST)]))


def cut(lines, keep):
    return "".join(lines[:keep])


@pytest.mark.parametrize("change, message", [
    (lambda lines: cut(lines, len(lines) // 2)[:-30], "values for 3 columns"),
    (lambda lines: cut(lines, 3200), "ends inside an amplify phase"),
    (lambda lines: cut(lines, 1), "holds 0 points"),
    (lambda lines: "", "is empty"),
    (lambda lines: "".join(lines).replace(" time ", " times", 1), "named time"),
    (lambda lines: lines[0].rstrip() + " reset\n" + "".join(lines[1:]), "2 columns named reset"),
    (lambda lines: "".join(lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:]), "not numeric"),
    (lambda lines: "".join(lines[:500] + [lines[500].replace(" 0.00000000e+00", " nan", 1)] + lines[501:]), "not finite"),
    (lambda lines: "".join(lines[:500] + [lines[400]] + lines[501:]), "time runs backwards"),
])
def test_broken_waves_fail(tmp_path, change, message):
    path = tmp_path / step_fit.WAVE
    path.write_text(change(good_text().splitlines(keepends=True)))
    with pytest.raises(step_fit.FitError, match=message):
        step_fit.fit_wave(path)


def write(tmp_path, time, vdiff, reset):
    path = tmp_path / step_fit.WAVE
    path.write_text(text(time, vdiff, reset))
    return path


def test_wave_without_an_edge_fails(tmp_path):
    time, vdiff, _ = wave([(1, SLOW_FIRST)])
    with pytest.raises(step_fit.FitError, match="no edge"):
        step_fit.fit_wave(write(tmp_path, time, vdiff, np.ones_like(time)))


def test_wave_that_starts_in_the_amplify_phase_has_no_edge(tmp_path):
    time, vdiff, reset = wave([(1, SLOW_FIRST)])
    reset = np.where(time < 60, 0.0, 1.0)
    with pytest.raises(step_fit.FitError, match="no amplify phase after a reset"):
        step_fit.fit_wave(write(tmp_path, time, vdiff, reset))


def test_edge_with_too_few_points_after_the_slew_fails(tmp_path):
    time, vdiff, reset = wave([(1, SLOW_FIRST)])
    # one point in 60 from the edge on, 3 ns apart
    keep = (time < 50) | (np.round(time / SPACING_NS) % 60 == 0)
    with pytest.raises(step_fit.FitError, match="points after the slew"):
        step_fit.fit_wave(write(tmp_path, time[keep], vdiff[keep], reset[keep]))


def test_edge_without_a_step_fails(tmp_path):
    time, _, reset = wave([(1, SLOW_FIRST)])
    with pytest.raises(step_fit.FitError, match="steps by"):
        step_fit.fit_wave(write(tmp_path, time, np.zeros_like(time), reset))


def test_edge_that_does_not_settle_fails(tmp_path):
    time, _, reset = wave([(1, SLOW_FIRST)])
    ramp = np.clip(time - 50, 0, None) / AMPLIFY_NS * (reset == 0)
    with pytest.raises(step_fit.FitError, match="one exponential"):
        step_fit.fit_wave(write(tmp_path, time, ramp, reset))


def test_two_edges_of_one_direction_fail(tmp_path):
    time, vdiff, reset = wave([(1, SLOW_FIRST), (1, SLOW_FIRST)])
    with pytest.raises(step_fit.FitError, match="2 rise edges"):
        step_fit.fit_wave(write(tmp_path, time, vdiff, reset))


def test_fit_that_does_not_converge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_fit, "ITERATIONS", 1)
    time, vdiff, reset = wave([(1, SLOW_FIRST), (-1, SLOW_FIRST)])
    with pytest.raises(step_fit.FitError, match="did not converge"):
        step_fit.fit_wave(write(tmp_path, time, vdiff, reset))


# the post script as signoff runs it

def post(folder):
    return subprocess.run([sys.executable, "benches/step_fit.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_script_prints_every_figure_as_a_number(tmp_path):
    (tmp_path / step_fit.WAVE).write_text(good_text())
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {"tail_resolved", "tail_tau_ns", "tail_amp_pct", "fast_tau_ns",
            "rise_tail_tau_ns", "fall_tail_amp_pct"} <= set(printed)
    assert all(math.isfinite(float(value)) for value in printed.values())
    assert printed["tail_resolved"] == "1"


def test_post_script_fails_without_the_wave(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("Error: cannot read")


def test_post_script_fails_without_its_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "benches/step_fit.py"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == "Error: SIGNOFF_DIR is not set\n"


# the step bench that writes the wave

def test_step_bench_writes_the_wave_and_runs_the_fit():
    deck = (ROOT / "benches" / "step.sp").read_text()
    for line in ("set wr_singlescale", "set wr_vecnames", "wrdata step_wave.txt vdiff reset"):
        assert line in deck
    with open(ROOT / "signoff" / "ota.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert benches["step"].get("post") == "python3 benches/step_fit.py"
