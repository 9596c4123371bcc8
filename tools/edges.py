#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

EDGES = ("rise", "fall")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names, in file order.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such wrdata file") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise ValueError(f"{path}: empty wrdata file")

    # header line
    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise ValueError(
            f"{path}:{header_line}: no header line of vector names "
            "(write with 'set wr_vecnames')")
    if len(set(names)) != len(names):
        raise ValueError(
            f"{path}:{header_line}: repeated column name in {names} "
            "(write with 'set wr_singlescale')")
    if len(names) < 2:
        raise ValueError(f"{path}:{header_line}: need a scale and at least one vector")

    # data rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not a number: {field!r}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    """Times where v crosses level in the given direction, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal must be 1-D of equal length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and math.isfinite(level)):
        raise ValueError("time, signal and level must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")

    # samples exactly at the level count as high, and a touch from below gives a rise and a fall
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(t, launch, out, level, launch_edge="rise", out_edge="rise"):
    """Delay from every launch edge to the first out edge before the next launch edge."""
    starts = crossings(t, launch, level, launch_edge)
    ends = crossings(t, out, level, out_edge)
    if starts.size == 0:
        raise ValueError(f"no {launch_edge} edge of the launch signal through {level}")

    stops = np.append(starts[1:], math.inf)
    delays = []
    for start, stop in zip(starts, stops):
        found = ends[(ends >= start) & (ends < stop)]
        if found.size == 0:
            until = "end of data" if math.isinf(stop) else f"{stop * 1e9:.4f} ns"
            raise ValueError(
                f"no {out_edge} edge of the output from launch edge at "
                f"{start * 1e9:.4f} ns to {until}")
        delays.append(found[0] - start)
    return np.array(delays)


def _column(data, name, path):
    for key in (name, f"v({name})"):
        for candidate in data:
            if candidate.lower() == key.lower():
                return data[candidate]
    raise ValueError(f"{path}: no vector {name!r}, columns are {list(data)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print launch-to-output delays (ns) from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("launch", help="launch vector, e.g. launch or v(launch)")
    parser.add_argument("out", help="output vector")
    parser.add_argument("--level", type=float, required=True, help="threshold (V)")
    parser.add_argument("--launch-edge", choices=EDGES, default="rise")
    parser.add_argument("--out-edge", choices=EDGES, default="rise")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        time = next(iter(data.values()))
        delays = edge_delays(time, _column(data, args.launch, args.file),
                             _column(data, args.out, args.file), args.level,
                             args.launch_edge, args.out_edge)
    except (OSError, ValueError) as error:
        sys.exit(f"edges: {error}")

    for delay in delays:
        print(f"{delay * 1e9:.6f}")


if __name__ == "__main__":
    main()
