# Tests of the tap crossing script

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "crossings.py"
sys.path.insert(0, str(SCRIPT.parent))

import crossings  # noqa: E402

STEPS_PS = [300.0 if k % 2 == 0 else 325.0 for k in range(16)]
FIRST_NS = 11.0
SWING = 1.8
EDGE_PS = 150.0
GRID_PS = 7.0


def tap_times(steps_ps=STEPS_PS):
    times = [FIRST_NS * 1e-9]
    for step in steps_ps:
        times.append(times[-1] + step * 1e-12)
    return times


def wave(t, rise, width):
    """A pulse of d - db: rises through zero at `rise`, falls at rise + width."""
    slope = 2 * SWING / (EDGE_PS * 1e-12)
    up = max(-SWING, min(SWING, (t - rise) * slope))
    down = max(-SWING, min(SWING, (t - rise - width) * slope))
    return up - down - SWING


def write_table(path, rises, names=None, sign=1.0, skip_tap=None):
    """Write a wrdata-style file with one pulse per tap and one earlier pulse."""
    names = names or [f"d{k}" for k in range(len(rises))]
    # unequal widths put the falling edges on steps unlike the rising ones
    widths = [2.4e-9 + 9e-12 * k * k for k in range(len(rises))]
    count = int(25e-9 / (GRID_PS * 1e-12))
    lines = ["time " + " ".join(names)]
    for i in range(count):
        t = i * GRID_PS * 1e-12
        values = []
        for k, rise in enumerate(rises):
            if k == skip_tap:
                values.append(-SWING)
                continue
            earlier = wave(t, rise - 5e-9, widths[k]) + SWING
            values.append(sign * (wave(t, rise, widths[k]) + earlier))
        lines.append(f"{t:.6e} " + " ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return result


def test_known_steps(tmp_path):
    rises = tap_times()
    path = write_table(tmp_path / "taps.txt", rises)
    result = run_script(path, "--after", "9e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    mean = sum(STEPS_PS) / 16
    std = math.sqrt(sum((s - mean) ** 2 for s in STEPS_PS) / 15)
    assert values["step_mean_ps"] == pytest.approx(312.5, abs=0.01)
    assert values["step_std_ps"] == pytest.approx(std, abs=0.01)
    assert std == pytest.approx(12.91, abs=0.01)


def test_crossings_on_the_rising_edge(tmp_path):
    rises = tap_times()
    path = write_table(tmp_path / "taps.txt", rises)
    times, columns = crossings.read_table(path)
    found = crossings.tap_crossings(times, columns, 9e-9)
    assert found == pytest.approx(rises, abs=1e-14)


def test_swapped_pair_moves_the_crossings(tmp_path):
    rises = tap_times()
    path = write_table(tmp_path / "taps.txt", rises, sign=-1.0)
    times, columns = crossings.read_table(path)
    found = crossings.tap_crossings(times, columns, 9e-9)
    assert abs(found[0] - rises[0]) > 1e-9


def test_earlier_edge_is_skipped(tmp_path):
    rises = tap_times()
    path = write_table(tmp_path / "taps.txt", rises)
    times, columns = crossings.read_table(path)
    early = crossings.tap_crossings(times, columns, 0.0)
    assert early[0] == pytest.approx(rises[0] - 5e-9, abs=1e-14)


def test_taps_in_index_order(tmp_path):
    rises = tap_times()
    names = [f"d{k}" for k in range(17)]
    order = [0, 1, 2, 10, 3, 4, 5, 6, 7, 8, 9, 11, 12, 13, 14, 15, 16]
    path = write_table(tmp_path / "taps.txt", [rises[k] for k in order],
                       names=[names[k] for k in order])
    times, columns = crossings.read_table(path)
    found = crossings.tap_crossings(times, columns, 9e-9)
    assert found == pytest.approx(rises, abs=1e-14)


def test_larger_spread_gives_larger_std(tmp_path):
    wide = [300.0 if k % 2 == 0 else 350.0 for k in range(16)]
    narrow = write_table(tmp_path / "narrow.txt", tap_times())
    spread = write_table(tmp_path / "wide.txt", tap_times(wide))
    first = figures(run_script(narrow, "--after", "9e-9").stdout)["step_std_ps"]
    second = figures(run_script(spread, "--after", "9e-9").stdout)["step_std_ps"]
    assert second == pytest.approx(2 * first, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "step_std_ps" not in result.stdout


def test_missing_crossing_fails(tmp_path):
    path = write_table(tmp_path / "taps.txt", tap_times(), skip_tap=9)
    result = run_script(path, "--after", "9e-9")
    assert result.returncode != 0
    assert "d9" in result.stderr


@pytest.mark.parametrize("damage", ["text", "short", "empty", "header", "gap", "time"])
def test_garbled_file_fails(tmp_path, damage):
    path = write_table(tmp_path / "taps.txt", tap_times())
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[40] = lines[40].replace("e", "x", 3)
    elif damage == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "empty":
        lines = []
    elif damage == "header":
        lines[0] = lines[0].replace("time", "when")
    elif damage == "gap":
        lines[0] = lines[0].replace(" d5 ", " d55 ")
    elif damage == "time":
        lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    result = run_script(path, "--after", "9e-9")
    assert result.returncode != 0
    assert "step_std_ps" not in result.stdout
