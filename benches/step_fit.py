import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WAVE = "step_wave.txt"
COLUMNS = ("time", "vdiff", "reset")

# The fitted part of an edge starts after the last point whose error from the end of the amplify
# phase exceeds 5 % of the step, so that the slew and the large-signal start of the linear part
# stay out of the fit. Time in the fit runs from that point, so an amplitude is the term's size
# there. A second fit from 10 % must find the same two terms.
FIT_FROM = 0.05
CHECK_FROM = 0.10
AGREEMENT = 0.05

MIN_POINTS = 20
MIN_STEP_V = 1e-3

# a resolved term is at least this share of the step where the fit starts, and its amplitude and
# time constant have standard errors under 5 %
RESOLUTION = 1e-4
RELATIVE_ERROR = 0.05

# time constants searched, as shares of the fitted span, and the least ratio of two, as a logarithm
SHORTEST = 1 / 300
LONGEST = 2.0
SEPARATION = math.log(1.2)
GRID = 40

ITERATIONS = 200
STATIONARY = 1e-6


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Term:
    amp_pct: float
    tau_ns: float


@dataclass(frozen=True)
class Edge:
    direction: str
    fit_start_ns: float
    fast: Term
    tail: Term | None
    misfit_pct: float


# the wave file

def read_wave(path):
    """(time, vdiff, reset) from ngspice's wrdata with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")

    header = [name.lower() for name in lines[0][1]]
    for name in COLUMNS:
        if header.count(name) != 1:
            raise FitError(f"the header of {path} holds {header.count(name)} columns named {name}, not one")
    picked = [header.index(name) for name in COLUMNS]

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise FitError(f"line {number} of {path} has {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise FitError(f"line {number} of {path} is not numeric: {' '.join(words)!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"line {number} of {path} holds a value that is not finite")
        rows.append([values[index] for index in picked])
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path} holds {len(rows)} points")

    time, vdiff, reset = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise FitError(f"time runs backwards in {path}")
    return time, vdiff, reset


# amplify phases

def phases(reset):
    """[(before, first, last)] point indices of each amplify phase that follows a reset phase: the last
    reset point before it and its first and last points.

    A point is high above 90 % of the reset swing and low below 10 %. A phase runs from its first low
    point to its last, and ends at the next high point, which must exist."""
    bottom, top = float(reset.min()), float(reset.max())
    swing = top - bottom
    if swing <= 1e-9 * max(1.0, abs(top)):
        raise FitError("reset never changes, so the wave has no edge")
    high = reset >= bottom + 0.9 * swing
    low = reset <= bottom + 0.1 * swing

    found, index, count = [], 0, len(reset)
    while index < count:
        if high[index]:
            index += 1
            continue
        start = index
        while index < count and not high[index]:
            index += 1
        lows = np.flatnonzero(low[start:index])
        if start == 0 or len(lows) == 0:
            continue
        if index == count:
            raise FitError("the wave ends inside an amplify phase")
        found.append((start - 1, start + int(lows[0]), start + int(lows[-1])))
    if not found:
        raise FitError("the wave has no edge, no amplify phase after a reset phase")
    return found


def edge_instant(time, reset, before, first):
    """Time at which reset falls through half its swing between the two points."""
    middle = (reset.min() + reset.max()) / 2
    index = before
    while reset[index + 1] >= middle:
        index += 1
    share = (reset[index] - middle) / (reset[index] - reset[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


# exponential fits

@dataclass(frozen=True)
class Solution:
    parameters: np.ndarray
    cost: float
    status: str


@dataclass(frozen=True)
class Limits:
    shortest: float
    longest: float
    separation: float


def weights(time):
    """Trapezoidal weights that sum to 1, so that the fit does not favour where the simulator stepped finely."""
    spans = np.diff(time)
    found = np.zeros_like(time)
    found[:-1] += spans / 2
    found[1:] += spans / 2
    return found / found.sum()


def basis(time, logs):
    return np.column_stack([np.ones_like(time)] + [np.exp(-time / math.exp(log)) for log in logs])


def projected(time, error, root, logs):
    """(linear, residual, jacobian) for given log time constants: the least-squares offset and
    amplitudes, the weighted residual, and Kaufman's Jacobian of the residual over the logs."""
    weighted = basis(time, logs) * root[:, None]
    linear, *_ = np.linalg.lstsq(weighted, error * root, rcond=None)
    residual = weighted @ linear - error * root
    derivatives = np.column_stack([linear[1 + term] * weighted[:, 1 + term] * time / math.exp(log)
                                   for term, log in enumerate(logs)])
    orthonormal, _ = np.linalg.qr(weighted)
    jacobian = derivatives - orthonormal @ (orthonormal.T @ derivatives)
    return linear, residual, jacobian


def grid_start(time, error, root, terms, limits):
    """Log time constants at the best point of a logarithmic grid between the limits."""
    grid = np.log(np.geomspace(limits.shortest, limits.longest, GRID))
    if terms == 1:
        choices = [(log,) for log in grid]
    else:
        choices = [(first, second) for first in grid for second in grid if second - first >= limits.separation]
    costs = []
    for logs in choices:
        weighted = basis(time, logs) * root[:, None]
        linear, *_ = np.linalg.lstsq(weighted, error * root, rcond=None)
        residual = weighted @ linear - error * root
        costs.append(float(residual @ residual))
    return np.array(choices[int(np.argmin(costs))])


def clamp(logs, limits):
    """Log time constants moved inside the limits and apart."""
    held = np.clip(logs, math.log(limits.shortest), math.log(limits.longest))
    if len(held) == 2 and held[1] - held[0] < limits.separation:
        middle = min(max(held.mean(), math.log(limits.shortest) + limits.separation / 2),
                     math.log(limits.longest) - limits.separation / 2)
        held = np.array([middle - limits.separation / 2, middle + limits.separation / 2])
    return held


def pressed(logs, gradient, limits):
    """A flag for each log time constant that sits on a limit and that the fit pushes further out."""
    edge = 1e-9
    found = ((logs <= math.log(limits.shortest) + edge) & (gradient > 0)) | \
            ((logs >= math.log(limits.longest) - edge) & (gradient < 0))
    if len(logs) == 2 and logs[1] - logs[0] <= limits.separation + edge and gradient[1] > gradient[0]:
        found[:] = True
    return found


def stationary(jacobian, residual, free):
    """Every free column of the Jacobian at right angles to the residual, to within STATIONARY."""
    size = math.sqrt(float(residual @ residual))
    columns = jacobian[:, free]
    if size == 0 or columns.shape[1] == 0:
        return True
    norms = np.linalg.norm(columns, axis=0)
    cosines = np.abs(columns.T @ residual) / np.where(norms > 0, norms * size, np.inf)
    return bool(np.all(cosines < STATIONARY))


def levenberg_marquardt(time, error, root, logs, limits):
    """Weighted least-squares fit of an offset and exponentials, the amplitudes solved for each set
    of time constants and the time constants held inside the limits. The status is converged,
    escaped (the best fit lies on a limit) or stalled."""
    logs = clamp(np.asarray(logs, dtype=float), limits)
    linear, residual, jacobian = projected(time, error, root, logs)
    cost = float(residual @ residual)
    damping = 1e-3

    for _ in range(ITERATIONS):
        gradient = jacobian.T @ residual
        held = pressed(logs, gradient, limits)
        free = ~held
        status = "escaped" if held.any() else "converged"
        if stationary(jacobian, residual, free):
            return Solution(np.concatenate([linear, logs]), cost, status)

        normal = jacobian[:, free].T @ jacobian[:, free]
        while damping < 1e12:
            step = np.zeros_like(logs)
            try:
                step[free] = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient[free])
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = clamp(logs + step, limits)
            trial_linear, trial_residual, trial_jacobian = projected(time, error, root, trial)
            trial_cost = float(trial_residual @ trial_residual)
            if math.isfinite(trial_cost) and trial_cost < cost:
                logs, linear, residual, jacobian, cost = trial, trial_linear, trial_residual, trial_jacobian, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        else:
            return Solution(np.concatenate([linear, logs]), cost, "stalled")
    return Solution(np.concatenate([linear, logs]), cost, "stalled")


def relative_errors(time, root, solution, terms):
    """Standard errors of the amplitudes (relative) and of the log time constants from the residual
    spread, or None where the fit cannot tell its parameters apart."""
    parameters = solution.parameters
    logs = parameters[1 + terms:]
    weighted = basis(time, logs) * root[:, None]
    amplitudes = parameters[1:1 + terms]
    derivatives = [amplitudes[term] * weighted[:, 1 + term] * time / math.exp(log) for term, log in enumerate(logs)]
    jacobian = np.column_stack([weighted] + derivatives)
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * solution.cost / (len(time) - len(parameters))
    except np.linalg.LinAlgError:
        return None
    spread = np.sqrt(np.abs(np.diag(covariance)))
    if not np.all(np.isfinite(spread)) or np.any(amplitudes == 0):
        return None
    return np.concatenate([spread[1:1 + terms] / np.abs(amplitudes), spread[1 + terms:]])


def terms_of(solution, terms):
    """[(amplitude, tau)] from the fastest term to the slowest."""
    parameters = solution.parameters
    return sorted(zip(parameters[1:1 + terms].tolist(), np.exp(parameters[1 + terms:]).tolist()),
                  key=lambda term: term[1])


def fit(time, error):
    """(single, double) fits of the error in shares of the step over nanoseconds from the start of the
    fitted part, each ([(amplitude, tau)], largest residual), double None unless both terms are resolved."""
    root = np.sqrt(weights(time))
    span = time[-1] - time[0]
    shortest = max(SHORTEST * span, 2 * float(np.median(np.diff(time))))
    limits = Limits(shortest, LONGEST * span, SEPARATION)

    def misfit(solution, terms):
        fitted = basis(time, solution.parameters[1 + terms:]) @ solution.parameters[:1 + terms]
        return float(np.max(np.abs(fitted - error)))

    one = levenberg_marquardt(time, error, root, grid_start(time, error, root, 1, limits), limits)
    if one.status == "stalled":
        raise FitError("the fit of one exponential did not converge")
    if one.status == "escaped":
        raise FitError("the fit of one exponential runs to a limit of its time constant")
    single = terms_of(one, 1)
    if not shortest <= single[0][1] <= span:
        raise FitError(f"the fit of one exponential gives {single[0][1]:.4g} ns, outside the fitted {span:.4g} ns")

    two = levenberg_marquardt(time, error, root, grid_start(time, error, root, 2, limits), limits)
    if two.status == "stalled":
        raise FitError("the fit of two exponentials did not converge")
    double = terms_of(two, 2)
    spread = relative_errors(time, root, two, 2) if two.status == "converged" else None
    resolved = (spread is not None and bool(np.all(spread <= RELATIVE_ERROR))
                and all(abs(amplitude) >= RESOLUTION and shortest <= tau <= span for amplitude, tau in double))
    return (single, misfit(one, 1)), ((double, misfit(two, 2)) if resolved else None)


def fit_from(time, share, first, limit):
    """(nanoseconds from the start, error) of the points after the last one outside the limit."""
    outside = np.flatnonzero(np.abs(share) > limit)
    start = int(outside[-1]) + 1 if len(outside) else 0
    return (time[first + start:first + len(share)] - time[first + start]) * 1e9, share[start:]


def agree(terms, others, shift):
    """Two resolved fits whose time constants and amplitudes, carried over the shift of their starts, match."""
    for (amplitude, tau), (other_amplitude, other_tau) in zip(terms, others):
        if abs(other_tau / tau - 1) > AGREEMENT:
            return False
        if abs(other_amplitude / (amplitude * math.exp(-shift / tau)) - 1) > AGREEMENT:
            return False
    return True


def fit_edge(time, vdiff, reset, before, first, last):
    """The fit of one amplify phase."""
    instant = edge_instant(time, reset, before, first)
    end = float(vdiff[last])
    step = end - float(vdiff[before])
    if abs(step) < MIN_STEP_V:
        raise FitError(f"the edge at {instant * 1e9:.4g} ns steps by {step * 1e3:.3g} mV")

    share = (vdiff[first:last + 1] - end) / step
    elapsed, error = fit_from(time, share, first, FIT_FROM)
    if len(elapsed) < MIN_POINTS:
        raise FitError(f"the edge at {instant * 1e9:.4g} ns has {len(elapsed)} points after the slew")
    if elapsed[-1] <= 0:
        raise FitError(f"the edge at {instant * 1e9:.4g} ns spans no time after the slew")
    start_ns = float(time[last + 1 - len(elapsed)] - instant) * 1e9
    single, double = fit(elapsed, error)

    # Two terms count as resolved only if a fit from an earlier start finds them again, because a
    # response that is not two real exponentials can give a second term that moves with the start.
    # A check fit that does not converge or resolve confirms nothing.
    if double is not None:
        check_elapsed, check_error = fit_from(time, share, first, CHECK_FROM)
        check_ns = float(time[last + 1 - len(check_elapsed)] - instant) * 1e9
        try:
            check = fit(check_elapsed, check_error)[1]
        except FitError:
            check = None
        if check is None or not agree(double[0], check[0], check_ns - start_ns):
            double = None
    terms, misfit = double if double is not None else single
    resolved = double is not None

    # amplitudes are positive for a term that approaches the final value from the side of the start
    shown = [Term(-100 * amplitude, tau) for amplitude, tau in terms]
    return Edge(
        direction="rise" if step > 0 else "fall",
        fit_start_ns=start_ns,
        fast=shown[0],
        tail=shown[1] if resolved else None,
        misfit_pct=100 * misfit,
    )


def fit_wave(path):
    time, vdiff, reset = read_wave(path)
    edges = [fit_edge(time, vdiff, reset, *phase) for phase in phases(reset)]
    directions = [edge.direction for edge in edges]
    for direction in ("rise", "fall"):
        if directions.count(direction) > 1:
            raise FitError(f"the wave has {directions.count(direction)} {direction} edges, and each direction is printed once")
    return edges


# figures

def figures(edges):
    """[(name, value)] to print: the worse edge's figures, then each edge's under its direction."""
    found = []
    resolved = all(edge.tail is not None for edge in edges)
    found.append(("tail_resolved", 1 if resolved else 0))
    if resolved:
        worst = max(edges, key=lambda edge: abs(edge.tail.amp_pct))
        found += [("tail_tau_ns", worst.tail.tau_ns), ("tail_amp_pct", worst.tail.amp_pct),
                  ("fast_tau_ns", worst.fast.tau_ns)]
    else:
        # with an unresolved tail there is no worse tail, so the longer main time constant is given
        found.append(("fast_tau_ns", max(edge.fast.tau_ns for edge in edges)))

    for edge in edges:
        prefix = edge.direction
        found.append((f"{prefix}_tail_resolved", 0 if edge.tail is None else 1))
        if edge.tail is not None:
            found += [(f"{prefix}_tail_tau_ns", edge.tail.tau_ns), (f"{prefix}_tail_amp_pct", edge.tail.amp_pct)]
        found += [(f"{prefix}_fast_tau_ns", edge.fast.tau_ns), (f"{prefix}_fit_start_ns", edge.fit_start_ns),
                  (f"{prefix}_misfit_pct", edge.misfit_pct)]
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("Error: SIGNOFF_DIR is not set")
        return 1
    try:
        edges = fit_wave(folder / WAVE)
    except FitError as error:
        print(f"Error: {error}")
        return 1

    for name, value in figures(edges):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
