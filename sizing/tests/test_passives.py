import pytest

from sizing import kit, passives


@pytest.mark.parametrize("name", ["tt", "slow_hot", "fast_cold"])
def test_mim_formula_against_ngspice(name, tmp_path):
    corner = kit.corner(name)
    plate = passives.Mim(12.0, 9.0)
    formula = plate.capacitance(corner)
    measured = passives.mim_measured(plate, corner, tmp_path)
    assert abs(formula / measured - 1) < 0.01


def test_mim_corners_move_the_right_way():
    small = passives.Mim(10.0, 10.0)
    values = {name: small.capacitance(kit.corner(name)) for name in ("tt", "slow_hot", "fast_cold")}
    assert values["fast_cold"] < values["tt"] < values["slow_hot"]


def test_mim_for_reaches_the_target():
    corner = kit.corner("tt")
    for target in (60e-15, 0.3e-12, 2e-12):
        plate = passives.mim_for(target, corner)
        value = plate.capacitance(corner)
        assert target <= value < 1.02 * target


@pytest.mark.parametrize("bad", [0.0, -1e-15, float("nan")])
def test_mim_for_refuses_a_bad_target(bad):
    with pytest.raises(passives.PassiveError):
        passives.mim_for(bad, kit.corner("tt"))


def test_missing_parameter_file_fails(monkeypatch):
    corner = kit.Corner("nokit", "tt", 3.3, 27.0, "nokit", "nokit")
    with pytest.raises(passives.PassiveError):
        passives.Mim(10.0, 10.0).capacitance(corner)
    with pytest.raises(passives.PassiveError):
        passives.sheet(corner)


def test_ladder_current_against_hand_figure(tmp_path):
    # hand figure from the sheet value alone, ignoring the heads and the voltage terms
    corner = kit.corner("tt")
    segments = [passives.Segment(0.35, 20.0)] * 6
    measured = passives.ladder_current(segments, corner, tmp_path)
    hand = corner.vdd / (6 * passives.sheet(corner) * (20.0 - 0.0592) / (0.35 - 0.056))
    assert abs(measured / hand - 1) < 0.15


def test_empty_ladder_fails():
    with pytest.raises(passives.PassiveError):
        passives.ladder_current([], kit.corner("tt"))


def test_ladder_of_an_unknown_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "XHIGH_PO", "nokit")
    with pytest.raises(kit.SimError):
        passives.ladder_current([passives.Segment(0.35, 20.0)], kit.corner("tt"), tmp_path)
