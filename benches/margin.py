import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# the post script imports this file from benches/ itself, where the package name is not on the path
try:
    from benches import signoff_sim
except ImportError:
    import signoff_sim

GOAL_MV = 50.0
CONFIG = "signoff/ota.toml"
BENCH = "op_devices"
SWITCH_BLOCK = "cmfb"
SWITCHES = ("xsn", "xsp", "xin", "xip")


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    margin_mv: float
    device: str
    devices: int


# ngspice's show output, one device at a time

DEVICE_HEAD = re.compile(r"^(m\.\S+):\s*$", re.I)
PARAMETER = re.compile(r"^\s+(vds|vdsat)\s+(\S+)\s*$", re.I)


def shown_devices(text):
    """{device: (vds, vdsat)} from 'show m : vds vdsat' with altshow set."""
    found, current = {}, None
    for line in text.splitlines():
        head = DEVICE_HEAD.match(line)
        if head:
            current = head.group(1).lower()
            if current in found:
                raise MarginError(f"device {current} is listed twice")
            found[current] = {}
            continue
        parameter = PARAMETER.match(line)
        if parameter and current is not None:
            try:
                found[current][parameter.group(1).lower()] = float(parameter.group(2))
            except ValueError as error:
                raise MarginError(f"unparsed value for {current}: {line.strip()!r}") from error
    if not found:
        raise MarginError("the device listing holds no MOS device")
    devices = {}
    for name, values in found.items():
        if set(values) != {"vds", "vdsat"}:
            raise MarginError(f"device {name} has no vds or no vdsat")
        if not all(math.isfinite(value) for value in values.values()):
            raise MarginError(f"device {name} has a value that is not finite")
        devices[name] = (values["vds"], values["vdsat"])
    return devices


def switch_blocks(netlist):
    """Instance names of the switch block, in every subcircuit of a netlist."""
    text = re.sub(r"\n\+", " ", netlist)
    found = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == SWITCH_BLOCK:
            found.add(words[0].lower())
    return found


def is_switch(device, blocks):
    """A device of the switch block whose instance name marks it as a switch or a phase inverter."""
    parts = device.lower().split(".")
    return len(parts) >= 4 and parts[-3] in blocks and parts[-2].startswith(SWITCHES)


def least_margin(devices, blocks):
    """(margin in mV, device, devices judged, switches left out) over every device but the switches."""
    judged = {name: values for name, values in devices.items() if not is_switch(name, blocks)}
    if not judged:
        raise MarginError("no device is left to judge")

    # ngspice gives vds and vdsat in the device's own sense, positive for a pmos that conducts from
    # source to drain, and vds negative where drain and source work the other way round
    margins = {name: (abs(vds) - abs(vdsat)) * 1e3 for name, (vds, vdsat) in judged.items()}
    device = min(margins, key=lambda name: (margins[name], name))
    return margins[device], device, len(judged), len(devices) - len(judged)


# printed figures

FIGURE = re.compile(r"^\s*(sat_margin_mv|sat_devices)\s*=\s*(\S*)\s*$")
DEVICE_LINE = re.compile(r"^\s*sat_device\s+(\S+)\s*$")


def _number(name, word):
    return signoff_sim.number(name, word, MarginError)


def _checked(values, device):
    for name in ("sat_margin_mv", "sat_devices"):
        if name not in values:
            raise MarginError(f"no {name} was printed")
    if values["sat_devices"] < 1:
        raise MarginError(f"sat_devices is {values['sat_devices']:g}, so no device was judged")
    if values["sat_devices"] != int(values["sat_devices"]):
        raise MarginError(f"sat_devices is {values['sat_devices']:g}, not a count")
    if device is None:
        raise MarginError("no sat_device line names the device")
    return Reading(values["sat_margin_mv"], device, int(values["sat_devices"]))


def reading(text):
    """The margin, device and count that the post script printed for one corner."""
    values, devices = {}, []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure:
            if figure.group(1) in values:
                raise MarginError(f"{figure.group(1)} was printed twice")
            values[figure.group(1)] = _number(figure.group(1), figure.group(2))
        named = DEVICE_LINE.match(line)
        if named:
            devices.append(named.group(1))
    if len(devices) > 1:
        raise MarginError("more than one sat_device line")
    return _checked(values, devices[0] if devices else None)


def summary(text, corner):
    """{figure: value} of signoff's summary line for the bench at one corner."""
    values = signoff_sim.summary(text, BENCH, corner, MarginError)
    for name in ("sat_margin_mv", "sat_devices"):
        if name not in values:
            raise MarginError(f"signoff printed no {name} at {corner}")
    return {name: values[name] for name in ("sat_margin_mv", "sat_devices")}


def runs_folder(text):
    found = re.findall(r"runs in (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MarginError("signoff did not say where its runs are")
    return Path(found[0])


def corner_reading(printed, corner, root):
    """The reading of one corner, from signoff's output and the post script's log, which must agree."""
    values = summary(printed, corner)
    log = root / runs_folder(printed) / BENCH / corner / "post.log"
    try:
        posted = reading(log.read_text())
    except OSError as error:
        raise MarginError(f"no post script log at {log}") from error
    # signoff rounds to five significant digits
    if not math.isclose(values["sat_margin_mv"], posted.margin_mv, rel_tol=1e-4, abs_tol=1e-3):
        raise MarginError(f"signoff printed {values['sat_margin_mv']:g} mV and {log} holds {posted.margin_mv:g} mV")
    if values["sat_devices"] != posted.devices:
        raise MarginError(f"signoff printed {values['sat_devices']:g} devices and {log} holds {posted.devices}")
    return posted


def judge(readings):
    """(passed, corner of the least margin) over {corner: Reading}."""
    if not readings:
        raise MarginError("no corner was read")
    worst = min(readings, key=lambda corner: readings[corner].margin_mv)
    return readings[worst].margin_mv >= GOAL_MV, worst


# the command

def run_corner(config, corner, root):
    return corner_reading(signoff_sim.printed(config, BENCH, corner, root, MarginError), corner, root)


def row(found):
    return f"{found.margin_mv:9.1f} mV  {found.device}  ({found.devices} devices)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.margin",
                                     description=f"least saturation margin of the amplifier against {GOAL_MV:g} mV")
    parser.add_argument("--corner", action="append", help="a corner of the configuration, once for each (default: all)")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    args = parser.parse_args(argv)
    root = Path.cwd()

    try:
        corners = signoff_sim.chosen_corners(args.corner, args.config, root, MarginError)
    except MarginError as error:
        print(f"error: {error}")
        return 1

    readings, failed = signoff_sim.read_corners(corners, lambda corner: run_corner(args.config, corner, root), row, MarginError)

    if failed:
        print(f"saturation margin FAIL: no margin at {', '.join(failed)}")
        return 1
    passed, worst = judge(readings)
    least = readings[worst]
    verdict = "PASS" if passed else "FAIL"
    print(f"saturation margin {verdict}: least {least.margin_mv:.1f} mV at {worst}, {least.device} (goal {GOAL_MV:g} mV)")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
