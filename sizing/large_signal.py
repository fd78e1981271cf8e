import math
from dataclasses import replace

import numpy as np

from sizing.network import bandwidth, settling_time, step_response
from sizing.operating_point import _bias, small_signals
from sizing.ota import SENSE, SizingError
from sizing.small_signal import (ACCURACY, FEEDBACK, FREQUENCIES, LOAD, STEP, closed_loop, half_circuit, lowest,
                                  sampling_capacitance)


def settling_figures(design, point, **faults):
    """Settling of a 1 V differential step at beta = 0.5: slewing at the tail current, then the
    linear response of the half circuit from the error that slewing leaves."""
    network = closed_loop(design, point, **faults)
    sampling = sampling_capacitance(point)
    half_step = STEP / 2
    # a step at the source side of Cs puts -Cs times the input step on the summing node
    input_step = half_step * FEEDBACK / sampling
    times = np.linspace(0.0, 400e-9, 16001)
    wave = step_response(network, {"x": sampling * input_step}, "out", times)
    final = wave[-1]
    if not math.isclose(abs(final), half_step, rel_tol=0.05):
        raise SizingError(f"closed loop settles to {final:.4g} V, not {half_step} V")

    response = closed_loop(design, point, driven=True, **faults).solve(FREQUENCIES, "src", "out")
    linear_time = settling_time(times, wave, final, final, ACCURACY)

    # slewing: each side moves at half the tail current into its load
    load = LOAD + SENSE + FEEDBACK * sampling / (FEEDBACK + sampling)
    slew = point.currents["m0"] / 2 / load
    rate = abs(final) / _time_constant(times, wave, final)
    if rate > slew:
        # linear settling starts where the required rate falls to the slew rate
        start = abs(final) * slew / rate
        slewing = (abs(final) - start) / slew
        shrink = start / abs(final)
        linear_time = settling_time(times, wave, final, final, ACCURACY / shrink)
        total = slewing + linear_time
    else:
        slewing = 0.0
        total = linear_time
    wave_bw = bandwidth(FREQUENCIES, response / response[0])
    return {"settle_ns": total * 1e9, "slew_ns": slewing * 1e9, "linear_ns": linear_time * 1e9,
            "slew_v_us": slew / 1e6, "beta_w5_mhz": wave_bw / 1e6}


def _time_constant(times, wave, final):
    """Time at which the wave first reaches 63 % of its final value."""
    reached = np.nonzero(np.abs(wave) >= 0.632 * abs(final))[0]
    if len(reached) == 0:
        raise SizingError("step never reaches 63 % of its final value")
    return times[reached[0]]


# the swing of the specification: the differential output range over which the gain at unity
# feedback stays within 6 dB of its value at zero differential output, scanned in steps of each
# side's output, down to the drain-source voltage where a device counts as collapsed
SWING_STEP = 0.05
COLLAPSED = 0.05


def _side_nodes(point, shift, vgs4=None, vgs5=None):
    """Drain-source and source-bulk voltages of the output stack with one output moved by shift."""
    nodes = point.nodes
    out = nodes["out"] + shift
    voltages = {"m4": (nodes["f"] - out, nodes["vdd"] - nodes["f"]), "m5": (out - nodes["s5"], nodes["s5"])}
    if vgs4 is not None:
        g4 = nodes["f"] - vgs4
        g5 = nodes["s5"] + vgs5
        voltages.update({"p4": (nodes["pf"] - g4, nodes["vdd"] - nodes["pf"]), "p5": (g4 - nodes["ps"], nodes["ps"]),
                         "n4": (g5 - nodes["nf"], nodes["nf"]), "n5": (nodes["ns"] - g5, nodes["vdd"] - nodes["ns"])})
    return voltages


def side_gains(design, point, shifts, folder=None):
    """DC gain of the half circuit with its output moved by each shift, 0 where a device of the output
    stack or of the aux outputs has collapsed."""
    gains = [0.0] * len(shifts)
    first = {}
    for index, shift in enumerate(shifts):
        voltages = _side_nodes(point, shift)
        if min(vds for vds, _ in voltages.values()) >= COLLAPSED:
            first[index] = voltages
    if not first:
        return gains
    biases = {f"{name}@{index}": _bias(design, name, point.currents[name], vds, vsb)
              for index, voltages in first.items() for name, (vds, vsb) in voltages.items()}
    outputs = small_signals(design, point.corner, biases, folder)
    second = {}
    for index in first:
        voltages = _side_nodes(point, shifts[index], outputs[f"m4@{index}"].vgs, outputs[f"m5@{index}"].vgs)
        if min(vds for vds, _ in voltages.values()) >= COLLAPSED:
            second[index] = voltages
    if not second:
        return gains
    biases = {f"{name}@{index}": _bias(design, name, point.currents[name], vds, vsb)
              for index, voltages in second.items() for name, (vds, vsb) in voltages.items()}
    moved = small_signals(design, point.corner, biases, folder)
    for index in second:
        small = dict(point.small)
        small.update({name: moved[f"{name}@{index}"] for name in ("m4", "m5", "p4", "p5", "n4", "n5")})
        network = half_circuit(design, replace(point, small=small))
        gains[index] = float(abs(network.solve(FREQUENCIES[:1], "in", "out")[0]))
    return gains


def six_db_swing(shifts, upper, lower):
    """Peak-to-peak differential swing where the differential gain first falls 6 dB below its value
    at zero, interpolated in dB between the steps. upper and lower are the gains of the side moved
    up and of the side moved down by each shift, and shifts start at zero.

    cmfb holds the output common mode, so a differential current sees both sides' resistances in
    the harmonic mean, and one side that has collapsed takes the whole gain with it."""
    if not (len(shifts) == len(upper) == len(lower) >= 2) or shifts[0] != 0:
        raise SizingError("the swing scan needs two or more steps from zero")
    if not all(isinstance(value, float) and math.isfinite(value) and value >= 0 for value in list(upper) + list(lower)):
        raise SizingError(f"garbled gains in the swing scan: {upper}, {lower}")
    values = [2 * a * b / (a + b) if a > 0 and b > 0 else 0.0 for a, b in zip(upper, lower)]
    if values[0] <= 0:
        raise SizingError("no gain at zero output in the swing scan")
    target = values[0] / 2
    for index in range(1, len(values)):
        if values[index] < target:
            before, after = values[index - 1], values[index]
            if after <= 0:
                fraction = 0.0
            else:
                fraction = math.log(before / target) / math.log(before / after)
            shift = shifts[index - 1] + fraction * (shifts[index] - shifts[index - 1])
            return 4 * shift
    raise SizingError("the gain stays within 6 dB over the whole scan")


def swing_6db_figure(design, point, folder=None):
    nodes = point.nodes
    reach = max(nodes["f"] - nodes["out"], nodes["out"] - nodes["s5"])
    shifts = [step * SWING_STEP for step in range(int(reach / SWING_STEP) + 2)]
    upper = side_gains(design, point, shifts, folder)
    lower = side_gains(design, point, [-shift for shift in shifts], folder)
    return six_db_swing(shifts, upper, lower)


def swing_figure(point):
    """Differential peak-to-peak swing with every output device at its saturation voltage."""
    small = point.small
    high = point.nodes["f"] - small["m4"].vdsat
    low = point.nodes["s5"] + small["m5"].vdsat
    half = lowest(high - point.nodes["out"], point.nodes["out"] - low)
    return 4 * half
