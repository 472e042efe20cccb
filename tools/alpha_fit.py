#!/usr/bin/env python3
"""Odd-order polynomial fit of a DC transfer swept in ngspice, for the alpha terms of the model."""

import argparse
import sys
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
    residual_fifth: float
    needs_fifth: bool
    points: int
    reach: float


def read_sweep(path, x, y):
    """Columns `x` and `y` of an ngspice wrdata record (wr_singlescale, wr_vecnames), as float arrays."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error

    # comment lines ahead of the header
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if len(lines) < 2:
        raise FitError(f"{path}: no header and rows")

    header = lines[0][1]
    for name in (x, y):
        if name not in header:
            raise FitError(f"{path}: no column {name!r} in {header}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise FitError(f"{path}: unparsed line {number} ({error})") from error
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{path}: non-finite values")

    sweep = rows[:, header.index(x)]
    if np.any(np.diff(sweep) <= 0):
        raise FitError(f"{path}: column {x!r} does not increase strictly")
    return sweep, rows[:, header.index(y)]


def fit_odd(x, y, reach, least_points=21):
    """Fit the odd part of y(x) over 0 < v <= reach with v + v^3, and apart from it with v + v^3 + v^5.

    The odd part is (y(v) - y(-v)) / 2 with y(-v) interpolated linearly on the sweep, so an offset and
    the even terms drop out. The residual is the rms error of the cubic fit over the rms of the odd part.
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
    fifth = np.column_stack([u, u ** 3, u ** 5])
    c1, c3 = np.linalg.lstsq(cubic, odd, rcond=None)[0]
    f1, f3, f5 = np.linalg.lstsq(fifth, odd, rcond=None)[0]
    residual = np.sqrt(np.mean((odd - cubic @ [c1, c3]) ** 2)) / scale
    residual_fifth = np.sqrt(np.mean((odd - fifth @ [f1, f3, f5]) ** 2)) / scale

    # c3 and f5 are the terms at v = reach. A cubic residual under 1e-9 is rounding, and the fifth-order
    # fit can halve it by chance, so it never asks for the fifth order.
    needs_fifth = bool(residual > 1e-9 and residual_fifth < 0.5 * residual and abs(f5) > 0.1 * abs(c3))
    return OddFit(alpha1=float(c1 / reach), alpha3=float(c3 / reach ** 3), alpha5=float(f5 / reach ** 5),
                  residual=float(residual), residual_fifth=float(residual_fifth), needs_fifth=needs_fifth,
                  points=int(v.size), reach=float(reach))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--x", required=True, help="column of the swept voltage")
    parser.add_argument("--y", required=True, help="column of the response")
    parser.add_argument("--reach", type=float, required=True, help="fit over +/-reach, in volts")
    parser.add_argument("--least-points", type=int, default=21)
    args = parser.parse_args(argv)
    try:
        fit = fit_odd(*read_sweep(args.file, args.x, args.y), args.reach, args.least_points)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"alpha1 = {fit.alpha1:.6e}")
    print(f"alpha3 = {fit.alpha3:.6e}")
    print(f"alpha5 = {fit.alpha5:.6e}")
    print(f"residual = {fit.residual:.6e}")
    print(f"needs_fifth = {int(fit.needs_fifth)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
