"""Tests of the DLL lock figures."""

import subprocess
import sys
from pathlib import Path

import pytest
from error_records import decay, write_errors

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lock  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "lock.py"


def test_first_order_settling_gives_the_known_cycle():
    # Errors of 1000 ps shrinking by 0.8 a cycle fall to 14.4 ps at cycle 20 and were 18.0 ps at cycle 19.
    errors = decay(120, -1000.0, 0.8)
    print("lock cycle of a 0.8 decay from -1000 ps:", lock.lock_cycle(errors))
    assert lock.lock_cycle(errors) == 20


def test_a_slower_loop_is_not_taken_for_a_faster_one():
    # Halving the gain per cycle (0.2 to 0.1) must roughly double the lock time.
    fast = lock.lock_cycle(decay(120, 1000.0, 0.8))
    slow = lock.lock_cycle(decay(120, 1000.0, 0.9))
    print("lock cycles at gain 0.2 and 0.1:", fast, slow)
    assert fast == 20
    assert slow == 41


def test_sign_of_the_error_does_not_matter():
    assert lock.lock_cycle(decay(120, 1000.0, 0.8)) == lock.lock_cycle(decay(120, -1000.0, 0.8))


def test_a_late_excursion_restarts_the_count():
    errors = [0.0] * 120
    errors[0] = 500.0
    errors[89] = -16.0
    print("lock cycle after an excursion at cycle 90:", lock.lock_cycle(errors))
    assert lock.lock_cycle(errors) == 91


def test_an_error_on_the_limit_counts_as_locked():
    assert lock.lock_cycle([100.0, 15.0, -15.0] + [2.0] * 10) == 2


def test_lock_must_hold_over_the_last_ten_cycles():
    assert lock.lock_cycle([100.0] * 60 + [1.0] * 9) is None
    assert lock.lock_cycle([100.0] * 60 + [1.0] * 10) == 61


def test_no_lock_when_the_last_cycle_is_out():
    assert lock.lock_cycle([1.0, 2.0, 3.0, 15.5]) is None


def test_last_error_takes_the_largest_magnitude_in_either_order():
    head = [900.0] * 100
    first = head + [3.0] * 18 + [-7.0, 4.0]
    second = head + [3.0] * 18 + [4.0, -7.0]
    print("last-tap error, both orders:", lock.last_error(first), lock.last_error(second))
    assert lock.last_error(first) == 7.0
    assert lock.last_error(second) == 7.0


def test_last_error_looks_at_the_last_twenty_cycles_only():
    errors = [0.0] * 120
    errors[99] = 50.0
    assert lock.last_error(errors) == 0.0
    errors[100] = -50.0
    assert lock.last_error(errors) == 50.0


def test_last_error_needs_twenty_cycles():
    with pytest.raises(ValueError):
        lock.last_error([1.0] * 19)


def test_reads_what_the_deck_writes(tmp_path):
    path = tmp_path / "lock_errors.txt"
    path.write_text("cycle error_ps\n1 -812.5\n2 -650\n3 1.25e+00\n")
    assert lock.read_errors(path) == [-812.5, -650.0, 1.25]


@pytest.mark.parametrize("text", [
    "",
    "1 2.0\n2 3.0\n",
    "cycle error_ps\n",
    "cycle error_ps\n1 2.0\n3 3.0\n",
    "cycle error_ps\n1 2.0 4.0\n",
    "cycle error_ps\n1 nan\n",
    "cycle error_ps\n1 fast\n",
])
def test_garbled_files_are_refused(tmp_path, text):
    path = tmp_path / "lock_errors.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lock.read_errors(path)


def run_script(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *options], capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    write_errors(tmp_path / "lock_errors.txt", decay(70, -1000.0, 0.8))
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "lock_cycles = 20" in result.stdout
    assert "relock_cycles" not in result.stdout
    figure = [line for line in result.stdout.split("\n") if line.startswith("last_tap_error_ps")][0]
    assert float(figure.split("=")[1]) == pytest.approx(1000.0 * 0.8 ** 69, abs=0.01)


def test_relock_counts_against_the_held_error(tmp_path):
    print("checking relock against a loop that held +30 ps before the pulse")
    write_errors(tmp_path / "lock_errors.txt", [error + 30.0 for error in decay(60, -1000.0, 0.8)])
    write_errors(tmp_path / "relock_errors.txt", [error + 30.0 for error in decay(90, -1000.0, 0.9)])
    result = run_script(tmp_path, "--relock")
    print(result.stdout)
    assert result.returncode == 0
    assert "relock_cycles = 41" in result.stdout
    figure = [line for line in result.stdout.split("\n") if line.startswith("held_error_ps")][0]
    assert float(figure.split("=")[1]) == pytest.approx(30.0, abs=0.02)


def test_relock_to_another_point_is_no_relock(tmp_path):
    print("checking a loop that settles 40 ps away from where it was held")
    write_errors(tmp_path / "lock_errors.txt", decay(60, -1000.0, 0.8))
    write_errors(tmp_path / "relock_errors.txt", [error - 40.0 for error in decay(90, -1000.0, 0.8)])
    result = run_script(tmp_path, "--relock")
    assert result.returncode != 0
    assert "relock_cycles" not in result.stdout


def test_script_fails_without_lock(tmp_path):
    write_errors(tmp_path / "lock_errors.txt", [40.0] * 70)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lock_cycles" not in result.stdout


def test_script_fails_on_a_missing_file(tmp_path):
    write_errors(tmp_path / "lock_errors.txt", decay(60, -1000.0, 0.8))
    result = run_script(tmp_path, "--relock")
    assert result.returncode != 0
    assert "relock_cycles" not in result.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "lock_errors.txt").write_text("cycle error_ps\n1 -\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
