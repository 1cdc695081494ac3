#!/usr/bin/env python3
"""Marked fraction and marked-cell error rate of the column by numerical integration."""

import math
import sys

import numpy as np

GRID_POINTS = 32001
GRID_SIGMAS = 8.0

_erfc = np.vectorize(math.erfc, otypes=[float])


def normal_cdf(z):
    return 0.5 * _erfc(-np.asarray(z, dtype=float) / math.sqrt(2.0))


def read_probabilities(x, t, sigma, later_sigma=None, offset=0.0, later_offset=0.0):
    """Decision odds of one cell at offset x (all in mV).

    phi2 is the chance that the p read gives 1, phi3 that the n read gives 0
    and phi4 that the later read gives 1. A marked cell with value 0 then errs
    with (1-phi2) phi3 phi4 and one with value 1 with phi2 (1-phi3) (1-phi4).
    """
    if later_sigma is None:
        later_sigma = sigma
    phi2 = normal_cdf((x + offset - t) / sigma)
    phi3 = normal_cdf((-t - x - offset) / sigma)
    phi4 = normal_cdf((x + later_offset) / later_sigma)
    return phi2, phi3, phi4


def marked_density(phi2, phi3, phi4):
    return phi2 * (1.0 - phi3) + (1.0 - phi2) * phi3


def error_density(phi2, phi3, phi4):
    return (1.0 - phi2) * phi3 * phi4 + phi2 * (1.0 - phi3) * (1.0 - phi4)


def _trapezoid(values, step):
    return step * (values.sum() - 0.5 * (values[0] + values[-1]))


def integrate(t, sigma_cell, sigma, probabilities=read_probabilities, **read_args):
    """Return (alpha, e) for threshold t, cell sigma and read-noise sigma in mV."""
    x = np.linspace(-GRID_SIGMAS * sigma_cell, GRID_SIGMAS * sigma_cell, GRID_POINTS)
    weight = np.exp(-0.5 * (x / sigma_cell) ** 2) / (sigma_cell * math.sqrt(2.0 * math.pi))
    step = x[1] - x[0]
    phis = probabilities(x, t, sigma, **read_args)
    alpha = _trapezoid(weight * marked_density(*phis), step)
    errors = _trapezoid(weight * error_density(*phis), step)
    return float(alpha), float(errors / alpha)


def main():
    sigma_cell, sigma = 30.0, 5.0
    for t in (10.0, 20.0):
        alpha, e = integrate(t, sigma_cell, sigma)
        print(f"t = {t:g} mV: alpha = {alpha:.4f}, e = {e:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
