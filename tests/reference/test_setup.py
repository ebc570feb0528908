from pathlib import Path

import numpy as np
import pytest

import montecarlo
from mc.liberty import TABLES, Arc, Table
from types import SimpleNamespace

from mc.setup import (InputError, check_off_grid, check_written_arcs, interval_middle, load_config, off_grid_point,
                      read_corner_file)

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "reference" / "montecarlo.toml"


def liberty_arc():
    table = Table(np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.02, 0.05]), np.ones((3, 3)))
    return Arc("inv", "Y", "A", "negative_unate", {kind: table for kind in TABLES}, {kind: table for kind in TABLES})


@pytest.mark.parametrize("slew, load, accepted", [
    (0.2, 0.015, True),
    (0.5, 0.035, True),
    (0.3, 0.015, False),      # on a slew grid line
    (0.2, 0.0201, False),     # next to a load grid line
    (0.11, 0.015, False),
    (0.8, 0.015, False),      # outside the table
    (0.2, 0.005, False),
])
def test_off_grid_point_must_sit_inside_a_grid_interval(slew, load, accepted):
    arc = {"cell": "inv", "related_pin": "A", "slew_ns": slew, "load_pf": load}
    if accepted:
        check_off_grid(arc, "corner", liberty_arc())
    else:
        with pytest.raises(InputError):
            check_off_grid(arc, "corner", liberty_arc())


def test_off_grid_point_is_the_middle_of_its_interval_over_every_corner():
    other = liberty_arc()
    refined = Table(np.array([0.1, 0.2, 0.3, 0.7]), np.array([0.01, 0.02, 0.05]), np.ones((4, 3)))
    other.tables["rise_transition"] = refined
    entry = {"cell": "inv", "related_pin": "A", "slew_ns": 0.21, "load_pf": 0.04}

    # a sigma table split finer moves nothing
    sigma_only = liberty_arc()
    sigma_only.sigma["rise_transition"] = refined
    assert off_grid_point(entry, [liberty_arc(), sigma_only])["slew_ns"] == pytest.approx((0.1 * 0.3) ** 0.5)
    check_off_grid({"cell": "inv", "related_pin": "A", "slew_ns": 0.2, "load_pf": 0.015}, "corner", sigma_only)

    # 0.2 ns, added at one corner, splits the slew interval of the other
    point = off_grid_point(entry, [liberty_arc(), other])
    assert point["slew_ns"] == pytest.approx((0.2 * 0.3) ** 0.5)
    assert point["load_pf"] == pytest.approx((0.02 * 0.05) ** 0.5)
    point = off_grid_point(entry, [other, liberty_arc()])
    assert point["slew_ns"] == pytest.approx((0.2 * 0.3) ** 0.5)

    # in the last interval of both axes, and below the added point
    assert interval_middle([[0.1, 0.3, 0.7]], 0.69, "slew") == pytest.approx((0.3 * 0.7) ** 0.5)
    assert interval_middle([[0.1, 0.3, 0.7], [0.1, 0.2, 0.3, 0.7]], 0.15, "slew") == pytest.approx((0.1 * 0.2) ** 0.5)
    assert entry["slew_ns"] == 0.21


@pytest.mark.parametrize("value", [0.3, 0.1, 0.7, 0.05, 0.8])
def test_off_grid_value_on_or_outside_the_grid_fails(value):
    with pytest.raises(InputError):
        interval_middle([[0.1, 0.3, 0.7]], value, "slew")


def test_project_configuration_reads():
    config = load_config(CONFIG, Path("build"))
    assert config.samples == 200
    assert len(config.corners) == 4 and len(config.arcs) == 3
    assert str(config.corners[0]["liberty"]).startswith("build/lib/")
    assert [corner["workload"] for corner in config.corners] == ["", "", "df90", "fresh"]
    assert config.corners[3]["shifts"] is None
    assert config.sensitivities == Path("build/models/tt_025C_1v80")
    assert [(entry["corner"], entry["table"], entry["slew_ns"]) for entry in config.listed] == [
        ("tt_025C_1v80", "rise_transition", 0.3053), ("tt_025C_1v80", "fall_transition", 0.0213),
        ("tt_025C_1v80", "rise_transition", 0.01326), ("tt_025C_1v80", "fall_transition", 0.01326)]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("samples = 200", "samples = 200.5"),
    lambda text: text.replace("samples = 200", ""),
    lambda text: text.replace("seed = 130", "seed = 130\ncolour = 1"),
    lambda text: text.replace("margin = 2.0", "margin = -2.0"),
    lambda text: text.replace("fine_edge_fraction = 0.01", "fine_edge_fraction = 0.0151"),
    lambda text: text.replace("fine_edge_fraction = 0.01", ""),
    lambda text: text.replace("edge_fraction = 0.015", "edge_fraction = 0.015\nstep_ps = 1.0"),
    lambda text: text.replace("load_pf = 0.02", "load_pf = \"small\""),
    lambda text: text.replace("[[arc]]", "[arc", 1),
    lambda text: text.replace('workload = "df90"', 'workload = ""'),
    lambda text: text.replace('workload = "df90"', "workload = 90"),
    lambda text: text.replace('workload = "df90"', 'draws = "df90"'),
    lambda text: text.replace('name = "tt_025C_1v80_aged_df90"', 'name = "tt_025C_1v80_aged"'),
    lambda text: text.replace('sensitivities = "{build}/models/tt_025C_1v80"', ""),
    lambda text: text.split("[[corner]]")[0] + "[[arc]]" + text.split("[[arc]]", 1)[1],
])
def test_garbled_configuration_fails(tmp_path, edit):
    path = tmp_path / "montecarlo.toml"
    path.write_text(edit(CONFIG.read_text()))
    with pytest.raises(InputError):
        load_config(path, Path("build"))


def test_fine_fraction_may_equal_the_edge_fraction(tmp_path):
    path = tmp_path / "montecarlo.toml"
    path.write_text(CONFIG.read_text().replace("fine_edge_fraction = 0.01", "fine_edge_fraction = 0.015"))
    transient = load_config(path, Path("build")).transient
    assert transient["fine_edge_fraction"] == transient["edge_fraction"] == 0.015


REVIEW = ROOT / "reference" / "montecarlo_review.toml"


# a copy of a project file with one edit that must change it
def edited(tmp_path, source, edit):
    text = source.read_text()
    assert edit(text) != text
    path = tmp_path / source.name
    path.write_text(edit(text))
    return path


def test_review_configuration_lists_its_seven_figures():
    config = load_config(REVIEW, Path("build"))
    assert (config.seed, config.bootstrap_seed) == (20261221, 20261222)
    assert [(entry["corner"], entry["related_pin"], entry["table"]) for entry in config.listed] == [
        ("tt_025C_1v80_aged", "A", "rise_transition"), ("tt_025C_1v80_aged_df90", "A", "cell_rise"),
        ("tt_025C_1v80_aged_df90", "SLEEP_B", "rise_transition"),
        ("tt_025C_1v80_aged", "A", "fall_transition"), ("tt_025C_1v80_aged", "A", "rise_transition"),
        ("tt_025C_1v80_aged_df90", "A", "fall_transition"), ("tt_025C_1v80_aged_df90", "A", "rise_transition")]
    assert {entry["cell"] for entry in config.listed[3:]} == {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8"}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('corner = "tt_025C_1v80_aged"', 'corner = "nokit_corner"', 1),
    lambda text: text.replace('table = "cell_rise"', 'table = "cell_slew"'),
    lambda text: text.replace('related_pin = "SLEEP_B"\ntable', 'related_pin = "B"\ntable'),
    lambda text: text.replace("slew_ns = 0.0626", "slew_ns = -0.0626"),
    lambda text: text.replace("load_pf = 0.00087", "load_pf = 0.00087\nsigma = 1"),
])
def test_garbled_listed_figure_fails(tmp_path, edit):
    with pytest.raises(InputError):
        load_config(edited(tmp_path, REVIEW, edit), Path("build"))


def test_missing_liberty_stops_the_check_with_status_2(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert montecarlo.main([str(CONFIG), "--build", str(tmp_path / "build")]) == 2
    assert not (tmp_path / "build" / "report").exists()


def corner_of(name, arcs, left_out):
    cells = {}
    for cell, pin in arcs:
        cells.setdefault(cell, SimpleNamespace(name=cell, arcs=[]))
        cells[cell].arcs.append(SimpleNamespace(related_pin=pin))
    return SimpleNamespace(name=name, library=SimpleNamespace(cells=cells, left_out=left_out))


def test_an_arc_or_a_cell_may_be_missing_only_where_it_is_left_out():
    configured = {("inv", "A"): {}, ("and", "A"): {}, ("and", "B"): {}}
    whole = corner_of("fresh", configured, set())
    without_inverter = corner_of("aged", [("and", "A"), ("and", "B")], {("inv", "A")})
    without_one_arc = corner_of("aged", [("inv", "A"), ("and", "B")], {("and", "A")})
    check_written_arcs([whole, without_inverter, without_one_arc], configured)
    check_written_arcs([without_one_arc, whole], configured)

    unlisted = corner_of("aged", [("and", "A"), ("and", "B")], {("nand", "A")})
    with pytest.raises(InputError, match="not listed as left out"):
        check_written_arcs([whole, unlisted], configured)
    extra = corner_of("aged", list(configured) + [("and", "C")], set())
    with pytest.raises(InputError, match="not listed as left out"):
        check_written_arcs([extra], configured)


FRESH = ROOT / "corners" / "tt_025C_1v80.toml"
AGED = ROOT / "corners" / "tt_025C_1v80_aged.toml"


def test_corner_files_read_as_fresh_or_aged():
    fresh = read_corner_file(FRESH)
    assert not fresh.aged and fresh.kit_corner == "tt_025C_1v80"
    assert fresh.sigma0_v == {"nmos": pytest.approx(10e-3), "pmos": pytest.approx(10e-3)}
    assert fresh.eta0_v_um2 == {"nmos": pytest.approx(0.25e-3), "pmos": pytest.approx(0.25e-3)}
    assert read_corner_file(AGED).aged


def test_a_corner_file_at_the_limits_reads(tmp_path):
    path = tmp_path / "corner.toml"
    path.write_text(FRESH.read_text().replace("sigma0_mv = 10.0", "sigma0_mv = 0.0") +
                    "\n[stress]\ntime_s = 0\ntemperature_c = 25\n")
    corner = read_corner_file(path)
    assert corner.sigma0_v["nmos"] == 0 and not corner.aged


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("eta0_mv_um2 = 0.25", "eta0_mv_um2 = 0.0", 1),
    lambda text: text.replace("eta0_mv_um2 = 0.25", "", 1),
    lambda text: text.replace("sigma0_mv = 10.0", "sigma0_mv = -0.001", 1),
    lambda text: text + "\n[stress]\ntemperature_c = 25\n",
    lambda text: text + "\n[stress]\ntime_s = -1\n",
])
def test_garbled_corner_file_fails(tmp_path, edit):
    with pytest.raises(InputError):
        read_corner_file(edited(tmp_path, FRESH, edit))


# a fresh corner given shift tables, or an aged one given none, stops the check
@pytest.mark.parametrize("edit", [
    lambda text: text.replace('corner_file = "corners/tt_025C_1v80.toml"',
                              'corner_file = "corners/tt_025C_1v80.toml"\nshifts = "{build}/models/tt_025C_1v80"'),
    lambda text: text.replace('shifts = "{build}/models/tt_025C_1v80_aged"\n', ""),
])
def test_shift_tables_must_match_the_corner_file(tmp_path, monkeypatch, capsys, edit):
    monkeypatch.chdir(ROOT)
    path = edited(tmp_path, CONFIG, edit)
    assert montecarlo.main([str(path), "--build", str(tmp_path / "build")]) == 2
    assert "an aged corner needs its shift tables and a fresh corner takes none" in capsys.readouterr().err
