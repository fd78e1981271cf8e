import math

from sizing import devices, kit
from sizing.limits import LIMITS
from sizing.network import fastest_growth, unity_crossing
from sizing.operating_point import BIAS_NODES, PASSES, _bias, _fingers, scaled, small_signals
from sizing.ota import REFRESH, SENSE, SizingError
from sizing.small_signal import (FEEDBACK, LOAD, Circuit, _break_at, aux_stage, loop_gain, lowest,
                                  sampling_capacitance)

# the common-mode loops: aux_p and aux_n each sense their input common mode against a reference and
# set their output common mode through the gates of p6c or n6c, and cmfb senses the outputs through Cc

CM_ROLES = ("m0", "m0c", "p0", "p0c", "pcm1", "pcm0", "pcm0c", "pcmd", "pcmr", "pcmm", "pcmn",
            "n0", "n0c", "ncm1", "ncm0", "ncm0c", "ncmd", "ncmr", "ncmm", "ncmp")


def cm_operating(design, point, folder=None):
    """Small-signal values of the tails and the common-mode sense stages, at the half circuit's nodes.

    The cascodes of the tails sit on the bias lines as in the bias deck, so M0 sits where bcas0 puts
    ncas0. Both halves of each sense pair drain into a copy of one diode and share one bias."""
    nodes = point.nodes
    missing = [name for name in BIAS_NODES if name not in nodes]
    if missing:
        raise SizingError(f"the operating point has no {', '.join(missing)} from the bias deck")
    vdd = point.corner.vdd
    currents = point.currents
    vgs = {name: 1.0 for name in CM_ROLES}
    small = {}
    for _ in range(PASSES):
        m0 = nodes["ncas0"] - vgs["m0c"]
        p0 = nodes["ncas"] - vgs["p0c"]
        pcm0 = nodes["ncas"] - vgs["pcm0c"]
        n0 = nodes["pcas"] + vgs["n0c"]
        ncm0 = nodes["pcas"] + vgs["ncm0c"]
        pcs = nodes["f"] - vgs["pcm1"]
        pcd = vdd - vgs["pcmd"]
        pcn = vgs["pcmn"]
        ncs = nodes["s5"] + vgs["ncm1"]
        ncd = vgs["ncmd"]
        ncn = vdd - vgs["ncmp"]
        biases = {
            "m0": _bias(design, "m0", currents["m0"], m0),
            "m0c": _bias(design, "m0c", currents["m0c"], nodes["tail"] - m0, m0),
            "p0": _bias(design, "p0", currents["p0"], p0),
            "p0c": _bias(design, "p0c", currents["p0c"], nodes["pt"] - p0, p0),
            "pcm1": _bias(design, "pcm1", currents["pcm1"], pcd - pcs, pcs),
            "pcm0": _bias(design, "pcm0", currents["pcm0"], pcm0),
            "pcm0c": _bias(design, "pcm0c", currents["pcm0c"], pcs - pcm0, pcm0),
            "pcmd": _bias(design, "pcmd", currents["pcmd"], vgs["pcmd"]),
            "pcmr": _bias(design, "pcmr", currents["pcmr"], vgs["pcmr"]),
            "pcmm": _bias(design, "pcmm", currents["pcmm"], vdd - pcn),
            "pcmn": _bias(design, "pcmn", currents["pcmn"], pcn),
            "n0": _bias(design, "n0", currents["n0"], vdd - n0),
            "n0c": _bias(design, "n0c", currents["n0c"], n0 - nodes["nt"], vdd - n0),
            "ncm1": _bias(design, "ncm1", currents["ncm1"], ncs - ncd, vdd - ncs),
            "ncm0": _bias(design, "ncm0", currents["ncm0"], vdd - ncm0),
            "ncm0c": _bias(design, "ncm0c", currents["ncm0c"], ncm0 - ncs, vdd - ncm0),
            "ncmd": _bias(design, "ncmd", currents["ncmd"], vgs["ncmd"]),
            "ncmr": _bias(design, "ncmr", currents["ncmr"], vgs["ncmr"]),
            "ncmm": _bias(design, "ncmm", currents["ncmm"], ncn),
            "ncmp": _bias(design, "ncmp", currents["ncmp"], vgs["ncmp"]),
        }
        small = small_signals(design, point.corner, biases, folder)
        vgs = {name: small[name].vgs for name in small}
    for name, bias in biases.items():
        if bias.vds < small[name].vdsat:
            raise SizingError(f"{name} is out of saturation at {point.corner.name}: vds {bias.vds:.3f} V "
                              f"under vdsat {small[name].vdsat:.3f} V")
    return small


# each sense stage: its pair, the diode of the sense half, the mirror of that diode, and the way its loop moves
# the sensed node to take current from the sense half
SENSE_STAGES = {"p": ("pcm1", "pcmd", "pcmm", -1.0), "n": ("ncm1", "ncmd", "ncmm", 1.0)}


def sense_figures(design, point, cm):
    """Margin of each sense pair above its saturation voltage, the offset of the sensed node from its
    reference that the mirror's copy error leaves, and the sigma of that offset from threshold mismatch.

    A half is two devices. The mirror's drain sits on the gate of pcmn or ncmp, well away from the diode's,
    so at one gate voltage it copies with an error, which the loop cancels by moving the sensed node until
    the sense half carries that much less current."""
    vdd, nodes, sizes = point.corner.vdd, point.nodes, design.sizes
    across = {"p": vdd - cm["pcmd"].vgs - (nodes["f"] - cm["pcm1"].vgs),
              "n": nodes["s5"] + cm["ncm1"].vgs - cm["ncmd"].vgs}
    figures = {}
    for name, (pair, diode, mirror, sense) in SENSE_STAGES.items():
        half = 2 * cm[pair].gm
        copy = cm[diode].gm / cm[diode].id * (cm[diode].vgs - cm[mirror].vgs)
        area = {role: sizes[role].w * sizes[role].l for role in (pair, diode, mirror)}
        pair_sigma = devices.MISMATCH[sizes[pair].device] / math.sqrt(area[pair])
        mirror_sigma = devices.MISMATCH[sizes[diode].device] * math.sqrt(1 / area[diode] + 1 / area[mirror])
        figures[f"sense_{name}_margin_mv"] = (across[name] - cm[pair].vdsat) * 1e3
        figures[f"sense_{name}_pair_vgs_v"] = cm[pair].vgs
        figures[f"sense_{name}_diode_vgs_v"] = cm[diode].vgs
        figures[f"sense_{name}_copy_error"] = copy
        figures[f"sense_{name}_offset_mv"] = sense * 2 * copy * cm[diode].id / half * 1e3
        figures[f"sense_{name}_sigma_mv"] = math.hypot(pair_sigma, 2 * cm[diode].gm / half * mirror_sigma) * 1e3
    return figures


def cm_circuit(design, point, cm, refresh=False):
    """Common-mode circuit of the whole amplifier inside the step bench's feedback, both sides merged.

    The M6 gates sit on the cmfb node, which Cc ties to the outputs, and Cs as well in phi2
    (refresh). The pcm and ncm sense stages drive the gates of p6c (pcn) and n6c (ncn), and the
    reference half of each sense pair drains into its own diode (pcr, ncr)."""
    small = {name: scaled(value, 2) for name, value in point.small.items()}
    network = Circuit()
    network.mos("f", "x", "tail", "0", small["m1"])
    network.mos("tail", "0", "t0", "0", cm["m0c"])
    network.mos("t0", "0", "0", "0", cm["m0"])
    network.mos("f", "0", "0", "0", small["m3"])
    network.mos("out", "g4", "f", "0", small["m4"])
    network.mos("out", "g5", "s5", "0", small["m5"])
    network.mos("s5", "cmfb", "0", "0", small["m6"])
    network.capacitance("out", "0", 2 * LOAD)
    sense = 2 * (SENSE + (REFRESH if refresh else 0.0))
    network.capacitance("out", "cmfb", sense)
    network.conductance("cmfb", "0", 1e-13)
    sampling = sampling_capacitance(point)
    network.capacitance("x", "0", 2 * sampling)
    network.capacitance("x", "out", 2 * FEEDBACK)
    network.conductance("x", "0", 1e-13)

    # aux_p: its pair on f with its tail, the fold, and the common-mode stage onto the gates of p6c
    aux_stage(network, small, "p", "f", "g4", tail="pt", control="pcn")
    network.mos("pt", "0", "p0d", "0", cm["p0c"])
    network.mos("p0d", "0", "0", "0", cm["p0"])
    network.capacitance("g4", "0", 2 * design.compensation["aux_p"])
    network.mos("pcd", "f", "pcs", "0", scaled(cm["pcm1"], 2))
    network.mos("pcr", "0", "pcs", "0", scaled(cm["pcm1"], 2))
    network.mos("pcs", "0", "pct", "0", cm["pcm0c"])
    network.mos("pct", "0", "0", "0", cm["pcm0"])
    network.mos("pcd", "pcd", "0", "0", cm["pcmd"])
    network.mos("pcr", "pcr", "0", "0", cm["pcmr"])
    network.mos("pcn", "pcd", "0", "0", cm["pcmm"])
    network.mos("pcn", "pcn", "0", "0", cm["pcmn"])

    # aux_n: its pair on s5, the fold, and the common-mode stage onto the gates of n6c
    aux_stage(network, small, "n", "s5", "g5", tail="nt", control="ncn")
    network.mos("nt", "0", "n0d", "0", cm["n0c"])
    network.mos("n0d", "0", "0", "0", cm["n0"])
    network.capacitance("g5", "0", 2 * design.compensation["aux_n"])
    network.mos("ncd", "s5", "ncs", "0", scaled(cm["ncm1"], 2))
    network.mos("ncr", "0", "ncs", "0", scaled(cm["ncm1"], 2))
    network.mos("ncs", "0", "nct", "0", cm["ncm0c"])
    network.mos("nct", "0", "0", "0", cm["ncm0"])
    network.mos("ncd", "ncd", "0", "0", cm["ncmd"])
    network.mos("ncr", "ncr", "0", "0", cm["ncmr"])
    network.mos("ncn", "ncd", "0", "0", cm["ncmm"])
    network.mos("ncn", "ncn", "0", "0", cm["ncmp"])
    return network


def weakest(crossings):
    """The crossing (ugf, phase margin, ...) of the lowest phase margin."""
    if not crossings or not all(isinstance(crossing[1], (int, float)) and math.isfinite(crossing[1])
                                for crossing in crossings):
        raise SizingError(f"cannot pick the weakest of {crossings}")
    return min(crossings, key=lambda crossing: crossing[1])


# common-mode loops: each project target is the specification's phase-margin row, and a DC loop gain
# of 20 dB so that each loop holds its node within a tenth of its open-loop error
CM_MARGIN = LIMITS["pm_deg"][1]
CM_GAIN = 20.0

# each common-mode loop is broken at the gate node of the devices it controls
CM_LOOPS = {"main": "cmfb", "p": "pcn", "n": "ncn"}


def cm_figures(design, point, folder=None):
    """Unity-gain frequency and phase margin of the three common-mode loops, the lower of the two
    phases of cmfb, with every other loop closed; the fastest growing common-mode mode; and the figures of
    the two sense stages."""
    cm = cm_operating(design, point, folder)
    figures = {}
    for name, gate in CM_LOOPS.items():
        crossings = []
        for refresh in (False, True):
            broken = _break_at(cm_circuit(design, point, cm, refresh), gate, "probe")
            frequencies, loop = loop_gain(broken, "probe", gate)
            crossings.append(unity_crossing(frequencies, loop) + (float(abs(loop[0])),))
        ugf, margin, _ = weakest(crossings)
        gain = lowest(*(crossing[2] for crossing in crossings))
        figures[f"cm_{name}_ugf_mhz"] = ugf / 1e6
        figures[f"cm_{name}_pm_deg"] = margin
        figures[f"cm_{name}_gain_db"] = 20 * math.log10(gain)
    figures["cm_growth_per_us"] = max(fastest_growth(cm_circuit(design, point, cm, refresh))
                                      for refresh in (False, True)) / 1e6
    figures.update(sense_figures(design, point, cm))
    return figures


# the CMFB phases of the step bench: 10 MHz with 2 ns of non-overlap
PHASE = 48e-9


def switch_deck(design, corner):
    """On-resistance of one transmission gate of cmfb at vdd/2, the middle of the rail."""
    level = corner.vdd / 2
    lines = [
        f"* transmission gate of cmfb at {corner.name}",
        kit.header(corner).rstrip(),
        f"vsupply vdd 0 {corner.vdd}",
        f"vleft left 0 {level:.4f}",
        f"vright right 0 {level + 1e-3:.4f}",
        _fingers("sn", "left", "vdd", "right", "0", design.sizes["sn"]),
        _fingers("sp", "left", "0", "right", "vdd", design.sizes["sp"]),
        ".control",
        "op",
        "let switch_ohm = 1e-3 / i(vright)",
        "print switch_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_figures(design, corner, folder=None):
    output = kit.run(switch_deck(design, corner), folder, f"switch_{corner.name}")
    resistance = abs(kit.figures(output, ["switch_ohm"])["switch_ohm"])
    # Cs moves through two gates in series in either phase
    constant = 2 * resistance * design.capacitors["refresh"].capacitance(corner)
    return {"switch_kohm": resistance / 1e3, "switch_tau_ns": constant * 1e9,
            "switch_settled_bits": PHASE / constant / math.log(2)}
