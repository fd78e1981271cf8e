import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from benches import margin, signoff_sim

CONFIG = "signoff/crossings.toml"
LIMITS = "signoff/ota.limits.toml"
PENDING = "signoff/pending"
OUT = "build/crossings"
# the longest benches go first, so that no long run is left to start last
BENCHES = ("step", "loop", "noise", "op")
DEVICES = margin.BENCH
PREFIX = "kagstack:crossings"

# a miss that signoff/pending does not list exits 1; a run that can't be judged exits 2
MISSED = 1
UNJUDGED = 2

MISSED_ROW = re.compile(r"^row \S+, missed", re.M)


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    least: float | None = None
    most: float | None = None

    def share(self, value):
        """The margin of a value as a share of the limit, negative where the value misses."""
        shares = []
        if self.least is not None:
            shares.append((value - self.least) / abs(self.least))
        if self.most is not None:
            shares.append((self.most - value) / abs(self.most))
        return min(shares)

    @property
    def limit(self):
        words = []
        if self.least is not None:
            words.append(f">= {self.least:g}")
        if self.most is not None:
            words.append(f"<= {self.most:g}")
        return ", ".join(words)


SATURATION = Row("saturation", DEVICES, "sat_margin_mv", "mV", least=margin.GOAL_MV)


@dataclass(frozen=True)
class Judged:
    row: Row
    value: float
    device: str = ""

    @property
    def share(self):
        return self.row.share(self.value)


def key(corner, row):
    return f"{PREFIX}:{corner}:{row}"


# files of the project

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error


def binding_rows(path):
    """The rows of the specification that are not stretch rows and read a figure of the study's benches."""
    rows = []
    for entry in read_toml(path).get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if entry.get("stretch") or bench not in BENCHES:
            continue
        name = entry.get("name", entry.get("figure"))
        # such a row is not one figure at each corner, which is all that the study reads
        if {"samples", "at", "corners"} & entry.keys():
            raise CrossingError(f"row {name} holds samples, at or corners, which the study does not run")
        limits = [entry.get(bound) for bound in ("min", "max")]
        if limits == [None, None]:
            raise CrossingError(f"row {name} has neither min nor max")
        for limit in limits:
            if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit == 0):
                raise CrossingError(f"row {name} has the limit {limit!r}, against which no share can be taken")
        rows.append(Row(name, bench, figure, entry.get("unit", ""), *limits))
    if not rows:
        raise CrossingError(f"{path} holds no binding row on the benches {', '.join(BENCHES)}")
    return rows


def corners(config, root):
    """({name: entry} of every corner of the configuration and its includes, names of its own corners)."""
    found, own = {}, []
    for path, table in signoff_sim.tables(config, root, CrossingError):
        for entry in table.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str):
                raise CrossingError(f"{path} has a corner without a name")
            found.setdefault(name, entry)
            if path == root / config:
                own.append(name)
    if not own:
        raise CrossingError(f"{config} names no corner of its own")
    return found, own


def listed(path):
    """The keys of signoff/pending; a missing file lists nothing."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return set()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


# one run of signoff

def signoff():
    found = shutil.which("signoff")
    if found is None:
        raise CrossingError("signoff is not on PATH")
    return found


def command(config, bench, corner, out):
    return [signoff(), "sim", str(config), bench, "--schematic", "--corner", corner, "-j", "1", "--out", str(out)]


def simulate(config, bench, corner, root):
    """(exit status, printed text) of signoff sim for one bench at one corner, in a folder of its own."""
    out = Path(OUT) / corner / bench
    try:
        done = subprocess.run(command(config, bench, corner, out), cwd=root, capture_output=True, text=True,
                              timeout=signoff_sim.RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise CrossingError(f"signoff did not finish {bench} at {corner}") from error
    except OSError as error:
        raise CrossingError(f"signoff could not be started for {bench} at {corner}: {error}") from error
    text = done.stdout + done.stderr
    try:
        (root / out).mkdir(parents=True, exist_ok=True)
        (root / out / "printed.txt").write_text(text)
    except OSError as error:
        raise CrossingError(f"cannot keep what signoff printed in {out}: {error}") from error
    return done.returncode, text


def accepted(status, text, bench, corner):
    """The text of a run that gave its figures. signoff sim exits 1 where one of its own rows is missed, which
    the study judges for itself, so only that exit is let through."""
    if status == 0 or (status == 1 and MISSED_ROW.search(text)):
        return text
    tail = "\n".join(text.strip().splitlines()[-5:])
    raise CrossingError(f"signoff exited with {status} on {bench} at {corner}:\n{tail}")


def figures(text, bench, corner, rows):
    """A Judged for each row of the bench, from signoff's summary line."""
    values = signoff_sim.summary(text, bench, corner, CrossingError)
    judged = []
    for row in rows:
        if row.bench != bench:
            continue
        if row.figure not in values:
            # signoff's summary line shows the first 30 figures of a run and counts the rest
            cut = " among the figures that its line shows" if re.search(r" and \d+ more\s*$", text, re.M) else ""
            raise CrossingError(f"signoff printed no {row.figure} for {bench} at {corner}{cut}")
        judged.append(Judged(row, values[row.figure]))
    return judged


def devices(text, corner, root):
    """The saturation margin of op_devices, from signoff's summary line and the post script's log."""
    try:
        found = margin.corner_reading(text, corner, root)
    except margin.MarginError as error:
        raise CrossingError(f"{error} ({DEVICES} at {corner})") from error
    return [Judged(SATURATION, found.margin_mv, found.device)]


def reading(status, text, bench, corner, rows, root):
    text = accepted(status, text, bench, corner)
    if bench == DEVICES:
        return devices(text, corner, root)
    return figures(text, bench, corner, rows)


# judgement

def least(judged):
    """The item of the least share of its limit."""
    if not judged:
        raise CrossingError("nothing was judged")
    return min(judged, key=lambda item: item.share)


@dataclass
class Verdict:
    listed_misses: list
    unlisted_misses: list
    stale: list

    @property
    def status(self):
        return MISSED if self.unlisted_misses or self.stale else 0


def verdict(results, names, keys):
    """Misses held against the pending keys. results is {corner: [Judged]} and names the items that the study
    judges. A key of a corner that ran, under which nothing misses, is stale."""
    listed_misses, unlisted_misses = [], []
    for corner, judged in results.items():
        for item in judged:
            if item.share < 0:
                (listed_misses if key(corner, item.row.name) in keys else unlisted_misses).append((corner, item))
    missed = {key(corner, item.row.name) for corner, item in listed_misses}
    stale = []
    for entry in sorted(keys - missed):
        if not entry.startswith(PREFIX + ":"):
            continue
        corner, _, name = entry[len(PREFIX) + 1:].partition(":")
        if corner in results and (name not in names or name in {item.row.name for item in results[corner]}):
            stale.append(entry)
    return Verdict(listed_misses, unlisted_misses, stale)


# the table

def shown(value):
    """Four significant digits, trailing zeros kept."""
    places = max(0, 3 - math.floor(math.log10(abs(value)))) if value else 3
    return f"{value:.{places}f}"


def short(device):
    return re.sub(r"\.msky130_fd_pr__\w+$", "", re.sub(r"^m\.xdut\.", "", device))


def passives(entry):
    res, cap = entry.get("res"), entry.get("cap")
    if res is None and cap is None:
        return "nominal"
    return res if res == cap else f"{res}, {cap}"


def table(chosen, entries, rows, results):
    items = rows + [SATURATION]
    head = ["Crossing", "Process", "VDD (V)", "T (C)", "R and C"] + [f"{row.name} ({row.unit})" for row in items]
    head += ["Device", "Least margin"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
             "| limit | | | | | " + " | ".join(row.limit for row in items) + " | | |"]
    for corner in chosen:
        entry = entries[corner]
        judged = {item.row.name: item for item in results.get(corner, [])}
        cells = [corner, str(entry.get("process", "")), f"{entry.get('vdd', '')}", f"{entry.get('temp', '')}",
                 passives(entry)]
        cells += [shown(judged[row.name].value) if row.name in judged else "error" for row in items]
        cells.append(short(judged[SATURATION.name].device) if SATURATION.name in judged else "")
        if len(judged) == len(items):
            worst = least(list(judged.values()))
            cells.append(f"{worst.row.name} {100 * worst.share:.1f} %")
        else:
            cells.append("not judged")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# the command

def run_all(config, chosen, rows, root, jobs):
    """({corner: [Judged]}, [(corner, bench, error)]) over every bench at every chosen corner."""
    work = [(bench, corner) for bench in BENCHES + (DEVICES,) for corner in chosen]
    results, failed = {corner: [] for corner in chosen}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {pool.submit(simulate, config, bench, corner, root): (bench, corner) for bench, corner in work}
        for future in as_completed(started):
            bench, corner = started[future]
            try:
                results[corner] += reading(*future.result(), bench, corner, rows, root)
            except CrossingError as error:
                failed.append((corner, bench, str(error)))
                print(f"{bench} at {corner} error: {error}", flush=True)
    order = {name: position for position, name in enumerate(row.name for row in rows + [SATURATION])}
    for judged in results.values():
        judged.sort(key=lambda item: order[item.row.name])
    return results, failed


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.crossings",
                                     description="op, loop, noise, step and op_devices at every crossing, "
                                                 "held to the binding rows and the saturation goal")
    parser.add_argument("--corner", action="append",
                        help="a corner of the configuration, once for each (default: the configuration's own)")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    parser.add_argument("--limits", default=LIMITS, help=f"the specification (default {LIMITS})")
    parser.add_argument("--pending", default=PENDING, help=f"the pending list (default {PENDING})")
    parser.add_argument("--jobs", type=int, default=cores(), help="runs at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    root = Path.cwd()

    try:
        if args.jobs < 1:
            raise CrossingError(f"--jobs is {args.jobs}")
        rows = binding_rows(root / args.limits)
        entries, own = corners(args.config, root)
        chosen = list(dict.fromkeys(args.corner or own))
        unknown = [corner for corner in chosen if corner not in entries]
        if unknown:
            raise CrossingError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(entries)}")
        keys = listed(root / args.pending)
        signoff()
    except CrossingError as error:
        print(f"error: {error}")
        return UNJUDGED

    runs = len(chosen) * (len(BENCHES) + 1)
    print(f"{runs} runs of signoff sim {args.config} at {len(chosen)} corners, {args.jobs} at once, into {OUT}",
          flush=True)
    start = time.monotonic()
    results, failed = run_all(args.config, chosen, rows, root, args.jobs)
    print(f"the runs took {time.monotonic() - start:.0f} s\n")

    print(table(chosen, entries, rows, results))
    print()
    found = verdict(results, {row.name for row in rows + [SATURATION]}, keys)
    for misses, where in ((found.listed_misses, "listed"), (found.unlisted_misses, "not listed")):
        for corner, item in misses:
            print(f"miss at {corner}: {item.row.name} {shown(item.value)} {item.row.unit} ({item.row.limit})"
                  f"{' at ' + item.device if item.device else ''}, {where} as {key(corner, item.row.name)}")
    for entry in found.stale:
        print(f"{entry} is listed in {args.pending}, but nothing misses under it")

    judged = [(corner, item) for corner, items in results.items() for item in items]
    if failed:
        print(f"crossings FAIL: {len(failed)} of {runs} runs could not be judged")
        return UNJUDGED
    corner, worst = min(judged, key=lambda pair: pair[1].share)
    summary = f"least margin {worst.row.name} {100 * worst.share:.1f} % at {corner}"
    if found.status:
        print(f"crossings FAIL: {len(found.unlisted_misses)} misses not listed, {len(found.stale)} stale rows; {summary}")
        return MISSED
    print(f"crossings PASS: {len(chosen)} corners, {len(found.listed_misses)} listed misses; {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
