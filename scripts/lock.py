#!/usr/bin/env python3
"""DLL lock figures from the per-cycle errors that dll_lock writes."""

import math
import os
import sys
from pathlib import Path

LIMIT_PS = 15.0
LAST_CYCLES = 20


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


def lock_cycle(errors, limit=LIMIT_PS):
    """First cycle from which every error stays within the limit, or None if the last one does not."""
    first = None
    for cycle, error in enumerate(errors, start=1):
        if abs(error) > limit:
            first = None
        elif first is None:
            first = cycle
    return first


def last_error(errors, count=LAST_CYCLES):
    """Largest magnitude of error over the last cycles."""
    if len(errors) < count:
        raise ValueError(f"{len(errors)} cycles, fewer than the {count} judged")
    return max(abs(error) for error in errors[-count:])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors = read_errors(folder / "lock_errors.txt")
        print(f"read {len(errors)} cycles from reset")
        relock_errors = read_errors(folder / "relock_errors.txt")
        print(f"read {len(relock_errors)} cycles after the short reset")
        last = last_error(errors)
    except (OSError, ValueError) as problem:
        print(f"lock.py: {problem}", file=sys.stderr)
        return 1

    # Print the last-tap error even without lock, as it shows how far off the loop is.
    print(f"last_tap_error_ps = {last:.2f}")
    relock = lock_cycle(relock_errors)
    if relock is None:
        print(f"no relock within {len(relock_errors)} cycles")
    else:
        print(f"relock_cycles = {relock}")

    locked = lock_cycle(errors)
    if locked is None:
        print(f"no lock within {len(errors)} cycles, last error {errors[-1]:.1f} ps", file=sys.stderr)
        return 1
    print(f"lock_cycles = {locked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
