import math

import numpy as np
from scipy import integrate
from scipy.special import roots_legendre


class OccupancyError(Exception):
    pass


# Gauss-Legendre nodes on one-decade panels for the three inner constants;
# the outer tau_e,relax is integrated adaptively by scipy's quad
ORDER = 8
PANEL_DECADES = 1.0
TOLERANCE = 1e-8


def uniform_nodes(low, high):
    if high == low:
        return np.array([low]), np.array([1.0])
    panels = max(1, math.ceil((high - low) / PANEL_DECADES - 1e-9))
    edges = np.linspace(low, high, panels + 1)
    unit, weights = roots_legendre(ORDER)
    points = [(a + b) / 2 + (b - a) / 2 * unit for a, b in zip(edges[:-1], edges[1:])]
    scaled = [(b - a) / 2 * weights / (high - low) for a, b in zip(edges[:-1], edges[1:])]
    return np.concatenate(points), np.concatenate(scaled)


def check_traps(traps):
    for key in ("emission_relax", "capture_relax"):
        low, high = traps[key]
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise OccupancyError(f"{key} range [{low}, {high}] is not a finite interval with its low end first")
    for key in ("capture_stress_ratio", "emission_stress_ratio"):
        if not (math.isfinite(traps[key]) and traps[key] > 0):
            raise OccupancyError(f"{key} must be positive, not {traps[key]}")
    if not (math.isfinite(traps["half_width"]) and traps["half_width"] >= 0):
        raise OccupancyError(f"half_width must not be negative, not {traps['half_width']}")


def mean_occupancy(traps, duty, time_s):
    """P_c averaged over the four time-constant distributions, with traps holding
    the decade ranges, the two stress ratios and the half width"""
    check_traps(traps)
    if not (0 <= duty <= 1):
        raise OccupancyError(f"duty factor {duty} is outside [0, 1]")
    if not (math.isfinite(time_s) and time_s >= 0):
        raise OccupancyError(f"stress time {time_s} s must be finite and not negative")
    if time_s == 0:
        return 0.0

    width = traps["half_width"]
    capture_relax, capture_relax_weights = uniform_nodes(*traps["capture_relax"])
    capture_offset, capture_offset_weights = uniform_nodes(-width, width)
    emission_offset, emission_offset_weights = uniform_nodes(-width, width)
    capture_log_ratio = math.log10(traps["capture_stress_ratio"])
    emission_log_ratio = math.log10(traps["emission_stress_ratio"])

    # axes: capture relax, capture offset, emission offset
    relaxed_capture = ((1 - duty) * 10.0 ** -capture_relax)[:, None, None]
    weights = (capture_relax_weights[:, None, None] * capture_offset_weights[None, :, None]
               * emission_offset_weights[None, None, :])

    def given_emission_relax(decade):
        stressed_capture = duty * 10.0 ** -(decade + capture_log_ratio + capture_offset)
        emission = (duty * 10.0 ** -(decade + emission_log_ratio + emission_offset)
                    + (1 - duty) * 10.0 ** -decade)
        capture = relaxed_capture + stressed_capture[None, :, None]
        total = capture + emission[None, None, :]
        return float(np.sum(weights * capture / total * -np.expm1(-total * time_s)))

    low, high = traps["emission_relax"]
    breaks = np.arange(math.ceil(low), math.floor(high) + 1)
    value, _ = integrate.quad(given_emission_relax, low, high, epsabs=TOLERANCE, epsrel=TOLERANCE, limit=500,
                              points=[point for point in breaks if low < point < high] or None)
    return value / (high - low)
