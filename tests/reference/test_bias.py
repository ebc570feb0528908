import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import montecarlo
from mc.bias import ModelError, check_groups, explained_bias_ns, finger_curvature, read_model
from mc.netlist import read_shifts, read_subckt

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "montecarlo"
MODEL = CASES / "models" / "hand_inv.json"
ARC = ("A", "Y")


def model():
    return read_model(MODEL, "hand_inv", "tt_025C_1v80")


@pytest.mark.parametrize("slew, load, pmos, nmos", [
    # grid points
    (0.1, 0.01, 0.10, -0.05),
    (0.7, 0.05, 1.90, -0.95),
    (0.3, 0.05, 0.90, -0.45),
    # off the grid in both axes, first interval
    (0.2, 0.015, 0.275, -0.1375),
    # last interval of both axes, unequal fractions 0.75 and 0.7:
    # 0.25*0.3*0.5 + 0.75*0.3*1.1 + 0.25*0.7*0.9 + 0.75*0.7*1.9
    (0.6, 0.041, 1.44, -0.72),
    # last slew interval, first load interval
    (0.6, 0.0125, 0.25 * 0.75 * 0.3 + 0.75 * 0.75 * 0.7 + 0.25 * 0.25 * 0.5 + 0.75 * 0.25 * 1.1, None),
])
def test_finger_curvature_is_read_bilinearly(slew, load, pmos, nmos):
    read = model()
    assert finger_curvature(read, ARC, "cell_rise", 0, slew, load) == pytest.approx(pmos, rel=1e-12)
    if nmos is not None:
        assert finger_curvature(read, ARC, "cell_rise", 1, slew, load) == pytest.approx(nmos, rel=1e-12)


def test_terms_sit_on_their_own_grid():
    read = model()
    entry = read.arcs[ARC]
    assert list(entry.term_index1) == [0.1, 0.3, 0.7]
    assert list(entry.index1) == [0.1, 0.2, 0.4, 0.7]
    assert entry.fresh["cell_rise"].shape == (4, 3)
    assert entry.terms["cell_rise"].finger_curvature[0].shape == (3, 3)
    assert read.names == ["X0", "X1"]
    assert read.mu_max_v == 0.05


def test_swapped_axes_read_another_value():
    read = model()
    assert finger_curvature(read, ARC, "cell_rise", 0, 0.6, 0.041) == pytest.approx(1.44)
    terms = read.arcs[ARC].terms["cell_rise"]
    terms.finger_curvature[0] = terms.finger_curvature[0].T
    assert finger_curvature(read, ARC, "cell_rise", 0, 0.6, 0.041) != pytest.approx(1.44, rel=1e-3)


def test_explained_bias_matches_a_hand_calculation():
    # at 0.5 ns and 35 fF, the middle of the last interval on both axes, the
    # finger curvature is the mean of the four corners: 1.1 (pMOS), -0.55 (nMOS)
    # 0.5 * (2 fingers * 1.1 * 15 mV^2 + 1 finger * -0.55 * 20 mV^2) = 0.1375 ps
    subckt = read_subckt(CASES / "hand_inv.spice", "hand_inv")
    shifts = read_shifts(CASES / "aged" / "hand_inv.shifts.csv", subckt)
    cell = SimpleNamespace(model=model(), subckt=subckt,
                           variance_v2=np.array([[shift.sigma_v ** 2 for shift in shifts]]))
    figure = SimpleNamespace(cell="hand_inv", related_pin="A", pin="Y", table="cell_rise", corner=0,
                             slew_ns=0.5, load_pf=0.035)
    assert montecarlo.explained_ps(figure, {"hand_inv": cell}) == pytest.approx(0.1375, rel=1e-9)
    figure.table = "rise_transition"
    assert montecarlo.explained_ps(figure, {"hand_inv": cell}) is None


def test_explained_bias_follows_the_sign_of_the_curvature():
    read = model()
    variance = {"X0": 1e-4, "X1": 0.0, "X2": 1e-4}
    assert explained_bias_ns(read, ARC, "cell_rise", 0.5, 0.035, variance) == pytest.approx(1.1e-4)
    variance = {"X0": 0.0, "X1": 4e-4, "X2": 0.0}
    assert explained_bias_ns(read, ARC, "cell_rise", 0.5, 0.035, variance) == pytest.approx(-1.1e-4)


def edited(tmp_path, change):
    data = json.loads(MODEL.read_text())
    change(data)
    path = tmp_path / "hand_inv.json"
    path.write_text(json.dumps(data))
    return path


def terms(data, table="cell_rise"):
    return data["arcs"][0]["terms"][table]


def set_value(data, value):
    terms(data)["finger_curvature"][1][2][2] = value


@pytest.mark.parametrize("change", [
    lambda data: data.pop("groups"),
    lambda data: data.update(cell="other"),
    lambda data: data.update(kit_corner="ss_100C_1v60"),
    lambda data: data.pop("mu_max_v"),
    lambda data: data.update(mu_max_v=0),
    lambda data: data.update(mu_max_v="0.05"),
    lambda data: data["arcs"][0].pop("terms"),
    lambda data: data["arcs"][0]["terms"].pop("cell_fall"),
    lambda data: data["arcs"][0]["terms"].pop("fall_transition"),
    lambda data: data["arcs"][0]["fresh"].pop("rise_transition"),
    lambda data: data["arcs"][0]["fresh"]["cell_rise"].pop(),
    lambda data: terms(data)["finger_curvature"].pop(),
    lambda data: terms(data)["finger_curvature"][0].pop(),
    lambda data: terms(data)["finger_curvature"][0][1].pop(),
    lambda data: terms(data)["slope"].pop(),
    lambda data: terms(data)["curvature"][1].pop(),
    lambda data: terms(data)["fresh"][0].pop(),
    lambda data: terms(data).pop("cross"),
    lambda data: terms(data)["cross"][0].update(groups=[0, 0]),
    lambda data: terms(data)["cross"][0].update(groups=[0, 2]),
    lambda data: terms(data)["cross"][0].update(groups=[True, 0]),
    lambda data: terms(data)["cross"][0]["curvature"].pop(),
    lambda data: set_value(data, "0.9"),
    lambda data: set_value(data, True),
    lambda data: data["arcs"][0].update(index_1=[0.1, 0.7, 0.3]),
    lambda data: data["arcs"][0].update(index_2=[0.01]),
    lambda data: data["arcs"][0].update(term_index_1=[0.1, 0.7, 0.3]),
    lambda data: data["arcs"][0].update(term_index_2=[0.01, 0.05]),
    lambda data: data["arcs"][0].pop("term_index_1"),
    lambda data: data["groups"][0].update(devices=[]),
    lambda data: data["groups"][0].pop("name"),
    lambda data: data["arcs"].append(data["arcs"][0]),
])
def test_garbled_model_fails(tmp_path, change):
    with pytest.raises(ModelError):
        read_model(edited(tmp_path, change), "hand_inv", "tt_025C_1v80")


def test_missing_or_unreadable_model_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_model(tmp_path / "absent.json", "hand_inv", "tt_025C_1v80")
    (tmp_path / "cut.json").write_text(MODEL.read_text()[:200])
    with pytest.raises(ModelError):
        read_model(tmp_path / "cut.json", "hand_inv", "tt_025C_1v80")
    data = json.loads(MODEL.read_text())
    data["arcs"][0]["terms"]["cell_rise"]["finger_curvature"][0][2][2] = float("nan")
    (tmp_path / "nan.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match="not a finite number"):
        read_model(tmp_path / "nan.json", "hand_inv", "tt_025C_1v80")


@pytest.mark.parametrize("devices, accepted", [
    (["X0", "X1", "X2"], True),
    (["X2", "X0", "X1"], True),
    (["X0", "X1"], False),
    (["X0", "X1", "X2", "X3"], False),
])
def test_groups_must_hold_every_device_once(devices, accepted):
    if accepted:
        check_groups(model(), devices)
    else:
        with pytest.raises(ModelError):
            check_groups(model(), devices)
