"""Converter figures from a transient record"""

import numpy as np
import pytest

import codes

VDD = 1.8
STEP = 10e-12


def edge(time, at):
    """A 50 ps rising edge at the given time."""
    return VDD * np.clip((time - at) / 50e-12 + 0.5, 0, 1)


def pulse(time, at, width):
    return edge(time, at) - edge(time, at + width)


def record(tmp_path, conversions, slot=60e-9):
    """Write a wrdata-style file: per slot a START, a STOP and one valid with its code."""
    time = np.arange(0, slot * len(conversions) + 20e-9, STEP)
    waves = {name: np.zeros_like(time) for name in codes.COLUMNS}
    for index, (start, stop, code, overflow) in enumerate(conversions):
        base = index * slot + 5e-9
        waves["start"] += pulse(time, base + start, 20e-9)
        waves["stop"] += pulse(time, base + stop, 20e-9)
        if code is None:
            continue
        valid_at = base + min(max(start, stop), 325e-9) + 15e-9
        waves["valid"] += pulse(time, valid_at, 5e-9)
        for bit in range(10):
            if (code >> bit) & 1:
                waves[f"code{bit}"] += pulse(time, valid_at, 20e-9)
        if overflow:
            waves["overflow"] += pulse(time, valid_at, 20e-9)
    columns = []
    for name in codes.COLUMNS:
        columns += [time, waves[name]]
    path = tmp_path / "codes.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def convert(tmp_path, conversions, slot=60e-9):
    time, columns = codes.load_record(str(record(tmp_path, conversions, slot)), codes.COLUMNS)
    return codes.read_conversions(time, columns, VDD)


LSB = codes.LSB_PS * 1e-12


def test_interval_is_stop_minus_start(tmp_path):
    print("checking the sign of the interval")
    result = convert(tmp_path, [(1e-9, 1e-9 + 10 * LSB, 10, False)])
    assert result[0][0] == pytest.approx(10 * LSB, abs=1e-12)
    assert result[0][1] == 10
    assert codes.code_errors(result) == [pytest.approx(0, abs=0.01)]


def test_code_error_catches_a_factor_of_two(tmp_path):
    print("checking a code half the interval")
    result = convert(tmp_path, [(0, 40 * LSB, 20, False)])
    assert codes.code_errors(result)[0] == pytest.approx(20, abs=0.01)


def test_worst_error_in_both_orders(tmp_path):
    print("checking the worst error is found in either order")
    small, large = (0, 10.2 * LSB, 10, False), (0, 20.9 * LSB, 20, False)
    for order in ([small, large], [large, small]):
        result = convert(tmp_path, order)
        assert max(codes.code_errors(result)) == pytest.approx(0.9, abs=0.01)


def test_missing_valid_counts_as_full_range(tmp_path):
    print("checking a step with no valid")
    result = convert(tmp_path, [(0, 5 * LSB, 5, False), (0, 6 * LSB, None, False)])
    assert codes.code_errors(result)[1] == codes.NO_VALID_ERROR


def test_overflow_flag_must_match(tmp_path):
    print("checking overflow against the interval")
    long = 1056 * LSB
    assert codes.code_errors(convert(tmp_path, [(0, long, 1023, True)], 400e-9))[0] == pytest.approx(0)
    assert codes.code_errors(convert(tmp_path, [(0, long, 1023, False)], 400e-9))[0] == codes.NO_VALID_ERROR
    assert codes.code_errors(convert(tmp_path, [(0, 8 * LSB, 8, True)]))[0] == codes.NO_VALID_ERROR


def test_overflow_before_a_late_stop(tmp_path):
    print("checking an overflow that ends before STOP")
    result = convert(tmp_path, [(0, 1056 * LSB, 1023, True), (0, 10 * LSB, 10, False)], 400e-9)
    assert [code for _, code, _ in result] == [1023, 10]
    assert max(codes.code_errors(result)) == pytest.approx(0, abs=0.01)


def test_negative_interval_clamps_to_zero(tmp_path):
    print("checking a STOP just before START")
    result = convert(tmp_path, [(3 * LSB, 0, 0, False)])
    assert codes.code_errors(result)[0] == pytest.approx(0, abs=0.01)


def test_nonmonotonic_in_both_orders():
    print("checking a code that moves against the interval")
    rising = [(1e-9, 3, False), (2e-9, 6, False), (3e-9, 5, False), (4e-9, 12, False)]
    assert codes.nonmonotonic_steps(rising) == 1
    assert codes.nonmonotonic_steps(rising[::-1]) == 1
    assert codes.nonmonotonic_steps([(1e-9, 3, False), (2e-9, 3, False)]) == 0


def test_missing_fine_codes():
    print("checking fine codes seen")
    every = [(k * 1e-9, 32 + k, False) for k in range(16)]
    assert codes.missing_fine_codes(every) == 0
    assert codes.missing_fine_codes(every[1:]) == 1
    assert codes.missing_fine_codes(every + [(0, None, None)]) == 0


def test_missing_record_fails(tmp_path):
    print("checking a missing record")
    assert codes.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_garbled_record_fails(tmp_path):
    print("checking a garbled record")
    path = tmp_path / "codes.txt"
    path.write_text("0 0.1 0 x\n1 2 3\n")
    assert codes.main([str(path), "--vdd", "1.8"]) == 1


def test_unpaired_edges_fail(tmp_path):
    print("checking START and STOP counts")
    path = record(tmp_path, [(0, 5 * LSB, 5, False)])
    data = np.loadtxt(path)
    data[:, 3] = 0
    np.savetxt(path, data)
    assert codes.main([str(path), "--vdd", "1.8"]) == 1


PERIOD = 5e-9


def square(time, first_rise, period=PERIOD):
    """A square wave from 0 to VDD with 50 ps edges, rising at first_rise + k * period."""
    phase = np.mod(time - first_rise + 25e-12, period)
    return VDD * np.clip(phase / 50e-12, 0, 1) * (phase < period / 2 + 25e-12) \
        + VDD * np.clip((period / 2 + 75e-12 - phase) / 50e-12, 0, 1) * (phase >= period / 2 + 25e-12)


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    path = record(tmp_path, [(0, 10 * LSB, 10, False), (LSB, 10 * LSB, 9, False)])
    time = np.arange(-60e-9, 60e-9, 2e-12)
    taps = tmp_path / "taps.txt"
    np.savetxt(taps, np.column_stack([time, square(time, 1e-9), square(time, 1e-9 - 7e-12)]))
    assert codes.main([str(path), "--taps", str(taps), "--vdd", "1.8", "--sweep"]) == 0
    out = capsys.readouterr().out
    assert "lock_error_ps = 7.00" in out
    assert "lock_error_mean_ps = -7.00" in out
    assert "nonmonotonic_steps = 0" in out
    assert "missing_fine_codes = 14" in out
    assert "code_error_max_lsb = 0.0" in out


def test_lock_error_sign_and_size():
    print("checking a t16 edge 12 ps late gives +12 ps")
    time = np.arange(0, 60e-9, 2e-12)
    t0 = square(time, 1e-9)
    t16 = square(time, 1e-9 + 12e-12)
    errors = codes.lock_errors(time, t0, t16, VDD / 2, 10e-9, 40e-9)
    assert len(errors) >= 6
    assert np.allclose(errors, 12e-12, atol=0.5e-12)


def test_lock_error_of_swapped_taps_changes_sign():
    print("checking that swapping t0 and t16 flips the sign")
    time = np.arange(0, 60e-9, 2e-12)
    early, late = square(time, 1e-9), square(time, 1e-9 + 30e-12)
    assert np.allclose(codes.lock_errors(time, late, early, VDD / 2, 10e-9, 40e-9), -30e-12, atol=0.5e-12)


def test_lock_error_without_t16_fails():
    print("checking a record with no t16 edge")
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(codes.RecordError):
        codes.lock_errors(time, square(time, 1e-9), np.zeros_like(time), VDD / 2, 10e-9, 40e-9)


def crossing_pair(time, rise_at, fall_at):
    """d - db of a tap that rises through zero at rise_at and falls at fall_at, 100 ps edges."""
    rising = np.clip((time - rise_at) / 100e-12, -0.5, 0.5)
    falling = np.clip((time - fall_at) / 100e-12, -0.5, 0.5)
    return 2 * VDD * (rising - falling) - VDD


def test_margin_is_the_nearest_crossing_either_side():
    print("checking the margin against crossings before and after the strobe")
    time = np.arange(0, 20e-9, 1e-12)
    strobe = edge(time, 10e-9)
    before = crossing_pair(time, 10e-9 - 40e-12, 12.4e-9)
    after = crossing_pair(time, 10e-9 + 70e-12, 12.4e-9)
    for order in ([before, after], [after, before]):
        assert codes.threshold_margin(time, strobe, order, VDD / 2, (0.0, 0.0)) == pytest.approx(40e-12, abs=1e-12)


def test_margin_counts_falling_crossings():
    print("checking a falling crossing near the strobe")
    time = np.arange(0, 20e-9, 1e-12)
    strobe = edge(time, 10e-9)
    difference = crossing_pair(time, 7.55e-9, 10e-9 + 25e-12)
    assert codes.threshold_margin(time, strobe, [difference], VDD / 2, (0.0, 0.0)) == pytest.approx(25e-12, abs=1e-12)


def test_margin_follows_the_aperture_and_its_sign():
    print("checking that a sampler deciding 90 ps after the strobe moves its threshold later")
    time = np.arange(0, 20e-9, 1e-12)
    strobe = edge(time, 10e-9)
    difference = crossing_pair(time, 10e-9 + 100e-12, 12.4e-9)
    assert codes.threshold_margin(time, strobe, [difference], VDD / 2, (-90e-12, 0.0)) == pytest.approx(10e-12, abs=1e-12)
    assert codes.threshold_margin(time, strobe, [difference], VDD / 2, (90e-12, 0.0)) == pytest.approx(190e-12, abs=1e-12)


def test_margin_uses_the_falling_aperture_for_falling_crossings():
    print("checking rising and falling apertures are not swapped")
    time = np.arange(0, 20e-9, 1e-12)
    strobe = edge(time, 10e-9)
    difference = crossing_pair(time, 7.55e-9, 10e-9 + 60e-12)
    assert codes.threshold_margin(time, strobe, [difference], VDD / 2, (0.0, -50e-12)) == pytest.approx(10e-12, abs=1e-12)
    assert codes.threshold_margin(time, strobe, [difference], VDD / 2, (-50e-12, 0.0)) == pytest.approx(60e-12, abs=1e-12)


def test_margin_fails_on_a_tap_that_never_crosses():
    print("checking a stuck tap")
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(codes.RecordError):
        codes.threshold_margin(time, edge(time, 10e-9), [np.full_like(time, VDD)], VDD / 2, (0.0, 0.0))


def test_aperture_file_reads_both_values(tmp_path):
    print("checking the aperture file")
    path = tmp_path / "aperture.txt"
    path.write_text("aperture_rise_ps = -92.5\naperture_fall_ps = -70\n")
    assert codes.read_aperture(str(path)) == (pytest.approx(-92.5e-12), pytest.approx(-70e-12))


@pytest.mark.parametrize("text", ["aperture_rise_ps = -92.5\n", "aperture_rise_ps = x\naperture_fall_ps = 1\n",
                                  "aperture_rise_ps -92\naperture_fall_ps = 1\n"])
def test_aperture_file_garbled_fails(tmp_path, text):
    print("checking a garbled aperture file")
    path = tmp_path / "aperture.txt"
    path.write_text(text)
    with pytest.raises(codes.RecordError):
        codes.read_aperture(str(path))


def test_table_with_a_missing_column_fails(tmp_path):
    print("checking a taps record with a column missing")
    path = tmp_path / "taps.txt"
    np.savetxt(path, np.column_stack([np.arange(5) * 1e-9, np.zeros(5)]))
    with pytest.raises(codes.RecordError):
        codes.load_table(str(path), codes.TAP_COLUMNS)
