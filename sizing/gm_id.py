#!/usr/bin/env python3
"""gm/ID tables for nfet_01v8 and pfet_01v8"""

import argparse
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_1v62_m40": ("ss", 1.62, -40),
    "ff_1v98_85": ("ff", 1.98, 85),
}
LENGTHS = [0.15, 0.25, 0.5, 1.0]
WIDTH = 2.0
STEP = 0.025
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]
DEVICES = ["nfet", "pfet"]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def instance(device, k):
    return f"@m.x{device}{k}.msky130_fd_pr__{device}_01v8"


def deck(section, vdd, temp, data):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    geometry = f"w={WIDTH} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
    lines = [
        "gm/ID sweep",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        f"vsupply supply 0 {vdd}",
        f"vdrain half 0 {vdd / 2}",
        "vgate gate 0 0",
        # the pfet gate sits vgate below the supply
        "egate pgate supply 0 gate 1",
    ]
    vectors = []
    for k, length in enumerate(LENGTHS):
        lines.append(f"xnfet{k} half gate 0 0 sky130_fd_pr__nfet_01v8 l={length} {geometry}")
        lines.append(f"xpfet{k} half pgate supply supply sky130_fd_pr__pfet_01v8 l={length} "
                     f"{geometry}")
        for device in DEVICES:
            vectors += [f"{instance(device, k)}[{q}]" for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        f"dc vgate 0 {vdd} {STEP}",
        "set wr_singlescale",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def sweep(corner):
    section, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        data = pathlib.Path(work) / "sweep.txt"
        path = pathlib.Path(work) / "sweep.sp"
        # read the kit models in the same compatibility mode as the benches
        (pathlib.Path(work) / ".spiceinit").write_text(SPICEINIT)
        text, vectors = deck(section, vdd, temp, data)
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                                capture_output=True, text=True)
        if result.returncode != 0 or not data.exists():
            sys.exit(f"{corner}: ngspice failed\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        rows = [[float(x) for x in line.split()]
                for line in data.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(vectors) + 1 for row in rows):
        sys.exit(f"{corner}: sweep data has the wrong shape")
    return rows, vectors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "sizing/tables"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {device: [f"# written by sizing/gm_id.py, sky130_fd_pr__{device}_01v8 at "
                       f"w={WIDTH} um, |vds| = vdd/2",
                       "corner,l_um,vgs_v,vov_v,gm_id_per_v,id_w_ua_per_um,ft_ghz,gds_us_per_um,"
                       "gm_gds"]
              for device in DEVICES}
    for corner in CORNERS:
        print(f"sweeping both devices at {len(LENGTHS)} lengths, {corner}", flush=True)
        rows, vectors = sweep(corner)
        column = {name: i + 1 for i, name in enumerate(vectors)}
        for device in DEVICES:
            for k, length in enumerate(LENGTHS):
                base = instance(device, k)
                for row in rows:
                    vgs = row[0]
                    current, gm, gds, cgg, vth = (abs(row[column[f"{base}[{q}]"]])
                                                  for q in QUANTITIES)
                    if vgs < 0.1 or current < 1e-12:
                        continue
                    ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
                    tables[device].append(
                        f"{corner},{length},{vgs:.3f},{vgs - vth:.3f},{gm / current:.3f},"
                        f"{current / WIDTH * 1e6:.4g},{ft / 1e9:.3f},{gds / WIDTH * 1e6:.4g},"
                        f"{gm / gds if gds > 0 else 0:.1f}")
    for device in DEVICES:
        path = out / f"gm_id_{device}.csv"
        path.write_text("\n".join(tables[device]) + "\n")
        print(f"wrote {path}, {len(tables[device]) - 2} rows")


if __name__ == "__main__":
    main()
