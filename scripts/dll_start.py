#!/usr/bin/env python3
"""DLL start-up error ratio from the per-cycle errors that dll_start writes."""

import os
import sys
from pathlib import Path

from lock import read_errors

CYCLES = 45
LATE_CYCLES = 5

# Reset holds the line at its shortest delay, at most 4 ns against the 5 ns period, so the
# first cycle must be at least this far from lock, or the ratio would judge a loop that never ran.
MIN_FIRST_PS = 500.0


def error_ratio(errors, cycles=CYCLES, late=LATE_CYCLES, min_first=MIN_FIRST_PS):
    """Largest magnitude over the last cycles against the first cycle's magnitude."""
    if len(errors) != cycles:
        raise ValueError(f"{len(errors)} cycles, expected {cycles}")
    first = abs(errors[0])
    if first < min_first:
        raise ValueError(f"first error {errors[0]:.1f} ps is within {min_first:.0f} ps of lock")
    return max(abs(error) for error in errors[-late:]) / first


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors = read_errors(folder / "start_errors.txt")
        print(f"read {len(errors)} cycles from the release")
        ratio = error_ratio(errors)
    except (OSError, ValueError) as problem:
        print(f"dll_start.py: {problem}", file=sys.stderr)
        return 1

    late = max(abs(error) for error in errors[-LATE_CYCLES:])
    print(f"first_error_ps = {errors[0]:.1f}")
    print(f"late_error_ps = {late:.1f}")
    print(f"error_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
