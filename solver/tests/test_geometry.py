from pathlib import Path

import pytest

from solver import COLUMNS, Geometry, read_geometries, solve_static
from solver.__main__ import main

TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "geometries.txt"
HEADER = " ".join(COLUMNS)
PAPER_ROW = "paper 2.0 2.0 2.0 0.5 0.5 3.9 1.0 11.8 100"


def table(tmp_path, *lines):
    path = tmp_path / "geometries.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_project_table_has_ten_geometries():
    geometries = read_geometries(TABLE)
    assert len(geometries) == 10
    assert geometries[0] == Geometry("paper", 2.0, 2.0, 2.0, 0.5, 0.5, 3.9, 1.0, 11.8, 100.0)
    assert sum(g.w1_um != g.w2_um for g in geometries) == 3

    header = next(line for line in TABLE.read_text().splitlines() if line.strip() and not line.startswith("#"))
    assert tuple(header.split()) == COLUMNS


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = table(tmp_path, "# a set", "", HEADER, "# the paper", PAPER_ROW, "")
    assert [g.name for g in read_geometries(path)] == ["paper"]


def test_missing_column_names_the_header_line(tmp_path):
    path = table(tmp_path, "# a set", HEADER.replace(" eps_si", ""), "paper 2.0 2.0 2.0 0.5 0.5 3.9 1.0 100")
    with pytest.raises(ValueError, match=r"geometries.txt:2: header lacks column eps_si"):
        read_geometries(path)


def test_non_numeric_value_names_the_line(tmp_path):
    path = table(tmp_path, HEADER, PAPER_ROW, "other 2.0 2.0 two 0.5 0.5 3.9 1.0 11.8 100")
    with pytest.raises(ValueError, match=r"geometries.txt:3: s_um = 'two' is not a number"):
        read_geometries(path)


def test_duplicate_name_names_both_lines(tmp_path):
    path = table(tmp_path, HEADER, PAPER_ROW, "# again", PAPER_ROW)
    with pytest.raises(ValueError, match=r"geometries.txt:4: duplicate name paper, first given on line 2"):
        read_geometries(path)


def test_wrong_field_count_names_the_line(tmp_path):
    path = table(tmp_path, HEADER, PAPER_ROW + " 7")
    with pytest.raises(ValueError, match=r"geometries.txt:2: 11 fields, the header has 10"):
        read_geometries(path)


def test_invalid_row_names_line_and_geometry(tmp_path):
    path = table(tmp_path, HEADER, "bad 2.0 2.0 2.0 0.5 0.5 -3.9 1.0 11.8 100")
    with pytest.raises(ValueError, match=r"geometries.txt:2: geometry bad: eps_ox = -3.9 must be positive"):
        read_geometries(path)


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no header line"):
        read_geometries(table(tmp_path, "# nothing"))


@pytest.mark.parametrize("change, message", [
    ({"s_um": 0.0}, "conductors would overlap"),
    ({"s_um": -0.5}, "conductors would overlap"),
    ({"t_um": 0.0}, "zero-thickness strips are not supported"),
    ({"w2_um": 0.0}, "w2_um = 0 must be positive"),
    ({"eps_above": 0.0}, "eps_above = 0 must be positive"),
    ({"h_um": float("nan")}, "h_um = nan is not a finite number"),
    ({"sigma_si_s_per_m": -1.0}, "must not be negative"),
])
def test_invalid_geometry_is_refused(change, message):
    values = dict(name="broken", w1_um=2.0, w2_um=2.0, s_um=2.0, t_um=0.5, h_um=0.5, eps_ox=3.9, eps_above=1.0)
    values.update(change)
    with pytest.raises(ValueError, match=f"geometry broken: .*{message}"):
        Geometry(**values)


def test_conductors_leaving_the_box_are_refused():
    tall = Geometry("tall", 0.2, 0.2, 0.2, 10.0, 0.1, 4.1, 4.1)
    with pytest.raises(ValueError, match=r"geometry tall: the conductors \(top at 10.1 um\) leave the box"):
        solve_static(tall)

    paper = read_geometries(TABLE)[0]
    with pytest.raises(ValueError, match=r"geometry paper: the conductors \(6 um across\) leave the box"):
        solve_static(paper, width_factor=1.0)


def test_command_line_refuses_a_small_box_and_unknown_name(tmp_path, capsys):
    assert main(["static", str(TABLE), "--width-factor", "10", "--out", str(tmp_path)]) == 1
    assert "below 20" in capsys.readouterr().err
    assert main(["static", str(TABLE), "--only", "nowhere", "--out", str(tmp_path)]) == 1
    assert "no geometry named nowhere" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
