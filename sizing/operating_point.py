from dataclasses import dataclass, replace

from sizing import devices, kit, ota
from sizing.devices import Bias
from sizing.ota import REFERENCE, TAIL, SizingError, fold, role

# drain-source voltage above vdsat that the auxiliary common-mode loops hold at M3 and M6
HEADROOM = 0.15


# operating points

@dataclass
class Point:
    corner: kit.Corner
    currents: dict
    small: dict
    nodes: dict


def currents_at(design, corner, mirrors=None):
    """Quiescent current of every role. The tail and M3 currents come from the mirror deck."""
    currents = {entry.name: entry.current for entry in ota.ROLES if entry.current > 0}
    if mirrors is not None:
        currents["m0"] = currents["m0c"] = mirrors["tail"]
        currents["m3"] = mirrors["source"]
        currents["m1"] = mirrors["tail"] / 2
        currents["m4"] = currents["m5"] = currents["m6"] = mirrors["source"] - mirrors["tail"] / 2
    return currents


def _bias(design, name, current, vds, vsb=0.0):
    """One finger of the device at its share of the current. Extraction writes every finger as a
    device of its own, and the kit model moves by several percent with nf, so fingers are simulated
    alone and scaled."""
    size = design.sizes[name]
    count = size.fingers * size.multiplier
    return Bias(size.device, size.finger, size.l, current / count, max(vds, 0.05), vsb, 1)


def scaled(small, count):
    return replace(small, id=small.id * count, gm=small.gm * count, gds=small.gds * count,
                   gmb=small.gmb * count, cgg=small.cgg * count, cgs=small.cgs * count,
                   cgd=small.cgd * count, cdb=small.cdb * count, csb=small.csb * count,
                   matrix=tuple(value * count for value in small.matrix))


CHUNK = 30

# passes of the operating point; each leaves about a quarter of the error of body effect before it
PASSES = 3


def small_signals(design, corner, biases, folder=None):
    """Small signals of whole devices, keyed as biases is. A key may carry a suffix after @ to
    hold several biases of one role."""
    # an ngspice run slows more than linearly with its count of servoed devices, so runs of at most
    # CHUNK devices
    names = list(biases)
    values = []
    for start in range(0, len(names), CHUNK):
        values += devices.small_signals(corner, [biases[name] for name in names[start:start + CHUNK]],
                                        folder=folder)
    sizes = {name: design.sizes[name.partition("@")[0]] for name in names}
    return {name: scaled(value, sizes[name].fingers * sizes[name].multiplier) for name, value in zip(names, values)}


def operating(design, corner, mirrors=None, l5=None, folder=None, start=None):
    """Node voltages and small-signal values of the differential half circuit at one corner.

    With the bias deck's figures in mirrors, f and s5 sit on vref_p and vref_n, where the auxiliary
    common-mode loops hold them, and the auxiliary fold nodes hang from the cascode gates. Without
    them, M3, M6 and the auxiliary sources and sinks sit HEADROOM above their saturation voltage, as
    the bias is sized at tt. The first pass finds the gate-source and saturation voltages at
    estimated node voltages, or at those of start, and each further pass repeats them at the node
    voltages that follow."""
    currents = currents_at(design, corner, mirrors)
    vdd = corner.vdd
    vcm = vdd / 2
    sizes = dict(design.sizes)
    if l5 is not None:
        sizes["m5"] = replace(sizes["m5"], l=l5)
    local = replace(design, sizes=sizes)
    guess = {name: (0.3, 1.0) for name in currents}
    if start is not None:
        guess.update({name: (value.vdsat, value.vgs) for name, value in start.small.items()})
    small = None
    nodes = {}
    for _ in range(PASSES):
        vdsat = {name: guess[name][0] for name in guess}
        vgs = {name: guess[name][1] for name in guess}
        if mirrors is None:
            nodes = {
                "f": vdd - vdsat["m3"] - HEADROOM,
                "s5": vdsat["m6"] + HEADROOM,
                "pf": vdd - vdsat["p3"] - HEADROOM,
                "ps": vdsat["p6"] + HEADROOM,
                "nf": vdsat["n3"] + HEADROOM,
                "ns": vdd - vdsat["n6"] - HEADROOM,
            }
        else:
            nodes = {name: mirrors[name] for name in BIAS_NODES}
            nodes.update({
                "f": mirrors["vref_p"],
                "s5": mirrors["vref_n"],
                "pf": mirrors["pcas"] + vgs["p4"],
                "ps": mirrors["ncas"] - vgs["p5"],
                "nf": mirrors["ncas"] - vgs["n4"],
                "ns": mirrors["pcas"] + vgs["n5"],
            })
        nodes["vdd"] = vdd
        nodes["out"] = vcm
        nodes["tail"] = vcm - vgs["m1"]
        nodes["g4"] = nodes["f"] - vgs["m4"]
        nodes["g5"] = nodes["s5"] + vgs["m5"]
        nodes["pt"] = nodes["f"] - vgs["p1"]
        nodes["nt"] = nodes["s5"] + vgs["n1"]
        biases = {
            "m1": _bias(local, "m1", currents["m1"], nodes["f"] - nodes["tail"], nodes["tail"]),
            "m3": _bias(local, "m3", currents["m3"], vdd - nodes["f"]),
            "m4": _bias(local, "m4", currents["m4"], nodes["f"] - nodes["out"], vdd - nodes["f"]),
            "m5": _bias(local, "m5", currents["m5"], nodes["out"] - nodes["s5"], nodes["s5"]),
            "m6": _bias(local, "m6", currents["m6"], nodes["s5"]),
            "p1": _bias(local, "p1", currents["p1"], nodes["pf"] - nodes["pt"], nodes["pt"]),
            "p3": _bias(local, "p3", currents["p3"], vdd - nodes["pf"]),
            "p4": _bias(local, "p4", currents["p4"], nodes["pf"] - nodes["g4"], vdd - nodes["pf"]),
            "p5": _bias(local, "p5", currents["p5"], nodes["g4"] - nodes["ps"], nodes["ps"]),
            "p6": _bias(local, "p6", currents["p6"], nodes["ps"]),
            "p6c": _bias(local, "p6c", currents["p6c"], nodes["ps"]),
            "n1": _bias(local, "n1", currents["n1"], nodes["nt"] - nodes["nf"], vdd - nodes["nt"]),
            "n3": _bias(local, "n3", currents["n3"], nodes["nf"]),
            "n4": _bias(local, "n4", currents["n4"], nodes["g5"] - nodes["nf"], nodes["nf"]),
            "n5": _bias(local, "n5", currents["n5"], nodes["ns"] - nodes["g5"], vdd - nodes["ns"]),
            "n6": _bias(local, "n6", currents["n6"], vdd - nodes["ns"]),
            "n6c": _bias(local, "n6c", currents["n6c"], vdd - nodes["ns"]),
        }
        small = small_signals(local, corner, biases, folder)
        guess = {name: (small[name].vdsat, small[name].vgs) for name in small}
    for name, bias in biases.items():
        if bias.vds < small[name].vdsat:
            raise SizingError(f"{name} is out of saturation at {corner.name}: vds {bias.vds:.3f} V "
                              f"under vdsat {small[name].vdsat:.3f} V")
    return Point(corner=corner, currents=currents, small=small, nodes=nodes)


# nodes of the bias network that the half circuit and the common-mode stages hang from
BIAS_NODES = ("ncas0", "ncas", "pcas", "vref_p", "vref_n")

# what the bias deck prints: a name, and the ngspice expression of it
BIAS_FIGURES = {
    "tail": "-i(vtail)",
    "source": "i(vfold)",
    "tail_node": "v(tail)",
    "m0_drain": "v(t0)",
    "ncas0": "v(ncas0)",
    "ncas": "v(ncas)",
    "pcas": "v(pcas)",
    "vref_p": "v(vref_p)",
    "vref_n": "v(vref_n)",
    "vbm6": "v(vbm6)",
    "auxp_drain": "v(ap)",
    "auxn_drain": "v(an)",
    "bst_vgs": "v(nb0) - v(ncas0)",
}
BIAS_PROBES = {"m0_vdsat": ("m0_0", "vdsat"), "m0c_vdsat": ("m0c_0", "vdsat"), "bst_current": ("bst_0", "id")}


def _fingers(name, drain, gate, source, bulk, size):
    """Every finger typed out as a device of its own, as extraction writes it."""
    return "\n".join(devices.instance(f"{name}_{index}", size.device, drain, gate, source, bulk, size.finger,
                                       size.l, 1)
                      for index in range(size.fingers * size.multiplier))


def mirror_deck(design, corner, point, folder=None):
    """The bias network with the tail and M3 mirrors, every device at transistor level.

    The tail node is held where the input pair holds it, and the M3 drain follows vref_p, as the
    aux_p common-mode loop holds the fold nodes there."""
    sizes = design.sizes
    vdd = corner.vdd
    top = f"{vdd:.4f}"

    def mos(name, drain, gate, source, size_name=None):
        size = sizes[size_name or name]
        bulk = "0" if size.device == "nfet" else "vdd"
        return _fingers(name, drain, gate, source, bulk, size)

    def copies(role_name):
        return range(role(role_name).count)

    lines = [
        f"* bias network and the tail and source mirrors at {corner.name}",
        kit.header(corner).rstrip(),
        f"vsupply vdd 0 {vdd}",
        f"iref vdd nb0 {REFERENCE:g}",
        f"vtail tail 0 {point.nodes['tail']:.4f}",
        "vfold fold follow 0",
        "efold follow 0 vref_p 0 1",

        # main NMOS line, its copies cascoded on ncas0
        mos("brefc", "nb0", "ncas0", "nr"),
        mos("bref", "nr", "nb0", "0"),
        mos("m0c", "tail", "ncas0", "t0"),
        mos("m0", "t0", "nb0", "0"),
        mos("bn3c", "pref", "ncas0", "n3"),
        mos("bn3", "n3", "nb0", "0"),
        *(mos(f"bnxc{index}", ("auxp", "pcas")[index], "ncas0", f"x{index}", "bnxc") for index in copies("bnx")),
        *(mos(f"bnx{index}", f"x{index}", "nb0", "0", "bnx") for index in copies("bnx")),

        # main PMOS line and M3
        mos("bp3", "vref_p", "pref", "vdd"),
        mos("bp3c", "pref", "pcas", "vref_p"),
        mos("m3", "fold", "pref", "vdd"),

        # auxiliary PMOS line and its copies that feed the diodes below
        mos("bauxp", "ap", "auxp", "vdd"),
        mos("bauxpc", "auxp", "pcas", "ap"),
        mos("bcasp", "pcas", "pcas", "vdd"),
        *(mos(f"bpx{index}", f"y{index}", "auxp", "vdd", "bpx") for index in copies("bpx")),
        *(mos(f"bpxc{index}", fed, "pcas", f"y{index}", "bpxc")
          for index, fed in zip(copies("bpx"), ("ncas0", "ncas", "auxn", "vbm6"))),
        mos("bcas0", "ncas0", "ncas0", "0"),
        mos("bcas", "ncas", "ncas", "0"),
        mos("bauxnc", "auxn", "ncas", "an"),
        mos("bauxn", "an", "auxn", "0"),
        mos("br5", "vbm6", "ncas", "vref_n"),
        mos("br6", "vref_n", "vbm6", "0"),
        mos("bst", "auxp", "nb0", "ncas0"),

        ".control",
        "op",
        *(f"let bias_{name} = {expression}" for name, expression in BIAS_FIGURES.items()),
        *(f"let bias_{name} = abs({devices.probe(device, 'nfet', quantity)})" for name, (device, quantity)
          in BIAS_PROBES.items()),
        "print " + " ".join(f"bias_{name}" for name in [*BIAS_FIGURES, *BIAS_PROBES]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mirrors_at(design, corner, point, folder=None):
    """Currents of the tail and M3, and the voltages of the bias network, from the bias deck."""
    output = kit.run(mirror_deck(design, corner, point, folder), folder, f"mirrors_{corner.name}")
    names = [*BIAS_FIGURES, *BIAS_PROBES]
    printed = kit.figures(output, [f"bias_{name}" for name in names])
    values = {name: printed[f"bias_{name}"] for name in names}
    if values["tail"] <= 0 or values["source"] <= 0:
        raise SizingError(f"mirror deck gave tail {values['tail']} A and source {values['source']} A")
    if not 0 < values["m0_drain"] < values["tail_node"]:
        raise SizingError(f"mirror deck put the M0 drain at {values['m0_drain']} V under a tail of "
                          f"{values['tail_node']} V")
    return values


def shared_drain(tail, vdsat0, vdsat0c):
    """The M0 drain that gives M0 and its cascode equal shares of the tail node's margin."""
    return vdsat0 + (tail - vdsat0 - vdsat0c) / 2


def tail_figures(mirrors):
    """Margins of M0 and its cascode above their saturation voltages, from the bias deck."""
    m0 = mirrors["m0_drain"] - mirrors["m0_vdsat"]
    m0c = mirrors["tail_node"] - mirrors["m0_drain"] - mirrors["m0c_vdsat"]
    return {"m0_margin_v": m0, "m0c_margin_v": m0c, "tail_margin_v": m0 + m0c}


# each auxiliary copy of the half circuit, the bias deck's figure of its reference's drain, and the
# copy's drain node
COPY_DRAINS = (("p3", "auxp_drain", "pf"), ("n6", "auxp_drain", "ns"), ("p6", "auxn_drain", "ps"),
               ("n3", "auxn_drain", "nf"))


def copy_drain_figure(point, mirrors):
    """Largest difference in V between the drain of an auxiliary copy and that of its reference."""
    return max(abs(mirrors[reference] - point.nodes[node]) for _, reference, node in COPY_DRAINS)


# the corner at which bcas0 gives M0 half the tail's margin, the least of the locked corners
SPLIT_CORNER = "slow_hot"

# the width search of a device that sets a bias voltage: how far from its gm/ID width, in how many steps
SPAN = 30.0
STEPS = 20


def _gate_voltages(corner, biases, folder=None):
    names = list(biases)
    values = []
    for start in range(0, len(names), CHUNK):
        values += devices.small_signals(corner, [biases[name] for name in names[start:start + CHUNK]],
                                        folder=folder)
    return {name: value.vgs for name, value in zip(names, values)}


def widths_for(design, corner, targets, folder=None):
    """Sizes at which each role of targets carries its current at the target gate-source voltage.

    targets maps a role to its gate-source, drain-source and source-bulk voltages. The width is swept
    in ngspice about the role's gm/ID width, then again inside the step that holds the target."""
    spans = {name: (design.sizes[name].w / SPAN, design.sizes[name].w * SPAN) for name in targets}
    widths = {}
    for _ in range(2):
        biases = {}
        for name, (low, high) in spans.items():
            entry = role(name)
            _, vds, vsb = targets[name]
            for step in range(STEPS + 1):
                width = low * (high / low) ** (step / STEPS)
                size = fold(width, entry.l, entry.device)
                biases[f"{name}@{step}"] = Bias(entry.device, size.finger, size.l, entry.current / size.fingers,
                                                vds, vsb)
        found = _gate_voltages(corner, biases, folder)
        for name, (low, high) in spans.items():
            target = targets[name][0]
            steps = [(low * (high / low) ** (step / STEPS), found[f"{name}@{step}"]) for step in range(STEPS + 1)]
            for (narrow, above), (wide, below) in zip(steps, steps[1:]):
                if (above - target) * (below - target) <= 0 and above != below:
                    share = (above - target) / (above - below)
                    widths[name] = narrow * (wide / narrow) ** share
                    spans[name] = (narrow, wide)
                    break
            else:
                raise SizingError(f"{name} cannot reach vgs {target:.3f} V at {corner.name} between "
                                  f"{low:.3g} and {high:.3g} um")
    return {name: fold(width, role(name).l, role(name).device) for name, width in widths.items()}


def size_bias(design, point, folder=None):
    """Widths of the devices that set the bias voltages, from the operating point at tt.

    bcas and bcasp leave the auxiliary sources and sinks HEADROOM above their saturation voltage,
    bp3c does so for bp3 and so for M3, and br5 for M6. bcas0 gives M0 half of the tail's margin at
    SPLIT_CORNER, where the margin is least."""
    nodes, small, vdd = point.nodes, point.small, point.corner.vdd
    ncas = max(nodes["ps"] + small["p5"].vgs, nodes["nf"] + small["n4"].vgs)
    pcas = min(nodes["pf"] - small["p4"].vgs, nodes["ns"] - small["n5"].vgs)
    targets = {
        "bcas": (ncas, ncas, 0.0),
        "bcasp": (vdd - pcas, vdd - pcas, 0.0),
        "bp3c": (nodes["f"] - pcas, small["m3"].vgs - (vdd - nodes["f"]), vdd - nodes["f"]),
        "br5": (ncas - nodes["s5"], small["m6"].vgs - nodes["s5"], nodes["s5"]),
    }
    design.sizes.update(widths_for(design, point.corner, targets, folder))

    corner = kit.corner(SPLIT_CORNER)
    tail = operating(design, corner, folder=folder).nodes["tail"]
    drain = tail / 2
    for _ in range(3):
        stack = small_signals(design, corner, {"m0": _bias(design, "m0", TAIL, drain),
                                               "m0c": _bias(design, "m0c", TAIL, tail - drain, drain)}, folder)
        drain = shared_drain(tail, stack["m0"].vdsat, stack["m0c"].vdsat)
    ncas0 = drain + stack["m0c"].vgs
    design.sizes.update(widths_for(design, corner, {"bcas0": (ncas0, ncas0, 0.0)}, folder))
