from pathlib import Path

import pytest

from solver import read_geometries, solve_static

TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "geometries.txt"
GEOMETRIES = {g.name: g for g in read_geometries(TABLE)}

# the default grid is bounded by its node count, as the self-tests took 86 of their 120 CPU-seconds
# single-threaded when it had 86,814 nodes
DEFAULT_GRID_NODES = 88_000


def relative(a, b):
    return abs(a - b) / abs(b)


@pytest.fixture(scope="module")
def metal2():
    return solve_static(GEOMETRIES["metal2_pair"])


def test_refinement_changes_metal2_by_under_one_percent(metal2):
    finer = solve_static(GEOMETRIES["metal2_pair"], refinement=2.0)
    assert finer["grid"]["nx"] > 1.8 * metal2["grid"]["nx"]
    for key in ("cg1", "cg2", "cm"):
        assert relative(finer[key], metal2[key]) < 0.01


def test_box_doubling_changes_metal2_by_under_one_percent(metal2):
    doubled = solve_static(GEOMETRIES["metal2_pair"], width_factor=40, height_factor=40)
    assert doubled["box"]["width_um"] == pytest.approx(2 * metal2["box"]["width_um"])
    assert doubled["box"]["height_um"] == pytest.approx(2 * metal2["box"]["height_um"])
    for key in ("cg1", "cg2", "cm"):
        assert relative(doubled[key], metal2[key]) < 0.01


def test_result_layout(metal2):
    assert metal2["name"] == "metal2_pair"
    assert metal2["box"]["width_um"] >= 20 * max(GEOMETRIES["metal2_pair"].pitch_um, 2.0)
    assert metal2["box"]["height_um"] >= 20 * 2.0
    (c11, c12), (c21, c22) = metal2["C"]
    assert c11 > 0 and c22 > 0 and c12 < 0 and c21 < 0
    assert metal2["cg1"] > 0 and metal2["cm"] > 0
    assert metal2["grid"]["nx"] * metal2["grid"]["ny"] < DEFAULT_GRID_NODES


@pytest.mark.parametrize("name", ["paper", "metal2_pair", "topmetal1_pair"])
def test_symmetric_pair(name):
    result = solve_static(GEOMETRIES[name])
    assert relative(result["cg1"], result["cg2"]) < 1e-6
    assert result["asymmetry"] < 1e-6


@pytest.mark.parametrize("name", ["asymmetric", "metal2_unequal", "metal4_unequal"])
def test_asymmetric_pair_and_its_mirror(name):
    geometry = GEOMETRIES[name]
    result = solve_static(geometry)
    mirrored = solve_static(geometry.mirrored())

    wider_first = geometry.w1_um > geometry.w2_um
    assert (result["cg1"] > result["cg2"]) == wider_first
    assert (mirrored["cg1"] > mirrored["cg2"]) != wider_first
    assert relative(mirrored["cg1"], result["cg2"]) < 1e-6
    assert relative(mirrored["cg2"], result["cg1"]) < 1e-6
    assert relative(mirrored["cm"], result["cm"]) < 1e-6
    assert result["asymmetry"] < 1e-6
