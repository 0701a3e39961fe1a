#!/usr/bin/env python3
"""DLL lock figures from the per-cycle errors that dll_lock writes."""

import argparse
import math
import os
import sys
from pathlib import Path

LIMIT_PS = 15.0
LAST_CYCLES = 20
REFERENCE_CYCLES = 10
HOLD_CYCLES = 10


def read_errors(path):
    """Return the errors in ps of a file of 'cycle error_ps' lines, cycles numbered 1, 2, 3 and so on."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["cycle", "error_ps"]:
        raise ValueError(f"{path}: no 'cycle error_ps' header")
    errors = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected a cycle and an error")
        cycle, error = int(words[0]), float(words[1])
        if cycle != len(errors) + 1:
            raise ValueError(f"{path}:{number}: cycle {cycle} out of order")
        if not math.isfinite(error):
            raise ValueError(f"{path}:{number}: error is not a number")
        errors.append(error)
    if not errors:
        raise ValueError(f"{path}: no cycles")
    return errors


def lock_cycle(errors, limit=LIMIT_PS, hold=HOLD_CYCLES):
    """First cycle from which every error stays within the limit, or None if the errors are not
    within it over at least the last hold cycles of the run, which is too short to show lock."""
    first = None
    for cycle, error in enumerate(errors, start=1):
        if abs(error) > limit:
            first = None
        elif first is None:
            first = cycle
    if first is not None and len(errors) - first + 1 < hold:
        return None
    return first


def last_error(errors, count=LAST_CYCLES):
    """Largest magnitude of error over the last cycles."""
    if len(errors) < count:
        raise ValueError(f"{len(errors)} cycles, fewer than the {count} judged")
    return max(abs(error) for error in errors[-count:])


def relock_errors(lock_errors, relock_errors, count=REFERENCE_CYCLES):
    """Relock errors less the mean error that the loop held over its last cycles before the pulse."""
    if len(lock_errors) < count:
        raise ValueError(f"{len(lock_errors)} cycles before the pulse, fewer than the {count} averaged")
    reference = sum(lock_errors[-count:]) / count
    return [error - reference for error in relock_errors], reference


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--relock", action="store_true",
                        help="count relock after the short reset against the error held before it")
    args = parser.parse_args(argv[1:])
    folder = Path(args.folder)
    try:
        errors = read_errors(folder / "lock_errors.txt")
        print(f"read {len(errors)} cycles from reset")
        if args.relock:
            after = read_errors(folder / "relock_errors.txt")
            print(f"read {len(after)} cycles after the short reset")
            shifted, reference = relock_errors(errors, after)
        last = last_error(errors)
    except (OSError, ValueError) as problem:
        print(f"lock.py: {problem}", file=sys.stderr)
        return 1

    if args.relock:
        print(f"held_error_ps = {reference:.2f}")
        relock = lock_cycle(shifted)
        if relock is None:
            print(f"no relock within {len(shifted)} cycles", file=sys.stderr)
            return 1
        print(f"relock_cycles = {relock}")
        return 0

    # Print the last-tap error even without lock, as it shows how far off the loop is.
    print(f"last_tap_error_ps = {last:.2f}")
    locked = lock_cycle(errors)
    if locked is None:
        print(f"no lock within {len(errors)} cycles, last error {errors[-1]:.1f} ps", file=sys.stderr)
        return 1
    print(f"lock_cycles = {locked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
