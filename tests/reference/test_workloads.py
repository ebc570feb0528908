from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import montecarlo
from mc.decks import MEAN_SHIFT
from mc.draws import corner_shifts, draw_parts, generator
from mc.netlist import read_subckt
from mc.runner import make_chunks
from mc.setup import InputError, group_workloads, read_corner_shifts

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "montecarlo"
CELL = "hand_inv"
SUBCKT = read_subckt(CASES / "hand_inv.spice", CELL)
SIGMA0 = {"aged": 10e-3, "aged_sigma1mv": 1e-3, "aged_df90": 10e-3}


def corners_of(*pairs):
    return [SimpleNamespace(name=name, workload=workload) for name, workload in pairs]


def entries_of(corners, folders=None):
    return [{"shifts": CASES / (folders or {}).get(corner.name, corner.name)} for corner in corners]


def tables_of(corners, folders=None):
    return {CELL: read_corner_shifts(corners, entries_of(corners, folders), SUBCKT)}


def cell_of(corners, workloads, tables):
    defects = {}
    for workload in workloads:
        shifts = tables[CELL][workload.corners[0]]
        defects[workload.name] = (np.array([shift.n_c for shift in shifts]),
                                  np.array([shift.eta_v for shift in shifts]))
    sigma0 = np.array([[SIGMA0[corner.name]] * len(SUBCKT.devices) for corner in corners])
    return SimpleNamespace(name=CELL, defects=defects, sigma0_v=sigma0)


def draws(pairs, samples=40):
    corners = corners_of(*pairs)
    tables = tables_of(corners)
    workloads = group_workloads(corners, tables)
    config = SimpleNamespace(seed=130, samples=samples)
    shifts = montecarlo.draw_shifts(config, cell_of(corners, workloads, tables), workloads)
    return corners, workloads, {corners[number].name: values for number, values in shifts.items()}


THREE = [("aged", ""), ("aged_sigma1mv", ""), ("aged_df90", "df90")]


def test_corners_of_one_workload_share_their_draws():
    _, workloads, shifts = draws(THREE)
    assert [(workload.label, workload.corners) for workload in workloads] == [("default", [0, 1]), ("df90", [2])]
    # the draws of the default workload are those of the two-corner check
    bti, normal = draw_parts(generator(130, CELL), [10, 6, 10], [2.5e-3, 5e-3, 2.5e-3], 40)
    assert np.array_equal(shifts["aged"], corner_shifts(bti, normal, [10e-3] * 3))
    assert np.array_equal(shifts["aged_sigma1mv"], corner_shifts(bti, normal, [1e-3] * 3))
    assert np.allclose(shifts["aged"] - shifts["aged_sigma1mv"], 9e-3 * normal)


def test_a_corner_of_another_workload_draws_its_own():
    _, _, shifts = draws(THREE)
    bti, normal = draw_parts(generator(130, CELL, "df90"), [12, 3, 12], [2.5e-3, 5e-3, 2.5e-3], 40)
    assert np.array_equal(shifts["aged_df90"], corner_shifts(bti, normal, [10e-3] * 3))
    _, default_normal = draw_parts(generator(130, CELL), [12, 3, 12], [2.5e-3, 5e-3, 2.5e-3], 40)
    assert not np.allclose(normal, default_normal)
    assert not np.allclose(shifts["aged_df90"], shifts["aged"])


def test_draws_do_not_depend_on_the_order_of_the_corners():
    _, _, forward = draws(THREE)
    corners, workloads, backward = draws(THREE[::-1])
    assert [[corners[number].name for number in workload.corners] for workload in workloads] == \
        [["aged", "aged_sigma1mv"], ["aged_df90"]]
    for name in forward:
        assert np.array_equal(forward[name], backward[name])


def test_workload_name_and_tables_must_agree():
    # one name over two workloads
    corners = corners_of(("aged", ""), ("aged_df90", ""))
    with pytest.raises(InputError, match="cannot share the draws"):
        group_workloads(corners, tables_of(corners))
    # two names over one workload
    corners = corners_of(("aged", ""), ("aged_sigma1mv", "low"))
    with pytest.raises(InputError, match="must share one workload"):
        group_workloads(corners, tables_of(corners))


def test_one_workload_differing_on_a_single_device_cannot_share():
    corners = corners_of(("aged", ""), ("aged_sigma1mv", ""))
    tables = tables_of(corners)
    tables[CELL][1][2].eta_v *= 1 + 1e-6
    with pytest.raises(InputError, match="hand_inv: N_c or eta differ between aged and aged_sigma1mv"):
        group_workloads(corners, tables)


@pytest.mark.parametrize("edit", [
    None,
    lambda text: text.replace("15.8114\nX1", "fifteen\nX1"),
    lambda text: text.replace(",sigma_mv\n", "\n"),
    lambda text: text.replace("X1,nmos,0.42,0.15,0.1,0.4,3,5,15,15.8114\n", ""),
    lambda text: text.replace("X2,pmos,1,0.15,0.9,0.96,12,2.5,30,15.8114", "X2,pmos,1,0.15,0.9,0.96,12,2.5,30"),
    lambda text: text.replace("12,2.5,30,15.8114\nX1", "12,2.5,30,nan\nX1"),
    lambda text: text.replace("12,2.5,30,15.8114\nX1", "12,2.5,30,-15.8114\nX1"),
])
def test_missing_or_garbled_shift_table_fails_naming_the_corner(tmp_path, edit):
    (tmp_path / "aged").mkdir()
    (tmp_path / "aged" / "hand_inv.shifts.csv").write_text((CASES / "aged" / "hand_inv.shifts.csv").read_text())
    if edit:
        (tmp_path / "aged_df90").mkdir()
        text = (CASES / "aged_df90" / "hand_inv.shifts.csv").read_text()
        (tmp_path / "aged_df90" / "hand_inv.shifts.csv").write_text(edit(text))
    corners = corners_of(("aged", ""), ("aged_df90", "df90"))
    entries = [{"shifts": tmp_path / corner.name} for corner in corners]
    with pytest.raises(InputError, match="^aged_df90: "):
        read_corner_shifts(corners, entries, SUBCKT)


def test_figures_read_their_own_instance_and_the_mean_shift_run():
    cell = SimpleNamespace(name=CELL)
    # corner 2 sits in instance 0 of its own deck, corner 1 in instance 1 of the shared one
    runs, results = [], {}
    for workload, corners in (("", [0, 1]), ("df90", [2])):
        for sample in (MEAN_SHIFT, 0, 1, 2):
            key = f"{workload}-{sample}"
            runs.append(SimpleNamespace(cell=cell, point=0, sample=sample, corners=corners, key=key))
            results[key] = {f"c{instance}_cell_rise": (100 * corner + 10 * sample) * 1e-12
                            for instance, corner in enumerate(corners)}
            results[key].update({f"c{instance}_rise_span": (corner + 1) * 1e-12 for instance, corner in
                                 enumerate(corners)})
    figures = [SimpleNamespace(cell=CELL, point=0, corner=corner, table=table, edge="rise")
               for corner in (2, 1, 0) for table in ("cell_rise", "rise_transition")]
    matrix, mean_shift = montecarlo.figure_samples(figures, runs, results, 3, 0.5)
    assert matrix[:, 0] == pytest.approx([200, 210, 220])
    assert matrix[:, 2] == pytest.approx([100, 110, 120])
    assert matrix[:, 4] == pytest.approx([0, 10, 20])
    assert matrix[:, 1] == pytest.approx([6, 6, 6])
    assert mean_shift == pytest.approx([190, 6, 90, 4, -10, 2])


@pytest.mark.parametrize("order", [1, -1])
def test_a_deck_holds_the_corners_with_figures_at_its_point_in_name_order(order):
    figures = [SimpleNamespace(cell=CELL, point=point, corner=corner, corner_name=name)
               for point, corner, name in ((0, 2, "aged_df90"), (0, 0, "aged"), (1, 1, "aged_sigma1mv"),
                                           (0, 1, "aged_sigma1mv"), (1, 0, "aged"), (0, 2, "aged_df90"))][::order]
    figures.append(SimpleNamespace(cell="other", point=2, corner=2, corner_name="aged_df90"))
    assert montecarlo.point_corners(figures, CELL, 0) == [0, 2, 1]
    assert montecarlo.point_corners(figures, CELL, 1) == [0, 1]
    assert montecarlo.point_corners(figures, CELL, 2) == []


def test_a_chunk_never_mixes_sets_of_instances():
    subckt = SimpleNamespace(devices=[None] * 3)
    cell = SimpleNamespace(name=CELL, subckt=subckt)
    arc = SimpleNamespace(pin="Y")
    timing = SimpleNamespace(stop=1e-9, step=1e-12)
    runs = [SimpleNamespace(cell=cell, arc=arc, timing=timing, point=point, sample=sample, corners=corners,
                            shifts=[None] * len(corners))
            for point, corners in ((0, [0, 2, 1]), (1, [0, 1]), (2, [2])) for sample in range(150)]
    for jobs in (1, 2, 3):
        chunks = make_chunks(runs, jobs)
        assert sum(len(chunk) for chunk in chunks) == len(runs)
        for chunk in chunks:
            assert len({tuple(run.corners) for run in chunk}) == 1


def test_a_fresh_corner_draws_sigma0_alone():
    corner = SimpleNamespace(name="fresh", workload="fresh", sigma0_v={"nmos": 4e-3, "pmos": 6e-3},
                             eta0_v_um2={"nmos": 0.25e-3, "pmos": 0.5e-3})
    shifts = read_corner_shifts([corner], [{"shifts": None}], SUBCKT)[0]
    by_name = {shift.device: shift for shift in shifts}
    # eta0 over W L by hand: 0.25 mV um2 / (0.42 um 0.15 um), 0.5 mV um2 / (1 um 0.15 um)
    assert by_name["X1"].eta_v == pytest.approx(3.96825e-3, rel=1e-5)
    assert by_name["X2"].eta_v == pytest.approx(3.33333e-3, rel=1e-5)
    assert [(shift.n_c, shift.mu_v) for shift in shifts] == [(0.0, 0.0)] * len(shifts)
    assert by_name["X1"].sigma_v == 4e-3 and by_name["X2"].sigma_v == 6e-3

    bti, normal = draw_parts(generator(130, CELL, "fresh"), [shift.n_c for shift in shifts],
                             [shift.eta_v for shift in shifts], 50)
    assert not bti.any()
    sigma0 = [shift.sigma_v for shift in shifts]
    assert np.array_equal(corner_shifts(bti, normal, sigma0), normal * np.array(sigma0))
