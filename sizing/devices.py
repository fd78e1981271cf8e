import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from sizing import kit

DEVICES = ("nfet", "pfet")
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
MODEL = {"nfet": kit.NFET, "pfet": kit.PFET}
TABLES = Path(__file__).resolve().parent / "tables"

WIDTH = 5.0
DRAINS = (0.4, 1.0)
GATES = tuple(round(0.30 + 0.05 * step, 2) for step in range(35))
DRAIN_LIMITS = (0.3, 1.5)
SPOT = 1e6
DIFFUSION = 0.29

# kit mismatch, threshold only, in V um, per device
MISMATCH = {"nfet": 8.2e-3, "pfet": 12e-3}

COLUMNS = (
    "l", "vds", "vgs", "id_w", "gm_id", "gds_id", "gmb_id", "ft", "vth", "vdsat",
    "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w", "sth_w", "sfl_w",
)

# quantities that move exponentially with vgs in weak inversion are interpolated in log
LOGARITHMIC = ("id_w", "ft", "sth_w", "sfl_w")

OPERATING = (
    "id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css",
    "capbd", "capbs", "cgso", "cgdo", "cgbo",
)

# terminals of the capacitance matrix, and the intrinsic derivatives dQi/dVj that ngspice reports
TERMINALS = "gdsb"
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)

# servo gain from drain error to gate, the drain settles within SWING/SERVO of its target, and a
# steeper servo stalls Newton once several devices share a deck
SERVO = 1e4
SWING = 1.65

# the device values ngspice reports belong to the last Newton iterate, and inside the servo loop
# that iterate can sit 1 % away in current at the default reltol
TOLERANCE = ".option reltol=1e-6"

CURRENT_LIMIT = 0.005
DRAIN_ERROR = 1e-3


class DeviceError(ValueError):
    pass


@dataclass
class Op:
    l: float
    vds: float
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float
    gmb_id: float
    ft: float
    vth: float
    vdsat: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cdb_w: float
    csb_w: float
    sth_w: float
    sfl_w: float


@dataclass(frozen=True)
class Bias:
    device: str
    w: float
    l: float
    id: float
    vds: float
    vsb: float = 0.0
    nf: int = 1


@dataclass
class Small:
    vgs: float
    vth: float
    vdsat: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    matrix: tuple = ()


# device instances

def diffusion(w, nf=1):
    """Drain and source geometry in um and um^2: one 0.29 um strip per finger side, none shared."""
    area = w * DIFFUSION
    perimeter = w + 2 * DIFFUSION * nf
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def instance(name, device, drain, gate, source, bulk, w, l, nf=1):
    geometry = " ".join(f"{key}={value:.6g}" for key, value in diffusion(w, nf).items())
    return f"x{name} {drain} {gate} {source} {bulk} {MODEL[device]} w={w:.6g} l={l:.6g} nf={nf} {geometry}"


def probe(name, device, quantity):
    return f"@m.x{name}.m{MODEL[device]}[{quantity}]"


def capacitances(values):
    """Terminal capacitances with the overlaps, after the BSIM4 intrinsic values that exclude them."""
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    cgs = -values["cgs"] + values["cgso"]
    cgd = -values["cgd"] + values["cgdo"]
    cdb = values["cdd"] + values["capbd"] + values["cgd"]
    csb = values["css"] + values["capbs"] + values["cgs"]
    return {name: abs(value) for name, value in
            (("cgg", cgg), ("cgs", cgs), ("cgd", cgd), ("cdb", cdb), ("csb", csb))}


def capacitance_matrix(values):
    """dQi/dVj of gate, drain, source and bulk, row by row, with the overlaps and junctions.

    The intrinsic part is not symmetric: in saturation the drain charge follows the gate while the
    gate charge hardly follows the drain, which the two-terminal values above cannot hold."""
    matrix = [[values[f"c{row}{column}"] for column in TERMINALS] for row in TERMINALS]
    for (a, b), key in ((("g", "s"), "cgso"), (("g", "d"), "cgdo"), (("g", "b"), "cgbo"),
                        (("d", "b"), "capbd"), (("s", "b"), "capbs")):
        i, j = TERMINALS.index(a), TERMINALS.index(b)
        matrix[i][i] += values[key]
        matrix[j][j] += values[key]
        matrix[i][j] -= values[key]
        matrix[j][i] -= values[key]
    return tuple(value for row in matrix for value in row)


# reading the tables

def table_path(device, corner_name, folder=None):
    if device not in DEVICES:
        raise DeviceError(f"unknown device {device}")
    return Path(folder if folder is not None else TABLES) / f"{device}_{corner_name}.csv"


@lru_cache(maxsize=64)
def _load(path, stamp):
    rows = []
    header = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = [word.strip() for word in line.split(",")]
        if header is None:
            missing = [column for column in COLUMNS if column not in words]
            if missing:
                raise DeviceError(f"{path} has no column {', '.join(missing)}")
            header = words
            continue
        if len(words) != len(header):
            raise DeviceError(f"{path}:{number} has {len(words)} values for {len(header)} columns")
        row = {}
        for column, word in zip(header, words):
            try:
                value = float(word)
            except ValueError as error:
                raise DeviceError(f"{path}:{number} unparsed {column} value {word!r}") from error
            if not math.isfinite(value):
                raise DeviceError(f"{path}:{number} {column} is not a number")
            row[column] = value
        rows.append(row)
    if header is None or not rows:
        raise DeviceError(f"{path} holds no table")
    return tuple(rows)


def table(device, corner_name, folder=None):
    """Rows of one committed table as dicts of floats."""
    path = table_path(device, corner_name, folder)
    try:
        status = path.stat()
    except OSError as error:
        raise DeviceError(f"no table {path}") from error
    return [dict(row) for row in _load(str(path), (status.st_mtime_ns, status.st_size))]


def _curve(rows, l, vds):
    curve = sorted((row for row in rows if math.isclose(row["l"], l) and math.isclose(row["vds"], vds)),
                   key=lambda row: row["vgs"])
    if len(curve) < 2:
        raise DeviceError(f"table has no curve at l={l} vds={vds}")
    return curve


def _monotonic(curve, key):
    """The part of the curve where key moves one way: gm/id falls from its peak, id rises from the start.

    Rounding to four digits leaves equal neighbours of gm/id in weak inversion, so the fall starts
    at the last row of the peak and may hold level for a step.
    """
    values = [row[key] for row in curve]
    if key == "gm_id":
        peak = max(values)
        start = max(index for index, value in enumerate(values) if value == peak)
        end = start
        while end + 1 < len(values) and values[end + 1] <= values[end]:
            end += 1
    else:
        start = end = 0
        while end + 1 < len(values) and values[end + 1] > values[end]:
            end += 1
    if values[end] == values[start]:
        raise DeviceError(f"table curve has no monotonic {key}")
    return curve[start:end + 1]


def _blend(low, high, fraction):
    mixed = {}
    for column in COLUMNS:
        a, b = low[column], high[column]
        if column in LOGARITHMIC and a > 0 and b > 0:
            mixed[column] = a * (b / a) ** fraction
        else:
            mixed[column] = a + (b - a) * fraction
    return mixed


def _on_curve(curve, key, target):
    part = _monotonic(curve, key)
    values = [row[key] for row in part]
    low, high = min(values), max(values)
    if not low <= target <= high:
        raise DeviceError(f"{key}={target:.4g} is outside the table range {low:.4g} to {high:.4g}")
    scale = math.log if key == "id_w" else (lambda value: value)
    for index in range(len(part) - 1):
        a, b = values[index], values[index + 1]
        if min(a, b) <= target <= max(a, b):
            fraction = 0.0 if a == b else (scale(target) - scale(a)) / (scale(b) - scale(a))
            point = _blend(part[index], part[index + 1], fraction)
            point[key] = target
            return point
    raise DeviceError(f"{key}={target:.4g} not bracketed in the table")


def _mix(low, high, fraction):
    return {column: low[column] + (high[column] - low[column]) * fraction for column in COLUMNS}


def _at_length(rows, l, vds, key, target):
    low_drain, high_drain = DRAINS
    low = _on_curve(_curve(rows, l, low_drain), key, target)
    high = _on_curve(_curve(rows, l, high_drain), key, target)
    point = _mix(low, high, (vds - low_drain) / (high_drain - low_drain))
    point[key] = target
    return point


def at(device, corner_name, l, vds, gm_id=None, id_w=None, folder=None):
    """Operating point at a gm/id or a current density, interpolated in vgs, vds and l.

    Between the tabulated lengths the values are interpolated linearly in l. Between 0.4 and
    1.0 V the values are interpolated linearly in vds and extrapolated linearly out to 0.3 and 1.5 V.
    """
    if (gm_id is None) == (id_w is None):
        raise DeviceError("give exactly one of gm_id and id_w")
    key, target = ("gm_id", gm_id) if gm_id is not None else ("id_w", id_w)
    try:
        target = float(target)
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{key} must be a number, not {target!r}") from error
    if not (math.isfinite(target) and target > 0):
        raise DeviceError(f"{key} must be a positive number, not {target!r}")
    if not DRAIN_LIMITS[0] <= vds <= DRAIN_LIMITS[1]:
        raise DeviceError(f"vds={vds} is outside {DRAIN_LIMITS[0]} to {DRAIN_LIMITS[1]} V")
    if not LENGTHS[0] <= l <= LENGTHS[-1]:
        raise DeviceError(f"l={l} is outside {LENGTHS[0]} to {LENGTHS[-1]} um")

    rows = table(device, corner_name, folder)
    exact = [length for length in LENGTHS if math.isclose(length, l)]
    if exact:
        point = _at_length(rows, exact[0], vds, key, target)
    else:
        upper = next(index for index, length in enumerate(LENGTHS) if length > l)
        short, long = LENGTHS[upper - 1], LENGTHS[upper]
        point = _mix(_at_length(rows, short, vds, key, target), _at_length(rows, long, vds, key, target),
                     (l - short) / (long - short))
    point.update(l=l, vds=vds)
    point[key] = target
    return Op(**point)


def table_noise(device, corner_name, w, l, id, vds, folder=None):
    """Gate-referred thermal and flicker PSD in V^2/Hz at 1 MHz of a device of width w (um)."""
    if not (w > 0 and id > 0):
        raise DeviceError(f"width and current must be positive, not w={w} id={id}")
    point = at(device, corner_name, l, vds, id_w=id / w, folder=folder)
    return point.sth_w / w, point.sfl_w / w


def within(sizing, measured, limit=0.25):
    """True when the sizing figure is within limit of the measured one, as a ratio."""
    return abs(kit.positive_ratio(sizing, measured, ("sizing", "measured"), DeviceError) - 1) <= limit


# operating points by simulation

def _check(bias):
    if bias.device not in DEVICES:
        raise DeviceError(f"unknown device {bias.device}")
    if not (bias.w > 0 and bias.l >= LENGTHS[0] and bias.id > 0 and bias.vds > 0 and bias.vsb >= 0):
        raise DeviceError(f"bias out of range: {bias}")
    if not (isinstance(bias.nf, int) and bias.nf >= 1):
        raise DeviceError(f"finger count must be a positive integer: {bias}")


def small_deck(entry, biases):
    lines = [f"* small signals at {entry.name}", kit.header(entry).rstrip(), TOLERANCE]
    nodesets = []
    control = [".control", "op"]
    for index, bias in enumerate(biases, 1):
        drain, gate, source, target = f"d{index}", f"g{index}", f"s{index}", f"r{index}"

        # current into the drain, the gate servoed until the drain sits at its vds
        if bias.device == "nfet":
            bulk = "0"
            lines += [
                f"vs{index} {source} 0 dc {bias.vsb:g}",
                f"vr{index} {target} 0 dc {bias.vsb + bias.vds:g}",
                f"i{index} 0 {drain} dc {bias.id:g}",
            ]
            guess = bias.vsb + 1.0
            level = bias.vsb + bias.vds
        else:
            bulk = f"p{index}"
            lines += [
                f"vp{index} {bulk} 0 dc {entry.vdd:g}",
                f"vs{index} {bulk} {source} dc {bias.vsb:g}",
                f"vr{index} {bulk} {target} dc {bias.vsb + bias.vds:g}",
                f"i{index} {drain} 0 dc {bias.id:g}",
            ]
            guess = entry.vdd - bias.vsb - 1.0
            level = entry.vdd - bias.vsb - bias.vds
        # the gate swings at most 3.3 V from the source, so the servo cannot find a gate-induced
        # leakage solution at a gate of minus a hundred kilovolts
        middle = bias.vsb + SWING if bias.device == "nfet" else entry.vdd - bias.vsb - SWING
        lines.append(f"b{index} {gate} 0 v = {middle:g} + {SWING:g} * "
                     f"tanh({SERVO / SWING:g} * (v({drain}) - v({target})))")
        lines.append(instance(index, bias.device, drain, gate, source, bulk, bias.w, bias.l, bias.nf))
        nodesets.append(f".nodeset v({gate})={guess:g} v({drain})={level:g}")

        names = []
        for quantity in OPERATING + INTRINSIC:
            control.append(f"let b{index}_{quantity} = {probe(index, bias.device, quantity)}")
            names.append(f"b{index}_{quantity}")
        control.append(f"let b{index}_vgs = v({gate}) - v({source})")
        control.append(f"let b{index}_vds = v({drain}) - v({source})")
        names += [f"b{index}_vgs", f"b{index}_vds"]
        control.append("print " + " ".join(names))
    return "\n".join(lines + nodesets + control + [".endc", ".end", ""])


def small_signals(corner_name, biases, folder=None):
    """Small-signal values of every bias from one ngspice run, in the order of biases."""
    biases = list(biases)
    if not biases:
        raise DeviceError("no biases")
    for bias in biases:
        _check(bias)
    entry = corner_name if isinstance(corner_name, kit.Corner) else kit.corner(corner_name)
    output = kit.run(small_deck(entry, biases), folder=folder, name=f"small_{entry.name}")
    quantities = OPERATING + INTRINSIC + ("vgs", "vds")
    names = [f"b{index}_{quantity}" for index in range(1, len(biases) + 1) for quantity in quantities]
    found = kit.figures(output, names)

    results = []
    for index, bias in enumerate(biases, 1):
        values = {quantity: found[f"b{index}_{quantity}"] for quantity in quantities}
        current = abs(values["id"])
        if abs(current - bias.id) > CURRENT_LIMIT * bias.id:
            raise DeviceError(f"{bias} settled at {current:.4g} A")
        if abs(abs(values["vds"]) - bias.vds) > DRAIN_ERROR:
            raise DeviceError(f"{bias} settled at vds {abs(values['vds']):.4g} V")
        caps = capacitances(values)
        results.append(Small(
            vgs=abs(values["vgs"]),
            vth=abs(values["vth"]),
            vdsat=abs(values["vdsat"]),
            id=current,
            gm=abs(values["gm"]),
            gds=abs(values["gds"]),
            gmb=abs(values["gmbs"]),
            cgg=caps["cgg"],
            cgs=caps["cgs"],
            cgd=caps["cgd"],
            cdb=caps["cdb"],
            csb=caps["csb"],
            matrix=capacitance_matrix(values),
        ))
    return results


def small_signal(corner_name, bias, folder=None):
    return small_signals(corner_name, [bias], folder)[0]


def simulated_noise(entry, bias, folder=None):
    """Gate-referred thermal and flicker PSD at 1 MHz from ngspice .noise of the device itself, for
    conditions that have no table. The gate is held at the servo's vgs and the drain at vds."""
    vgs = small_signal(entry, bias, folder).vgs
    model = MODEL[bias.device]
    if bias.device == "nfet":
        supply = [f"vb b 0 dc 0", f"vsrc s 0 dc {bias.vsb:.7g}", f"vd dd 0 dc {bias.vsb + bias.vds:.7g}",
                  f"vg g 0 dc {bias.vsb + vgs:.7g} ac 1"]
    else:
        supply = [f"vb b 0 dc {entry.vdd:g}", f"vsrc b s dc {bias.vsb:.7g}",
                  f"vd b dd dc {bias.vsb + bias.vds:.7g}", f"vg b g dc {bias.vsb + vgs:.7g} ac 1"]
    deck = "\n".join([
        f"* noise of one device at {entry.name}",
        kit.header(entry).rstrip(),
        TOLERANCE,
        *supply,
        "vsense dd d 0",
        instance(1, bias.device, "d", "g", "s", "b", bias.w, bias.l, bias.nf),
        "h1 out 0 vsense 1",
        ".control",
        "op",
        f"let device_gm = abs({probe(1, bias.device, 'gm')})",
        f"let device_id = abs({probe(1, bias.device, 'id')})",
        "print device_gm device_id",
        f"noise v(out) vg lin 2 {SPOT:g} {100 * SPOT:g} 1",
        "setplot noise1",
        f"let device_total = onoise.m.x1.m{model}[0]^2",
        f"let device_flicker = onoise.m.x1.m{model}.1overf[0]^2",
        "print device_total device_flicker",
        ".endc",
        ".end",
        "",
    ])
    names = ["device_gm", "device_id", "device_total", "device_flicker"]
    found = kit.figures(kit.run(deck, folder=folder, name=f"noise_{entry.name}"), names)
    if abs(found["device_id"] - bias.id) > CURRENT_LIMIT * bias.id:
        raise DeviceError(f"{bias} ran at {found['device_id']:.4g} A in the noise deck")
    gain = found["device_gm"] ** 2
    return (found["device_total"] - found["device_flicker"]) / gain, found["device_flicker"] / gain


if __name__ == "__main__":
    # the sweep imports this module, so it is imported here rather than at the top
    from sizing.table_sweep import main
    main()
