from types import SimpleNamespace

import numpy as np
import pytest

from mc.figures import FigureError, checked_figures, least_against_neighbours


def table_with_dips(first, second):
    values = np.full((5, 6), 1.0)
    values[1, 2] = first
    values[3, 4] = second
    return values


def test_deeper_dip_wins_in_either_order():
    assert least_against_neighbours(table_with_dips(0.2, 0.5)) == (1, 2)
    assert least_against_neighbours(table_with_dips(0.5, 0.2)) == (3, 4)


def test_ratio_to_neighbours_decides_not_the_value():
    values = np.array([[1.0, 2.0, 3.0],
                       [2.0, 1.2, 4.0],
                       [3.0, 4.0, 5.0]])
    # 1.2 over a neighbour mean of 3 lies below 1.0 over a neighbour mean of 2
    assert least_against_neighbours(values) == (1, 1)


def test_ties_go_to_the_lower_index_1_then_index_2():
    values = np.full((4, 4), 1.0)
    values[2, 1] = 0.5
    values[1, 2] = 0.5
    assert least_against_neighbours(values) == (1, 2)
    values = np.full((3, 5), 1.0)
    values[1, 1] = 0.5
    values[1, 3] = 0.5
    assert least_against_neighbours(values) == (1, 1)


def test_zero_neighbours_fail():
    with pytest.raises(FigureError):
        least_against_neighbours(np.array([[1.0, 0.0], [0.0, 1.0]]))


def written_arc():
    index = np.array([0.1, 0.3, 0.7])
    tables = {kind: SimpleNamespace(index1=index, index2=index / 10) for kind in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    sigma = np.full((3, 3), 1.0)
    sigma[1, 1] = 0.2
    sigmas = {kind: SimpleNamespace(index1=index, index2=index / 10, values=sigma)
              for kind in ("rise_transition", "fall_transition")}
    return SimpleNamespace(tables=tables, sigma=sigmas)


def cells_with(liberty):
    arc = SimpleNamespace(related_pin="A", pin="Y", slew_ns=0.2, load_pf=0.02, liberty=liberty)
    return [SimpleNamespace(name="inv", arcs=[arc])]


def test_a_corner_that_left_the_arc_out_has_no_figures():
    corners = [SimpleNamespace(name="first"), SimpleNamespace(name="second")]
    figures = checked_figures(corners, cells_with([written_arc(), None]))
    assert len(figures) == 10
    assert {figure.corner_name for figure in figures} == {"first"}
    assert len(checked_figures(corners, cells_with([written_arc(), written_arc()]))) == 20


def test_no_figure_left_fails():
    corners = [SimpleNamespace(name="first"), SimpleNamespace(name="second")]
    with pytest.raises(FigureError):
        checked_figures(corners, cells_with([None, None]))


def test_every_corner_adds_its_figures():
    corners = [SimpleNamespace(name=name) for name in ("first", "second", "third")]
    assert len(checked_figures(corners, cells_with([written_arc()] * 3))) == 30
    figures = checked_figures(corners, cells_with([written_arc(), None, written_arc()]))
    assert len(figures) == 20
    assert {figure.corner for figure in figures} == {0, 2}


def listed(corner, table="cell_rise"):
    return {"corner": corner, "cell": "inv", "related_pin": "A", "table": table, "slew_ns": 0.0626,
            "load_pf": 0.00087}


def test_listed_figure_is_checked_at_its_own_point():
    corners = [SimpleNamespace(name="first"), SimpleNamespace(name="second")]
    figures = checked_figures(corners, cells_with([written_arc(), written_arc()]),
                              [listed("second", "fall_transition")])
    assert len(figures) == 21
    extra = figures[-1]
    assert (extra.corner, extra.reason, extra.table, extra.edge) == (1, "listed", "fall_transition", "fall")
    assert (extra.slew_ns, extra.load_pf) == (0.0626, 0.00087)


def test_listed_figure_of_a_left_out_arc_is_named(capsys):
    corners = [SimpleNamespace(name="first"), SimpleNamespace(name="second")]
    figures = checked_figures(corners, cells_with([written_arc(), None]), [listed("second")])
    assert len(figures) == 10
    assert "listed figure not checked, its arc is left out of second" in capsys.readouterr().out



# an arc that every corner leaves out is not prepared, nor is a cell with no arc left
@pytest.mark.parametrize("name", ["inv", "nand"])
def test_listed_figure_of_an_arc_left_out_everywhere_is_named(capsys, name):
    corners = [SimpleNamespace(name="first"), SimpleNamespace(name="second")]
    other = SimpleNamespace(related_pin="B", pin="Y", slew_ns=0.2, load_pf=0.02, liberty=[written_arc(), None])
    figures = checked_figures(corners, [SimpleNamespace(name=name, arcs=[other])], [listed("second")])
    assert len(figures) == 10 and {figure.related_pin for figure in figures} == {"B"}
    assert "listed figure not checked, its arc is left out of second: inv A" in capsys.readouterr().out
