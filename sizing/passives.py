import re
from dataclasses import dataclass

from sizing import kit

# the unit values of both passives come from the corner's own parameter file
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}")
CORNER_TERM = re.compile(r"^\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*$")


class PassiveError(ValueError):
    pass


def _parameters(kind, level):
    path = kit.pdk_root() / "continuous" / f"parameters_{kind}_{level}.spice"
    if not path.is_file():
        raise PassiveError(f"no parameter file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if not match:
            continue
        term = CORNER_TERM.match(match.group(2))
        if term is None:
            continue
        found[match.group(1)] = float(term.group(1)) + float(term.group(2))
    return found


def _parameter(kind, level, name):
    values = _parameters(kind, level)
    if name not in values:
        raise PassiveError(f"parameters_{kind}_{level} has no {name}")
    return values[name]


@dataclass(frozen=True)
class Mim:
    w: float
    l: float

    def capacitance(self, corner):
        if self.w <= 0 or self.l <= 0:
            raise PassiveError(f"MiM of {self.w} x {self.l} um")
        area = _parameter("cap", corner.cap, "sw_cap_mim_ca")
        grow = _parameter("cap", corner.cap, "sw_cap_mim_dw") * 1e6
        return area * (self.w + grow) * (self.l + grow)


def mim_for(capacitance, corner, aspect=1.0):
    """Square-ish MiM plate on the 5 nm grid whose capacitance is at least the given one."""
    if not capacitance > 0:
        raise PassiveError(f"capacitance {capacitance}")
    area = _parameter("cap", corner.cap, "sw_cap_mim_ca")
    grow = _parameter("cap", corner.cap, "sw_cap_mim_dw") * 1e6
    side = (capacitance / area / aspect) ** 0.5 - grow
    w = snap(side * aspect)
    l = snap(side)
    while Mim(w, l).capacitance(corner) < capacitance:
        w = round(w + 0.005, 3)
    return Mim(w, l)


def snap(value):
    steps = int(round(value / 0.005))
    if steps < 1:
        raise PassiveError(f"{value} um is below one grid step")
    return round(steps * 0.005, 3)


@dataclass(frozen=True)
class Segment:
    w: float
    l: float


def sheet(corner):
    return _parameter("res", corner.res, "sw_sky130_fd_pr__res_xhigh_po_rs")


def ladder_current(segments, corner, folder=None):
    """Current of a res_xhigh_po string across the corner's supply, from ngspice."""
    if not segments:
        raise PassiveError("empty ladder")
    lines = ["ladder current", kit.header(corner), f"vsupply top 0 {corner.vdd}"]
    nodes = [f"n{index}" for index in range(len(segments))] + ["0"]
    nodes[0] = "top"
    for index, segment in enumerate(segments):
        lines.append(
            f"xr{index} {nodes[index]} {nodes[index + 1]} 0 {kit.XHIGH_PO} w={segment.w} l={segment.l}")
    lines += [".control", "op", "let ladder = -i(vsupply)", "print ladder", ".endc", ".end"]
    output = kit.run("\n".join(lines) + "\n", folder, "ladder")
    return kit.figures(output, ["ladder"])["ladder"]


def mim_measured(mim, corner, folder=None):
    """MiM capacitance from an ngspice AC run at 1 MHz, for the check of the formula."""
    deck = "\n".join([
        "mim capacitance",
        kit.header(corner),
        "vdrive top 0 dc 0 ac 1",
        f"xc top 0 {kit.MIM} w={mim.w} l={mim.l}",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cap = -imag(i(vdrive)) / (2 * pi * 1e6)",
        "print cap",
        ".endc",
        ".end",
    ]) + "\n"
    output = kit.run(deck, folder, "mim")
    return kit.figures(output, ["cap"])["cap"]
