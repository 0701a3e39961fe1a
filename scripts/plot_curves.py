#!/usr/bin/env python3
"""Datasheet curves from a sign-off run's records."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lock import read_errors

CORNERS = ["tt", "ss_1v62_m40", "ff_1v98_85"]
CONVERSION = re.compile(r"^conversion interval ([-0-9.]+) ns code (\d+) overflow (True|False) error [-0-9.]+$")
LSB_NS = 0.3125


def read_conversions(path):
    """Intervals in ns and codes from the lines that codes.py prints."""
    points = [CONVERSION.match(line) for line in Path(path).read_text().splitlines()]
    points = [(float(match.group(1)), int(match.group(2))) for match in points if match]
    if not points:
        raise ValueError(f"{path}: no conversion lines")
    return sorted(points)


def plot_lock(spec, out, bench="dll_lock"):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        errors = read_errors(spec / bench / corner / "lock_errors.txt")
        axes.plot(range(1, len(errors) + 1), errors, label=corner, linewidth=1)
    axes.axhspan(-15, 15, color="0.85", label="lock band, 15 ps")
    axes.set_ylim(-60, 60)
    axes.set_xlabel("reference cycle after rst_n rises")
    axes.set_ylabel("t16 minus one period (ps)")
    axes.set_title("Lock from reset, extracted core")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def plot_sweep(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        points = read_conversions(spec / "sweep_start" / corner / "post.log")
        axes.step([interval for interval, _ in points], [code for _, code in points],
                  where="post", label=corner, linewidth=1)
    low = min(interval for interval, _ in points)
    high = max(interval for interval, _ in points)
    axes.plot([low, high], [low / LSB_NS, high / LSB_NS], color="0.5", linestyle=":", label="interval / LSB")
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("code")
    axes.set_title("START swept over one period, extracted core")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run of signoff/tdc.toml")
    parser.add_argument("--lock", type=Path,
                        help="the spec folder of a make converge run, whose converged lock records are plotted")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    if args.lock:
        plot_lock(args.lock, args.out / "lock_from_reset.png", bench="dll_lock_converged")
    else:
        plot_lock(args.spec, args.out / "lock_from_reset.png")
    plot_sweep(args.spec, args.out / "start_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
