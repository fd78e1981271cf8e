import math
from contextlib import contextmanager
from dataclasses import dataclass, field, replace

import numpy as np

from sizing import devices, kit, passives
from sizing.devices import Bias
from sizing.regulated_cascode import Cascode
from sizing.network import (Network, NetworkError, bandwidth, fastest_growth, log_grid, settling_time,
                            step_response, sweep, unity_crossing)

# conditions of the specification
LOAD = 2e-12
FEEDBACK = 1e-12
BETA = 0.5
STEP = 1.0
ACCURACY = 1e-3

# drain-source voltage above vdsat that the auxiliary common-mode loops hold at M3 and M6
HEADROOM = 0.15

FINGER = 6.25
GRID = 0.005
SIZING_CORNER = "tt"

# figures of the sizing for the specification's rows, whose bounds come from the locked limits
ROW_FIGURES = {
    "gain": "gain_db",
    "ugf": "ugf_mhz",
    "phase_margin": "pm_deg",
    "settling": "settle_ns",
    "noise": "noise_nv",
    "supply_current": "idd_ma",
    "swing": "vpp_diff_v",
    "offset_sigma": "offset_mv",
}
SPECIFICATION = kit.limits()
LIMITS = {figure: (SPECIFICATION[row].sense, SPECIFICATION[row].bound) for row, figure in ROW_FIGURES.items()}
BINDING = tuple(figure for row, figure in ROW_FIGURES.items() if not SPECIFICATION[row].stretch)
STRETCH_GAIN = (SPECIFICATION["gain_stretch"].sense, SPECIFICATION["gain_stretch"].bound)

# limits of the design review
M3_TO_TAIL = 1.3
COMPENSATION_SHARE = 2 / 3
SHARE_TARGET = 0.72
NOISE_SLOW_HOT = 13.0


class SizingError(ValueError):
    pass


# crossings of the plan run outside CI, and the skewed process corners of the second review
CROSSINGS = (
    kit.Corner("slow_cold", "ss", 3.0, -40.0, "high", "high"),
    kit.Corner("fast_hot_low", "ff", 3.0, 125.0, "low", "low"),
    kit.Corner("passives_high", "ff", 3.3, 27.0, "high", "high"),
    kit.Corner("passives_low", "ss", 3.3, 27.0, "low", "low"),
) + tuple(
    kit.Corner(f"{process}_{vdd * 10:.0f}v_{'cold' if temp < 0 else 'hot'}", process, vdd, temp, "nom", "nom")
    for process in ("sf", "fs") for vdd in (3.0, 3.6) for temp in (-40.0, 125.0)
)


@dataclass(frozen=True)
class Role:
    name: str
    block: str
    device: str
    l: float
    gm_id: float
    current: float
    count: int
    vds: float
    about: str


# currents in A per device, the tail and the sources of each block fixed by its budget
TAIL = 300e-6
SOURCE = 420e-6
BRANCH = SOURCE - TAIL / 2

ROLES = (
    Role("m1", "ota_core", "nfet", 1.0, 13.0, TAIL / 2, 2, 1.0, "input pair, one side"),
    Role("m0", "ota_core", "nfet", 1.0, 12.0, TAIL, 1, 0.4, "tail current source"),
    Role("m0c", "ota_core", "nfet", 1.0, 15.0, TAIL, 1, 0.4, "tail cascode"),
    Role("m3", "ota_core", "pfet", 2.0, 6.0, SOURCE, 2, 0.45, "PMOS current source at the folding node"),
    Role("m4", "ota_core", "pfet", 0.5, 8.0, BRANCH, 2, 1.0, "PMOS cascode, gate from aux_p"),
    Role("m5", "ota_core", "nfet", 1.0, 7.0, BRANCH, 2, 1.0, "NMOS cascode, gate from aux_n"),
    Role("m6", "ota_core", "nfet", 2.0, 6.0, BRANCH, 2, 0.45, "NMOS current sink, gate from cmfb"),

    Role("p1", "aux_p", "nfet", 0.5, 14.0, 50e-6, 2, 0.6, "NMOS input pair, one side"),
    Role("p0", "aux_p", "nfet", 1.0, 9.0, 100e-6, 1, 0.6, "tail"),
    Role("p0c", "aux_p", "nfet", 0.5, 12.0, 100e-6, 1, 1.0, "cascode of the tail, gate on ncas"),
    Role("p3", "aux_p", "pfet", 1.0, 9.0, 85e-6, 2, 0.4, "PMOS source at the fold, gate on the auxiliary PMOS line"),
    Role("p4", "aux_p", "pfet", 0.5, 12.0, 35e-6, 2, 0.5, "PMOS cascode"),
    Role("p5", "aux_p", "nfet", 0.5, 12.0, 35e-6, 2, 0.5, "NMOS cascode"),
    Role("p6", "aux_p", "nfet", 1.0, 9.0, 25e-6, 2, 0.4, "NMOS sink, gate on the auxiliary NMOS line"),
    Role("p6c", "aux_p", "nfet", 1.0, 9.0, 10e-6, 2, 0.4, "NMOS sink beside p6, gate from the common-mode loop"),
    Role("pcm1", "aux_p", "nfet", 0.5, 14.0, 5e-6, 4, 0.6, "common-mode sense pair, two devices a side"),
    Role("pcm0", "aux_p", "nfet", 1.0, 9.0, 20e-6, 1, 0.6, "common-mode sense tail"),
    Role("pcm0c", "aux_p", "nfet", 0.5, 12.0, 20e-6, 1, 1.0, "cascode of the common-mode sense tail, gate on ncas"),
    Role("pcmd", "aux_p", "pfet", 1.0, 9.0, 10e-6, 1, 1.0, "common-mode PMOS diode"),
    Role("pcmr", "aux_p", "pfet", 1.0, 9.0, 10e-6, 1, 1.0, "PMOS diode of the sense pair's reference half"),
    Role("pcmm", "aux_p", "pfet", 1.0, 9.0, 10e-6, 1, 1.0, "common-mode PMOS mirror"),
    Role("pcmn", "aux_p", "nfet", 1.0, 9.0, 10e-6, 1, 1.0, "common-mode NMOS diode, sets the gates of p6c"),

    Role("n1", "aux_n", "pfet", 0.5, 14.0, 50e-6, 2, 0.8, "PMOS input pair, one side"),
    Role("n0", "aux_n", "pfet", 1.0, 9.0, 100e-6, 1, 1.0, "tail"),
    Role("n0c", "aux_n", "pfet", 0.5, 12.0, 100e-6, 1, 1.0, "cascode of the tail, gate on pcas"),
    Role("n3", "aux_n", "nfet", 1.0, 9.0, 70e-6, 2, 0.4, "NMOS sink at the fold, gate on the auxiliary NMOS line"),
    Role("n4", "aux_n", "nfet", 0.5, 12.0, 20e-6, 2, 0.5, "NMOS cascode"),
    Role("n5", "aux_n", "pfet", 0.5, 12.0, 20e-6, 2, 0.5, "PMOS cascode"),
    Role("n6", "aux_n", "pfet", 1.0, 9.0, 10e-6, 2, 0.4, "PMOS source, gate on the auxiliary PMOS line"),
    Role("n6c", "aux_n", "pfet", 1.0, 9.0, 10e-6, 2, 0.4, "PMOS source beside n6, gate from the common-mode loop"),
    Role("ncm1", "aux_n", "pfet", 0.5, 14.0, 2.5e-6, 4, 0.8, "common-mode sense pair, two devices a side"),
    Role("ncm0", "aux_n", "pfet", 1.0, 9.0, 10e-6, 1, 1.0, "common-mode sense tail"),
    Role("ncm0c", "aux_n", "pfet", 0.5, 12.0, 10e-6, 1, 1.0, "cascode of the common-mode sense tail, gate on pcas"),
    Role("ncmd", "aux_n", "nfet", 1.0, 9.0, 5e-6, 1, 1.0, "common-mode NMOS diode"),
    Role("ncmr", "aux_n", "nfet", 1.0, 9.0, 5e-6, 1, 1.0, "NMOS diode of the sense pair's reference half"),
    Role("ncmm", "aux_n", "nfet", 1.0, 9.0, 5e-6, 1, 1.0, "common-mode NMOS mirror"),
    Role("ncmp", "aux_n", "pfet", 1.0, 9.0, 5e-6, 1, 1.0, "common-mode PMOS diode, sets the gates of n6c"),

    Role("sn", "cmfb", "nfet", 0.5, 0.0, 0.0, 8, 0.0, "NMOS half of a transmission gate"),
    Role("sp", "cmfb", "pfet", 0.5, 0.0, 0.0, 8, 0.0, "PMOS half of a transmission gate"),
    Role("in", "cmfb", "nfet", 0.5, 0.0, 0.0, 2, 0.0, "NMOS of a phase inverter"),
    Role("ip", "cmfb", "pfet", 0.5, 0.0, 0.0, 2, 0.0, "PMOS of a phase inverter"),

    Role("bref", "bias", "nfet", 1.0, 9.0, 10e-6, 1, 0.4, "reference diode of ibias under brefc, M0 density"),
    Role("brefc", "bias", "nfet", 1.0, 12.0, 10e-6, 1, 0.4, "cascode of the reference, gate on ncas0, M0c density"),
    Role("bcas0", "bias", "nfet", 1.0, 4.5, 10e-6, 1, 1.2, "weak diode of ncas0, cascode gate of the main NMOS line"),
    Role("bn3", "bias", "nfet", 1.0, 9.0, 20e-6, 1, 0.4, "copy of the reference feeding the M3 reference"),
    Role("bn3c", "bias", "nfet", 1.0, 12.0, 20e-6, 1, 0.4, "cascode of that copy"),
    Role("bnx", "bias", "nfet", 1.0, 9.0, 10e-6, 2, 0.4, "copy of the reference feeding the bauxp stack or bcasp"),
    Role("bnxc", "bias", "nfet", 1.0, 12.0, 10e-6, 2, 0.4, "cascode of a bnx copy"),
    Role("bp3", "bias", "pfet", 2.0, 7.0, 20e-6, 1, 0.45, "M3 reference, its drain vref_p the reference of aux_p"),
    Role("bp3c", "bias", "pfet", 0.5, 16.0, 20e-6, 1, 0.7, "cascode of the M3 reference, gate on pcas"),
    Role("bauxp", "bias", "pfet", 1.0, 9.0, 10e-6, 1, 1.0, "diode of the auxiliary PMOS line under bauxpc"),
    Role("bauxpc", "bias", "pfet", 0.5, 12.0, 10e-6, 1, 0.5, "cascode of bauxp, gate on pcas, p4 density"),
    Role("bpx", "bias", "pfet", 1.0, 9.0, 10e-6, 4, 0.4, "copy of bauxp feeding bcas0, bcas, bauxn or br6"),
    Role("bpxc", "bias", "pfet", 0.5, 12.0, 10e-6, 4, 0.5, "cascode of a bpx copy, p4 density"),
    Role("bauxn", "bias", "nfet", 1.0, 9.0, 10e-6, 1, 0.4, "diode of the auxiliary NMOS line under bauxnc"),
    Role("bauxnc", "bias", "nfet", 0.5, 12.0, 10e-6, 1, 0.5, "cascode of bauxn, gate on ncas, n4 density"),
    Role("bcas", "bias", "nfet", 1.0, 3.5, 10e-6, 1, 1.0, "weak diode of ncas, the NMOS cascode gates"),
    Role("bcasp", "bias", "pfet", 1.0, 3.5, 10e-6, 1, 1.0, "weak diode of pcas, the PMOS cascode gates"),
    Role("br6", "bias", "nfet", 2.0, 7.0, 10e-6, 1, 0.45, "M6 replica, its gate vbm6 the bias of the cmfb refresh"),
    Role("br5", "bias", "nfet", 0.5, 16.0, 10e-6, 1, 0.7, "cascode of br6 on ncas, source vref_n the aux_n reference"),
    Role("bst", "bias", "nfet", 1.0, 0.0, 0.0, 1, 0.0, "start-up, on only while ncas0 sits a threshold under nb0"),
)

# widths in um of the switches and inverters, from the settling of Cs in a 48 ns phase, and of the
# start-up device
FIXED = {"sn": 2.0, "sp": 4.0, "in": 1.0, "ip": 2.0, "bst": 1.0}

# capacitors of cmfb and the supply ladders
SENSE = 250e-15
REFRESH = 62.5e-15
VCM_DECOUPLING = 4e-12
REFERENCE_DECOUPLING = 2e-12
LADDER_SEGMENT = passives.Segment(0.35, 22.0)
LADDER_SEGMENTS = 6
LADDERS = 2

# the current into ibias, and the bias copies that draw the rest of the bias block's current from vdd
REFERENCE = 10e-6
BIAS_BRANCHES = ("bn3", "bnx", "bpx")


@contextmanager
def roles_changed(changes):
    """ROLES with some fields of some roles changed, for the attempts of the report only."""
    global ROLES
    kept = ROLES
    unknown = set(changes) - {entry.name for entry in kept}
    if unknown:
        raise SizingError(f"no role {', '.join(sorted(unknown))}")
    ROLES = tuple(replace(entry, **changes.get(entry.name, {})) for entry in kept)
    try:
        yield
    finally:
        ROLES = kept


def role(name):
    for entry in ROLES:
        if entry.name == name:
            return entry
    raise SizingError(f"no role {name}")


# device sizes

@dataclass(frozen=True)
class Size:
    device: str
    finger: float
    l: float
    fingers: int
    multiplier: int = 1

    @property
    def w(self):
        return self.finger * self.fingers * self.multiplier


def snap(value):
    steps = round(value / GRID)
    if steps < 1:
        raise SizingError(f"{value} um is below the grid")
    return round(steps * GRID, 3)


def fold(width, l, device, multiple=1):
    """Fingers of at most FINGER um, their count a multiple of the mirror ratios of the device."""
    if not width > 0:
        raise SizingError(f"width {width}")
    groups = max(1, math.ceil(width / (FINGER * multiple) - 1e-9))
    fingers = groups * multiple
    finger = max(snap(width / fingers), 0.42)
    return Size(device, finger, l, fingers)


# devices drawn as a copy of another device: the copy and the copied role. A copy has the finger width,
# length and finger current of the copied device, so that a mirror ratio is a count of equal fingers
MIRRORS = {
    # main NMOS line of ibias, with the cascodes on ncas0, and the M3 and M6 references
    "bref": "m0", "bn3": "m0", "bnx": "m0",
    "brefc": "m0c", "bn3c": "m0c", "bnxc": "m0c",
    "bp3": "m3",
    "br6": "m6",

    # auxiliary NMOS line and its cascodes on ncas
    "bauxn": "p0", "p6": "p0", "n3": "p0", "pcm0": "p0",
    "bauxnc": "n4", "p0c": "n4", "pcm0c": "n4",

    # auxiliary PMOS line and its cascodes on pcas
    "bauxp": "n0", "p3": "n0", "n6": "n0", "ncm0": "n0", "bpx": "n0",
    "bauxpc": "p4", "n0c": "p4", "ncm0c": "p4", "bpxc": "p4",

    # diodes of the common-mode loops
    "pcmn": "p6c", "ncmp": "n6c", "pcmr": "pcmd", "ncmr": "ncmd",
}


# the pair cell draws each side in units of two fingers, and its patterns need an even count of units
PAIRS = {"m1": 4, "p1": 4, "n1": 4, "pcm1": 2, "ncm1": 2}

# cascode_stack and cascoded_mirror draw these in units of two fingers around a shared drain, so counts are even
MATCHED = {"m0": 2, "m0c": 2, "m3": 2, "m4": 2, "m5": 2, "m6": 2}


def nanoamperes(current):
    return round(current * 1e9)


def copy_fingers(target, fingers, current):
    """Fingers of a copy at current of target's device drawn with fingers fingers."""
    value = current * fingers / target.current
    if abs(value - round(value)) > 1e-6 or round(value) < 1:
        raise SizingError(f"{current} A is not a whole count of the {target.current / fingers:.4g} A fingers "
                          f"of {target.name}")
    return round(value)


def finger_multiple(target, current):
    """Least finger count of target whose finger current makes current a whole count of fingers."""
    whole = nanoamperes(target.current)
    return whole // math.gcd(whole, nanoamperes(current))


def size_role(entry, corner_name=SIZING_CORNER):
    if entry.name in FIXED:
        return fold(FIXED[entry.name], entry.l, entry.device)
    vds = min(max(entry.vds, 0.4), 1.5)
    point = devices.at(entry.device, corner_name, entry.l, vds, gm_id=entry.gm_id)
    multiple = math.lcm(PAIRS.get(entry.name, 1), MATCHED.get(entry.name, 1),
                        *(finger_multiple(entry, role(copy).current)
                          for copy, target in MIRRORS.items() if target == entry.name))
    return fold(entry.current / point.id_w, entry.l, entry.device, multiple)


def mirror(target, size, current):
    """A copy of target's device at current, of its finger width and length."""
    return replace(size, fingers=copy_fingers(target, size.fingers, current))


@dataclass
class Design:
    sizes: dict
    compensation: dict
    capacitors: dict
    ladder: list


def size_all():
    chained = sorted(set(MIRRORS) & set(MIRRORS.values()))
    if chained:
        raise SizingError(f"{', '.join(chained)} both copy and are copied")
    sizes = {entry.name: size_role(entry) for entry in ROLES if entry.name not in MIRRORS}
    for name, target in MIRRORS.items():
        sizes[name] = mirror(role(target), sizes[target], role(name).current)
    return Design(sizes=sizes, compensation={}, capacitors={}, ladder=[LADDER_SEGMENT] * LADDER_SEGMENTS)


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


# operating points

@dataclass
class Point:
    corner: kit.Corner
    currents: dict
    small: dict
    nodes: dict


def currents_at(design, corner, mirrors=None):
    """Quiescent current of every role. The tail and M3 currents come from the mirror deck."""
    currents = {entry.name: entry.current for entry in ROLES if entry.current > 0}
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


def closed_loop(design, point, driven=False, **faults):
    """Half circuit inside the step bench's capacitive feedback at beta = 0.5, summing node x.

    With driven, Cs goes to a source node src, otherwise to ground as after the step."""
    network = half_circuit(design, point, gate="x", **faults)
    sampling = FEEDBACK * (1 - BETA) / BETA - point.small["m1"].cgg
    if sampling <= 0:
        raise SizingError("input capacitance is larger than Cf")
    network.capacitance("x", "src" if driven else "0", sampling)
    network.capacitance("x", "out", FEEDBACK)
    network.conductance("x", "0", 1e-13)
    return network


# figures

@dataclass
class Prediction:
    corner: str
    figures: dict = field(default_factory=dict)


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


def settling_figures(design, point, **faults):
    """Settling of a 1 V differential step at beta = 0.5: slewing at the tail current, then the
    linear response of the half circuit from the error that slewing leaves."""
    network = closed_loop(design, point, **faults)
    sampling = FEEDBACK * (1 - BETA) / BETA - point.small["m1"].cgg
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
    sampling = FEEDBACK * (1 - BETA) / BETA - point.small["m1"].cgg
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
    phases of cmfb, with every other loop closed; and the fastest growing common-mode mode."""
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
    return figures


def position(w4, beta_w5, w6):
    if not (w4 > 0 and beta_w5 > 0 and w6 > 0) or w6 == beta_w5:
        raise SizingError("window frequencies must be positive and w6 apart from beta w5")
    return math.log(w4 / beta_w5) / math.log(w6 / beta_w5)


def noise_figure(design, point, folder=None):
    """Differential input-referred noise at 1 MHz in nV/rtHz, thermal and flicker included.

    At a locked corner the densities come from the tables, elsewhere from ngspice .noise of one
    finger, whose density is the whole device's times its finger count."""
    total = 0.0
    parts = {}
    gm1 = point.small["m1"].gm
    tabled = point.corner.name in [entry.name for entry in kit.corners()]
    for name in ("m1", "m3", "m6"):
        size = design.sizes[name]
        vds = min(max(point.small[name].vdsat + HEADROOM, 0.4), 1.0)
        if tabled:
            thermal, flicker = devices.table_noise(size.device, point.corner.name, size.w, size.l,
                                                   point.currents[name], vds)
        else:
            count = size.fingers * size.multiplier
            thermal, flicker = devices.simulated_noise(point.corner, _bias(design, name, point.currents[name], vds),
                                                       folder)
            thermal, flicker = thermal / count, flicker / count
        gain = point.small[name].gm / gm1
        parts[name] = (thermal + flicker) * gain ** 2
        parts[name + "_flicker"] = flicker * gain ** 2
        total += parts[name]
    return math.sqrt(2 * total) * 1e9, parts


# kit mismatch, threshold only, in V um, per device
MISMATCH = {"nfet": 8.2e-3, "pfet": 12e-3}


def offset_figure(design, point):
    """Sigma of the input-referred offset from threshold mismatch of M1, M3 and M6, in mV."""
    gm1 = point.small["m1"].gm
    total = 0.0
    for name in ("m1", "m3", "m6"):
        size = design.sizes[name]
        sigma = MISMATCH[size.device] / math.sqrt(size.w * size.l)
        total += 2 * (sigma * point.small[name].gm / gm1) ** 2
    return math.sqrt(total) * 1e3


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


def supply_current(design, corner, point, ladder_current):
    """Every branch from vdd: M3 of both sides, both auxiliary amplifiers with their common-mode
    stages, ibias and the bias copies, and the ladders."""
    aux = sum(point.currents[name] for name in ("p0", "pcm0", "pcmm", "n0", "ncm0", "ncmm"))
    aux += 2 * sum(point.currents[name] for name in ("p6", "p6c", "n6", "n6c"))
    bias = REFERENCE + sum(role(name).current * role(name).count for name in BIAS_BRANCHES)
    core = 2 * point.currents["m3"]
    return core + aux + bias + LADDERS * ladder_current


def predict(design, corner, folder=None):
    """Every predicted figure at one corner."""
    first = operating(design, corner, folder=folder)
    mirrors = mirrors_at(design, corner, first, folder)
    point = operating(design, corner, mirrors, folder=folder, start=first)
    figures = {}
    figures.update(loop_figures(design, point))
    figures.update(settling_figures(design, point))
    figures.update(window_figures(design, point))
    figures.update(doublet_figures(design, point))
    figures.update(cm_figures(design, point, folder))
    figures.update(switch_figures(design, corner, folder))
    for name in ("p", "n"):
        figures[f"w4_{name}_position"] = position(figures[f"w4_{name}_mhz"], figures["beta_w5_mhz"],
                                                  figures["w6_mhz"])
    noise, parts = noise_figure(design, point, folder)
    figures["noise_nv"] = noise
    figures["flicker_share"] = sum(value for key, value in parts.items() if key.endswith("_flicker")) / \
        sum(value for key, value in parts.items() if not key.endswith("_flicker"))
    ladder = passives.ladder_current(design.ladder, corner, folder)
    figures["ladder_ua"] = ladder * 1e6 * LADDERS
    figures["idd_ma"] = supply_current(design, corner, point, ladder) * 1e3
    figures["vpp_diff_v"] = swing_6db_figure(design, point, folder)
    figures["vpp_vdsat_v"] = swing_figure(point)
    figures["offset_mv"] = offset_figure(design, point)
    figures["m3_to_tail"] = mirrors["source"] / mirrors["tail"]
    figures.update(tail_figures(mirrors))
    figures.update({f"{name}_v": mirrors[name] for name in BIAS_NODES + ("vbm6",)})
    figures["bst_vgs_v"] = mirrors["bst_vgs"]
    figures["bst_current_na"] = mirrors["bst_current"] * 1e9
    figures["copy_drain_mv"] = copy_drain_figure(point, mirrors) * 1e3
    figures.update(input_lag_figures(point, figures["ugf_mhz"] * 1e6))
    figures["pm_reciprocal_m1_deg"] = loop_figures(design, replace(
        point, small={**point.small, "m1": reciprocal(point.small["m1"])}))["pm_deg"]
    figures["pm_reciprocal_deg"] = loop_figures(design, replace(
        point, small={name: reciprocal(value) for name, value in point.small.items()}))["pm_deg"]

    # faults: M5 at half its length, and each auxiliary amplifier without its compensation
    halved = operating(design, corner, mirrors, l5=design.sizes["m5"].l / 2, folder=folder, start=point)
    figures["fault_l5_gain_db"] = loop_figures(design, halved)["gain_db"]
    for name in ("p", "n"):
        fault = {f"aux_{name}_compensation": False}
        # a loop gain that falls through 1 more than once has no margin to forecast
        try:
            figures[f"fault_{name}_pm_deg"] = loop_figures(design, point, **fault)["pm_deg"]
        except NetworkError as error:
            figures[f"fault_{name}_pm_deg"] = math.nan
            figures[f"fault_{name}_pm_note"] = str(error)
        window = window_figures(design, point, **fault)
        try:
            settle = settling_figures(design, point, **fault)["settle_ns"]
        except NetworkError as error:
            settle = math.inf
            figures[f"fault_{name}_note"] = str(error)
        figures[f"fault_{name}_w4_mhz"] = window[f"w4_{name}_mhz"]
        figures[f"fault_{name}_position"] = position(window[f"w4_{name}_mhz"], figures["beta_w5_mhz"],
                                                     figures["w6_mhz"])
        figures[f"fault_{name}_growth_per_us"] = growth_figure(design, point, **fault)
        figures[f"fault_{name}_aux_pm_deg"] = window[f"aux_{name}_pm_deg"]
        figures[f"fault_{name}_settle_ns"] = settle
    return Prediction(corner=corner.name, figures=figures), point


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


# picking the worst

def margin(value, limit):
    sense, bound = limit
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise SizingError(f"figure {value!r} is not a number")
    if sense == ">=":
        return value - bound
    if sense == "<=":
        return bound - value
    raise SizingError(f"unknown sense {sense}")


def worst(predictions, name, limit=None):
    """The corner with the least margin of one figure, and that margin."""
    if not predictions:
        raise SizingError("no predictions")
    limit = limit or LIMITS[name]
    least = None
    for prediction in predictions:
        if name not in prediction.figures:
            raise SizingError(f"{prediction.corner} has no figure {name}")
        value = margin(prediction.figures[name], limit)
        if least is None or value < least[1]:
            least = (prediction.corner, value)
    return least


def fails(prediction, name, limit=None):
    return margin(prediction.figures[name], limit or LIMITS[name]) < 0


# compensation of the auxiliary amplifiers

def compensation_for(wanted, other):
    """The capacitor that w4 asks for, but never less than the share target allows.

    The share comes first: w4 moves below the centre rather than ride on gate capacitance."""
    if not (math.isfinite(wanted) and other > 0):
        raise SizingError(f"compensation of {wanted} F beside {other} F")
    return max(wanted, SHARE_TARGET / (1 - SHARE_TARGET) * other)

def compensate(design, point, rounds=4):
    """Compensation capacitors that put each w4 at the geometric centre of its window, as MiM plates."""
    design.compensation = {"aux_p": 0.3e-12, "aux_n": 0.3e-12}
    for _ in range(rounds):
        window = window_figures(design, point)
        closed = settling_figures(design, point)
        centre = math.sqrt(closed["beta_w5_mhz"] * window["w6_mhz"])
        for name, gate in (("p", "g4"), ("n", "g5")):
            total = half_circuit(design, point).capacitance_at(gate)
            other = total - design.compensation[f"aux_{name}"]
            wanted = total * window[f"w4_{name}_mhz"] / centre - other
            design.compensation[f"aux_{name}"] = compensation_for(wanted, other)
    plates = {}
    for name in ("aux_p", "aux_n"):
        plates[name] = passives.mim_for(design.compensation[name], point.corner)
        design.compensation[name] = plates[name].capacitance(point.corner)
    return plates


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


def design_all(folder=None):
    design = size_all()
    corner = kit.corner(SIZING_CORNER)
    point = operating(design, corner, folder=folder)
    size_bias(design, point, folder)
    design.capacitors = compensate(design, point)
    for name, value in (("sense", SENSE), ("refresh", REFRESH), ("vcm_decoupling", VCM_DECOUPLING),
                        ("reference_decoupling", REFERENCE_DECOUPLING)):
        design.capacitors[name] = passives.mim_for(value, corner)
    return design


def at_corner(design, corner, folder=None):
    """Predictions at one corner, with the compensation plates' capacitance at that corner."""
    local = replace(design, compensation={name: design.capacitors[name].capacitance(corner)
                                          for name in ("aux_p", "aux_n")})
    return predict(local, corner, folder)
