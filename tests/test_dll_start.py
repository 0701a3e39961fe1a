"""Tests of the DLL start-up error ratio."""

import subprocess
import sys
from pathlib import Path

import pytest
from error_records import decay, write_errors

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dll_start  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dll_start.py"


def test_first_order_settling_gives_the_known_ratio():
    # A 0.95 decay from -2000 ps is -257.0 ps at cycle 41, the largest of cycles 41 to 45.
    errors = decay(45, -2000.0, 0.95)
    ratio = dll_start.error_ratio(errors)
    print("ratio of a 0.95 decay from -2000 ps:", ratio)
    assert ratio == pytest.approx(0.1285, abs=1e-4)


def test_a_slower_loop_gives_a_larger_ratio():
    fast = dll_start.error_ratio(decay(45, -2000.0, 0.9))
    slow = dll_start.error_ratio(decay(45, -2000.0, 0.95))
    print("ratios at gain 0.1 and 0.05:", fast, slow)
    assert fast == pytest.approx(0.9 ** 40, rel=1e-9)
    assert slow > 8 * fast


def test_a_loop_that_does_not_move_gives_one():
    assert dll_start.error_ratio([-1500.0] * 45) == pytest.approx(1.0)


def test_a_loop_moving_away_gives_more_than_one():
    errors = [-1500.0 - 10.0 * cycle for cycle in range(45)]
    assert dll_start.error_ratio(errors) == pytest.approx(1940.0 / 1500.0)


def test_sign_of_the_errors_does_not_matter():
    errors = decay(45, -2000.0, 0.95)
    assert dll_start.error_ratio(errors) == dll_start.error_ratio([-error for error in errors])


def test_late_error_takes_the_largest_magnitude_in_either_order():
    head = [-2000.0] + [-900.0] * 39
    first = head + [10.0, 20.0, 30.0, -400.0, 50.0]
    second = head + [10.0, -400.0, 30.0, 20.0, 50.0]
    print("ratios, both orders:", dll_start.error_ratio(first), dll_start.error_ratio(second))
    assert dll_start.error_ratio(first) == pytest.approx(0.2)
    assert dll_start.error_ratio(second) == pytest.approx(0.2)


def test_late_error_looks_at_the_last_five_cycles_only():
    errors = [-2000.0] + [0.0] * 44
    errors[39] = 1000.0
    assert dll_start.error_ratio(errors) == 0.0
    errors[40] = -1000.0
    assert dll_start.error_ratio(errors) == pytest.approx(0.5)


@pytest.mark.parametrize("count", [30, 44, 46, 60])
def test_a_wrong_cycle_count_is_refused(count):
    with pytest.raises(ValueError):
        dll_start.error_ratio([-2000.0] * count)


def test_a_first_error_near_lock_is_refused():
    with pytest.raises(ValueError):
        dll_start.error_ratio([-100.0] + [1.0] * 44)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figure(stdout, name):
    lines = [line for line in stdout.split("\n") if line.startswith(name + " =")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_script_prints_the_figures(tmp_path):
    write_errors(tmp_path / "start_errors.txt", decay(45, -2000.0, 0.95))
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert figure(result.stdout, "error_ratio") == pytest.approx(0.1285, abs=1e-4)
    assert figure(result.stdout, "first_error_ps") == pytest.approx(-2000.0)
    assert figure(result.stdout, "late_error_ps") == pytest.approx(257.0, abs=0.1)


def test_script_fails_on_a_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_ratio" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "cycle error_ps\n",
    "cycle error_ps\n1 -2000\n2 -\n",
    "cycle error_ps\n1 -2000\n3 -1000\n",
])
def test_script_fails_on_a_garbled_file(tmp_path, text):
    (tmp_path / "start_errors.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_ratio" not in result.stdout


def test_script_fails_on_a_short_run(tmp_path):
    write_errors(tmp_path / "start_errors.txt", decay(30, -2000.0, 0.95))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_ratio" not in result.stdout
