import pytest

import runner
from sizing import kit

FIGURES = ["startup_low_error_mv", "startup_low_cycle", "startup_low_vcm_mv",
           "startup_high_error_mv", "startup_high_cycle", "startup_high_vcm_mv", "startup_cycles"]
BOUND = 0.05

# stand-in: cmfb shares its 4 pF with 1 pF at vbm6 in each phi2 phase, and the output common mode
# moves by half of the cmfb error
SHARED = 4 / 5
VBM6 = 1.1
VDD = 3.3
STARTS = {"low": 0.3, "high": VDD - 0.3}
PERIOD = 100e-9
SAMPLED = 97.9e-9


def hand(start, cycles, offset, drift, shared=SHARED):
    """Error at the end of each phi1 phase, and the first cycle from which it stays within the bound.
    The first phi2 phase shares nothing, because the held start is on both capacitors."""
    errors = [offset + drift * ((cycle - 1) * PERIOD + SAMPLED) - 0.5 * (start - VBM6) * shared ** (cycle - 1)
              for cycle in range(1, cycles + 1)]
    settled = cycles + 1
    for cycle in range(cycles, 0, -1):
        if abs(errors[cycle - 1]) > BOUND:
            break
        settled = cycle
    return errors, settled


def run(offset=0.0, drift=0.0, wired=1, shift=0.0):
    header = f".param offset={offset} drift={drift} wired={wired} shift={shift}\n"
    return runner.run("startup.sp", "bench_startup.sp", FIGURES, header)


def check(measured, offset=0.0, drift=0.0, shared=SHARED, shift=0.0):
    cycles = int(measured["startup_cycles"])
    for side, start in STARTS.items():
        errors, settled = hand(start, cycles, offset, drift, shared)
        assert measured[f"startup_{side}_error_mv"] == pytest.approx(abs(errors[-1]) * 1e3, abs=0.5)
        assert measured[f"startup_{side}_cycle"] == settled
        assert measured[f"startup_{side}_vcm_mv"] == pytest.approx(abs(shift) * 1e3, abs=0.5)


@pytest.mark.parametrize("offset, low, high", [(-0.02, 9, 17), (0.04, 18, 12)])
def test_cycles_and_error_of_the_refreshed_stand_in(offset, low, high):
    measured = run(offset)
    assert (measured["startup_low_cycle"], measured["startup_high_cycle"]) == (low, high)
    check(measured, offset)


@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_offset_just_past_the_bound_never_settles(offset):
    measured = run(offset)
    check(measured, offset)
    assert measured["startup_low_cycle"] == measured["startup_high_cycle"] == measured["startup_cycles"] + 1


@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_offset_just_inside_the_bound_settles(offset):
    measured = run(offset)
    assert measured["startup_low_cycle"] <= measured["startup_cycles"]
    assert measured["startup_high_cycle"] <= measured["startup_cycles"]
    assert measured["startup_low_error_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.5)
    assert measured["startup_high_error_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.5)


def test_refresh_that_never_connects_stays_out():
    measured = run(wired=0)
    check(measured, shared=1)
    assert measured["startup_low_error_mv"] > 50
    assert measured["startup_high_error_mv"] > 50


def test_error_that_leaves_the_bound_again_never_settles():
    drift = -20e3
    measured = run(drift=drift)
    errors, _ = hand(STARTS["low"], int(measured["startup_cycles"]), 0.0, drift)
    assert any(abs(error) <= BOUND for error in errors)
    check(measured, drift=drift)
    assert measured["startup_low_cycle"] == measured["startup_cycles"] + 1


def test_vcm_away_from_half_the_supply_is_read_apart_from_the_error():
    for shift in (0.03, -0.03):
        measured = run(-0.02, shift=shift)
        check(measured, -0.02, shift=shift)


def test_stand_in_without_its_parameters_fails():
    with pytest.raises(kit.SimError, match="exited"):
        runner.run("startup.sp", "bench_startup.sp", FIGURES)


def test_missing_stand_in_fails():
    with pytest.raises(kit.SimError, match="exited"):
        runner.run("startup.sp", "nokit.sp", FIGURES)
