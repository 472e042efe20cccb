"""Odd-order polynomial fit of a DC transfer swept in ngspice, for the alpha terms of the model."""

from dataclasses import dataclass

import numpy as np

REACH_TOLERANCE = 1e-9


class FitError(Exception):
    """A sweep or a fit that cannot give trustworthy alpha terms."""


@dataclass
class OddFit:
    alpha1: float
    alpha3: float
    alpha5: float
    residual: float
    points: int
    reach: float


def fit_odd(x, y, reach, least_points=21):
    """Fit the odd part of y(x) over 0 < v <= reach with v + v^3, and apart from it with v + v^3 + v^5.

    The odd part is (y(v) - y(-v)) / 2 with y(-v) interpolated linearly on the sweep, so an offset and
    the even terms drop out. The residual is the rms error of the cubic fit over the rms of the odd part.
    The fifth-order fit only gives alpha5, which the model leaves out and the bench prints.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("x and y must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("non-finite values in the sweep")
    if not (np.isfinite(reach) and reach > 0):
        raise FitError(f"reach must be positive, not {reach}")
    if least_points < 3:
        raise FitError(f"least_points must be at least 3, not {least_points}")
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FitError("x does not increase strictly")

    # coverage on both sides
    if x[0] > -reach + REACH_TOLERANCE or x[-1] < reach - REACH_TOLERANCE:
        raise FitError(f"sweep from {x[0]:.6g} to {x[-1]:.6g} V does not reach +/-{reach:.6g} V")
    positive = (x > 0) & (x <= reach + REACH_TOLERANCE)
    negative = (x < 0) & (x >= -reach - REACH_TOLERANCE)
    fewest = min(np.count_nonzero(positive), np.count_nonzero(negative))
    if fewest < least_points:
        raise FitError(f"{fewest} sweep points on one side within +/-{reach:.6g} V, under {least_points}")

    # odd part
    v = x[positive]
    odd = 0.5 * (y[positive] - np.interp(-v, x, y))
    scale = np.sqrt(np.mean(odd ** 2))
    if scale <= 1e-12 * np.max(np.abs(y)):
        raise FitError("the odd part of the transfer is zero")

    # fits on v/reach
    u = v / reach
    cubic = np.column_stack([u, u ** 3])
    c1, c3 = np.linalg.lstsq(cubic, odd, rcond=None)[0]
    f5 = np.linalg.lstsq(np.column_stack([u, u ** 3, u ** 5]), odd, rcond=None)[0][2]
    residual = np.sqrt(np.mean((odd - cubic @ [c1, c3]) ** 2)) / scale
    return OddFit(alpha1=float(c1 / reach), alpha3=float(c3 / reach ** 3), alpha5=float(f5 / reach ** 5),
                  residual=float(residual), points=int(v.size), reach=float(reach))
