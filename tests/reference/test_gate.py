import numpy as np
import pytest

from mc.gate import bootstrap_sigmas, inside, mean_within, percentile_interval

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
