import math
import zlib

import numpy as np


# the default workload keeps the seed of the two-corner check, and a named
# workload adds its name, so no draw depends on the order of the corners
def generator(seed, cell, workload=""):
    entropy = [seed, zlib.crc32(cell.encode())]
    if workload:
        entropy.append(zlib.crc32(workload.encode()))
    return np.random.default_rng(entropy)


def draw_parts(rng, n_c, eta_v, samples):
    n_c = np.asarray(n_c, dtype=float)
    eta_v = np.asarray(eta_v, dtype=float)
    counts = rng.poisson(n_c, size=(samples, len(n_c)))
    # a gamma of integer shape k is the sum of k exponentials, and shape 0 gives 0
    bti = rng.gamma(counts, np.broadcast_to(eta_v, counts.shape))
    normal = rng.standard_normal((samples, len(n_c)))
    return bti, normal


def corner_shifts(bti, normal, sigma0_v):
    return bti + normal * np.asarray(sigma0_v, dtype=float)


def cumulants(n_c, eta_v, sigma0_v):
    kappa = [n_c * math.factorial(order) * eta_v ** order for order in range(1, 7)]
    kappa[1] += sigma0_v ** 2
    return kappa


def central_moments(n_c, eta_v, sigma0_v):
    k1, k2, k3, k4, k5, k6 = cumulants(n_c, eta_v, sigma0_v)
    m2 = k2
    m3 = k3
    m4 = k4 + 3 * k2 ** 2
    m6 = k6 + 15 * k4 * k2 + 10 * k3 ** 2 + 15 * k2 ** 3
    return m2, m3, m4, m6


# standard errors of the sample mean, variance and third cumulant
def moment_errors(n_c, eta_v, sigma0_v, samples):
    m2, m3, m4, m6 = central_moments(n_c, eta_v, sigma0_v)
    mean_error = math.sqrt(m2 / samples)
    variance_error = math.sqrt((m4 - m2 ** 2) / samples)
    third_error = math.sqrt((m6 - m3 ** 2 - 6 * m4 * m2 + 9 * m2 ** 3) / samples)
    return mean_error, variance_error, third_error
