#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np


@dataclass
class InlResult:
    inl_pct: float
    span: float
    slope: float
    intercept: float
    residuals: np.ndarray
    worst_index: int


def best_fit_inl(x, y):
    """Best-fit INL of y against x, as a percentage of the measured span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y must be 1-D of equal length, got {x.shape} and {y.shape}")
    if x.size < 3:
        raise ValueError(f"need at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("every x and y must be finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be strictly increasing")
    span = float(y[-1] - y[0])
    if span == 0:
        raise ValueError("span is zero (first and last y are equal)")

    # least-squares line on centred x
    dx = x - x.mean()
    slope = float(np.dot(dx, y - y.mean()) / np.dot(dx, dx))
    intercept = float(y.mean() - slope * x.mean())
    residuals = y - (slope * x + intercept)

    worst = int(np.argmax(np.abs(residuals)))
    inl_pct = float(abs(residuals[worst]) / abs(span) * 100)
    return InlResult(inl_pct, span, slope, intercept, residuals, worst)


def read_columns(path):
    """Read (input, delay) pairs, one a line.

    Blank lines and # comments are skipped, and a first line of names is taken as a header.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    pairs = []
    first = True
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if first and not any(_is_number(field) for field in fields):
            first = False
            continue
        first = False
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}:{number}: not a pair of numbers: {line.strip()!r}")
        pairs.append([float(field) for field in fields])
    if not pairs:
        raise ValueError(f"{path}: no data rows")

    table = np.array(pairs)
    return table[:, 0], table[:, 1]


def _is_number(text):
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isfinite(value)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the best-fit INL of a two-column file (input, delay).")
    parser.add_argument("file")
    args = parser.parse_args(argv)

    try:
        result = best_fit_inl(*read_columns(args.file))
    except (OSError, ValueError) as error:
        sys.exit(f"inl: {error}")

    print(f"inl_pct = {result.inl_pct:.6g}")
    print(f"span = {result.span:.6g}")


if __name__ == "__main__":
    main()
