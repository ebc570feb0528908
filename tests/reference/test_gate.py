from types import SimpleNamespace

import numpy as np
import pytest

import montecarlo
from mc.gate import bootstrap_sigmas, inside, mean_within, percentile_interval, simultaneous_level

TINY = 1e-9


@pytest.mark.parametrize("low, high", [(0.8, 1.2), (0.031, 0.042)])
def test_interval_edges(low, high):
    assert inside(low * (1 + TINY), low, high)
    assert not inside(low * (1 - TINY), low, high)
    assert inside(high * (1 - TINY), low, high)
    assert not inside(high * (1 + TINY), low, high)


def test_mean_bound_is_relative_above_forty_ps():
    assert mean_within(100.0, 105.0 - TINY, 0.05, 2.0)
    assert not mean_within(100.0, 105.0 + TINY, 0.05, 2.0)
    assert mean_within(100.0, 95.0 + TINY, 0.05, 2.0)
    assert not mean_within(100.0, 95.0 - TINY, 0.05, 2.0)


def test_mean_bound_is_two_ps_below_forty_ps():
    assert mean_within(10.0, 12.0 - TINY, 0.05, 2.0)
    assert not mean_within(10.0, 12.0 + TINY, 0.05, 2.0)
    assert mean_within(-1.0, -3.0 + TINY, 0.05, 2.0)
    assert not mean_within(-1.0, -3.0 - TINY, 0.05, 2.0)


def test_bootstrap_interval_holds_the_sample_sigma_and_widens_with_the_level():
    rng = np.random.default_rng(3)
    samples = rng.normal(0.0, [1.0, 0.04], size=(200, 2))
    sigmas = bootstrap_sigmas(samples, 20000, seed=8)
    narrow = percentile_interval(sigmas, 0.95)
    wide = percentile_interval(sigmas, 1 - 0.05 / 60)
    sample_sigma = samples.std(axis=0, ddof=1)
    for column in range(2):
        assert narrow[0][column] < sample_sigma[column] < narrow[1][column]
        assert wide[0][column] < narrow[0][column] and narrow[1][column] < wide[1][column]
    # a normal sample of 200 gives a 95% half-width near 1.96 / sqrt(2 * 199)
    half_width = (narrow[1] - narrow[0]) / 2 / sample_sigma
    assert half_width == pytest.approx(1.96 / np.sqrt(398), rel=0.25)


def test_bootstrap_repeats_with_its_seed():
    samples = np.random.default_rng(4).normal(size=(50, 3))
    assert np.array_equal(bootstrap_sigmas(samples, 300, 9), bootstrap_sigmas(samples, 300, 9))


def test_simultaneous_level_follows_the_number_of_figures():
    assert simultaneous_level(0.05, 60) == pytest.approx(1 - 0.05 / 60)
    assert simultaneous_level(0.05, 90) == pytest.approx(0.9994444444)
    assert simultaneous_level(0.05, 1) == pytest.approx(0.95)
    with pytest.raises(ValueError):
        simultaneous_level(0.05, 0)


def flat_table(value):
    return SimpleNamespace(interpolate=lambda slew, load: value)


@pytest.mark.parametrize("m", [2, 3])
def test_judged_interval_is_taken_at_the_level_of_m(m):
    written = SimpleNamespace(tables={"rise_transition": flat_table(0.05)},
                              sigma={"rise_transition": flat_table(0.001)})
    arc = SimpleNamespace(liberty=[written])
    figures = [SimpleNamespace(corner=0, table="rise_transition", slew_ns=0.1, load_pf=0.01, arc=arc, cell="inv",
                               arc_name="A->Y", corner_name="first") for _ in range(m)]
    samples = np.random.default_rng(12).normal(50.0, 1.0, size=(200, m))
    config = SimpleNamespace(resamples=4000, bootstrap_seed=5, alpha=0.05, mean_relative=0.05, mean_absolute_ps=2.0)
    rows = montecarlo.judge(config, figures, samples, np.full(m, 50.0), [])
    sigmas = bootstrap_sigmas(samples, 4000, 5)
    low, high = percentile_interval(sigmas, 1 - 0.05 / m)
    for column, row in enumerate(rows):
        assert row["simultaneous"] == (pytest.approx(low[column]), pytest.approx(high[column]))
        assert row["explained"] is None
    other = percentile_interval(sigmas, 1 - 0.05 / (m + 1))
    assert rows[0]["simultaneous"][1] != pytest.approx(other[1][0], rel=1e-9)
