import math
from contextlib import contextmanager
from dataclasses import dataclass, replace

from sizing import devices, passives

FINGER = 6.25
GRID = 0.005
SIZING_CORNER = "tt"


class SizingError(ValueError):
    pass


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
    Role("pcm1", "aux_p", "nfet", 1.0, 14.0, 5e-6, 4, 0.6, "common-mode sense pair, two devices a side"),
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
