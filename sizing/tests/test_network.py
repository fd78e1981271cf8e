import math
from dataclasses import dataclass

import numpy as np
import pytest

from sizing.network import (Network, NetworkError, bandwidth, log_grid, settling_time,
                            step_response, sweep, unity_crossing)


@dataclass
class Small:
    gm: float = 1e-3
    gds: float = 2e-5
    gmb: float = 2e-4
    cgs: float = 50e-15
    cgd: float = 10e-15
    cdb: float = 20e-15
    csb: float = 20e-15


def discharge(r=1e3, c=1e-12):
    network = Network()
    network.conductance("a", "0", 1 / r)
    network.capacitance("a", "0", c)
    return network


def one_pole(frequencies, gain, pole):
    return gain / (1 + 1j * frequencies / pole)


def band_pass(frequencies, gain, low, high):
    return gain * (1j * frequencies / low) / ((1 + 1j * frequencies / low) * (1 + 1j * frequencies / high))


def piecewise(frequencies, decades, values):
    return np.interp(np.log10(frequencies), decades, values)


# solver by hand

def test_rc_low_pass():
    r, c = 1e3, 1e-12
    network = Network()
    network.conductance("in", "a", 1 / r)
    network.capacitance("a", "0", c)
    frequencies = np.array([1e6, 1 / (2 * math.pi * r * c), 1e10])
    response = network.solve(frequencies, "in", "a")
    exact = 1 / (1 + 2j * math.pi * frequencies * r * c)
    assert np.allclose(response, exact, rtol=1e-12, atol=0)


def test_common_source_gain_and_sign():
    small, load = Small(), 1e-4
    network = Network()
    network.mos("out", "in", "0", "0", small)
    network.conductance("out", "0", load)
    gain = network.solve(0.0, "in", "out")[0]
    assert gain.real < 0
    assert abs(gain / (-small.gm / (small.gds + load)) - 1) < 1e-9
    assert network.capacitance_at("out") == pytest.approx(small.cgd + small.cdb)


def test_pmos_common_source_with_nmos_load():
    pmos, nmos = Small(gm=4e-4, gds=1e-5), Small(gm=7e-4, gds=3e-5)
    network = Network()
    network.mos("out", "in", "0", "0", pmos)
    network.mos("out", "0", "0", "0", nmos)
    gain = network.solve(0.0, "in", "out")[0]
    assert abs(gain / (-pmos.gm / (pmos.gds + nmos.gds)) - 1) < 1e-9


def test_source_follower_with_body_effect():
    small, load = Small(), 1e-4
    network = Network()
    network.mos("0", "in", "out", "0", small)
    network.conductance("out", "0", load)
    gain = network.solve(0.0, "in", "out")[0]
    assert abs(gain / (small.gm / (small.gm + small.gmb + small.gds + load)) - 1) < 1e-9


# unity crossing

def test_one_pole_loop():
    frequencies = log_grid(1e2, 1e11, 20)
    crossing, margin = unity_crossing(frequencies, one_pole(frequencies, 1000.0, 1e5))
    assert abs(crossing / 1e8 - 1) < 0.01
    assert abs(margin - 90) < 0.5


def test_two_pole_loop():
    gain, first, second = 1000.0, 1e5, 1e8
    frequencies = log_grid(1e2, 1e11, 20)
    loop = one_pole(frequencies, gain, first) / (1 + 1j * frequencies / second)
    crossing, margin = unity_crossing(frequencies, loop)

    # |L| = 1 is a quadratic in f squared
    roots = np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
    exact = math.sqrt(max(roots.real))
    exact_margin = 180 - math.degrees(math.atan(exact / first) + math.atan(exact / second))
    assert abs(crossing / exact - 1) < 0.01
    assert abs(margin - exact_margin) < 1


def test_loop_that_stays_above_one_fails():
    frequencies = log_grid(1e2, 1e9, 20)
    with pytest.raises(NetworkError):
        unity_crossing(frequencies, one_pole(frequencies, 1e6, 1e5))


def test_loop_that_rises_again_fails():
    frequencies = log_grid(1e2, 1e11, 20)
    loop = one_pole(frequencies, 1000.0, 1e5) + (frequencies / 3e10) ** 2
    with pytest.raises(NetworkError):
        unity_crossing(frequencies, loop)


def test_loop_of_positive_feedback_fails():
    frequencies = log_grid(1.0, 1e9, 10)
    loop = -100.0 / (1 + 1j * frequencies / 1e3)
    with pytest.raises(NetworkError):
        unity_crossing(frequencies, loop)


@pytest.mark.parametrize("low", [1e3, 1e7])
def test_band_pass_loop_gives_the_falling_crossing(low):
    gain, high = 10.0, 100 * low
    frequencies = log_grid(1.0, 1e12, 20)
    crossing, margin = unity_crossing(frequencies, band_pass(frequencies, gain, low, high))

    ratio = low / high
    roots = np.roots([ratio ** 2, 1 + ratio ** 2 - gain ** 2, 1])
    x = math.sqrt(max(roots.real))
    assert abs(crossing / (x * low) - 1) < 0.01
    assert abs(margin - (270 - math.degrees(math.atan(x) + math.atan(ratio * x)))) < 0.5


def resonant_bump(frequencies, height, centre, quality):
    ratio = frequencies / centre
    return height * (1j * ratio / quality) / (1 - ratio ** 2 + 1j * ratio / quality)


def test_loop_with_a_resonance_above_one_fails():
    # a two-pole loop through 1 near 10 MHz, then a peak of 3 at 1 GHz that falls through 1 again
    frequencies = log_grid(1e2, 1e11, 40)
    loop = one_pole(frequencies, 1000.0, 1e5) / (1 + 1j * frequencies / 1e8)
    peaked = loop + resonant_bump(frequencies, 3.0, 1e9, 5.0)
    assert len(np.nonzero((np.abs(peaked[:-1]) > 1) & (np.abs(peaked[1:]) <= 1))[0]) == 2
    with pytest.raises(NetworkError, match="more than once"):
        unity_crossing(frequencies, peaked)


def test_loop_with_a_resonance_under_one_is_taken():
    frequencies = log_grid(1e2, 1e11, 40)
    loop = one_pole(frequencies, 1000.0, 1e5) / (1 + 1j * frequencies / 1e8)
    alone = unity_crossing(frequencies, loop)
    peaked = unity_crossing(frequencies, loop + resonant_bump(frequencies, 0.5, 1e9, 5.0))
    assert peaked[0] == pytest.approx(alone[0], rel=0.01)
    assert peaked[1] == pytest.approx(alone[1], abs=1.0)


def test_narrow_resonance_between_grid_points_is_found():
    # a peak of 1.2 at Q = 200 is above 1 over 0.0014 decades, between two points 0.025 decades apart
    grid = log_grid(1e2, 1e11, 40)
    centre = math.sqrt(grid[280] * grid[281])

    def loop(frequencies):
        frequencies = np.asarray(frequencies)
        two_pole = one_pole(frequencies, 1000.0, 1e5) / (1 + 1j * frequencies / 1e8)
        return two_pole + resonant_bump(frequencies, 1.2, centre, 200.0)

    crossing, _ = unity_crossing(grid, loop(grid))
    assert crossing == pytest.approx(unity_crossing(grid, loop(grid) - resonant_bump(grid, 1.2, centre, 200.0))[0],
                                     rel=1e-3)
    frequencies, response = sweep(loop, grid)
    assert np.all(np.diff(frequencies) > 0)
    assert set(grid) <= set(frequencies)
    assert np.allclose(response, loop(frequencies))
    assert 1.1 < np.abs(response[frequencies > centre / 2]).max() <= 1.2
    with pytest.raises(NetworkError, match="more than once"):
        unity_crossing(frequencies, response)


def test_sweep_without_a_peak_keeps_the_grid():
    grid = log_grid(1e2, 1e11, 20)
    frequencies, response = sweep(lambda points: one_pole(points, 1000.0, 1e5), grid)
    assert np.array_equal(frequencies, grid)
    assert np.array_equal(response, one_pole(grid, 1000.0, 1e5))


# a loop of negative feedback starts inside +-90 degrees, so the phase that falls back starts at -80
@pytest.mark.parametrize("start, end", [(-10.0, -170.0), (-80.0, -10.0)])
def test_two_falling_crossings_fail(start, end):
    frequencies = log_grid(1.0, 1e8, 10)
    decades = [0, 1, 2, 3, 4, 5, 6, 8]
    magnitude = 10 ** piecewise(frequencies, decades, [2, 1, -1, -1, 1, 1, -1, -3])
    phase = piecewise(frequencies, [0, 8], [start, end])
    with pytest.raises(NetworkError, match="more than once"):
        unity_crossing(frequencies, magnitude * np.exp(1j * np.radians(phase)))


def test_nan_in_loop_fails():
    frequencies = log_grid(1e2, 1e11, 20)
    loop = one_pole(frequencies, 1000.0, 1e5)
    loop[40] = np.nan
    with pytest.raises(NetworkError):
        unity_crossing(frequencies, loop)


# bandwidth

def test_one_pole_bandwidth():
    frequencies = log_grid(1e3, 1e9, 20)
    assert abs(bandwidth(frequencies, one_pole(frequencies, 3.0, 1e6)) / 1e6 - 1) < 0.01


def test_response_short_of_3_db_fails():
    frequencies = log_grid(1e3, 0.99e6, 20)
    with pytest.raises(NetworkError):
        bandwidth(frequencies, one_pole(frequencies, 1.0, 1e6))


@pytest.mark.parametrize("dip, end", [(0.5, 0.01), (0.01, 0.6)])
def test_first_of_two_3_db_crossings_is_taken(dip, end):
    frequencies = log_grid(1.0, 1e8, 10)
    response = piecewise(frequencies, [0, 1, 2, 3, 5, 8], [1, 1, dip, 1, 1, end])
    exact = 10 ** (1 + (1 - 1 / math.sqrt(2)) / (1 - dip))
    assert bandwidth(frequencies, response) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("index", [0, 10, 60])
def test_garbled_response_fails(index):
    frequencies = log_grid(1e3, 1e9, 20)
    response = one_pole(frequencies, 1.0, 1e6)
    response[index] = np.nan
    with pytest.raises(NetworkError):
        bandwidth(frequencies, response)


def test_response_starting_at_zero_fails():
    frequencies = log_grid(1e3, 1e9, 20)
    response = one_pole(frequencies, 1.0, 1e6)
    response[0] = 0
    with pytest.raises(NetworkError):
        bandwidth(frequencies, response)


# step response and settling

def test_charge_on_rc_node():
    r, c, q = 1e3, 1e-12, 0.5e-12
    times = np.linspace(0, 10 * r * c, 201)
    wave = step_response(discharge(r, c), {"a": q}, "a", times)
    assert np.allclose(wave, q / c * np.exp(-times / (r * c)), rtol=1e-9, atol=1e-15)


def test_one_pole_settling():
    r, c, q = 1e3, 1e-12, 1e-12
    times = np.linspace(0, 12 * r * c, 1201)
    wave = step_response(discharge(r, c), {"a": q}, "a", times)
    settled = settling_time(times, wave, 0.0, q / c, 1e-3)
    assert 0 <= settled - r * c * math.log(1000) <= times[1]


def test_cascade_of_equal_poles():
    # two equal poles give a repeated mode
    c, g, gm, q = 1e-12, 1e-6, 1e-5, 1e-12
    network = Network()
    for name in "ab":
        network.capacitance(name, "0", c)
        network.conductance(name, "0", g)
    network.transconductance("b", "0", "a", "0", gm)
    times = np.linspace(0, 5e-6, 51)
    wave = step_response(network, {"a": q}, "b", times)
    exact = -gm / c * q / c * times * np.exp(-times * g / c)
    assert np.max(np.abs(wave - exact)) < 1e-6 * np.max(np.abs(exact))


def latch(gm):
    network = Network()
    for name in "ab":
        network.capacitance(name, "0", 1e-12)
        network.conductance(name, "0", 1e-6)
    network.transconductance("a", "0", "b", "0", gm)
    network.transconductance("b", "0", "a", "0", gm)
    return network


def test_stable_latch_decays():
    times = np.linspace(0, 20e-6, 101)
    wave = step_response(latch(0.5e-6), {"a": 1e-12}, "a", times)
    assert np.all(np.isfinite(wave)) and abs(wave[-1]) < 1e-3


def test_latch_with_right_half_plane_mode_fails():
    with pytest.raises(NetworkError):
        step_response(latch(2e-6), {"a": 1e-12}, "a", np.linspace(0, 1e-6, 11))


def test_slow_right_half_plane_mode_beside_a_fast_node_fails():
    network = latch(2e-6)
    network.capacitance("c", "0", 1e-15)
    network.conductance("c", "0", 1e-3)
    network.conductance("a", "c", 1e-7)
    with pytest.raises(NetworkError):
        step_response(network, {"a": 1e-12}, "a", np.linspace(0, 1e-5, 11))


def test_wave_not_settled_by_the_end_fails():
    times = np.linspace(0, 3.0, 301)
    with pytest.raises(NetworkError):
        settling_time(times, np.exp(-times), 0.0, 1.0, 1e-3)


@pytest.mark.parametrize("error, settled", [(0.999e-3, True), (1.001e-3, False)])
def test_settling_limit(error, settled):
    times = np.linspace(0, 1.0, 11)
    wave = np.full(11, 2.0 + 2.0 * error)
    if settled:
        assert settling_time(times, wave, 2.0, 2.0, 1e-3) == 0.0
    else:
        with pytest.raises(NetworkError):
            settling_time(times, wave, 2.0, 2.0, 1e-3)


@pytest.mark.parametrize("early, late", [(1.0, 1.1e-3), (1.1e-3, 1.0)])
def test_last_excursion_sets_the_settling_time(early, late):
    times = np.linspace(0, 9.0, 10)
    wave = np.zeros(10)
    wave[2], wave[6] = early, late
    assert settling_time(times, wave, 0.0, 1.0, 1e-3) == times[7]


@pytest.mark.parametrize("final, step, nan_at", [(0.0, 0.0, None), (0.0, 1.0, 4),
                                                 (np.nan, 1.0, None), (0.0, np.nan, None)])
def test_garbled_settling_input_fails(final, step, nan_at):
    times = np.linspace(0, 9.0, 10)
    wave = np.zeros(10)
    if nan_at is not None:
        wave[nan_at] = np.nan
    with pytest.raises(NetworkError):
        settling_time(times, wave, final, step, 1e-3)


# grid

def test_log_grid():
    grid = log_grid(1e3, 1e9, 10)
    assert len(grid) == 61
    assert grid[0] == pytest.approx(1e3, rel=1e-12)
    assert grid[-1] == pytest.approx(1e9, rel=1e-12)
    assert np.count_nonzero(grid <= 1e4 * (1 + 1e-12)) == 11
    assert np.allclose(grid[1:] / grid[:-1], 10 ** 0.1, rtol=1e-12)


# elements

BAD = [-1e-6, np.nan, np.inf, -np.inf, "1e-6", None, 1j]


@pytest.mark.parametrize("value", BAD)
def test_bad_element_value_fails(value):
    network = Network()
    with pytest.raises(NetworkError):
        network.conductance("a", "0", value)
    with pytest.raises(NetworkError):
        network.capacitance("a", "0", value)
    with pytest.raises(NetworkError):
        network.transconductance("a", "0", "b", "0", value)
    with pytest.raises(NetworkError):
        network.mos("d", "g", "0", "0", Small(gds=value))


def test_boolean_element_value_fails():
    with pytest.raises(NetworkError):
        Network().conductance("a", "0", True)


def test_numpy_values_are_taken():
    network = Network()
    network.conductance("in", "a", np.float64(1e-3))
    network.capacitance("a", "0", np.float64(1e-12))
    assert network.solve(0.0, "in", "a")[0] == pytest.approx(1.0)


def test_empty_network_fails():
    with pytest.raises(NetworkError):
        Network().matrices()


@pytest.mark.parametrize("drive, probe", [("missing", "a"), ("in", "missing"), ("0", "a")])
def test_unknown_node_fails(drive, probe):
    network = Network()
    network.conductance("in", "a", 1e-3)
    network.capacitance("a", "0", 1e-12)
    with pytest.raises(NetworkError):
        network.solve(1e6, drive, probe)
