import csv
from types import SimpleNamespace

import pytest

from mc.report import COLUMNS, corner_counts, write_csv, write_text


def row(corner, table, ratio, sigma_pass=True, inside95=True, explained=None):
    figure = SimpleNamespace(corner_name=corner, cell="inv", arc_name="A->Y", edge="rise", table=table,
                             reason="off grid", slew_ns=0.2, load_pf=0.01)
    written = 1.0 * ratio
    return {"figure": figure, "liberty_mean": 100.0, "mean": 103.0, "written_sigma": written, "sigma": 1.0,
            "ratio": ratio, "mean_error": 0.25, "mean_shift": 102.5, "explained": explained,
            "simultaneous": (0.5, 1.5), "interval95": (0.8, 1.2) if inside95 else (2.0, 3.0),
            "sigma_pass": sigma_pass, "mean_pass": True, "pass": sigma_pass}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_counts_give_the_least_and_greatest_ratio_in_either_order(order):
    rows = [row("first", "cell_rise", 0.9), row("first", "rise_transition", 1.3, sigma_pass=False, inside95=False),
            row("first", "cell_fall", 1.1), row("second", "cell_rise", 1.02)][::order]
    lines = corner_counts(rows)
    assert "  first: 2 of 3, 2 of 3, 0.900, 1.300" in lines
    assert "  second: 1 of 1, 1 of 1, 1.020, 1.020" in lines


def test_bias_columns_are_filled_for_delays_only(tmp_path):
    rows = [row("first", "cell_rise", 1.0, explained=0.6), row("first", "rise_transition", 1.0)]
    write_csv(tmp_path / "montecarlo.csv", rows)
    with open(tmp_path / "montecarlo.csv", newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    read = list(csv.DictReader(lines))
    assert list(read[0]) == COLUMNS
    assert float(read[0]["mean_bias_ps"]) == pytest.approx(3.0)
    assert float(read[0]["spread_bias_ps"]) == pytest.approx(0.5)
    assert float(read[0]["explained_share"]) == pytest.approx(0.2)
    assert float(read[0]["mean_standard_error_ps"]) == pytest.approx(0.25)
    assert all(read[1][name] == "" for name in COLUMNS[-6:])

    verdict = write_text(tmp_path / "montecarlo.txt", rows, {"corners": ["first"], "samples": 200, "seed": 130,
                                                             "resamples": 10, "bootstrap_seed": 131, "alpha": 0.05,
                                                             "mean_relative": 0.05, "mean_absolute_ps": 2.0,
                                                             "transients": 2, "simulated": 2})
    text = (tmp_path / "montecarlo.txt").read_text()
    assert "| +3.000 ± 0.250 | +0.500 | +0.600 | 20%" in text
    assert verdict == "MONTECARLO PASS: 2 of 2 figures"
