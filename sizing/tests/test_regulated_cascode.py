import math

import numpy as np
import pytest

from sizing import kit
from sizing import regulated_cascode as rc


def synthetic_zout(omega, rout, zero, pole):
    s = 1j * omega
    return rout * (1 + s / zero) / (1 + s / pole)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return rc.run_bench(tmp_path_factory.mktemp("regulated_cascode"))


# derivation

def test_rout_without_body_effect_is_the_textbook_form():
    assert rc.rout_difference_without_body() == 0


def test_zout_has_one_zero_and_one_pole():
    found = rc.Cascode.symbolic()
    assert found["zout_zero_count"] == 1
    assert found["zout_pole_count"] == 1


def test_zero_near_one_plus_b0_times_wb():
    model = rc.Cascode(gm1=1e-3, go1=1e-6, gm2=1e-3, go2=1e-6, b0=30, wb=1e4)
    assert model.zero == pytest.approx(31 * 1e4, rel=0.05)


def test_doublet_reports_zero_and_pole_apart():
    model = rc.Cascode(gm1=1e-3, go1=2e-6, gm2=8e-4, go2=3e-6, b0=20, wb=5e3, gmb2=1.5e-4)
    zero, pole = model.doublet()
    assert pole == pytest.approx(5e3)
    assert zero > 0
    assert zero / pole > 10


def test_rout_and_gain_follow_the_nodal_solution():
    model = rc.Cascode(gm1=1e-3, go1=2e-6, gm2=8e-4, go2=3e-6, b0=20, wb=5e3, gmb2=1.5e-4)
    ro1, ro2 = 1 / 2e-6, 1 / 3e-6
    assert model.rout == pytest.approx(ro1 + ro2 + (8e-4 * 21 + 1.5e-4) * ro1 * ro2)
    assert model.rout_unboosted == pytest.approx(ro1 + ro2 + (8e-4 + 1.5e-4) * ro1 * ro2)
    assert model.gain == pytest.approx(-1e-3 * (model.rout - ro2))
    assert abs(model.zout(0.01)) == pytest.approx(model.rout, rel=1e-6)


def test_gain_poles_with_load():
    model = rc.Cascode(gm1=1e-3, go1=2e-6, gm2=8e-4, go2=3e-6, b0=20, wb=5e3, cl=1e-12)
    poles = model.poles()
    assert len(poles) == 2
    assert np.all(poles.real < 0)
    assert rc.Cascode(gm1=1e-3, go1=2e-6, gm2=8e-4, go2=3e-6, b0=20, wb=5e3).poles() == pytest.approx([-5e3])


# compare

@pytest.mark.parametrize("model, measured", [(1.25, 1.0), (0.75, 1.0), (1.0, 1.0)])
def test_compare_passes_within_limit(model, measured):
    assert rc.compare(model, measured) == pytest.approx(model / measured)


@pytest.mark.parametrize("model, measured", [(1.2501, 1.0), (0.7499, 1.0), (1.0, 0.7999)])
def test_compare_fails_past_limit(model, measured):
    with pytest.raises(rc.CompareError):
        rc.compare(model, measured)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "x"])
def test_compare_refuses_a_bad_value(value):
    with pytest.raises(rc.CompareError):
        rc.compare(value, 1.0)
    with pytest.raises(rc.CompareError):
        rc.compare(1.0, value)


# fits

@pytest.mark.parametrize("zero, pole", [(2e5, 1e4), (1e4, 2e5)])
def test_levy_recovers_zero_and_pole(zero, pole):
    omega = np.logspace(2, 7, 101)
    numerator, denominator = rc.levy_fit(1j * omega, synthetic_zout(omega, 5e8, zero, pole))
    assert numerator[0] == pytest.approx(5e8, rel=1e-6)
    assert numerator[0] / numerator[1] == pytest.approx(zero, rel=1e-6)
    assert 1 / denominator[1] == pytest.approx(pole, rel=1e-6)


@pytest.mark.parametrize("zero, pole", [(2e5, 1e4), (1e4, 2e5)])
def test_doublet_fit_in_band(zero, pole):
    freq = np.logspace(0, 10, 201)
    zout = synthetic_zout(2 * np.pi * freq, 5e8, zero, pole)
    found_zero, found_pole, rout = rc.doublet_fit(freq, zout, b0=20, wb=min(zero, pole))
    assert found_zero == pytest.approx(zero, rel=1e-6)
    assert found_pole == pytest.approx(pole, rel=1e-6)


def test_levy_refuses_garbled_data():
    omega = np.logspace(2, 7, 11)
    zout = synthetic_zout(omega, 5e8, 2e5, 1e4)
    zout[3] = np.nan
    with pytest.raises(ValueError):
        rc.levy_fit(1j * omega, zout)
    with pytest.raises(ValueError):
        rc.levy_fit(1j * omega[:-1], zout)


def test_output_capacitance_removed_before_the_fit():
    freq = np.logspace(0, 10, 201)
    omega = 2 * np.pi * freq
    cascode = synthetic_zout(omega, 5e8, 2e5, 1e4)

    # a series resistance turns the phase back up at the top, as node x does on the bench
    total = 1 / (1 / cascode + 1j * omega * 1e-14) + 300
    cout = rc.output_capacitance(freq, total)
    assert cout == pytest.approx(1e-14, rel=0.01)
    zero, pole, rout = rc.doublet_fit(freq, 1 / (1 / total - 1j * omega * cout), b0=20, wb=1e4)
    assert zero == pytest.approx(2e5, rel=0.01)
    assert pole == pytest.approx(1e4, rel=0.01)


def test_output_capacitance_refused_without_a_capacitive_band():
    freq = np.logspace(0, 10, 201)
    with pytest.raises(kit.SimError):
        rc.output_capacitance(freq, synthetic_zout(2 * np.pi * freq, 5e8, 2e5, 1e4))


@pytest.mark.parametrize("phase, accepted", [(-89.1, True), (-88.9, False), (-90.9, True), (-91.1, False)])
def test_output_capacitance_phase_limit(phase, accepted):
    zout = np.array([1e5 * np.exp(1j * np.radians(phase))])
    if accepted:
        assert rc.output_capacitance(np.array([1e6]), zout) > 0
    else:
        with pytest.raises(kit.SimError):
            rc.output_capacitance(np.array([1e6]), zout)


@pytest.mark.parametrize("order", [1, -1])
def test_output_capacitance_picks_the_most_capacitive_point(order):
    freq = np.array([1e6, 1e7])[::order]
    capacitive = 1 / (1e-9 + 2j * np.pi * 1e6 * 1e-14)
    lossy = 1 / (1e-6 + 2j * np.pi * 1e7 * 2e-14)
    zout = np.array([capacitive, lossy])[::order]
    assert rc.output_capacitance(freq, zout, tolerance_deg=1) == pytest.approx(1e-14)


def test_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(kit.SimError):
        rc.read_sweep(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.2.3 1 2 3 4\n" * 20)
    with pytest.raises(kit.SimError):
        rc.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3 4\n" * 20)
    with pytest.raises(kit.SimError):
        rc.read_sweep(short)


# parse

GOOD = "\n".join(f"{name} = 1.5e-03" for name in rc.FIGURES)


def test_parse_reads_every_figure():
    assert rc.parse(GOOD) == {name: 1.5e-3 for name in rc.FIGURES}


@pytest.mark.parametrize("output", [
    GOOD.replace("gm2 = 1.5e-03", ""),
    GOOD.replace("gm2 = 1.5e-03", "gm2 = 1.2.3"),
    GOOD.replace("gm2 = 1.5e-03", "gm2 = nan"),
    "",
    GOOD + "\nError: unknown subckt: x1 x g1 0 0 nokit",
])
def test_parse_fails_on_bad_output(output):
    with pytest.raises(kit.SimError):
        rc.parse(output)


# bench

def test_bench_with_unknown_model_fails(tmp_path):
    with pytest.raises(kit.SimError):
        rc.run_bench(tmp_path, nfet="nokit")


def test_rout_against_ngspice(bench):
    model, measured = rc.pairs(*bench)["rout"]
    assert rc.compare(model, measured) == pytest.approx(1, abs=rc.LIMIT)


def test_gain_against_ngspice(bench):
    model, measured = rc.pairs(*bench)["gain"]
    assert rc.compare(model, measured) == pytest.approx(1, abs=rc.LIMIT)


def test_zero_against_ngspice(bench):
    model, measured = rc.pairs(*bench)["zero"]
    assert rc.compare(model, measured) == pytest.approx(1, abs=rc.LIMIT)
