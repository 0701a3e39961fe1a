#!/usr/bin/env python3
"""Starved-cell delay table"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_1v62_m40": ("ss", 1.62, -40),
    "ff_1v98_85": ("ff", 1.98, 85),
}
STAGES = 6
MEASURED = 3

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def deck(section, vdd, temp, levels):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "starved cell delay",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {ROOT}/spice/vcdl_cell.spice",
        f".include {ROOT}/spice/tap_buffer.spice",
        f".include {ROOT}/spice/vcdl.spice",
        f".temp {temp}",
        ".options method=trap bypass=1",
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vdd}",
        f"vreference reference 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)",
        "xdriver reference 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_4",
        f"vbias_supply bias_vdd 0 {vdd}",
        "xbias vctrl vbn vbp bias_vdd 0 vcdl_bias",
    ]

    # build the chain with the load of a real tap on every tap
    for k in range(1, STAGES + 1):
        lines += [
            f"xcell{k} t{k - 1} t{k} vbn vbp vdd 0 vcdl_cell",
            f"cwire{k} t{k} 0 10f",
            f"xstart{k} t{k} sd{k} sdb{k} vdd 0 tap_buffer",
            f"xstop{k} t{k} od{k} odb{k} vdd 0 tap_buffer",
            f"xthird{k} t{k} pfd{k} clock{k} vdd 0 tap_buffer",
            f"xpfd{k} pfd{k} pfd_out{k} vdd 0 vcdl_pfd_load",
            f"xclock{k} clock{k} clock_out{k} vdd 0 vcdl_clock_inverter",
        ]
        for net in (f"sd{k}", f"sdb{k}", f"od{k}", f"odb{k}"):
            lines.append(f"xload_{net} {net} 0 vcdl_sampler_load")

    # sweep vctrl, one transient per level
    half = vdd / 2
    a = MEASURED - 1
    b = MEASURED
    lines += [".control", "set num_threads=1",
              f"save v(t{a}) v(t{b}) i(vbias_supply) v(vbn) v(vbp)"]
    for level in levels:
        lines += [
            f"alter vcontrol dc = {level}",
            "tran 100p 24n 0 20p",
            "let rise = -1",
            "let fall = -1",
            f"meas tran rise trig v(t{a}) val={half} rise=2 targ v(t{b}) val={half} rise=2",
            f"meas tran fall trig v(t{a}) val={half} fall=2 targ v(t{b}) val={half} fall=2",
            "meas tran supply avg i(vbias_supply) from=10n to=24n",
            "meas tran nbias avg v(vbn) from=10n to=24n",
            "meas tran pbias avg v(vbp) from=10n to=24n",
            f'echo "level {level} $&rise $&fall $&supply $&nbias $&pbias"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(name, levels):
    section, vdd, temp = CORNERS[name]
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "delay.sp"
        # read the kit models in the same compatibility mode as the benches
        (pathlib.Path(work) / ".spiceinit").write_text(SPICEINIT)
        path.write_text(deck(section, vdd, temp, levels))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                                capture_output=True, text=True)
    rows = []
    pattern = r"^level" + r" (\S+)" * 6 + "$"
    for match in re.finditer(pattern, result.stdout, re.M):
        level, rise, fall, supply, nbias, pbias = (float(x) for x in match.groups())
        if rise <= 0 or fall <= 0:
            sys.exit(f"{name}: no edge through the cell at vctrl {level} V")
        # the bias draws the same current in its two branches
        bias = -supply / 2 * 1e6
        rows.append((level, rise * 1e12, fall * 1e12, bias, nbias, pbias))
    if len(rows) != len(levels):
        sys.exit(f"{name}: ngspice gave {len(rows)} of {len(levels)} levels\n"
                 + result.stdout[-2000:] + result.stderr[-2000:])
    return vdd, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "sizing/tables/cell_delay.csv"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()

    out = ["# written by sizing/cell_delay.py, one vcdl_cell loaded as a tap of vcdl",
           "corner,vdd,vctrl,bias_ua,vbn_v,vbp_v,rise_ps,fall_ps,mean_ps,line16_ns"]
    for name in args.corners:
        vdd = CORNERS[name][1]
        levels = [round(0.4 + 0.1 * i, 2) for i in range(int((vdd - 0.4) / 0.1 + 1e-6) + 1)]
        if levels[-1] < vdd:
            levels.append(vdd)
        print(f"simulating {name} at {len(levels)} levels of vctrl", flush=True)
        vdd, rows = run_corner(name, levels)
        for level, rise, fall, bias, nbias, pbias in rows:
            mean = (rise + fall) / 2
            out.append(f"{name},{vdd},{level},{bias:.2f},{nbias:.3f},{pbias:.3f},{rise:.1f},"
                       f"{fall:.1f},{mean:.1f},{16 * mean / 1000:.3f}")
            print(f"  vctrl {level:.2f} V  bias {bias:6.2f} uA  rise {rise:7.1f} ps  "
                  f"fall {fall:7.1f} ps  16 cells {16 * mean / 1000:6.3f} ns", flush=True)
    pathlib.Path(args.out).write_text("\n".join(out) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
