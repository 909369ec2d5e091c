import math
from pathlib import Path

import numpy as np

from solver import read_geometries, solve_lossy, solve_static
from solver.lossy import SILICON_UM, SPREAD

TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "geometries.txt"
PAPER = next(g for g in read_geometries(TABLE) if g.name == "paper")
LOSSY_WIDTH_FACTOR = SPREAD * SILICON_UM / PAPER.pitch_um


def relative(a, b):
    return abs(a - b) / abs(b)


def matrix(result):
    (c11, c12), (c21, c22) = result["C"]
    return {"C11": c11, "C12": (c12 + c21) / 2, "C22": c22}


def test_low_frequency_approaches_static():
    static = matrix(solve_static(PAPER))
    static_wide = matrix(solve_static(PAPER, width_factor=LOSSY_WIDTH_FACTOR))
    direct, low = solve_lossy(PAPER, [0.0, 1e6])
    for key in ("C11", "C12", "C22"):
        assert relative(low[key], static[key]) < 0.02
        assert relative(low[key], static_wide[key]) < 1e-4
        assert relative(direct[key], static_wide[key]) < 1e-9
        assert direct["G" + key[1:]] == 0

    omega = 2 * math.pi * low["frequency_hz"]
    for key in ("11", "12", "22"):
        assert abs(low["G" + key]) < 1e-3 * omega * low["C11"]


def test_self_conductance_is_non_negative_over_the_band():
    points = solve_lossy(PAPER, np.geomspace(0.1e9, 20e9, 5))
    for point in points:
        assert point["G11"] >= 0 and point["G22"] >= 0
        assert relative(point["G11"], point["G22"]) < 1e-6

    # a resistive substrate only removes capacitance as the frequency rises
    self_capacitance = [point["C11"] for point in points]
    assert all(later < earlier for earlier, later in zip(self_capacitance, self_capacitance[1:]))


def test_lossy_box_is_wide_enough():
    default, = solve_lossy(PAPER, [10e9])
    doubled, = solve_lossy(PAPER, [10e9], width_factor=2 * LOSSY_WIDTH_FACTOR)
    for key in ("G11", "G12", "C11", "C12"):
        assert relative(doubled[key], default[key]) < 0.01
