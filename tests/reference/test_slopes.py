import csv
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import montecarlo
from mc.bias import read_model
from mc.draws import corner_shifts, draw_parts, generator
from mc.netlist import read_shifts, read_subckt
from mc.report import SLOPE_COLUMNS, write_slopes, write_text
from mc.slopes import (SlopeError, derive_slopes, fit_slopes, group_columns, group_means, read_samples,
                       sample_path, slope_rows, write_samples)

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "montecarlo"
MODEL = CASES / "models" / "hand_inv.json"
SUBCKT = read_subckt(CASES / "hand_inv.spice", "hand_inv")
DEVICES = ["X0", "X1", "X2"]
ARC = ("A", "Y")
SAMPLES = 200


def drawn(samples=SAMPLES):
    bti, normal = draw_parts(generator(130, "hand_inv"), [10, 6, 10], [2.5e-3, 5e-3, 2.5e-3], samples)
    return corner_shifts(bti, normal, [10e-3] * 3)


def aged_means():
    return np.array([shift.mu_v for shift in read_shifts(CASES / "aged" / "hand_inv.shifts.csv", SUBCKT)])


def model(path=MODEL):
    return read_model(path, "hand_inv", "tt_025C_1v80")


@pytest.mark.parametrize("groups", [[["X0", "X2"], ["X1"]], [["X1"], ["X2", "X0"]]])
def test_fit_returns_the_slopes_of_an_exactly_linear_figure(groups):
    shifts = drawn()
    # per finger, ps/V
    finger = {"X0": 300.0, "X2": 300.0, "X1": -120.0}
    values = 50.0 + shifts @ np.array([finger[name] for name in DEVICES])
    slopes, errors = fit_slopes(values, shifts, group_columns(groups, DEVICES))
    expected = [finger[group[0]] * len(group) for group in groups]
    assert slopes == pytest.approx(expected, rel=1e-9)
    assert np.all(errors < 1e-9 * np.abs(slopes))


def test_standard_error_of_one_group_is_the_textbook_one():
    shifts = drawn()
    rng = np.random.default_rng(7)
    values = 40.0 + 250.0 * shifts[:, 1] + rng.normal(0.0, 0.5, SAMPLES)
    slopes, errors = fit_slopes(values, shifts, [[1]])
    x = shifts[:, 1] - shifts[:, 1].mean()
    slope = float(x @ values / (x @ x))
    residual = values - values.mean() - slope * x
    assert slopes[0] == pytest.approx(slope, rel=1e-9)
    assert errors[0] == pytest.approx(np.sqrt(residual @ residual / (SAMPLES - 2) / (x @ x)), rel=1e-9)


def test_dependent_group_sums_fail():
    shifts = drawn()
    shifts[:, 2] = 0.0
    with pytest.raises(SlopeError, match="not independent"):
        fit_slopes(shifts[:, 0], shifts, [[0], [1], [2]])


def test_samples_read_back_exactly_what_was_drawn(tmp_path):
    shifts = drawn()
    path = sample_path(tmp_path, "aged", "hand_inv")
    write_samples(path, DEVICES, shifts)
    assert path == tmp_path / "aged" / "hand_inv.csv"
    assert path.read_text().splitlines()[0] == "X0,X1,X2"
    assert np.array_equal(read_samples(path, DEVICES, SAMPLES), shifts)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(SlopeError, match="cannot read sample file"):
        read_samples(tmp_path / "aged" / "hand_inv.csv", DEVICES, SAMPLES)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: ["X0,X2,X1"] + lines[1:], "does not name the devices"),
    (lambda lines: ["X0,X1"] + lines[1:], "does not name the devices"),
    (lambda lines: lines[1:], "does not name the devices"),
    (lambda lines: [], "does not name the devices"),
    (lambda lines: lines[:-1], "199 sample rows, not 200"),
    (lambda lines: lines + lines[-1:], "201 sample rows, not 200"),
    (lambda lines: lines[:5] + ["0.01,x,0.02"] + lines[6:], "sample 4 holds a value that is not a number"),
    (lambda lines: lines[:5] + ["0.01,,0.02"] + lines[6:], "sample 4 holds a value that is not a number"),
    (lambda lines: lines[:5] + ["0.01,nan,0.02"] + lines[6:], "sample 4 holds a value that is not finite"),
    (lambda lines: lines[:5] + ["0.01,0.02"] + lines[6:], "sample 4 has 2 values, not 3"),
])
def test_garbled_sample_file_fails(tmp_path, edit, message):
    path = tmp_path / "hand_inv.csv"
    write_samples(path, DEVICES, drawn())
    path.write_text("".join(line + "\n" for line in edit(path.read_text().splitlines())))
    with pytest.raises(SlopeError, match=message):
        read_samples(path, DEVICES, SAMPLES)


# mu is 25 mV on the pMOS group X0 and 30 mV on the nMOS group X1, so lambda is
# 27.5 mV and u = lambda / mu_max = 0.55; the terms at mu_max are those about
# zero shift with S raised by 0.02 and H lowered by 1, so S(lambda) = S + 0.011
# and H(lambda) = H - 0.55, and the slope is S(lambda) + H(lambda) (mu - lambda)
# + C (mu of the other group - lambda)
@pytest.mark.parametrize("slew, load, pmos, nmos", [
    # u = 0.25, v = 0.8 in the first interval of both axes, weights 0.15, 0.05, 0.6, 0.2 on
    # (0.1, 0.01), (0.3, 0.01), (0.1, 0.02), (0.3, 0.02)
    # S = 0.265 and 0.035, H = 0.58 and -0.125, C = 0.90
    (0.15, 0.018, 0.276 + 0.03 * -0.0025 + 0.90 * 0.0025, 0.046 - 0.675 * 0.0025 - 0.90 * 0.0025),
    # u = 0.75, v = 0.7 in the last interval of both axes, weights 0.075, 0.225, 0.175, 0.525 on
    # (0.3, 0.02), (0.7, 0.02), (0.3, 0.05), (0.7, 0.05)
    # S = 0.7315 and 0.12675, H = 2.5675 and -0.72, C = 3.175
    (0.6, 0.041, 0.7425 + 2.0175 * -0.0025 + 3.175 * 0.0025, 0.13775 - 1.27 * 0.0025 - 3.175 * 0.0025),
])
def test_derive_slope_matches_a_hand_calculation(slew, load, pmos, nmos):
    read = model()
    means = group_means(read, DEVICES, aged_means())
    assert means == pytest.approx([0.025, 0.030], rel=1e-12)
    assert derive_slopes(read, ARC, "cell_rise", slew, load, means) == pytest.approx([pmos, nmos], rel=1e-12)


def edited(tmp_path, change):
    data = json.loads(MODEL.read_text())
    change(data["arcs"][0]["terms"]["cell_rise"])
    path = tmp_path / "hand_inv.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("pair", [[0, 1], [1, 0]])
def test_a_pair_term_adds_to_both_groups_in_either_order(tmp_path, pair):
    means = [0.025, 0.030]
    with_pair = derive_slopes(model(edited(tmp_path, lambda terms: terms["cross"][0].update(groups=pair))), ARC,
                              "cell_rise", 0.6, 0.041, means)
    without = derive_slopes(model(edited(tmp_path, lambda terms: terms.update(cross=[]))), ARC, "cell_rise", 0.6,
                            0.041, means)
    # C = 3.175 at this point, times the mean of the other group less lambda, 27.5 mV
    assert with_pair[0] - without[0] == pytest.approx(3.175 * 0.0025, rel=1e-9)
    assert with_pair[1] - without[1] == pytest.approx(3.175 * -0.0025, rel=1e-9)


def test_devices_of_a_group_with_different_means_fail():
    with pytest.raises(SlopeError, match="group X0 differ in mean shift"):
        group_means(model(), DEVICES, [0.025, 0.030, 0.026])


def hand_cell():
    return SimpleNamespace(name="hand_inv", subckt=SUBCKT, model=model(), mean_v=np.array([aged_means()]))


def figure(table):
    return SimpleNamespace(corner=0, corner_name="aged", cell="hand_inv", related_pin="A", pin="Y",
                           arc_name="A->Y", table=table, slew_ns=0.15, load_pf=0.018)


def test_slopes_are_fitted_from_the_sample_file_and_reported(tmp_path):
    cell = hand_cell()
    shifts = drawn()
    montecarlo.save_draws(tmp_path, [SimpleNamespace(name="aged")], [cell], {"hand_inv": {0: shifts}})
    figures = [figure("cell_rise"), figure("fall_transition")]
    rng = np.random.default_rng(11)
    matrix = np.empty((SAMPLES, 2))
    for column, chosen in enumerate(figures):
        derive = derive_slopes(cell.model, ARC, chosen.table, 0.15, 0.018, [0.025, 0.030])
        # whole-group ns/V to per-finger ps/V
        finger = [1e3 * derive[0] / 2, 1e3 * derive[1], 1e3 * derive[0] / 2]
        matrix[:, column] = 80.0 + shifts @ np.array(finger) + rng.normal(0.0, 0.05, SAMPLES)
    slopes = slope_rows(figures, matrix, [cell], tmp_path, SAMPLES)

    assert [(slope.figure.table, slope.group, slope.fingers) for slope in slopes] == \
        [("cell_rise", "X0", 2), ("cell_rise", "X1", 1), ("fall_transition", "X0", 2), ("fall_transition", "X1", 1)]
    for slope in slopes:
        assert abs(slope.difference) < 5
        assert slope.error < 0.05 * abs(slope.derive)
        assert not slope.beyond

    write_slopes(tmp_path / "montecarlo_slopes.csv", slopes)
    with open(tmp_path / "montecarlo_slopes.csv", newline="") as handle:
        read = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    assert list(read[0]) == SLOPE_COLUMNS
    # the first hand case of test_derive_slope_matches_a_hand_calculation
    assert float(read[0]["derive_slope_ns_per_v"]) == pytest.approx(0.278175, rel=1e-5)

    gate = [gate_row(False)]
    verdict = write_text(tmp_path / "montecarlo.txt", gate, summary(), slopes)
    lines = (tmp_path / "montecarlo.txt").read_text().splitlines()
    assert "group slopes against derive (finding, not gated): a least-squares fit of every figure on the group" \
        in lines
    assert any(line.startswith("  aged: ") and "of 4, " in line for line in lines)
    assert verdict == lines[-1] == "MONTECARLO FAIL: 1 of 1 figures miss"


def test_a_missing_sample_file_stops_the_slopes_but_not_the_verdict(tmp_path):
    with pytest.raises(SlopeError, match="cannot read sample file"):
        slope_rows([figure("cell_rise")], np.zeros((SAMPLES, 1)), [hand_cell()], tmp_path, SAMPLES)
    (tmp_path / "montecarlo_slopes.csv").write_text("left from an earlier run\n")
    write_slopes(tmp_path / "montecarlo_slopes.csv", None)
    assert not (tmp_path / "montecarlo_slopes.csv").exists()
    gate = [gate_row(True)]
    verdict = write_text(tmp_path / "montecarlo.txt", gate, summary(), None, "cannot read sample file x.csv")
    lines = (tmp_path / "montecarlo.txt").read_text().splitlines()
    assert "  not run: cannot read sample file x.csv" in lines
    assert verdict == lines[-1] == "MONTECARLO PASS: 1 of 1 figures"


def gate_row(passing):
    figure_row = figure("cell_rise")
    figure_row.reason = "off grid"
    return {"figure": figure_row, "liberty_mean": 100.0, "mean": 101.0, "written_sigma": 1.0, "sigma": 1.0,
            "ratio": 1.0, "mean_error": 0.1, "mean_shift": 100.5, "explained": 0.2, "simultaneous": (0.5, 1.5),
            "interval95": (0.8, 1.2), "sigma_pass": passing, "mean_pass": True, "pass": passing}


def summary():
    return {"corners": ["aged"], "samples": SAMPLES, "seed": 130, "resamples": 10, "bootstrap_seed": 131,
            "alpha": 0.05, "mean_relative": 0.05, "mean_absolute_ps": 2.0, "transients": 2, "simulated": 2}
