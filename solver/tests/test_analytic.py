import math

import numpy as np
import pytest
from scipy.constants import epsilon_0

from solver import Geometry
from solver.grid import GROUND, graded_axis
from solver.laplace import solve_fixed, solve_pair

# a staircase circle lies inside the true one, so its capacitance comes out about 1% low at this size
CELLS_PER_RADIUS = 50
EPS = 2.5


def relative(a, b):
    return abs(a - b) / abs(b)


def uniform(x, y, value):
    return np.full((x.size - 1, y.size - 1), value)


def test_graded_axis_keeps_breaks_growth_and_minimum():
    axis = graded_axis([-40.0, -1.0, 0.0, 3.0, 40.0], [-1.0, 0.0, (2.5, 3.0)], 0.01, 1.2, [1, 30, 1, 1])
    for value in (-40.0, -1.0, 0.0, 3.0, 40.0):
        assert value in axis
    steps = np.diff(axis)
    assert steps.min() > 0
    assert np.max(np.maximum(steps[1:] / steps[:-1], steps[:-1] / steps[1:])) <= 1.2 + 1e-9
    assert np.count_nonzero((axis > -1.0) & (axis < 0.0)) >= 29
    inside = steps[(axis[:-1] >= 2.5) & (axis[1:] <= 3.0)]
    assert np.allclose(inside, inside[0]) and inside[0] <= 0.01


def test_parallel_plate_limit():
    h = 1.0
    excess = {}
    for ratio in (25, 50):
        strip = Geometry("plate", ratio * h, ratio * h, h, 0.02 * h, h, 3.9, 1.0)
        mesh, solution = solve_pair(strip)
        plate = epsilon_0 * 3.9 * ratio
        cg1 = solution.capacitance[0, 0] + solution.capacitance[0, 1]
        excess[ratio] = cg1 / plate - 1

        # the field under the middle of the strip is uniform, which the stencil reproduces exactly
        charges = solution.node_charges.sum(axis=0)
        i = int(np.argmin(abs(mesh.x + (strip.s_um + strip.w1_um) / 2)))
        j = int(np.flatnonzero(mesh.y == h)[0])
        density = charges[i, j] / ((mesh.x[i + 1] - mesh.x[i - 1]) / 2)
        assert relative(density, epsilon_0 * 3.9 / h) < 1e-6

    # the fringe is a fixed amount per edge, so its share halves with the width
    assert 0 < excess[50] < 0.03
    assert excess[50] / excess[25] == pytest.approx(0.5, abs=0.05)


def test_circle_over_plane():
    r, centre = 1.0, 2.0
    reach = 20 * centre
    x = graded_axis([-reach, reach], [(-r, r)], r / CELLS_PER_RADIUS, 1.1)
    y = graded_axis([0.0, reach], [(0.0, centre + r)], r / CELLS_PER_RADIUS, 1.1)
    X, Y = np.meshgrid(x, y, indexing="ij")
    labels = np.zeros(X.shape, dtype=np.int8)
    labels[X**2 + (Y - centre) ** 2 <= r**2] = 1
    labels[:, 0] = GROUND

    capacitance = solve_fixed(x, y, uniform(x, y, EPS), labels, 1).capacitance[0, 0]
    exact = 2 * math.pi * epsilon_0 * EPS / math.acosh(centre / r)
    assert relative(capacitance, exact) < 0.02


def test_coaxial_line():
    a, b = 1.0, 3.0
    x = graded_axis([-1.5 * b, 1.5 * b], [(-b, b)], a / CELLS_PER_RADIUS, 1.1)
    X, Y = np.meshgrid(x, x, indexing="ij")
    radius = np.hypot(X, Y)
    labels = np.zeros(X.shape, dtype=np.int8)
    labels[radius <= a] = 1
    labels[radius >= b] = GROUND

    capacitance = solve_fixed(x, x, uniform(x, x, EPS), labels, 1).capacitance[0, 0]
    exact = 2 * math.pi * epsilon_0 * EPS / math.log(b / a)
    assert relative(capacitance, exact) < 0.02


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("layout", ["side_by_side", "stacked"])
def test_two_dielectric_plates_are_exact(layout, turned):
    width, gap, cut = 3.0, 1.0, 0.4
    x = np.unique(np.concatenate((np.geomspace(0.01, width, 17) - 0.01, [1.2, width])))
    y = np.unique(np.concatenate((np.linspace(0.0, gap, 9), [cut])))
    labels = np.zeros((x.size, y.size), dtype=np.int8)
    labels[:, 0] = GROUND
    labels[:, -1] = 1
    middle_x, middle_y = np.meshgrid((x[:-1] + x[1:]) / 2, (y[:-1] + y[1:]) / 2, indexing="ij")
    if layout == "side_by_side":
        permittivity = np.where(middle_x < 1.2, 3.9, 1.0)
        exact = epsilon_0 * (3.9 * 1.2 + 1.0 * (width - 1.2)) / gap
    else:
        permittivity = np.where(middle_y < cut, 3.9, 1.0)
        exact = epsilon_0 * width / (cut / 3.9 + (gap - cut) / 1.0)

    # the same problem turned a quarter, so the other stencil direction carries the flux
    if turned:
        x, y, labels, permittivity = y, x, labels.T, permittivity.T
    capacitance = solve_fixed(x, y, permittivity, labels, 1).capacitance[0, 0]
    assert relative(capacitance, exact) < 1e-9
