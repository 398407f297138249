"""Settling time of an envelope waveform"""

import math

import numpy as np
import pytest

from groundwork_agc.measure.settling import NotSettled, WaveformError, read_waveform, settling_time

TAU = 5e-9


def ramp(points):
    """Time and value arrays through (time, value) corners, 0.1 ns apart between corners."""
    time, value = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(2, int(round((t1 - t0) / 1e-10)))
        time.extend(np.linspace(t0, t1, count, endpoint=False))
        value.extend(np.linspace(v0, v1, count, endpoint=False))
    time.append(points[-1][0])
    value.append(points[-1][1])
    return np.array(time), np.array(value)


def write(path, time, value, header=True):
    lines = [" time            v(det)"] if header else []
    lines += [f" {t:.9e}  {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


# band edges
def test_envelope_just_inside_the_band_settles():
    # from 2 at 10 ns straight down to 1.0099 at 20 ns, then flat
    time, value = ramp([(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0099), (60e-9, 1.0099)])
    found = settling_time(time, value, 10e-9, 1.0, 1.0)
    expected = 10e-9 + 1e-12 + (20e-9 - 10e-9 - 1e-12) * (2.0 - 1.01) / (2.0 - 1.0099) - 10e-9
    print(f"just inside: {found * 1e9:.4f} ns, by hand {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=1e-6)


def test_envelope_just_outside_the_band_never_settles():
    time, value = ramp([(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0101), (60e-9, 1.0101)])
    with pytest.raises(NotSettled, match="outside the band"):
        settling_time(time, value, 10e-9, 1.0, 1.0)
    time, value = ramp([(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 0.0), (20e-9, 0.9899), (60e-9, 0.9899)])
    with pytest.raises(NotSettled, match="outside the band"):
        settling_time(time, value, 10e-9, 1.0, 1.0)


def test_band_follows_the_size_and_fraction():
    time, value = ramp([(0, 1.0), (1e-9, 1.0), (1e-9 + 1e-12, 10.0), (11e-9, 1.0), (40e-9, 1.0)])
    wide = settling_time(time, value, 1e-9, 1.0, 9.0)
    narrow = settling_time(time, value, 1e-9, 1.0, 1.0)
    print(f"band 0.09: {wide * 1e9:.4f} ns, band 0.01: {narrow * 1e9:.4f} ns")
    assert wide == pytest.approx(1e-12 + (10e-9 - 1e-12) * (9.0 - 0.09) / 9.0, rel=1e-6)
    assert narrow == pytest.approx(1e-12 + (10e-9 - 1e-12) * (9.0 - 0.01) / 9.0, rel=1e-6)
    assert settling_time(time, value, 1e-9, 1.0, 0.5, fraction=0.02) == pytest.approx(narrow, rel=1e-9)


# leaving the band again
def test_envelope_that_leaves_the_band_again_settles_at_its_last_entry():
    # in the band at 20 ns, out again from 30 to 40 ns, back at 40 ns
    corners = [(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0), (25e-9, 1.0),
               (30e-9, 1.02), (35e-9, 1.02), (40e-9, 1.0), (80e-9, 1.0)]
    found = settling_time(*ramp(corners), 10e-9, 1.0, 1.0)
    expected = 35e-9 + 5e-9 * (0.01 / 0.02) - 10e-9
    print(f"leaves and returns: {found * 1e9:.4f} ns, by hand {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.03, 1.02), (1.02, 1.03)])
def test_the_last_of_two_unequal_excursions_decides(first, second):
    corners = [(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0),
               (25e-9, first), (30e-9, 1.0), (40e-9, 1.0), (45e-9, second), (50e-9, 1.0), (90e-9, 1.0)]
    found = settling_time(*ramp(corners), 10e-9, 1.0, 1.0)
    expected = 45e-9 + 5e-9 * (second - 1.01) / (second - 1.0) - 10e-9
    print(f"excursions {first} then {second}: {found * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=1e-6)


def test_envelope_that_leaves_the_band_at_the_end_fails():
    corners = [(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0), (50e-9, 1.0), (60e-9, 0.98)]
    with pytest.raises(NotSettled):
        settling_time(*ramp(corners), 10e-9, 1.0, 1.0)


def test_entry_too_near_the_end_of_the_record_fails():
    time, value = ramp([(0, 1.0), (10e-9, 1.0), (10e-9 + 1e-12, 2.0), (20e-9, 1.0), (22e-9, 1.0)])
    assert settling_time(time, value, 10e-9, 1.0, 1.0, hold=1e-9) == pytest.approx(9.9e-9, rel=1e-3)
    with pytest.raises(NotSettled, match="stays in the band"):
        settling_time(time, value, 10e-9, 1.0, 1.0, hold=5e-9)


# steps up and down
@pytest.mark.parametrize("k", [9.0, -0.9])
def test_first_order_step_against_the_hand_formula(k):
    # eq. (15) sampled every 10 ps, where k = 9 steps the envelope up and k = -0.9 down
    start = 2e-9
    time = np.arange(0, 200e-9, 1e-11)
    after = np.clip(time - start, 0, None)
    value = np.where(time < start, 1.0, 1 / (1 - k / (1 + k) * np.exp(-after / TAU)))
    found = settling_time(time, value, start, 1.0, abs(k))
    expected = TAU * math.log((k + 100) / (k + 1))
    print(f"k = {k}: {found * 1e9:.4f} ns against {expected * 1e9:.4f} ns by (16)")
    assert found == pytest.approx(expected, rel=1e-4)


def test_no_excursion_settles_at_the_start():
    time = np.linspace(0, 10e-9, 11)
    assert settling_time(time, np.full(11, 1.001), 2e-9, 1.0, 1.0) == 0.0


def test_bad_arguments_fail():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError, match="outside the record"):
        settling_time(time, np.ones(11), 20e-9, 1.0, 1.0)
    with pytest.raises(WaveformError, match="equal"):
        settling_time(time, np.ones(10), 2e-9, 1.0, 1.0)
    with pytest.raises(ValueError, match="wider than zero"):
        settling_time(time, np.ones(11), 2e-9, 1.0, 0.0)


# waveform files
def test_waveform_file_with_and_without_header(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    for header in (True, False):
        read_time, read_value = read_waveform(write(tmp_path / f"w{header}.txt", time, 2 * time, header))
        assert np.allclose(read_time, time) and np.allclose(read_value, 2 * time)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        read_waveform(tmp_path / "absent.txt")


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="0 sample"):
        read_waveform(tmp_path / "empty.txt")
    (tmp_path / "header.txt").write_text(" time v(det)\n")
    with pytest.raises(WaveformError, match="0 sample"):
        read_waveform(tmp_path / "header.txt")


@pytest.mark.parametrize("line, message", [
    (" 4.0e-10  0.2x4", "line 4 is not numbers"),
    (" 4.0e-10", "line 4 has 1 columns"),
    (" 4.0e-10  nan", "not finite"),
    (" 1.0e-10  0.24", "time does not rise after 2e-10"),
    (" 2.0e-10  0.24", "time does not rise after 2e-10"),
])
def test_garbled_waveform_file_fails(tmp_path, line, message):
    text = " time v(det)\n 0.0  0.24\n 2.0e-10  0.24\n" + line + "\n 6.0e-10  0.24\n"
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_waveform(tmp_path / "garbled.txt")


def test_truncated_waveform_file_fails(tmp_path):
    path = write(tmp_path / "cut.txt", np.linspace(0, 1e-9, 5), np.ones(5))
    path.write_text(path.read_text()[:-3])
    with pytest.raises(WaveformError, match="line 6 is not numbers"):
        read_waveform(path)
