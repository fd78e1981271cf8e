import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT)]

from benches import m4_current  # noqa: E402

PRINTED = (CASES / "m4_signoff.txt").read_text()


# signoff's summary line

def test_summary_of_signoff():
    assert m4_current.summary(PRINTED, "tt") == m4_current.Reading(14.62, 48.305)


@pytest.mark.parametrize("old, new, message", [
    ("m4_min_ua=14.62, ", "", "no m4_min_ua"),
    (", m4_quiescent_ua=48.305", "", "no m4_quiescent_ua"),
    ("m4_min_ua=14.62", "m4_min_ua=14.6.2", "m4_min_ua is not a number"),
    ("m4_min_ua=14.62", "m4_min_ua=", "m4_min_ua is not a number"),
    ("m4_quiescent_ua=48.305", "m4_quiescent_ua=nan", "m4_quiescent_ua is not finite"),
    ("m4_quiescent_ua=48.305", "m4_quiescent_ua=0", "not a current to hold against"),
    ("m4_quiescent_ua=48.305", "m4_quiescent_ua=-48.305", "not a current to hold against"),
    ("m4_quiescent_ua=48.305", "m4_quiescent_ua=48.305, m4_min_ua=20", "printed twice"),
    ("step_devices tt:", "step_devices slow_hot:", "printed 0 lines"),
    ("step_devices tt:", "step tt:", "printed 0 lines"),
])
def test_garbled_summary_fails(old, new, message):
    assert old in PRINTED
    with pytest.raises(m4_current.CurrentError, match=message):
        m4_current.summary(PRINTED.replace(old, new), "tt")


# goal and corners

@pytest.mark.parametrize("minimum, quiescent, passed", [
    (20.0, 100.0, True),
    (20.001, 100.0, True),
    (19.999, 100.0, False),
    (0.6, 3.0, True),
    (0.59999, 3.0, False),
    (-1.0, 50.0, False),
])
def test_goal_edge(minimum, quiescent, passed):
    assert m4_current.judge({"tt": m4_current.Reading(minimum, quiescent)}) == (passed, "tt")


@pytest.mark.parametrize("tt, slow_hot, worst", [((15.0, 50.0), (12.0, 50.0), "slow_hot"), ((12.0, 50.0), (15.0, 50.0), "tt")])
def test_least_of_two_corners_in_both_orders(tt, slow_hot, worst):
    readings = {"tt": m4_current.Reading(*tt), "slow_hot": m4_current.Reading(*slow_hot)}
    assert m4_current.judge(readings) == (True, worst)


def test_least_ratio_is_picked_not_the_least_current():
    readings = {"tt": m4_current.Reading(10.0, 40.0), "slow_hot": m4_current.Reading(12.0, 60.0)}
    assert m4_current.judge(readings) == (True, "slow_hot")


def test_no_corner_fails():
    with pytest.raises(m4_current.CurrentError):
        m4_current.judge({})


# the command, against a stand-in for signoff

def printed(corner, minimum, quiescent):
    text = re.sub(r"m4_min_ua=[^\s,]+", f"m4_min_ua={minimum:.5g}", PRINTED)
    text = re.sub(r"m4_quiescent_ua=[^\s,]+", f"m4_quiescent_ua={quiescent:.5g}", text)
    return text.replace("step_devices tt:", f"step_devices {corner}:")


@pytest.fixture
def project(signoff_stand_in):
    """A project folder whose signoff prints what each corner's files hold."""
    files = signoff_stand_in()

    def corner(name, minimum=14.62, quiescent=48.305, code=0, text=None):
        files(name, printed(name, minimum, quiescent) if text is None else text, code)

    corner.calls = files.calls
    return corner


def test_command_passes_at_the_goal(project, capsys):
    project("tt", 10.0, 50.0)
    project("slow_hot", 14.62, 48.305)
    assert m4_current.main(["--corner", "tt", "--corner", "slow_hot"]) == 0
    shown = capsys.readouterr().out
    assert "PASS: least 20 % of the quiescent current at tt" in shown
    assert re.search(r"slow_hot\s+14\.62\s+48\.305\s+30\.266", shown)
    assert project.calls.read_text().splitlines() == [
        f"sim signoff/ota.toml step_devices --schematic --corner {name} -j 1" for name in ("tt", "slow_hot")]


@pytest.mark.parametrize("tt, slow_hot, worst", [(9.999, 12.0, "tt"), (12.0, 9.999, "slow_hot")])
def test_command_fails_just_under_the_goal_at_either_corner(project, capsys, tt, slow_hot, worst):
    project("tt", tt, 50.0)
    project("slow_hot", slow_hot, 50.0)
    assert m4_current.main(["--corner", "tt", "--corner", "slow_hot"]) == 1
    assert f"FAIL: least 19.998 % of the quiescent current at {worst}" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (dict(code=1), "signoff exited with 1"),
    (dict(quiescent=0.0), "not a current to hold against"),
    (dict(minimum=float("nan")), "m4_min_ua is not finite"),
    (dict(text="step_devices tt: m4_quiescent_ua=48.305\n"), "no m4_min_ua"),
    (dict(text="step_devices tt: m4_min_ua=14.62, m4_quiescent_ua=4x.3\n"), "m4_quiescent_ua is not a number"),
    (dict(text=""), "printed 0 lines"),
])
def test_command_fails_on_a_broken_run(project, capsys, change, message):
    project("tt", **change)
    project("slow_hot")
    assert m4_current.main(["--corner", "tt", "--corner", "slow_hot"]) == 2
    shown = capsys.readouterr().out
    assert message in shown
    assert "FAIL: no reading at tt" in shown


def test_command_fails_without_signoff(project, capsys, monkeypatch, tmp_path):
    project("tt")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert m4_current.main(["--corner", "tt"]) == 2
    assert "signoff is not on PATH" in capsys.readouterr().out


def test_command_fails_on_an_unknown_corner(project, capsys):
    project("tt")
    assert m4_current.main(["--corner", "tt", "--corner", "nominal"]) == 2
    assert "unknown corner nominal" in capsys.readouterr().out


def test_command_runs_every_corner_by_default(project, capsys):
    for name in ("tt", "slow_hot", "fast_cold"):
        project(name)
    assert m4_current.main([]) == 0
    assert len(project.calls.read_text().splitlines()) == 3


@pytest.mark.parametrize("configuration, message", [
    (None, "cannot read"),
    ("include = [\n", "cannot read"),
    ('title = "ota"\n', "names no corner"),
])
def test_command_fails_on_a_missing_or_garbled_configuration(project, capsys, tmp_path, configuration, message):
    project("tt")
    path = tmp_path / "signoff" / "ota.toml"
    if configuration is None:
        path.unlink()
    else:
        path.write_text(configuration)
    assert m4_current.main(["--corner", "tt"]) == 2
    assert message in capsys.readouterr().out
    assert not project.calls.exists()
