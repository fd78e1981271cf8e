import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import margin  # noqa: E402
from sizing import kit  # noqa: E402

POST = (CASES / "margin_post.txt").read_text()
PRINTED = (CASES / "margin_signoff.txt").read_text()
SHOWN = (CASES / "margin_show.txt").read_text()
NETLIST = (CASES / "margin_saturated.sp").read_text()
LEAST = "m.xdut.xcore.xp1_0.msky130_fd_pr__pfet_g5v0d10v5"
TRIODE = "m.xdut.xcore.xn1_0.msky130_fd_pr__nfet_g5v0d10v5"


# printed figures

def test_reading_of_the_post_script():
    assert margin.reading(POST) == margin.Reading(318.913, LEAST, 5)


def test_summary_of_signoff():
    assert margin.summary(PRINTED, "tt") == {"sat_margin_mv": 318.91, "sat_devices": 5}


@pytest.mark.parametrize("old, new", [
    ("sat_margin_mv = 318.913\n", ""),
    ("318.913", "nan"),
    ("318.913", "inf"),
    ("318.913", "318.9.1"),
    ("318.913", ""),
    ("sat_devices = 5\n", ""),
    ("sat_devices = 5", "sat_devices = 0"),
    ("sat_devices = 5", "sat_devices = 4.5"),
    (f"sat_device {LEAST}\n", ""),
    ("sat_devices = 5\n", "sat_devices = 5\nsat_margin_mv = 400\n"),
])
def test_garbled_post_output_fails(old, new):
    assert old in POST
    with pytest.raises(margin.MarginError):
        margin.reading(POST.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("sat_margin_mv=318.91, ", ""),
    ("sat_margin_mv=318.91", "sat_margin_mv=none"),
    ("sat_devices=5, ", ""),
    ("op_devices tt:", "op_devices slow_hot:"),
])
def test_garbled_summary_fails(old, new):
    with pytest.raises(margin.MarginError):
        margin.summary(PRINTED.replace(old, new), "tt")


# device listing

def test_listing_gives_every_device():
    devices = margin.shown_devices(SHOWN)
    assert len(devices) == 10
    assert devices[LEAST] == (0.499641, 0.180728)


@pytest.mark.parametrize("old, new", [
    ("      vdsat              0.180728\n", ""),
    ("0.180728", "nan"),
    ("0.180728", "-"),
])
def test_garbled_listing_fails(old, new):
    assert old in SHOWN
    with pytest.raises(margin.MarginError):
        margin.shown_devices(SHOWN.replace(old, new))


def test_empty_listing_fails():
    with pytest.raises(margin.MarginError):
        margin.shown_devices("No matching instances or models\n")


def test_switches_are_left_out_of_the_cmfb_block_only():
    blocks = margin.switch_blocks(NETLIST)
    assert blocks == {"xcmfb"}
    assert margin.is_switch("m.xdut.xcmfb.xsnrp_0.msky130_fd_pr__nfet_g5v0d10v5", blocks)
    assert margin.is_switch("m.xdut.xcmfb.xipphi1_0.msky130_fd_pr__pfet_g5v0d10v5", blocks)
    assert not margin.is_switch("m.xdut.xcmfb.xload0_0.msky130_fd_pr__nfet_g5v0d10v5", blocks)
    assert not margin.is_switch("m.xdut.xcore.xsn0_0.msky130_fd_pr__nfet_g5v0d10v5", blocks)

    least = margin.least_margin(margin.shown_devices(SHOWN), blocks)
    assert least[1:] == (LEAST, 5, 5)


@pytest.mark.parametrize("first, second, expected", [(0.4, 0.6, "m.a.xn1_0.m"), (0.6, 0.4, "m.a.xn2_0.m")])
def test_least_device_in_both_orders(first, second, expected):
    devices = {"m.a.xn1_0.m": (first, 0.2), "m.a.xn2_0.m": (second, 0.2)}
    margin_mv, device, judged, switches = margin.least_margin(devices, set())
    assert device == expected
    assert margin_mv == pytest.approx(200)
    assert (judged, switches) == (2, 0)


def test_pmos_and_reversed_devices_count_by_magnitude():
    devices = {"m.a.xp1_0.m": (0.5, 0.18), "m.a.xr1_0.m": (-0.45, 0.18)}
    margin_mv, device, _, _ = margin.least_margin(devices, set())
    assert device == "m.a.xr1_0.m"
    assert margin_mv == pytest.approx(270)


def test_no_device_to_judge_fails():
    with pytest.raises(margin.MarginError):
        margin.least_margin({"m.xdut.xcmfb.xsnrp_0.m": (0.0, 0.3)}, {"xcmfb"})


# goal and corners

def reading(margin_mv):
    return margin.Reading(margin_mv, LEAST, 5)


def test_goal_edge():
    assert margin.judge({"tt": reading(50.0)}) == (True, "tt")
    assert margin.judge({"tt": reading(49.999)}) == (False, "tt")


@pytest.mark.parametrize("tt, slow_hot, worst", [(80.0, 60.0, "slow_hot"), (60.0, 80.0, "tt")])
def test_least_of_two_corners_in_both_orders(tt, slow_hot, worst):
    assert margin.judge({"tt": reading(tt), "slow_hot": reading(slow_hot)}) == (True, worst)


# the command, against a stand-in for signoff

def outputs(corner, margin_mv, devices=5):
    post = re.sub(r"sat_margin_mv = \S+", f"sat_margin_mv = {margin_mv}", POST)
    post = post.replace("sat_devices = 5", f"sat_devices = {devices}")
    printed = re.sub(r"sat_margin_mv=[^\s,]+", f"sat_margin_mv={margin_mv:.5g}", PRINTED)
    printed = printed.replace("sat_devices=5", f"sat_devices={devices}").replace("op_devices tt:", f"op_devices {corner}:")
    return printed, post


@pytest.fixture
def project(signoff_stand_in):
    """A project folder whose signoff prints what each corner's files hold."""
    # where the canned signoff output says the runs are
    files = signoff_stand_in(runs="build/signoff/scratch.sim.op_devices/spec/op_devices")

    def corner(name, margin_mv=318.913, devices=5, code=0, printed=None, post=None):
        made = outputs(name, margin_mv, devices)
        if post is None:
            post = made[1]
        files(name, made[0] if printed is None else printed, code, post=None if post is False else post)

    return corner


def test_command_passes_at_the_goal(project, capsys):
    project("tt", 50.0)
    project("slow_hot", 61.5)
    assert margin.main(["--corner", "tt", "--corner", "slow_hot"]) == 0
    shown = capsys.readouterr().out
    assert "PASS: least 50.0 mV at tt" in shown
    assert LEAST in shown


@pytest.mark.parametrize("tt, slow_hot, worst", [(49.999, 70.0, "tt"), (70.0, 49.999, "slow_hot")])
def test_command_fails_just_under_the_goal_at_either_corner(project, capsys, tt, slow_hot, worst):
    project("tt", tt)
    project("slow_hot", slow_hot)
    assert margin.main(["--corner", "tt", "--corner", "slow_hot"]) == 1
    assert f"FAIL: least 50.0 mV at {worst}" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (dict(code=1), "signoff exited with 1"),
    (dict(devices=0), "sat_devices is 0"),
    (dict(margin_mv=float("nan")), "sat_margin_mv is not"),
    (dict(printed="op_devices tt: sat_devices=5\nNot a sign-off. Schematic of ota; runs in build/signoff/scratch.sim.op_devices/spec\n"),
     "no sat_margin_mv"),
    (dict(printed=""), "printed 0 lines"),
    (dict(post=False), "no post script log"),
    (dict(post="sat_margin_mv = 250\nsat_devices = 5\nsat_device x\n"), "holds 250 mV"),
])
def test_command_fails_on_a_broken_run(project, capsys, change, message):
    project("tt", **change)
    assert margin.main(["--corner", "tt"]) == 1
    assert message in capsys.readouterr().out


def test_command_fails_without_signoff(project, capsys, monkeypatch, tmp_path):
    project("tt")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert margin.main(["--corner", "tt"]) == 1
    assert "signoff is not on PATH" in capsys.readouterr().out


def test_command_fails_on_an_unknown_corner(project, capsys):
    project("tt")
    assert margin.main(["--corner", "tt", "--corner", "nominal"]) == 1
    assert "unknown corner nominal" in capsys.readouterr().out


# the deck on stand-ins, in plain ngspice with the kit's models

def circuit(deck):
    """Element lines of a deck, without its title, comments and control section."""
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", deck.split("\n", 1)[1])
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*") and line.strip() != ".end"]


def test_circuit_is_the_op_bench():
    assert circuit((ROOT / "benches" / "op_devices.sp").read_text()) == circuit((ROOT / "benches" / "op.sp").read_text())


def run_stand_in(case, folder):
    """The deck and its post script on a stand-in at tt, as signoff runs them."""
    netlist = CASES / f"margin_{case}.sp"
    deck = (ROOT / "benches" / "op_devices.sp").read_text().split("\n", 1)[1]
    kit.run(f"* op_devices on {netlist.name}\n{kit.header(kit.corner('tt'))}.param vdd=3.3\n.include {netlist}\n{deck}",
            folder=folder, name="op_devices")
    done = subprocess.run([sys.executable, "benches/op_devices.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode == 0, done.stdout + done.stderr
    return margin.reading(done.stdout)


def test_device_in_triode_is_named_with_a_negative_margin(tmp_path):
    found = run_stand_in("triode", tmp_path)
    assert found.device == TRIODE
    assert found.margin_mv < 0
    assert found.devices == 5


def test_least_device_of_the_saturated_stand_in(tmp_path):
    # p1 has a vsd of 0.5 V at a vsg of 1.2 V, so its margin is under 500 mV. Every other judged
    # device has |vds| of 1 V or more at |vgs| of 1.2 V or less, and with |vth| above 0.7 V its
    # vdsat is under 0.5 V, so its margin is over 500 mV. The cmfb switches that conduct sit at
    # vds = 0 and would read below all of them if they were judged.
    found = run_stand_in("saturated", tmp_path)
    assert found.device == LEAST
    assert 0 < found.margin_mv < 500
    assert found.devices == 5


def test_post_script_fails_without_the_listing(tmp_path):
    done = subprocess.run([sys.executable, "benches/op_devices.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "margin_saturated.sp")})
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")
