from dataclasses import dataclass

import numpy as np

golden = (np.sqrt(5) - 1) / 2


@dataclass
class Sinusoid:
    amplitude: float
    frequency: float
    phase: float
    reference: float
    offset: float
    residual: float

    def phase_at(self, time):
        return 2 * np.pi * self.frequency * (np.asarray(time) - self.reference) + self.phase


@dataclass
class Line:
    slope: float
    intercept: float
    residual: float


def golden_minimum(cost, lower, upper, iterations=80):
    inner = upper - golden * (upper - lower)
    outer = lower + golden * (upper - lower)
    cost_inner, cost_outer = cost(inner), cost(outer)
    for _ in range(iterations):
        if cost_inner < cost_outer:
            upper, outer, cost_outer = outer, inner, cost_inner
            inner = upper - golden * (upper - lower)
            cost_inner = cost(inner)
        else:
            lower, inner, cost_inner = inner, outer, cost_outer
            outer = lower + golden * (upper - lower)
            cost_outer = cost(outer)
    return (lower + upper) / 2


def fit_line(x, y) -> Line:
    x, y = np.asarray(x, float), np.asarray(y, float)
    basis = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = np.sqrt(np.mean((y - slope * x - intercept) ** 2))
    return Line(slope, intercept, residual)


def fit_sinusoid(time, value, guess, span=0.02) -> Sinusoid:
    time, value = np.asarray(time, float), np.asarray(value, float)
    reference = (time[0] + time[-1]) / 2
    local = time - reference

    def solve(frequency):
        angle = 2 * np.pi * frequency * local
        basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        error = value - basis @ coefficients
        return coefficients, np.mean(error**2)

    # coarse grid keeps the drift over the run under a twentieth of a cycle a step
    step = 0.05 / (time[-1] - time[0])
    count = int(np.ceil(span * guess / step))
    grid = guess + step * np.arange(-count, count + 1)
    costs = [solve(frequency)[1] for frequency in grid]
    best = grid[int(np.argmin(costs))]
    frequency = golden_minimum(lambda f: solve(f)[1], best - step, best + step)

    (cosine, sine, offset), cost = solve(frequency)
    amplitude = np.hypot(cosine, sine)
    return Sinusoid(
        amplitude=amplitude,
        frequency=frequency,
        phase=np.arctan2(-sine, cosine),
        reference=reference,
        offset=offset,
        residual=np.sqrt(cost) / amplitude if amplitude > 0 else np.inf,
    )


@dataclass
class CycleMap:
    transition: np.ndarray
    settled: np.ndarray
    taus: np.ndarray
    residual: float

    @property
    def tau(self) -> float:
        return float(np.max(self.taus))


def fit_cycle_map(runs, period, shared_drive=False) -> CycleMap:
    # a linear circuit switched once per lo cycle, sampled once per cycle, obeys
    # x[n + 1] = M x[n] + u exactly; the runs share M, and each has its own u
    # unless they share one (runs that differ only in their start)
    runs = [np.asarray(run, float) for run in runs]
    states = runs[0].shape[1]
    drives = 1 if shared_drive else len(runs)
    rows, targets = [], []
    for index, run in enumerate(runs):
        inputs = np.zeros((len(run) - 1, drives))
        inputs[:, 0 if shared_drive else index] = 1
        rows.append(np.hstack([run[:-1], inputs]))
        targets.append(run[1:])
    basis, target = np.vstack(rows), np.vstack(targets)
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = np.sqrt(np.mean((target - basis @ coefficients) ** 2))

    transition = coefficients[:states].T
    drive = coefficients[states:]
    settled = np.linalg.solve(np.eye(states) - transition, drive.T).T

    # time constant of each mode; a mode at or outside the unit circle never settles
    radius = np.abs(np.linalg.eigvals(transition))
    with np.errstate(divide="ignore"):
        taus = np.where(radius < 1, -period / np.log(np.minimum(radius, 1 - 1e-15)), np.inf)
    return CycleMap(transition, settled, taus, residual)
