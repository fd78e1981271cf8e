import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota.limits.toml"

# ngspice runs are bounded by points, the subprocess limit only catches a hang
RUN_LIMIT_S = 600

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

NOMINAL = {None: "nom", "high": "high", "low": "low"}


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def _tables(path, name):
    """Every [[name]] table of a limits file, at least one."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get(name, [])
    if not entries:
        raise SimError(f"no [[{name}]] in {path}")
    return entries


def corners(path=LIMITS):
    """The locked corners of the amplifier, in the order of the limits file."""
    found = []
    for entry in _tables(path, "corner"):
        found.append(Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=NOMINAL[entry.get("res")],
            cap=NOMINAL[entry.get("cap")],
        ))
    return found


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    sense: str
    bound: float
    stretch: bool


def limits(path=LIMITS):
    """The specification rows of the limits file, each with its one bound."""
    found = {}
    for entry in _tables(path, "spec"):
        bounds = [(sense, entry[key]) for key, sense in (("min", ">="), ("max", "<=")) if key in entry]
        if len(bounds) != 1:
            raise SimError(f"spec row {entry.get('name')} needs exactly one of min and max")
        sense, bound = bounds[0]
        found[entry["name"]] = Limit(entry["name"], entry["figure"], sense, float(bound),
                                     bool(entry.get("stretch", False)))
    return found


def corner(name):
    for entry in corners():
        if entry.name == name:
            return entry
    raise SimError(f"unknown corner {name}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise SimError(f"no sky130A model library under {root}")
    return combined


def header(entry):
    """Model includes for one corner: the process of the FETs and the res and cap corners apart."""
    combined = pdk_root()
    continuous = combined / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{entry.process}.spice",
        f".include {continuous}/parameters_res_{entry.res}.spice",
        f".include {continuous}/parameters_cap_{entry.cap}.spice",
    ]
    for part in ("global", "fet", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines.append(f".temp {entry.temp:g}")
    lines.append(".option num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck, folder=None, name="deck"):
    """Run one ngspice deck in batch mode in a folder of its own and return its output."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="sizing-")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_LIMIT_S,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice did not finish {path}") from error
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise SimError(f"ngspice exited with {done.returncode} on {path}\n{output[-2000:]}")
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return output


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(output, names):
    """Values printed as 'name = value'. A missing or unparsed name is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimError(f"unparsed figure line: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"ngspice printed no {', '.join(missing)}")
    for name, value in found.items():
        if value != value or value in (float("inf"), float("-inf")):
            raise SimError(f"{name} is not a number")
    return found


def positive_ratio(first, second, names, error):
    """first / second, refused with error unless both are positive finite numbers."""
    checked = []
    for name, value in zip(names, (first, second)):
        try:
            number = float(value)
        except (TypeError, ValueError) as cause:
            raise error(f"{name} value {value!r} is missing or not a number") from cause
        if not math.isfinite(number) or number <= 0:
            raise error(f"{name} value {value!r} is not a positive number")
        checked.append(number)
    return checked[0] / checked[1]
