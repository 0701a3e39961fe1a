#!/usr/bin/env python3
"""Conversion control reset test."""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tdc_ctrl.sv"]
BENCH = ROOT / "tests" / "ctrl" / "tb_ctrl_reset.sv"


def fail(message):
    print(f"ctrl_reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command):
    print("running " + " ".join(str(word) for word in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True)


def main():
    parser = argparse.ArgumentParser(description="Run tdc_ctrl through reset in Icarus and count unknown output bits.")
    parser.add_argument("--source", action="append", type=pathlib.Path,
                        help="design source, repeated for several (default: rtl/tdc_ctrl.sv)")
    parser.add_argument("--bench", type=pathlib.Path, default=BENCH, help="reset bench")
    options = parser.parse_args()
    sources = options.source or SOURCES

    # Check the inputs
    for path in [options.bench, *sources]:
        if not path.is_file():
            fail(f"missing file {path}")

    with tempfile.TemporaryDirectory(prefix="ctrl_reset_") as folder:
        image = pathlib.Path(folder) / "tb_ctrl_reset.vvp"

        # Build the bench
        built = run(["iverilog", "-g2012", "-o", image, "-s", "tb_ctrl_reset", options.bench, *sources])
        if built.returncode != 0:
            fail("iverilog failed\n" + built.stdout + built.stderr)

        # Run it
        ran = run(["vvp", "-n", image])
        print(ran.stdout, end="")
        if ran.returncode != 0:
            fail(f"vvp exited with {ran.returncode}\n" + ran.stderr)

    # Read the count
    found = re.findall(r"(?m)^unknown bits: (\d+)$", ran.stdout)
    if len(found) != 1:
        fail("the bench printed no count of unknown bits")
    print(f"unknown_outputs = {int(found[0])}")


if __name__ == "__main__":
    main()
