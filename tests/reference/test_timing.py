from types import SimpleNamespace

import pytest

from montecarlo import fine_point
from mc.decks import DeckError, run_timing
from mc.figures import LARGEST_SLEW, LEAST_SIGMA, LISTED, OFF_GRID

THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5, "output_threshold_pct_rise": 0.5,
              "output_threshold_pct_fall": 0.5, "slew_lower_threshold_pct_rise": 0.2,
              "slew_upper_threshold_pct_rise": 0.8, "slew_lower_threshold_pct_fall": 0.1,
              "slew_upper_threshold_pct_fall": 0.9}
ENVIRONMENT = SimpleNamespace(thresholds=THRESHOLDS, slew_derate=1.0)
TRANSIENT = {"start_ps": 20.0, "margin": 2.0, "floor_ps": 50.0, "edge_fraction": 0.02, "fine_edge_fraction": 0.01}


def means(cell_rise=0.1, cell_fall=0.08, rise=0.06, fall=0.05):
    return {"cell_rise": cell_rise, "cell_fall": cell_fall, "rise_transition": rise, "fall_transition": fall}


def step_ps(point_means, fine=False, step_scale=1.0, slew_ns=0.1):
    return run_timing(ENVIRONMENT, TRANSIENT, slew_ns, point_means, fine, step_scale).step * 1e12


def test_step_follows_the_faster_edge_in_either_order():
    assert step_ps([means(rise=0.06, fall=0.05)]) == pytest.approx(1.0)
    assert step_ps([means(rise=0.05, fall=0.06)]) == pytest.approx(1.0)


def test_step_follows_the_faster_edge_over_every_corner():
    assert step_ps([means(), means(rise=0.04)]) == pytest.approx(0.8)
    assert step_ps([means(rise=0.04), means()]) == pytest.approx(0.8)


def test_fine_point_takes_the_fine_fraction():
    assert step_ps([means()], fine=True) == pytest.approx(0.5)


def test_slow_edge_has_no_fixed_cap():
    # 1 ps capped the step of the earlier rule
    assert step_ps([means(rise=0.3, fall=0.35)], slew_ns=1.5) == pytest.approx(6.0)
    assert step_ps([means(rise=0.0501, fall=0.06)], slew_ns=1.5) == pytest.approx(1.002)


def test_step_study_halves_the_step():
    assert step_ps([means()], step_scale=0.5) == pytest.approx(0.5)
    assert step_ps([means()], fine=True, step_scale=0.5) == pytest.approx(0.25)


def test_window_takes_the_slower_ramp_and_the_largest_means():
    # the fall ramp spans 80% of the swing, the rise ramp 60%
    for point_means in ([means(cell_rise=0.1, cell_fall=-0.12), means(rise=0.07)],
                        [means(rise=0.07), means(cell_rise=0.1, cell_fall=-0.12)]):
        timing = run_timing(ENVIRONMENT, TRANSIENT, 0.3, point_means)
        assert timing.ramp_rise == pytest.approx(0.5e-9)
        assert timing.ramp_fall == pytest.approx(0.375e-9)
        assert timing.half == pytest.approx(0.5e-9 + 2 * (0.12e-9 + 0.07e-9) + 50e-12)
        assert timing.stop == pytest.approx(20e-12 + 2 * timing.half)


@pytest.mark.parametrize("edge", [{"rise": 0.0}, {"fall": -1e-6}, {"rise": 0.0, "fall": 0.0}])
def test_transition_that_is_not_positive_fails(edge):
    with pytest.raises(DeckError):
        run_timing(ENVIRONMENT, TRANSIENT, 0.1, [means(), means(**edge)])


def test_least_positive_transition_passes():
    assert step_ps([means(fall=1e-6)]) == pytest.approx(2e-5)


def figure(reason, point=0, cell="inv"):
    return SimpleNamespace(reason=reason, point=point, cell=cell)


def test_point_with_a_sigma_minimum_or_a_listed_figure_is_fine():
    assert fine_point([figure(OFF_GRID), figure(LEAST_SIGMA)], "inv", 0)
    assert fine_point([figure(LISTED), figure(LARGEST_SLEW)], "inv", 0)
    assert not fine_point([figure(OFF_GRID), figure(LARGEST_SLEW)], "inv", 0)


def test_sigma_minimum_of_another_point_or_cell_does_not_count():
    figures = [figure(OFF_GRID), figure(LEAST_SIGMA, point=1), figure(LEAST_SIGMA, cell="buf")]
    assert not fine_point(figures, "inv", 0)
    assert fine_point(figures, "inv", 1)
    assert fine_point(figures, "buf", 0)
