import numpy as np

CHUNK = 10000


# every resample draws the same rows for all columns
def bootstrap_sigmas(samples, resamples, seed):
    samples = np.asarray(samples, dtype=float)
    count, columns = samples.shape
    centred = samples - samples.mean(axis=0)
    squares = centred ** 2
    rng = np.random.default_rng(seed)
    sigmas = np.empty((resamples, columns))
    for start in range(0, resamples, CHUNK):
        rows = min(CHUNK, resamples - start)
        picks = rng.integers(0, count, size=(rows, count))
        weights = np.bincount((picks + count * np.arange(rows)[:, None]).ravel(),
                              minlength=rows * count).reshape(rows, count).astype(float)
        sums = weights @ centred
        variance = (weights @ squares - sums ** 2 / count) / (count - 1)
        sigmas[start:start + rows] = np.sqrt(np.maximum(variance, 0.0))
    return sigmas


# every one of the m figures lies inside its interval at 1 - alpha/m with a
# joint probability of at least 1 - alpha (Bonferroni)
def simultaneous_level(alpha, figures):
    if figures < 1:
        raise ValueError("no figure to check")
    return 1 - alpha / figures


def percentile_interval(sigmas, level):
    tail = (1 - level) / 2
    return np.quantile(sigmas, tail, axis=0), np.quantile(sigmas, 1 - tail, axis=0)


def inside(value, low, high):
    return bool(low <= value <= high)


def mean_within(liberty_mean, monte_carlo_mean, relative, absolute):
    return bool(abs(monte_carlo_mean - liberty_mean) <= max(relative * abs(liberty_mean), absolute))
