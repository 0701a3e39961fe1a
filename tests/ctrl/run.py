#!/usr/bin/env python3
"""Conversion control directed bench."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = pathlib.Path("tests/ctrl/tb_tdc_ctrl.sv")
SOURCES = [pathlib.Path("rtl/tdc_ctrl.sv")]
BUILD = pathlib.Path("build/ctrl")


def run(command):
    print("running " + " ".join(str(word) for word in command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def build(simulator):
    """Return the command that runs the bench, or an error text."""
    if simulator == "icarus":
        image = BUILD / "tb_tdc_ctrl.vvp"
        done = run(["iverilog", "-g2012", "-o", image, "-s", "tb_tdc_ctrl", BENCH, *SOURCES])
        return (["vvp", "-n", image], None) if done.returncode == 0 else (None, done.stdout + done.stderr)
    folder = BUILD / "verilator"
    done = run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                "--top-module", "tb_tdc_ctrl", "-Mdir", folder, BENCH, *SOURCES])
    return ([folder / "Vtb_tdc_ctrl"], None) if done.returncode == 0 else (None, done.stdout + done.stderr)


def bench(simulator):
    """Build and run the bench in one simulator, and return its misses, None if it could not run."""
    print(f"== {simulator}", flush=True)
    command, error = build(simulator)
    if command is None:
        print(error, end="")
        print(f"{simulator}: the bench did not build")
        return None
    done = run(command)
    print(done.stdout, end="")
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    if len(found) != 1:
        print(done.stderr, end="")
        print(f"{simulator}: the bench ended without its summary (exit {done.returncode})")
        return None
    misses = int(found[0])
    if (misses == 0) != (done.returncode == 0):
        print(f"{simulator}: {misses} misses but exit {done.returncode}")
        return None
    return misses


def main():
    parser = argparse.ArgumentParser(description="Run the conversion control bench in Icarus and Verilator.")
    parser.add_argument("--only", choices=["icarus", "verilator"], help="run one simulator")
    options = parser.parse_args()

    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    simulators = [options.only] if options.only else ["icarus", "verilator"]
    passed = failed = 0
    for simulator in simulators:
        if not shutil.which("iverilog" if simulator == "icarus" else "verilator"):
            print(f"{simulator}: not installed, so the bench could not run")
            failed += 1
            continue
        misses = bench(simulator)
        if misses == 0:
            passed += 1
        else:
            failed += 1

    print(f"ctrl: {passed} passed, {failed} failed")
    sys.exit(1 if failed or not passed else 0)


if __name__ == "__main__":
    main()
