"""Harmonic distortion of the settled output"""

import math

import numpy as np
import pytest

from groundwork_agc.measure import thd
from groundwork_agc.measure.envelope import EnvelopeError

PERIOD = 1e-6
GRID = 5e-9


def write_run(folder, second=0.01, third=0.005, growth=0.0, window=(4e-6, 8e-6), end=8e-6, text=None):
    """A 1 MHz output of 0.25 V differential peak with the given harmonics; GROWTH ramps its
    amplitude by that fraction over the window."""
    (folder / "run.log").write_text(text or f"carrier 1e6\nwindow {window[0]:.9g} {window[1]:.9g}\n")
    time = np.arange(0, end + GRID / 2, GRID)
    amplitude = 0.25 * (1 + growth * np.clip((time - window[0]) / (window[1] - window[0]), 0, 1))
    phase = 2 * np.pi * time / PERIOD
    output = amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase + 1.1))
    rows = [f"{t:.9e} {2.75 + v / 2:.9e} {t:.9e} {2.75 - v / 2:.9e}" for t, v in zip(time, output)]
    (folder / thd.DATA).write_text("\n".join(rows) + "\n")
    return folder


def test_known_harmonics_by_hand(tmp_path):
    found = thd.measure(write_run(tmp_path))
    by_hand = 20 * math.log10(math.hypot(0.01, 0.005))
    print(f"thd {found['thd_db']:.3f} dB, by hand {by_hand:.3f} dB; h2 {found['h2_db']:.2f} dB, h3 {found['h3_db']:.2f} dB")
    assert found["thd_db"] == pytest.approx(by_hand, abs=0.05)
    assert found["h2_db"] == pytest.approx(-40, abs=0.05)
    assert found["h3_db"] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert found["fundamental_mv"] == pytest.approx(250, rel=1e-3)


@pytest.mark.parametrize("second, third", [(0.02, 0.001), (0.001, 0.02)])
def test_either_harmonic_counts(tmp_path, second, third):
    found = thd.measure(write_run(tmp_path, second, third))
    assert found["thd_db"] == pytest.approx(20 * math.log10(math.hypot(second, third)), abs=0.05)


# the settled test, either side of its bound
@pytest.mark.parametrize("growth, settles", [(0.0060, True), (0.0075, False)])
def test_output_that_still_moves_fails(tmp_path, growth, settles):
    # the first and last periods sit an eighth of the window from its ends, so they differ by 3/4 of GROWTH
    write_run(tmp_path, growth=growth)
    if settles:
        thd.measure(tmp_path)
    else:
        with pytest.raises(thd.ThdError, match="has not settled"):
            thd.measure(tmp_path)


def test_window_of_no_whole_number_of_periods_fails(tmp_path):
    write_run(tmp_path, window=(4e-6, 7.5e-6))
    with pytest.raises(EnvelopeError, match="not a whole number"):
        thd.measure(tmp_path)


def test_window_past_the_record_fails(tmp_path):
    write_run(tmp_path, window=(4e-6, 9e-6))
    with pytest.raises(EnvelopeError, match="cut short"):
        thd.measure(tmp_path)


def test_missing_garbled_or_silent_output_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / thd.DATA
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + ["2.5e-7 x 2.5e-7 2.75"] + lines[51:]) + "\n")
    assert thd.main([str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err
    path.unlink()
    assert thd.main([str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err
    with pytest.raises(thd.ThdError, match="no fundamental"):
        thd.thd_db([0.0, 0.01])


@pytest.mark.parametrize("text, message", [
    ("window 4e-6 8e-6\n", "no carrier"),
    ("carrier 1e6\n", "no analysis window"),
    ("carrier 1e6\nwindow 4e-6 x\n", "garbled"),
    ("carrier 1e6\nwindow 8e-6 4e-6\n", "no analysis window"),
])
def test_bad_schedule_fails(tmp_path, text, message):
    write_run(tmp_path, text=text)
    with pytest.raises(thd.ThdError, match=message):
        thd.measure(tmp_path)
