#!/usr/bin/env python3
"""Converter figures from a transient record of the core and its control."""

import argparse
import os
import sys

import numpy as np

LSB_PS = 312.5
FULL_SCALE = 1023
NO_VALID_ERROR = 1024.0


class RecordError(Exception):
    pass


def load_record(path, columns):
    """Read an ngspice wrdata file into named columns."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"unreadable record {path}: {error}") from error
    # wrdata repeats the time column before every vector
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise RecordError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path} has time running backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def rising_crossings(time, wave, level):
    """Times where wave rises through level, linearly interpolated."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, at):
    return np.interp(at, time, wave)


def read_conversions(time, columns, vdd):
    """Pair each START/STOP with the first valid after the earlier of the two."""
    half = vdd / 2
    starts = rising_crossings(time, columns["start"], half)
    stops = rising_crossings(time, columns["stop"], half)
    valids = rising_crossings(time, columns["valid"], half)
    if len(starts) == 0 or len(starts) != len(stops):
        raise RecordError(f"{len(starts)} START and {len(stops)} STOP edges do not pair")
    # an overflow can end a conversion before its late STOP arrives
    firsts = np.minimum(starts, stops)
    conversions = []
    for index, (start, stop) in enumerate(zip(starts, stops)):
        window_end = firsts[index + 1] if index + 1 < len(starts) else time[-1]
        found = valids[(valids > firsts[index]) & (valids < window_end)]
        if len(found) == 0:
            conversions.append((stop - start, None, None))
            continue
        # read the code half a reference period after valid rises
        at = found[0] + 2.5e-9
        bits = [sample(time, columns[f"code{bit}"], at) > half for bit in range(10)]
        code = sum(int(value) << bit for bit, value in enumerate(bits))
        overflow = bool(sample(time, columns["overflow"], at) > half)
        conversions.append((stop - start, code, overflow))
    return conversions


def code_errors(conversions):
    """|code - interval/LSB| for each conversion, clamped to the code range."""
    errors = []
    for interval, code, overflow in conversions:
        ideal = interval * 1e12 / LSB_PS
        if code is None:
            errors.append(NO_VALID_ERROR)
            continue
        expect_overflow = ideal > FULL_SCALE
        if overflow != expect_overflow:
            errors.append(NO_VALID_ERROR)
            continue
        errors.append(abs(code - min(max(ideal, 0.0), FULL_SCALE)))
    return errors


def nonmonotonic_steps(conversions):
    """Codes that move against the interval, taken in order of interval."""
    known = sorted((interval, code) for interval, code, _ in conversions if code is not None)
    return sum(1 for (_, low), (_, high) in zip(known, known[1:]) if high < low)


def missing_fine_codes(conversions):
    seen = {code % 16 for _, code, _ in conversions if code is not None}
    return 16 - len(seen)


COLUMNS = ["start", "stop", "valid", "overflow"] + [f"code{bit}" for bit in range(10)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"),
                        help="wrdata file of start stop valid overflow code0..code9")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    parser.add_argument("--sweep", action="store_true", help="also print monotonic and code figures")
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        print("codes: no supply voltage given", file=sys.stderr)
        return 2
    try:
        print(f"codes: reading {args.record}", file=sys.stderr)
        time, columns = load_record(args.record, COLUMNS)
        conversions = read_conversions(time, columns, args.vdd)
    except RecordError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    errors = code_errors(conversions)
    for (interval, code, overflow), error in zip(conversions, errors):
        print(f"conversion interval {interval * 1e9:.4f} ns code {code} overflow {overflow} error {error:.3f}")
    if args.sweep:
        print(f"nonmonotonic_steps = {nonmonotonic_steps(conversions)}")
        print(f"missing_fine_codes = {missing_fine_codes(conversions)}")
    print(f"code_error_max_lsb = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
