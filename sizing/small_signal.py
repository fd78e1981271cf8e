import math
from dataclasses import dataclass, field, replace

from sizing import devices
from sizing.network import Network, NetworkError, bandwidth, fastest_growth, log_grid, sweep, unity_crossing
from sizing.ota import SENSE, SizingError
from sizing.regulated_cascode import Cascode

# conditions of the specification
LOAD = 2e-12
FEEDBACK = 1e-12
BETA = 0.5
STEP = 1.0
ACCURACY = 1e-3


# the small-signal network

@dataclass
class Circuit(Network):
    """Network whose devices carry the model's whole capacitance matrix.

    In saturation the drain charge follows the gate while the gate charge hardly follows the drain, so
    the gate of M1 reaches its drain through about three times its gate-drain capacitance. A reciprocal
    model misses the lag that this gives the current of M1 and reads the phase margin a few degrees
    high."""

    transcapacitances: list = field(default_factory=list)

    def transcapacitance(self, out, plus, value):
        """Current s * value * v(plus) into node out."""
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise NetworkError(f"element value {value!r}")
        self.transcapacitances.append((self.node(out), self.node(plus), value))

    def mos(self, drain, gate, source, bulk, small):
        if len(small.matrix) != len(devices.TERMINALS) ** 2:
            raise SizingError("device without its capacitance matrix")
        self.transconductance(drain, source, gate, source, small.gm)
        self.transconductance(drain, source, bulk, source, small.gmb)
        self.conductance(drain, source, small.gds)
        terminals = (gate, drain, source, bulk)
        for row, out in enumerate(terminals):
            for column, plus in enumerate(terminals):
                self.transcapacitance(out, plus, small.matrix[row * len(terminals) + column])

    def matrices(self):
        g, c = super().matrices()
        for out, plus, value in self.transcapacitances:
            if out is not None and plus is not None:
                c[out, plus] += value
        return g, c

    def capacitance_at(self, name):
        index = self.nodes[name]
        return super().capacitance_at(name) + sum(value for out, plus, value in self.transcapacitances
                                                  if out == plus == index)


def reciprocal(small):
    """The device with two-terminal capacitances only: gate to source and drain, and both to bulk."""
    order = devices.TERMINALS
    matrix = [[0.0] * len(order) for _ in order]
    for (a, b), value in ((("g", "s"), small.cgs), (("g", "d"), small.cgd), (("d", "b"), small.cdb),
                          (("s", "b"), small.csb)):
        i, j = order.index(a), order.index(b)
        matrix[i][i] += value
        matrix[j][j] += value
        matrix[i][j] -= value
        matrix[j][i] -= value
    return replace(small, matrix=tuple(value for row in matrix for value in row))


# the differential half circuit

def half_circuit(design, point, gate="in", aux_p_compensation=True, aux_n_compensation=True):
    """Half circuit of the differential mode. Tails, cmfb and bias nodes are AC ground."""
    small = point.small
    network = Circuit()
    network.mos("f", gate, "0", "0", small["m1"])
    network.mos("f", "0", "0", "0", small["m3"])
    network.mos("out", "g4", "f", "0", small["m4"])
    network.mos("out", "g5", "s5", "0", small["m5"])
    network.mos("s5", "0", "0", "0", small["m6"])
    network.capacitance("out", "0", LOAD + SENSE)

    aux_stage(network, small, "p", "f", "g4")
    aux_stage(network, small, "n", "s5", "g5")

    if aux_p_compensation:
        network.capacitance("g4", "0", design.compensation["aux_p"])
    if aux_n_compensation:
        network.capacitance("g5", "0", design.compensation["aux_n"])
    return network


def with_unity_feedback_load(network, point):
    # at unity feedback the output also carries the gate of this half's M1, as outp drives inn
    network.capacitance("out", "0", point.small["m1"].cgg)
    return network


def sampling_capacitance(point):
    """Cs of the front end, Cf less the input capacitance of M1, so that beta is BETA at this point."""
    return FEEDBACK * (1 - BETA) / BETA - point.small["m1"].cgg


def closed_loop(design, point, driven=False, **faults):
    """Half circuit inside the step bench's capacitive feedback at beta = 0.5, summing node x.

    With driven, Cs goes to a source node src, otherwise to ground as after the step."""
    network = half_circuit(design, point, gate="x", **faults)
    sampling = sampling_capacitance(point)
    if sampling <= 0:
        raise SizingError("input capacitance is larger than Cf")
    network.capacitance("x", "src" if driven else "0", sampling)
    network.capacitance("x", "out", FEEDBACK)
    network.conductance("x", "0", 1e-13)
    return network


# figures

FREQUENCIES = log_grid(10.0, 1e11, 40)


def loop_gain(network, drive, probe):
    """Frequencies and loop gain from a probe that drives node drive, read at node probe."""
    return sweep(lambda frequencies: -network.solve(frequencies, drive, probe), FREQUENCIES)


def loop_figures(design, point, **faults):
    network = with_unity_feedback_load(half_circuit(design, point, **faults), point)
    frequencies, loop = loop_gain(network, "in", "out")
    gain = abs(loop[0])
    ugf, margin = unity_crossing(frequencies, loop)
    return {"gain_db": 20 * math.log10(gain), "ugf_mhz": ugf / 1e6, "pm_deg": margin,
            "growth_per_us": growth_figure(design, point, **faults)}


def growth_figure(design, point, **faults):
    # the loop closed for real: the M1 gate on its own output, a growing mode means oscillation
    return fastest_growth(half_circuit(design, point, gate="out", **faults)) / 1e6


def window_figures(design, point, **faults):
    """w4 of each auxiliary loop from a probe at the cascode gate, w6 from the folding node."""
    figures = {}
    for name, gate, cascode, source in (("p", "g4", "m4", "f"), ("n", "g5", "m5", "s5")):
        broken = _break_at(closed_loop(design, point, **faults), gate, "probe")
        w4, margin = unity_crossing(*loop_gain(broken, "probe", gate))
        figures[f"w4_{name}_mhz"] = w4 / 1e6
        figures[f"aux_{name}_pm_deg"] = margin
        node = half_circuit(design, point, **faults)
        total = node.capacitance_at(gate)
        compensation = design.compensation[f"aux_{name}"] if faults.get(f"aux_{name}_compensation", True) else 0.0
        figures[f"share_{name}"] = compensation / total
        figures[f"w6_{name}_mhz"] = point.small[cascode].gm / (2 * math.pi * node.capacitance_at(source)) / 1e6
    figures["w6_mhz"] = lowest(figures["w6_p_mhz"], figures["w6_n_mhz"])
    return figures


def lowest(*values):
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SizingError(f"cannot pick the lowest of {values}")
    return min(values)


def nearest(values, target):
    """The value closest to target on a log scale."""
    values = [value for value in values if value > 0]
    if not values or not target > 0:
        raise SizingError(f"no value near {target}")
    return min(values, key=lambda value: abs(math.log(value / target)))


# the auxiliary amplifier alone: sensed node, its devices, and the cascode gate it drives
AUXILIARY = {
    "p": {"devices": ("p1", "p3", "p4", "p5", "p6", "p6c"), "cascode": "m4", "below": ("m1", "m3")},
    "n": {"devices": ("n1", "n3", "n4", "n5", "n6", "n6c"), "cascode": "m5", "below": ("m6",)},
}


def aux_stage(network, small, name, sensed, output, tail="0", control="0"):
    """One side of auxiliary amplifier name: its pair on sensed, the fold node {name}f, and the
    cascodes into output over the sink node {name}s, whose controlled device has its gate on control."""
    first, source, cascode, upper, sink, controlled = AUXILIARY[name]["devices"]
    fold, bottom = f"{name}f", f"{name}s"
    network.mos(fold, sensed, tail, "0", small[first])
    network.mos(fold, "0", "0", "0", small[source])
    network.mos(output, "0", fold, "0", small[cascode])
    network.mos(output, "0", bottom, "0", small[upper])
    network.mos(bottom, "0", "0", "0", small[sink])
    network.mos(bottom, control, "0", "0", small[controlled])


def boost(design, point, name):
    """B0 and the -3 dB frequency in rad/s of one auxiliary amplifier, loaded by its cascode gate."""
    small = point.small
    network = Circuit()
    aux_stage(network, small, name, "in", "gate")
    main = small[AUXILIARY[name]["cascode"]]
    network.capacitance("gate", "0", design.compensation[f"aux_{name}"] + main.cgs + main.cgd)
    response = -network.solve(FREQUENCIES, "in", "gate")
    return abs(response[0]), 2 * math.pi * bandwidth(FREQUENCIES, response)


def doublet_figures(design, point):
    """Zero and pole of the doublet that each auxiliary amplifier puts in the gain, apart.

    The regulated-cascode model takes the cascode, the conductance under it, B0 and the aux pole,
    with the whole output capacitance as its load."""
    small = point.small
    load = LOAD + SENSE + small["m1"].cgg + small["m4"].cdb + small["m5"].cdb + small["m4"].cgd + small["m5"].cgd
    figures = {}
    for name in ("p", "n"):
        gain, pole = boost(design, point, name)
        cascode = small[AUXILIARY[name]["cascode"]]
        model = Cascode(gm1=small["m1"].gm, go1=sum(small[other].gds for other in AUXILIARY[name]["below"]),
                        gm2=cascode.gm, go2=cascode.gds, b0=gain, wb=pole, cl=load, gmb2=cascode.gmb)
        zero = model.gain_zero
        poles = [abs(value) for value in model.poles()]
        near = nearest(poles, zero)
        figures[f"b0_{name}_db"] = 20 * math.log10(gain)
        figures[f"doublet_{name}_zero_mhz"] = zero / (2 * math.pi * 1e6)
        figures[f"doublet_{name}_pole_mhz"] = near / (2 * math.pi * 1e6)
    return figures


def _break_at(network, gate, probe):
    """Drive the cascode's gate from a probe node, and leave its own load on the aux output."""
    broken = Circuit()
    names = {index: name for name, index in network.nodes.items()}
    label = lambda index: names[index] if index is not None else "0"
    for a, b, value in network.conductances:
        broken.conductance(label(a), label(b), value)
    for a, b, value in network.capacitances:
        broken.capacitance(label(a), label(b), value)
    gate_index = network.nodes[gate]
    for out, back, plus, minus, value in network.transconductances:
        terms = [label(index) for index in (out, back, plus, minus)]
        # the cascode is the one element whose control is the gate and whose output is not the gate
        if plus == gate_index and gate not in terms[:2]:
            terms[2] = probe
        broken.transconductance(*terms, value)
    for out, plus, value in network.transcapacitances:
        broken.transcapacitance(label(out), label(plus), value)
    # the probe node needs a path to be solvable, it is forced anyway
    broken.capacitance(probe, "0", 1e-18)
    return broken


def position(w4, beta_w5, w6):
    if not (w4 > 0 and beta_w5 > 0 and w6 > 0) or w6 == beta_w5:
        raise SizingError("window frequencies must be positive and w6 apart from beta w5")
    return math.log(w4 / beta_w5) / math.log(w6 / beta_w5)


def input_lag_figures(point, frequency):
    """Lag of M1's drain current behind its gate at frequency, with its capacitance matrix and with its
    two-terminal gate-drain capacitance alone, and the capacitances of both, in fF."""
    small = point.small["m1"]
    order = devices.TERMINALS
    drain_gate = small.matrix[order.index("d") * len(order) + order.index("g")]
    omega = 2 * math.pi * frequency
    return {"m1_drain_gate_ff": drain_gate * 1e15, "m1_cgd_ff": small.cgd * 1e15,
            "m1_lag_deg": -math.degrees(math.atan2(omega * drain_gate, small.gm)),
            "m1_lag_reciprocal_deg": math.degrees(math.atan2(omega * small.cgd, small.gm))}
