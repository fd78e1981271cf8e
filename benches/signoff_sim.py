import math
import re
import shutil
import subprocess
import tomllib

# only catches a hung signoff, which ends a deck itself after 30 minutes
RUN_LIMIT_S = 3600


def printed(config, bench, corner, root, error):
    """What `signoff sim` prints for one bench at one corner on the schematic; error is raised on a
    missing signoff, a hang or a non-zero exit."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise error("signoff is not on PATH")
    command = [signoff, "sim", str(config), bench, "--schematic", "--corner", corner, "-j", "1"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as cause:
        raise error(f"signoff did not finish {bench} at {corner}") from cause
    text = done.stdout + done.stderr
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise error(f"signoff exited with {done.returncode} on {bench} at {corner}:\n{tail}")
    return text


def number(name, word, error):
    try:
        value = float(word)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not a number: {word!r}") from cause
    if not math.isfinite(value):
        raise error(f"{name} is not finite: {word!r}")
    return value


def summary(text, bench, corner, error):
    """{figure: value} of signoff's one line 'BENCH CORNER: a=1, b=2'."""
    label = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise error(f"signoff printed {len(lines)} lines for {bench} at {corner}, not one")
    values = {}
    for name, word in re.findall(r"(\w+)=([^\s,]*)", lines[0][len(label):]):
        if name in values:
            raise error(f"{name} is printed twice for {bench} at {corner}")
        values[name] = number(name, word, error)
    return values


def tables(config, root, error):
    """(path, table) of a signoff configuration and of every file that it includes, all paths from the root."""
    found, waiting, seen = [], [root / config], set()
    while waiting:
        path = waiting.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as cause:
            raise error(f"cannot read {path}: {cause}") from cause
        found.append((path, table))
        included = table.get("include", [])
        waiting += [root / name for name in ([included] if isinstance(included, str) else included)]
    return found


def corners(config, root, error):
    """Corner names of a signoff configuration and of the files it includes."""
    names = [entry.get("name") for _, table in tables(config, root, error) for entry in table.get("corner", [])]
    if not names:
        raise error(f"{config} names no corner")
    return names


def chosen_corners(asked, config, root, error):
    """The corners asked for, or else all of the configuration's, each of them one it names."""
    known = corners(config, root, error)
    chosen = asked or known
    unknown = [corner for corner in chosen if corner not in known]
    if unknown:
        raise error(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    return chosen


def read_corners(chosen, run, row, error):
    """({corner: reading}, corners that could not be read), printing a row for each corner. run(corner) raises
    error where the corner can't be read."""
    readings, failed = {}, []
    for corner in chosen:
        try:
            readings[corner] = run(corner)
        except error as cause:
            failed.append(corner)
            print(f"{corner:<10} error: {cause}")
            continue
        print(f"{corner:<10} {row(readings[corner])}")
    return readings, failed
