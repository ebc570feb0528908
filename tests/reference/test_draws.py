import numpy as np
import pytest

from mc.draws import corner_shifts, cumulants, draw_parts, generator, moment_errors

SAMPLES = 400_000


@pytest.mark.parametrize("sigma0_v", [10e-3, 1e-3])
def test_one_device_matches_its_closed_forms(sigma0_v):
    n_c, eta_v = 9.6, 3.97e-3
    bti, normal = draw_parts(np.random.default_rng(5), [n_c], [eta_v], SAMPLES)
    shifts = corner_shifts(bti, normal, [sigma0_v])[:, 0]

    mean = shifts.mean()
    centred = shifts - mean
    variance = np.mean(centred ** 2) * SAMPLES / (SAMPLES - 1)
    third = np.mean(centred ** 3) * SAMPLES ** 2 / ((SAMPLES - 1) * (SAMPLES - 2))

    k1, k2, k3 = cumulants(n_c, eta_v, sigma0_v)[:3]
    assert k1 == pytest.approx(n_c * eta_v)
    assert k2 == pytest.approx(2 * n_c * eta_v ** 2 + sigma0_v ** 2)
    assert k3 == pytest.approx(6 * n_c * eta_v ** 3)
    errors = moment_errors(n_c, eta_v, sigma0_v, SAMPLES)
    assert abs(mean - k1) < 5 * errors[0]
    assert abs(variance - k2) < 5 * errors[1]
    assert abs(third - k3) < 5 * errors[2]


def test_moment_check_catches_a_dropped_factor_two():
    n_c, eta_v, sigma0_v = 9.6, 3.97e-3, 1e-3
    rng = np.random.default_rng(6)
    # one impact per occupied defect, so the variance lacks the factor 2
    shifts = rng.poisson(n_c, SAMPLES) * eta_v + sigma0_v * rng.standard_normal(SAMPLES)
    errors = moment_errors(n_c, eta_v, sigma0_v, SAMPLES)
    assert abs(shifts.var(ddof=1) - cumulants(n_c, eta_v, sigma0_v)[1]) > 5 * errors[1]


def test_corners_share_the_bti_part_and_the_normal():
    bti, normal = draw_parts(generator(130, "cell"), [4.0, 9.0], [4e-3, 1.7e-3], 50)
    first = corner_shifts(bti, normal, [10e-3, 10e-3])
    second = corner_shifts(bti, normal, [1e-3, 1e-3])
    assert np.allclose(first - second, 9e-3 * normal)
    assert np.allclose((10 * second - first) / 9, bti)


def test_draws_repeat_with_the_seed_and_differ_between_cells():
    one = draw_parts(generator(130, "a"), [4.0], [4e-3], 20)[0]
    again = draw_parts(generator(130, "a"), [4.0], [4e-3], 20)[0]
    other = draw_parts(generator(130, "b"), [4.0], [4e-3], 20)[0]
    assert np.array_equal(one, again)
    assert not np.array_equal(one, other)


def test_no_occupied_defect_gives_no_bti_shift():
    bti, _ = draw_parts(np.random.default_rng(1), [0.0], [4e-3], 100)
    assert np.all(bti == 0)
