import pytest

from sizing import kit


def test_three_locked_corners():
    names = [entry.name for entry in kit.corners()]
    assert names == ["tt", "slow_hot", "fast_cold"]
    hot = kit.corner("slow_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ss", 3.0, 125.0, "high", "high")


def test_unknown_corner_fails():
    with pytest.raises(kit.SimError):
        kit.corner("nokit")


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(kit.SimError):
        kit.corners(path)


def test_figures_read_every_name():
    output = "noise\n gain = 1.5e3\nugf = 2\n"
    assert kit.figures(output, ["gain", "ugf"]) == {"gain": 1500.0, "ugf": 2.0}


@pytest.mark.parametrize("output", ["", "gain = 1\n", "gain = 1\nugf = 1.2.3\n", "gain = 1\nugf = nan\n"])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(kit.SimError):
        kit.figures(output, ["gain", "ugf"])


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.SimError):
        kit.header(kit.corner("tt"))


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(kit.SimError):
        kit.run("title\n.end\n")


def test_failing_deck_fails(tmp_path):
    deck = "bad deck\n" + kit.header(kit.corner("tt")) + "x1 a 0 0 0 nokit w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(kit.SimError):
        output = kit.run(deck, tmp_path)
        kit.figures(output, ["gain"])


def test_limits_of_the_specification():
    rows = kit.limits()
    assert (rows["gain"].sense, rows["gain"].bound, rows["gain"].stretch) == (">=", 85.0, False)
    assert (rows["settling"].sense, rows["settling"].bound) == ("<=", 40.0)
    assert rows["offset_sigma"].stretch


@pytest.mark.parametrize("text", ["", '[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\n',
                                  '[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 1\nmax = 2\n'])
def test_limits_without_one_bound_fail(text, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(kit.SimError):
        kit.limits(path)
