import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from benches import signoff_sim

GOAL = Fraction(1, 5)
CONFIG = "signoff/ota.toml"
BENCH = "step_devices"
FIGURES = ("m4_min_ua", "m4_quiescent_ua")

# a missed goal exits 1, so that make can hold it to its pending row; a run that can't be judged exits 2
MISSED = 1
UNJUDGED = 2


class CurrentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    minimum_ua: float
    quiescent_ua: float

    @property
    def ratio(self):
        # the printed decimals are compared exactly, so that 20 % of the quiescent current is met at 20 %
        return Fraction(repr(self.minimum_ua)) / Fraction(repr(self.quiescent_ua))


def summary(text, corner):
    """The least and the quiescent M4 current of signoff's summary line at one corner."""
    values = signoff_sim.summary(text, BENCH, corner, CurrentError)
    for name in FIGURES:
        if name not in values:
            raise CurrentError(f"signoff printed no {name} at {corner}")
    if values["m4_quiescent_ua"] <= 0:
        raise CurrentError(f"m4_quiescent_ua is {values['m4_quiescent_ua']:g} at {corner}, not a current to hold against")
    return Reading(values["m4_min_ua"], values["m4_quiescent_ua"])


def judge(readings):
    """(passed, corner of the least ratio) over {corner: Reading}."""
    if not readings:
        raise CurrentError("no corner was read")
    worst = min(readings, key=lambda corner: readings[corner].ratio)
    return readings[worst].ratio >= GOAL, worst


def percent(ratio):
    return f"{100 * float(ratio):.5g}"


def run_corner(config, corner, root):
    return summary(signoff_sim.printed(config, BENCH, corner, root, CurrentError), corner)


def row(found):
    return f"{found.minimum_ua:11.5g} {found.quiescent_ua:15.5g} {percent(found.ratio):>10}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.m4_current",
                                     description=f"least M4 current of the step against {percent(GOAL)} % of its quiescent current")
    parser.add_argument("--corner", action="append", help="a corner of the configuration, once for each (default: all)")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    args = parser.parse_args(argv)
    root = Path.cwd()

    try:
        corners = signoff_sim.chosen_corners(args.corner, args.config, root, CurrentError)
    except CurrentError as error:
        print(f"error: {error}")
        return UNJUDGED

    print(f"{'corner':<10} {'least (uA)':>11} {'quiescent (uA)':>15} {'ratio (%)':>10}")
    readings, failed = signoff_sim.read_corners(corners, lambda corner: run_corner(args.config, corner, root), row, CurrentError)

    if failed:
        print(f"m4 current FAIL: no reading at {', '.join(failed)}")
        return UNJUDGED
    passed, worst = judge(readings)
    verdict = "PASS" if passed else "FAIL"
    print(f"m4 current {verdict}: least {percent(readings[worst].ratio)} % of the quiescent current at {worst} "
          f"(goal {percent(GOAL)} %)")
    return 0 if passed else MISSED


if __name__ == "__main__":
    sys.exit(main())
