"""Tests of the device voltage measurement."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stress  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "stress.py"

# An inverter whose output dips below ground and drives a pfet gate, with a capacitor that is not judged.
CELL = """* test cell
.subckt cell in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xload vdd out inner vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15 $ continued
ccouple inner vss 1f
.ends cell
"""
DECK = """test deck
xdut drive node supply 0 cell
"""
SUPPLY = 1.8


def write_raw(path, vectors):
    """Write vectors as an ngspice ASCII raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines))


def run_vectors(node, inner, drive=None):
    time = np.arange(len(node)) * 1e-11
    drive = np.zeros(len(node)) if drive is None else np.asarray(drive)
    return {"time": time, "v(drive)": drive, "v(node)": np.asarray(node, float),
            "v(supply)": np.full(len(node), SUPPLY), "v(xdut.inner)": np.asarray(inner, float)}


def folder_with(tmp_path, runs, cell=CELL, deck=DECK):
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "run.sp").write_text(deck)
    for number, vectors in enumerate(runs, start=1):
        write_raw(tmp_path / f"raw_{number}", vectors)
    return tmp_path


def test_a_dip_below_ground_gives_the_known_voltages(tmp_path):
    # out dips to -0.5 V while in is high: xp sees 2.3 V from gate to drain, 1.8 + 0.5, and xn's
    # drain junction is forward biased by 0.5 V. xn sees 2.3 V from gate to drain as well. inner rises 0.2 V above the supply.
    node = [0.0, -0.5, 0.0, 1.8]
    inner = [1.8, 1.8, 2.0, 1.8]
    folder = folder_with(tmp_path, [run_vectors(node, inner, drive=[1.8, 1.8, 1.8, 0.0])])
    found, runs, devices, passives = stress.analyse(folder, "cell", ["xdut"], ["out"])
    print("terminal", found.worst(found.terminal), "junction", found.worst(found.junction))
    assert runs == 1 and len(devices) == 3 and [name for name, _ in passives] == ["ccouple"]
    value, key, _ = found.worst(found.terminal)
    assert value == pytest.approx(2.3)
    assert found.terminal[("xdut", "xp", "gd")][0] == pytest.approx(2.3)
    assert found.terminal[("xdut", "xn", "gd")][0] == pytest.approx(2.3)
    assert found.terminal[("xdut", "xn", "gs")][0] == pytest.approx(1.8)
    value, key, _ = found.worst(found.junction)
    assert value == pytest.approx(0.5) and key == ("xdut", "xn", "db")
    # xload's source junction at inner is the pfet's, forward biased by the 0.2 V above vdd.
    assert found.junction[("xdut", "xload", "sb")][0] == pytest.approx(0.2)
    assert found.lowest[("xdut", "out")][0] == pytest.approx(0.5)
    assert found.highest[("xdut", "inner")][0] == pytest.approx(0.2)
    assert found.supply == pytest.approx(SUPPLY)


def test_the_figures_printed_hold_the_limits(tmp_path):
    node = [0.0, -0.5, 0.0, 1.8]
    inner = [1.8, 1.8, 2.0, 1.8]
    folder = folder_with(tmp_path, [run_vectors(node, inner, drive=[1.8, 1.8, 1.8, 0.0])])
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--cell", "cell",
                             "--instances", "xdut", "--node", "out"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["out_min_v"]) == pytest.approx(-0.5)
    assert float(figures["terminal_max_v"]) == pytest.approx(2.3)
    assert float(figures["terminal_ceiling_v"]) == pytest.approx(1.95)
    assert float(figures["terminal_margin_v"]) == pytest.approx(1.95 - 2.3)
    assert float(figures["junction_margin_v"]) == pytest.approx(0.3 - 0.5)
    assert float(figures["node_above_supply_v"]) == pytest.approx(0.2)
    assert (folder / "stress.txt").read_text().count("terminal xdut.") == 18


def test_the_ceiling_follows_a_supply_above_the_kit_figure(tmp_path):
    vectors = run_vectors([0.0, 1.98], [1.98, 1.98])
    vectors["v(supply)"] = np.full(2, 1.98)
    folder = folder_with(tmp_path, [vectors])
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--cell", "cell",
                             "--instances", "xdut"], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["terminal_ceiling_v"]) == pytest.approx(1.98)
    assert float(figures["terminal_margin_v"]) == pytest.approx(0.0, abs=1e-9)


def test_the_worst_run_is_found_in_either_order(tmp_path):
    mild = run_vectors([0.0, -0.1, 0.0], [1.8, 1.8, 1.8], drive=[1.8, 1.8, 1.8])
    severe = run_vectors([0.0, -0.4, 0.0], [1.8, 1.8, 1.8], drive=[1.8, 1.8, 1.8])
    for order, worst_run in (([mild, severe], "raw_2"), ([severe, mild], "raw_1")):
        folder = tmp_path / worst_run
        folder.mkdir()
        found, _, _, _ = stress.analyse(folder_with(folder, order), "cell", ["xdut"], [])
        value, key, where = found.worst(found.junction)
        assert (value, key, where) == (pytest.approx(0.4), ("xdut", "xn", "db"), worst_run)


def test_the_worst_device_is_found_in_either_order(tmp_path):
    # inner 0.3 V above the supply stresses xload's source more than out's 0.1 V dip stresses xn's drain.
    vectors = run_vectors([0.0, -0.1, 0.0], [1.8, 2.1, 1.8], drive=[1.8, 1.8, 1.8])
    lines = CELL.split("\n")
    swapped = "\n".join(lines[:2] + [lines[4], lines[5], lines[3], lines[2]] + lines[6:])
    for name, cell in (("given", CELL), ("swapped", swapped)):
        folder = tmp_path / name
        folder.mkdir()
        found, _, _, _ = stress.analyse(folder_with(folder, [vectors], cell=cell), "cell", ["xdut"], [])
        value, key, _ = found.worst(found.junction)
        assert value == pytest.approx(0.3) and key == ("xdut", "xload", "sb")


def test_a_missing_vector_fails(tmp_path):
    vectors = run_vectors([0.0, 1.8], [1.8, 1.8])
    del vectors["v(xdut.inner)"]
    with pytest.raises(ValueError, match="xdut.inner"):
        stress.analyse(folder_with(tmp_path, [vectors]), "cell", ["xdut"], [])


def test_a_garbled_value_fails(tmp_path):
    folder = folder_with(tmp_path, [run_vectors([0.0, 1.8], [1.8, 1.8])])
    text = (folder / "raw_1").read_text().replace("1.800000000000000e+00", "1.8x", 1)
    (folder / "raw_1").write_text(text)
    with pytest.raises(ValueError, match="not a number"):
        stress.analyse(folder, "cell", ["xdut"], [])


def test_a_short_raw_file_fails(tmp_path):
    folder = folder_with(tmp_path, [run_vectors([0.0, 1.8], [1.8, 1.8])])
    text = (folder / "raw_1").read_text()
    (folder / "raw_1").write_text(text[:text.rindex(" 1\t")])
    with pytest.raises(ValueError, match="values for"):
        stress.analyse(folder, "cell", ["xdut"], [])


def test_no_runs_fails(tmp_path):
    folder = folder_with(tmp_path, [])
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--cell", "cell",
                             "--instances", "xdut"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "no raw_" in result.stderr


def test_a_missing_cell_or_instance_fails(tmp_path):
    folder = folder_with(tmp_path, [run_vectors([0.0, 1.8], [1.8, 1.8])])
    with pytest.raises(ValueError, match="no subcircuit"):
        stress.analyse(folder, "other", ["xdut"], [])
    with pytest.raises(ValueError, match="no instance"):
        stress.analyse(folder, "cell", ["xother"], [])


def test_an_element_that_cannot_be_judged_fails(tmp_path):
    cell = CELL.replace("ccouple inner vss 1f", "xbuffer inner vss unknown_cell")
    folder = folder_with(tmp_path, [run_vectors([0.0, 1.8], [1.8, 1.8])], cell=cell)
    with pytest.raises(ValueError, match="cannot be judged"):
        stress.analyse(folder, "cell", ["xdut"], [])
