import numpy as np
import pytest

from ovamix.fit import fit_cycle_map

period = 1 / 2.45e9


def iterate(transition, drive, start, cycles):
    states = [np.asarray(start, float)]
    for _ in range(cycles):
        states.append(transition @ states[-1] + drive)
    return np.array(states)


def test_cycle_map_finds_coupled_settled_values():
    # a slow rotation between I and Q, as charge carried on the rf nodes gives
    transition = np.array([[0.9906, 0.00035], [-0.00035, 0.9906]])
    drives = [np.array([-0.0078, 0.0003]), np.array([0.0006, -0.0078]), np.array([0.0078, -0.0003]), np.array([-0.0006, 0.0078])]
    starts = [[-0.5, 0.5], [-0.5, -0.5], [0.5, -0.5], [0.5, 0.5]]
    runs = [iterate(transition, drive, start, 50) for drive, start in zip(drives, starts)]

    fit = fit_cycle_map(runs, period)

    expected = [np.linalg.solve(np.eye(2) - transition, drive) for drive in drives]
    assert fit.settled == pytest.approx(np.array(expected), abs=1e-9)
    assert fit.tau == pytest.approx(-period / np.log(abs(0.9906 + 0.00035j)), rel=1e-6)
    assert fit.residual < 1e-12


def test_cycle_map_sees_each_mode():
    transition = np.diag([0.99, 0.9])
    runs = [iterate(transition, np.array([0.01, 0.02]), start, 50) for start in ([0, 0], [0.3, -0.2])]
    taus = sorted(fit_cycle_map(runs, period).taus)
    assert taus == pytest.approx([-period / np.log(0.9), -period / np.log(0.99)], rel=1e-6)


def test_cycle_map_that_never_settles_has_infinite_tau():
    transition = np.array([[1.001, 0.0], [0.0, 0.99]])
    runs = [iterate(transition, np.array([0.001, 0.0]), start, 50) for start in ([0, 0], [0.1, 0.1])]
    assert fit_cycle_map(runs, period).tau == np.inf
