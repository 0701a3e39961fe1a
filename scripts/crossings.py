#!/usr/bin/env python3
"""Tap crossings and steps"""

import argparse
import math
import pathlib
import sys


class DataError(Exception):
    pass


def read_table(path):
    """Read a wrdata file with one time column and named vectors."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two rows of data")
    header = lines[0]
    if header[0] != "time" or len(header) < 3:
        raise DataError(f"{path}: the header must be time and at least two vectors")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, "
                            f"not {len(header)}")
        try:
            values = [float(x) for x in fields]
        except ValueError as error:
            raise DataError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(x) for x in values):
            raise DataError(f"{path}: line {number} is not finite")
        rows.append(values)
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise DataError(f"{path}: time does not increase")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(header) if i > 0}
    return times, columns


def rising_crossing(times, values, after):
    """First time after `after` at which values rise through zero."""
    for i in range(len(times) - 1):
        if times[i + 1] <= after:
            continue
        a, b = values[i], values[i + 1]
        if a < 0 <= b:
            t = times[i] + (times[i + 1] - times[i]) * (-a) / (b - a)
            if t > after:
                return t
    return None


def tap_order(names):
    """Order vectors d0, d1, ... by their index."""
    indexed = []
    for name in names:
        digits = name.lstrip("abcdefghijklmnopqrstuvwxyz_")
        if not digits.isdigit():
            raise DataError(f"vector {name} has no tap index")
        indexed.append((int(digits), name))
    indexed.sort()
    if [k for k, _ in indexed] != list(range(len(indexed))):
        raise DataError("tap indices are not 0 to N without gaps")
    return [name for _, name in indexed]


def tap_crossings(times, columns, after):
    """Follow one edge down the line, each tap after the one before it."""
    result = []
    start = after
    for name in tap_order(columns):
        t = rising_crossing(times, columns[name], start)
        if t is None:
            raise DataError(f"{name} has no rising crossing after {start:.4g} s")
        result.append(t)
        start = t
    return result


def steps_of(crossings):
    return [b - a for a, b in zip(crossings, crossings[1:])]


def mean_std(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise DataError("fewer than two steps")
    mean = sum(values) / len(values)
    variance = sum((x - mean) ** 2 for x in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file: time, then d - db of every tap")
    parser.add_argument("--after", type=float, default=0.0,
                        help="search tap 0 from this time, in seconds")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.table}", flush=True)
        times, columns = read_table(args.table)
        crossings = tap_crossings(times, columns, args.after)
        steps = steps_of(crossings)
        mean, std = mean_std(steps)
    except DataError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"found {len(crossings)} crossings from {crossings[0] * 1e9:.4f} ns "
          f"to {crossings[-1] * 1e9:.4f} ns", flush=True)
    print("steps_ps: " + " ".join(f"{s * 1e12:.2f}" for s in steps))
    print(f"step_mean_ps = {mean * 1e12:.3f}")
    print(f"step_std_ps = {std * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
