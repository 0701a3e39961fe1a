#!/usr/bin/env python3
"""Converter figures from a transient record of the core and its control."""

import argparse
import os
import sys

import numpy as np

LSB_PS = 312.5
FULL_SCALE = 1023
NO_VALID_ERROR = 1024.0
PERIOD = 5e-9


class RecordError(Exception):
    pass


def read_numbers(path, width):
    """Read a wrdata file of at least two rows and exactly width columns, time first."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"unreadable record {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != width:
        raise RecordError(f"{path} has {data.shape[1]} columns, expected {width}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path} has time running backwards")
    return data


def load_record(path, columns):
    """Read an ngspice wrdata file into named columns."""
    # wrdata repeats the time column before every vector
    data = read_numbers(path, 2 * len(columns))
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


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


def falling_crossings(time, wave, level):
    """Times where wave falls through level, linearly interpolated."""
    return rising_crossings(time, -wave, -level)


def lock_errors(time, t0, t16, level, start, stop, period=PERIOD):
    """Error of each t16 edge against the t0 edge one period later, for t0 edges in [start, stop]."""
    t0_edges = rising_crossings(time, t0, level)
    t16_edges = rising_crossings(time, t16, level)
    chosen = t0_edges[(t0_edges >= start) & (t0_edges <= stop)]
    if len(chosen) < 2 or len(t16_edges) == 0:
        raise RecordError(f"fewer than two t0 edges or no t16 edge between {start:.4g} and {stop:.4g} s")
    errors = []
    for edge in chosen:
        nearest = t16_edges[np.argmin(np.abs(t16_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise RecordError(f"no t16 edge within half a period of the t0 edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return errors


def threshold_margin(time, strobe, differences, level, aperture, period=PERIOD):
    """Least distance from any sampler's threshold to its d - db crossing, over every strobe.

    A sampler decides on the crossing that comes before strobe - aperture, where aperture is the
    strobe time less the crossing time at which the decision flips, given for rising and falling
    d - db as (rise, fall) in seconds.
    """
    strobes = rising_crossings(time, strobe, level)
    if len(strobes) == 0:
        raise RecordError("the strobe never rises")
    rise_aperture, fall_aperture = aperture
    margin = None
    for at in strobes:
        for index, difference in enumerate(differences):
            distances = []
            for crossings, offset in ((rising_crossings(time, difference, 0.0), rise_aperture),
                                      (falling_crossings(time, difference, 0.0), fall_aperture)):
                threshold = at - offset
                near = crossings[np.abs(crossings - threshold) <= period / 2]
                distances += list(np.abs(near - threshold))
            if not distances:
                raise RecordError(f"d{index} and db{index} do not cross within half a period of the strobe")
            margin = min(distances) if margin is None else min(margin, min(distances))
    return margin


def read_aperture(path):
    """Rising and falling aperture in seconds from 'aperture_rise_ps = X' and 'aperture_fall_ps = Y'."""
    if not os.path.isfile(path):
        raise RecordError(f"no aperture file at {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 3 or words[1] != "=" or words[0] not in ("aperture_rise_ps", "aperture_fall_ps"):
                raise RecordError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                value = float(words[2])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from error
            if not np.isfinite(value) or words[0] in values:
                raise RecordError(f"{path}:{number}: {words[0]} is not one finite number")
            values[words[0]] = value * 1e-12
    if len(values) != 2:
        raise RecordError(f"{path} lacks the rising or the falling aperture")
    return values["aperture_rise_ps"], values["aperture_fall_ps"]


COLUMNS = ["start", "stop", "valid", "overflow"] + [f"code{bit}" for bit in range(10)]
TAP_COLUMNS = ["t0", "t16"]
FIXED_COLUMNS = ["strobe"] + [f"difference{tap}" for tap in range(16)]
LOCK_WINDOW = 50e-9


def load_table(path, columns):
    """Read a wrdata file written with one time column and named vectors."""
    data = read_numbers(path, 1 + len(columns))
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("record", nargs="?", default=os.path.join(folder, "codes.txt"),
                        help="wrdata file of start stop valid overflow code0..code9")
    parser.add_argument("--taps", default=os.path.join(folder, "taps.txt"),
                        help="wrdata file (one time column) of t0 and t16, then for --fixed the strobe and 16 d - db")
    parser.add_argument("--aperture", default=os.path.join(folder, "aperture.txt"),
                        help="file of aperture_rise_ps and aperture_fall_ps of the fixed interpolator's samplers")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    parser.add_argument("--sweep", action="store_true", help="also print monotonic and code figures")
    parser.add_argument("--fixed", action="store_true", help="also print the fixed event's distance to the thresholds")
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        print("codes: no supply voltage given", file=sys.stderr)
        return 2
    try:
        print(f"codes: reading {args.record}", file=sys.stderr)
        time, columns = load_record(args.record, COLUMNS)
        conversions = read_conversions(time, columns, args.vdd)
        print(f"codes: reading {args.taps}", file=sys.stderr)
        tap_names = TAP_COLUMNS + (FIXED_COLUMNS if args.fixed else [])
        tap_time, taps = load_table(args.taps, tap_names)
        first_event = min(rising_crossings(time, columns["start"], args.vdd / 2)[0],
                          rising_crossings(time, columns["stop"], args.vdd / 2)[0])
        errors_ps = np.array(lock_errors(tap_time, taps["t0"], taps["t16"], args.vdd / 2,
                                         first_event - LOCK_WINDOW, first_event)) * 1e12
        margin_ps = None
        if args.fixed:
            differences = [taps[f"difference{tap}"] for tap in range(16)]
            aperture = read_aperture(args.aperture)
            margin_ps = threshold_margin(tap_time, taps["strobe"], differences, args.vdd / 2, aperture) * 1e12
    except RecordError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    errors = code_errors(conversions)
    for (interval, code, overflow), error in zip(conversions, errors):
        print(f"conversion interval {interval * 1e9:.4f} ns code {code} overflow {overflow} error {error:.3f}")
    print(f"lock_error_ps = {np.max(np.abs(errors_ps)):.2f}")
    print(f"lock_error_mean_ps = {np.mean(errors_ps):.2f}")
    if margin_ps is not None:
        print(f"fixed_margin_ps = {margin_ps:.1f}")
    if args.sweep:
        print(f"nonmonotonic_steps = {nonmonotonic_steps(conversions)}")
        print(f"missing_fine_codes = {missing_fine_codes(conversions)}")
    print(f"code_error_max_lsb = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
