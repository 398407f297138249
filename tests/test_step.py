"""Settling figures of the closed loop from the step waveforms"""

import math

import numpy as np
import pytest

from groundwork_agc.measure import step

PERIOD = 50e-9
GRID = 1e-9
FINAL = 0.23                 # settled envelope, differential peak
TAU = 100e-9
SCHEDULE = """carrier 20e6
phase start_low step 0 1.5e-6 0.01
phase up step 1.5e-6 3e-6 0.1
phase down step 3e-6 4.5e-6 0.01
phase start_high start 0 1.5e-6 0.1
"""


def settle(start, initial, final=FINAL, tau=TAU):
    """An envelope that moves from INITIAL to FINAL with time constant TAU after START."""
    def envelope(time):
        return np.where(time < start, np.nan, final + (initial - final) * np.exp(-(time - start) / tau))
    return envelope


def write_run(path, pieces, end, dc=0.0):
    """wrdata columns of outp, outn and vctrl for an envelope made of (start, function) pieces."""
    time = np.arange(0, end + GRID / 2, GRID)
    envelope = np.full_like(time, np.nan)
    for start, function in pieces:
        chosen = time >= start
        envelope[chosen] = function(time[chosen])
    wave = envelope / 2 * np.sin(2 * np.pi * time / PERIOD)
    outp, outn, vctrl = 2.75 + dc / 2 + wave, 2.75 - dc / 2 - wave, np.full_like(time, 1.5)
    lines = [" ".join(f"{value:.9e}" for value in (t, p, t, n, t, c)) for t, p, n, c in zip(time, outp, outn, vctrl)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, up_tau=TAU, down_tau=TAU, low_tau=TAU, high_tau=TAU, schedule=SCHEDULE, dc=0.0):
    (folder / "run.log").write_text(schedule)
    write_run(folder / "step.dat", [(0, settle(0, 0.02, tau=low_tau)), (1.5e-6, settle(1.5e-6, 10 * FINAL, tau=up_tau)),
                                    (3e-6, settle(3e-6, FINAL / 10, tau=down_tau))], 4.5e-6, dc)
    write_run(folder / "start.dat", [(0, settle(0, 0.6, tau=high_tau))], 1.5e-6, dc)
    return folder


def test_figures_follow_the_time_constant(tmp_path):
    values, notes = step.measure(make_run(tmp_path))
    print({name: round(value, 4) for name, value in values.items()})
    assert not notes
    # by hand: 9 exp(-t/tau) = 0.09 gives tau ln 100; the strict band tau ln 900
    assert values["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=0.03)
    assert values["settle_strict_us"] == pytest.approx(TAU * math.log(900) * 1e6, abs=0.03)
    # a drop to a tenth: 0.9 exp(-t/tau) = 0.009, the step form's band for k = -0.9
    assert values["settle_down_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=0.03)
    assert values["level_up_mv"] == pytest.approx(FINAL * 1e3, rel=1e-3)


def test_dc_on_the_output_changes_nothing(tmp_path):
    clean = step.measure(make_run(tmp_path))[0]
    (tmp_path / "dc").mkdir()
    shifted = step.measure(make_run(tmp_path / "dc", dc=0.05))[0]
    for name in ("settle_us", "settle_strict_us", "settle_down_us", "level_up_mv"):
        assert shifted[name] == pytest.approx(clean[name], rel=1e-3)
    print(f"dc after the step up: {clean['dc_up_mv']:.3f} mV clean, {shifted['dc_up_mv']:.3f} mV with 50 mV")
    assert abs(clean["dc_up_mv"]) < 0.5
    assert shifted["dc_up_mv"] == pytest.approx(50, abs=0.5)


def test_step_up_and_down_are_told_apart(tmp_path):
    values = step.measure(make_run(tmp_path, up_tau=60e-9, down_tau=150e-9))[0]
    print(f"up {values['settle_us']:.4f} us, down {values['settle_down_us']:.4f} us")
    assert values["settle_us"] == pytest.approx(60e-9 * math.log(100) * 1e6, abs=0.03)
    assert values["settle_down_us"] == pytest.approx(150e-9 * math.log(100) * 1e6, abs=0.03)


@pytest.mark.parametrize("low, high", [(80e-9, 160e-9), (160e-9, 80e-9)])
def test_startup_takes_the_worse_end(tmp_path, low, high):
    values = step.measure(make_run(tmp_path, low_tau=low, high_tau=high))[0]
    print(f"low {values['startup_low_us']:.4f} us, high {values['startup_high_us']:.4f} us")
    assert values["startup_us"] == max(values["startup_low_us"], values["startup_high_us"])
    assert values["startup_us"] == pytest.approx(160e-9 * math.log(100 * abs(0.6 - FINAL) / FINAL if high > low
                                                                       else 100 * abs(0.02 - FINAL) / FINAL) * 1e6,
                                                 abs=0.03)


# each band's edge, on either side of it
@pytest.mark.parametrize("phase, figure, band", [("up", "settle_us", 0.09), ("up", "settle_strict_us", 0.01),
                                                  ("down", "settle_down_us", 0.009)])
@pytest.mark.parametrize("side", [0.99, 1.01])
def test_band_edge(tmp_path, phase, figure, band, side):
    # the envelope is held just inside or just outside the band for a microsecond, then final
    start = 1.5e-6 if phase == "up" else 3e-6

    def held(time):
        return np.where(time < start + 1e-6, FINAL * (1 + band * side), FINAL)
    pieces = [(0, settle(0, 0.02)), (1.5e-6, settle(1.5e-6, 10 * FINAL)), (3e-6, settle(3e-6, FINAL / 10))]
    pieces[1 if phase == "up" else 2] = (start, held)
    make_run(tmp_path)
    write_run(tmp_path / "step.dat", pieces, 4.5e-6)
    found = step.measure(tmp_path)[0][figure]
    print(f"{figure} held at {side:.2f} of its band: {found:.4f} us")
    if side < 1:
        assert found < 0.05
    else:
        assert found == pytest.approx(1.0, abs=0.03)


def test_envelope_that_leaves_the_band_again_counts_from_its_last_entry(tmp_path):
    def bounce(time):
        base = settle(1.5e-6, 10 * FINAL, tau=40e-9)(time)
        bump = np.where((time > 2.0e-6) & (time < 2.2e-6), 0.2 * FINAL, 0.0)
        return base + bump
    make_run(tmp_path)
    write_run(tmp_path / "step.dat", [(0, settle(0, 0.02)), (1.5e-6, bounce), (3e-6, settle(3e-6, FINAL / 10))],
              4.5e-6)
    values = step.measure(tmp_path)[0]
    print(f"settle_us {values['settle_us']:.4f}")
    assert values["settle_us"] == pytest.approx(0.7, abs=0.03)


# runs that never settle, or cannot be read
def test_phase_that_never_settles_prints_its_length(tmp_path, capsys):
    make_run(tmp_path, up_tau=2e-6)
    assert step.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "note: up has not settled" in out
    assert "settle_us = 1.5" in out and "settle_strict_us = 1.5" in out
    assert "level_up_mv" not in out


def test_missing_waveform_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "start.dat").unlink()
    assert step.main([str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    make_run(tmp_path)
    path = tmp_path / "step.dat"
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-6 nonsense"
    path.write_text("\n".join(lines) + "\n")
    assert step.main([str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_waveform_that_ends_early_fails(tmp_path, capsys):
    make_run(tmp_path)
    path = tmp_path / "step.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:4000]) + "\n")
    assert step.main([str(tmp_path)]) == 1
    assert "ends before phase" in capsys.readouterr().err


@pytest.mark.parametrize("schedule, message", [
    (SCHEDULE.replace("carrier 20e6\n", ""), "no carrier"),
    (SCHEDULE.replace("phase down step 3e-6 4.5e-6 0.01\n", ""), "no phase down"),
    (SCHEDULE.replace("phase up step 1.5e-6", "phase up step 1.6e-6"), "follow each other"),
    (SCHEDULE.replace("start_high start", "start_high step"), "run of its own"),
    (SCHEDULE + "phase up step 1.5e-6 3e-6 0.1\n", "repeats"),
    (SCHEDULE.replace("0.01\nphase up", "x\nphase up"), "garbled"),
])
def test_bad_schedule_fails(tmp_path, schedule, message):
    make_run(tmp_path, schedule=schedule)
    with pytest.raises(step.StepError, match=message):
        step.measure(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(step.StepError, match="no run log"):
        step.measure(tmp_path)
