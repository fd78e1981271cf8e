import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT)]

from benches import crossings  # noqa: E402

CORNER = "sf_30v_cold"
BENCHES = ("op", "loop", "noise", "step", "op_devices")
PRINTED = {bench: (CASES / f"crossings_{bench}.txt").read_text() for bench in BENCHES}
POST = (CASES / "crossings_op_devices_post.txt").read_text()
ROWS = crossings.binding_rows(ROOT / "signoff" / "ota.limits.toml")
ROW = {row.name: row for row in ROWS}
NAMES = {row.name for row in ROWS} | {crossings.SATURATION.name}
DEVICE = "m.xdut.xaux_p.xpcm1r0_0.msky130_fd_pr__nfet_g5v0d10v5"


def printed(bench, corner=CORNER, **values):
    """The canned output of a bench, at another corner and with figures replaced."""
    text = PRINTED[bench]
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=[^\s,]+", f"{name}={value}", text)
        assert count == 1
    return text.replace(CORNER, corner)


def judged(bench, text, tmp_path=None):
    return crossings.reading(0, text, bench, CORNER, ROWS, tmp_path)


# the specification and the pending list

def test_binding_rows_of_the_specification():
    assert [(row.name, row.bench, row.figure, row.least, row.most) for row in ROWS] == [
        ("gain", "loop", "gain_db", 85, None),
        ("ugf", "loop", "ugf_mhz", 50, None),
        ("phase_margin", "loop", "pm_deg", 60, None),
        ("settling", "step", "settle_ns", None, 40),
        ("noise", "noise", "vn_1mhz_nv", None, 15),
        ("supply_current", "op", "idd_ma", None, 1.5),
    ]


@pytest.mark.parametrize("entry, message", [
    ('figure = "op.idd_ma"\nmax = 1.5\nsamples = 30', "samples, at or corners"),
    ('figure = "op.idd_ma"\nmax = 1.5\ncorners = ["tt"]', "samples, at or corners"),
    ('figure = "op.idd_ma"', "neither min nor max"),
    ('figure = "op.idd_ma"\nmin = 0', "no share can be taken"),
    ('figure = "op.idd_ma"\nmax = "1.5"', "no share can be taken"),
    ('figure = "swing.vpp_diff_v"\nmin = 2.4', "no binding row"),
    ('figure = "op.idd_ma"\nmax = 1.5\nstretch = true', "no binding row"),
])
def test_rows_that_the_study_cannot_hold_are_refused(tmp_path, entry, message):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "row"\n{entry}\n')
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.binding_rows(path)


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# crossings\n\nkagstack:crossings:sf_30v_cold:saturation  miss: 27.0 mV\n  # kept\nota:spec:gain  no layout\n")
    assert crossings.listed(path) == {"kagstack:crossings:sf_30v_cold:saturation", "ota:spec:gain"}
    assert crossings.listed(tmp_path / "none") == set()


# figures of one run

def test_figures_of_each_bench():
    found = {}
    for bench in ("op", "loop", "noise", "step"):
        found.update({item.row.name: item.value for item in judged(bench, PRINTED[bench])})
    assert found == {"supply_current": 1.2966, "gain": 116.6, "ugf": 156.98, "phase_margin": 81.706,
                     "settling": 20.536, "noise": 7.8384}


def devices(tmp_path, text=PRINTED["op_devices"], post=POST):
    runs = tmp_path / "build" / "crossings" / CORNER / "op_devices" / "spec" / "op_devices" / CORNER
    runs.mkdir(parents=True)
    if post is not None:
        (runs / "post.log").write_text(post)
    return judged("op_devices", text, tmp_path)


def test_saturation_margin_and_device(tmp_path):
    [item] = devices(tmp_path)
    assert (item.row, item.value, item.device) == (crossings.SATURATION, 26.984, DEVICE)
    assert item.share < 0


@pytest.mark.parametrize("text, post, message", [
    (PRINTED["op_devices"], None, "no post script log"),
    (PRINTED["op_devices"], POST.replace("26.984", "36.984"), "holds 36.984 mV"),
    (PRINTED["op_devices"].replace("sat_margin_mv=26.984, ", ""), POST, "no sat_margin_mv"),
    (PRINTED["op_devices"].replace("runs in", "runs at"), POST, "did not say where"),
])
def test_broken_device_run_fails(tmp_path, text, post, message):
    with pytest.raises(crossings.CrossingError, match=message):
        devices(tmp_path, text, post)


@pytest.mark.parametrize("bench, old, new, message", [
    ("step", "settle_ns=20.536, ", "", "no settle_ns for step at sf_30v_cold among the figures that its line shows"),
    ("loop", "gain_db=116.6, ", "", "no gain_db"),
    ("op", "idd_ma=1.2966", "idd_ma=1.29.66", "idd_ma is not a number"),
    ("noise", "vn_1mhz_nv=7.8384", "vn_1mhz_nv=none", "vn_1mhz_nv is not a number"),
    ("noise", "vn_1mhz_nv=7.8384", "vn_1mhz_nv=nan", "vn_1mhz_nv is not finite"),
    ("loop", "pm_deg=81.706", "pm_deg=81.706, pm_deg=90", "printed twice"),
    ("op", "op sf_30v_cold:", "op sf_30v_hot:", "printed 0 lines"),
    ("op", "op sf_30v_cold: idd_ma", "op sf_30v_cold idd_ma", "printed 0 lines"),
])
def test_missing_or_garbled_figure_fails(bench, old, new, message):
    assert old in PRINTED[bench]
    with pytest.raises(crossings.CrossingError, match=message):
        judged(bench, PRINTED[bench].replace(old, new))


def test_a_garbled_line_beside_the_good_one_fails():
    text = PRINTED["op"] + "op sf_30v_cold: idd_ma=1.2966\n"
    with pytest.raises(crossings.CrossingError, match="printed 2 lines"):
        judged("op", text)


@pytest.mark.parametrize("status, text, passed", [
    (0, PRINTED["op"], True),
    (1, PRINTED["op"].replace("met on", "missed on"), True),
    (1, PRINTED["op"], False),
    (2, PRINTED["op"].replace("met on", "missed on"), False),
    (1, "error: signoff cannot read the configuration\n", False),
])
def test_only_an_exit_for_a_missed_row_is_let_through(status, text, passed):
    if passed:
        assert crossings.accepted(status, text, "op", CORNER) == text
    else:
        with pytest.raises(crossings.CrossingError, match=f"signoff exited with {status}"):
            crossings.accepted(status, text, "op", CORNER)


# limits

@pytest.mark.parametrize("bench, figure, value, row, met", [
    ("loop", "gain_db", "85.001", "gain", True),
    ("loop", "gain_db", "85", "gain", True),
    ("loop", "gain_db", "84.999", "gain", False),
    ("loop", "ugf_mhz", "49.999", "ugf", False),
    ("loop", "pm_deg", "60.001", "phase_margin", True),
    ("step", "settle_ns", "39.999", "settling", True),
    ("step", "settle_ns", "40", "settling", True),
    ("step", "settle_ns", "40.001", "settling", False),
    ("noise", "vn_1mhz_nv", "15.001", "noise", False),
    ("op", "idd_ma", "1.4999", "supply_current", True),
    ("op", "idd_ma", "1.5001", "supply_current", False),
])
def test_just_inside_passes_and_just_past_fails(bench, figure, value, row, met):
    [item] = [item for item in judged(bench, printed(bench, **{figure: value})) if item.row.name == row]
    assert (item.share >= 0) == met


@pytest.mark.parametrize("margin_mv, met", [("50.001", True), ("50", True), ("49.999", False)])
def test_saturation_goal_edge(tmp_path, margin_mv, met):
    text = printed("op_devices", sat_margin_mv=margin_mv)
    [item] = devices(tmp_path, text, POST.replace("26.984", margin_mv))
    assert (item.share >= 0) == met


@pytest.mark.parametrize("value, met", [(0.999, False), (1.0, True), (1.5, True), (2.0, True), (2.001, False)])
def test_row_with_min_and_max(value, met):
    row = crossings.Row("window", "op", "figure", least=1.0, most=2.0)
    assert (row.share(value) >= 0) == met


def test_share_of_the_limit():
    assert ROW["settling"].share(30.0) == pytest.approx(0.25)
    assert ROW["gain"].share(102.0) == pytest.approx(0.2)
    assert crossings.Row("low", "op", "x", least=-2.0).share(-1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [("settling", "gain"), ("gain", "settling")])
def test_least_margin_in_either_order(first, second):
    values = {"settling": 38.0, "gain": 90.0}
    items = [crossings.Judged(ROW[name], values[name]) for name in (first, second)]
    assert crossings.least(items).row.name == "settling"
    values = {"settling": 30.0, "gain": 86.0}
    items = [crossings.Judged(ROW[name], values[name]) for name in (first, second)]
    assert crossings.least(items).row.name == "gain"


# misses against the pending list

def results(**values):
    """{corner: [Judged]} with each corner's settling and saturation margin."""
    return {corner: [crossings.Judged(ROW["settling"], settling),
                     crossings.Judged(crossings.SATURATION, saturation, DEVICE)]
            for corner, (settling, saturation) in values.items()}


def test_listed_miss_passes():
    found = crossings.verdict(results(sf_30v_cold=(20.0, 27.0), fs_30v_hot=(33.0, 60.0)), NAMES,
                              {"kagstack:crossings:sf_30v_cold:saturation", "ota:spec:gain"})
    assert found.status == 0
    assert [(corner, item.row.name) for corner, item in found.listed_misses] == [("sf_30v_cold", "saturation")]


@pytest.mark.parametrize("keys", [
    set(),
    {"kagstack:crossings:fs_30v_hot:saturation"},
    {"kagstack:crossings:sf_30v_cold:settling"},
    {"kagstack:crossings:sf_30v_cold"},
])
def test_unlisted_miss_fails(keys):
    found = crossings.verdict(results(sf_30v_cold=(20.0, 27.0), fs_30v_hot=(33.0, 60.0)), NAMES, keys)
    assert found.status == crossings.MISSED
    assert [(corner, item.row.name) for corner, item in found.unlisted_misses] == [("sf_30v_cold", "saturation")]


@pytest.mark.parametrize("entry, stale", [
    ("kagstack:crossings:fs_30v_hot:settling", True),
    ("kagstack:crossings:fs_30v_hot:swing", True),
    ("kagstack:crossings:tt_passives_low:settling", False),
    ("kagstack:crossings", False),
])
def test_a_listed_row_under_which_nothing_misses_fails(entry, stale):
    found = crossings.verdict(results(fs_30v_hot=(33.0, 60.0)), NAMES, {entry})
    assert found.stale == ([entry] if stale else [])
    assert found.status == (crossings.MISSED if stale else 0)


def test_listed_row_of_a_run_that_failed_is_not_stale():
    found = crossings.verdict({"fs_30v_hot": [crossings.Judged(ROW["settling"], 33.0)]}, NAMES,
                              {"kagstack:crossings:fs_30v_hot:saturation"})
    assert found.stale == []


def test_table_holds_limits_devices_and_least_margin():
    rows = results(sf_30v_cold=(20.0, 27.0))["sf_30v_cold"]
    entries = {"sf_30v_cold": {"process": "sf", "vdd": 3.0, "temp": -40}}
    text = crossings.table(["sf_30v_cold"], entries, [ROW["settling"]], {"sf_30v_cold": rows})
    assert text.splitlines()[2] == "| limit | | | | | <= 40 | >= 50 | | |"
    assert text.splitlines()[3] == "| sf_30v_cold | sf | 3.0 | -40 | nominal | 20.00 | 27.00 | xaux_p.xpcm1r0_0 | saturation -46.0 % |"


# the command, against a stand-in for signoff

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder whose signoff prints the canned output of a bench at any corner, or what a test set."""
    (tmp_path / "signoff").mkdir()
    for name in ("crossings.toml", "ota.toml", "ota.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff")
    (tmp_path / "signoff" / "pending").write_text("kagstack:crossings:sf_30v_cold:saturation  miss: 27.0 mV\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for bench in BENCHES:
        (tools / f"{bench}.out").write_text(PRINTED[bench])
    (tools / "op_devices.post").write_text(POST)
    script = tools / "signoff"
    script.write_text(
        '#!/bin/sh\n'
        'here=$(dirname "$0")\n'
        'bench=$3 corner=$6 out=${10}\n'
        'echo "$@" >> "$here/calls"\n'
        'text="$here/$bench.$corner.out"\n'
        '[ -f "$text" ] || text="$here/$bench.out"\n'
        'mkdir -p "$out/spec/$bench/$corner"\n'
        'post="$here/$bench.$corner.post"\n'
        '[ -f "$post" ] || post="$here/$bench.post"\n'
        'if [ -f "$post" ]; then sed "s/sf_30v_cold/$corner/g" "$post" > "$out/spec/$bench/$corner/post.log"; fi\n'
        'sed "s/sf_30v_cold/$corner/g" "$text"\n'
        'code="$here/$bench.$corner.code"\n'
        'if [ -f "$code" ]; then exit $(cat "$code"); fi\n'
    )
    script.chmod(0o755)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    def set_run(bench, corner, text, code=0, post=None):
        (tools / f"{bench}.{corner}.out").write_text(text.replace(corner, CORNER))
        (tools / f"{bench}.{corner}.code").write_text(str(code))
        if post is not None:
            (tools / f"{bench}.{corner}.post").write_text(post)

    set_run.calls = tools / "calls"
    set_run.pending = tmp_path / "signoff" / "pending"
    return set_run


TWO = ["--corner", "sf_30v_cold", "--corner", "fs_30v_hot", "--jobs", "3"]


def test_command_passes_with_the_listed_miss(project, capsys, tmp_path):
    project("op_devices", "fs_30v_hot", printed("op_devices", "fs_30v_hot", sat_margin_mv="64.77"),
            post=POST.replace("26.984", "64.77"))
    assert crossings.main(TWO) == 0
    shown = capsys.readouterr().out
    assert "miss at sf_30v_cold: saturation 26.98 mV (>= 50)" in shown
    assert "listed as kagstack:crossings:sf_30v_cold:saturation" in shown
    assert "crossings PASS: 2 corners, 1 listed misses; least margin saturation -46.0 % at sf_30v_cold" in shown
    assert "| fs_30v_hot | fs | 3.0 | 125 | nominal | 116.6 |" in shown
    calls = sorted(project.calls.read_text().splitlines())
    assert len(calls) == 10
    assert "sim signoff/crossings.toml step --schematic --corner fs_30v_hot -j 1 --out build/crossings/fs_30v_hot/step" in calls
    assert (tmp_path / "build" / "crossings" / "fs_30v_hot" / "step" / "printed.txt").read_text().startswith("# printed")


def test_command_fails_on_an_unlisted_miss(project, capsys):
    project.pending.write_text("ota:spec:gain  no layout yet\n")
    assert crossings.main(TWO) == crossings.MISSED
    shown = capsys.readouterr().out
    assert "not listed as kagstack:crossings:sf_30v_cold:saturation" in shown
    assert "crossings FAIL: 2 misses not listed" in shown


def test_command_fails_on_a_miss_of_a_row(project, capsys):
    project("step", "fs_30v_hot", printed("step", "fs_30v_hot", settle_ns="40.01").replace("met on", "missed on"), 1)
    project.pending.write_text("kagstack:crossings:sf_30v_cold:saturation\nkagstack:crossings:fs_30v_hot:saturation\n")
    assert crossings.main(TWO) == crossings.MISSED
    shown = capsys.readouterr().out
    assert "miss at fs_30v_hot: settling 40.01 ns (<= 40), not listed as kagstack:crossings:fs_30v_hot:settling" in shown


def test_command_fails_on_a_stale_row(project, capsys):
    project.pending.write_text("kagstack:crossings:sf_30v_cold:saturation\nkagstack:crossings:fs_30v_hot:settling\n")
    assert crossings.main(TWO) == crossings.MISSED
    assert "kagstack:crossings:fs_30v_hot:settling is listed in signoff/pending, but nothing misses under it" in \
        capsys.readouterr().out


@pytest.mark.parametrize("bench, text, code, message", [
    ("noise", "noise fs_30v_hot: ngspice error, see run.log\n", 0, "no vn_1mhz_nv"),
    ("loop", PRINTED["loop"], 1, "signoff exited with 1 on loop at fs_30v_hot"),
    ("op", "", 0, "printed 0 lines for op at fs_30v_hot"),
    ("op", PRINTED["op"].replace("idd_ma=1.2966", "idd_ma=1.2x"), 0, "idd_ma is not a number"),
])
def test_command_fails_on_a_run_that_gives_no_figure(project, capsys, bench, text, code, message):
    project(bench, "fs_30v_hot", text, code)
    assert crossings.main(TWO) == crossings.UNJUDGED
    shown = capsys.readouterr().out
    assert message in shown
    assert "crossings FAIL: 1 of 10 runs could not be judged" in shown
    assert "| fs_30v_hot |" in shown and "error" in shown and "not judged" in shown


def test_command_runs_the_configurations_own_corners(project, capsys):
    project.pending.write_text("")
    assert crossings.main(["--jobs", "4"]) == crossings.MISSED
    calls = project.calls.read_text().splitlines()
    own = re.findall(r'^name = "(\w+)"', (ROOT / "signoff" / "crossings.toml").read_text(), re.M)
    assert len(own) == 16
    assert {call.split()[5] for call in calls} == set(own)
    assert len(calls) == 5 * len(own)
    assert capsys.readouterr().out.count("not listed as") == len(own)


@pytest.mark.parametrize("argv, message", [
    (["--corner", "nominal"], "unknown corner nominal"),
    (["--jobs", "0"], "--jobs is 0"),
    (["--limits", "signoff/none.toml"], "cannot read"),
])
def test_command_refuses_what_it_cannot_run(project, capsys, argv, message):
    assert crossings.main(argv) == crossings.UNJUDGED
    assert message in capsys.readouterr().out
    assert not project.calls.exists()


def test_command_fails_without_signoff(project, capsys, monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert crossings.main(TWO) == crossings.UNJUDGED
    assert "signoff is not on PATH" in capsys.readouterr().out


def test_locked_corners_can_be_chosen(project, capsys):
    assert crossings.main(["--corner", "tt", "--jobs", "1"]) == crossings.MISSED
    assert "| tt | tt | 3.3 | 27 | nominal |" in capsys.readouterr().out


def test_a_corner_asked_for_twice_runs_once(project, capsys):
    assert crossings.main(["--corner", "sf_30v_cold", "--corner", "sf_30v_cold"]) == 0
    assert len(project.calls.read_text().splitlines()) == 5
