"""Settled output levels of the closed loop"""

import math

import numpy as np
import pytest

from groundwork_agc.measure import levels
from groundwork_agc.measure.envelope import EnvelopeError

PERIOD = 50e-9
GRID = 1e-9
LENGTH = 1.5e-6


def schedule(count=3, length=LENGTH, inputs=(0.0125, 0.05, 0.2)):
    lines = ["carrier 20e6"]
    for index in range(count):
        lines.append(f"level l{index} {index * length:.9g} {(index + 1) * length:.9g} {inputs[index]}")
    return "\n".join(lines) + "\n"


def write_run(folder, finals, currents=None, drift=None, length=LENGTH, text=None, dc=0.0):
    """A run whose output settles to each level of FINALS (differential peak, V) with a 50 ns time
    constant; DRIFT adds a slow ramp of that fraction per microsecond to the last level."""
    currents = currents or [2.0e-3] * len(finals)
    (folder / "run.log").write_text(text or schedule(len(finals), length))
    time = np.arange(0, len(finals) * length + GRID / 2, GRID)
    envelope, idd = np.zeros_like(time), np.zeros_like(time)
    previous = finals[0] / 2
    for index, (final, current) in enumerate(zip(finals, currents)):
        start = index * length
        chosen = time >= start
        envelope[chosen] = final + (previous - final) * np.exp(-(time[chosen] - start) / 50e-9)
        idd[chosen] = -current
        previous = final
    if drift:
        start = (len(finals) - 1) * length
        chosen = time >= start
        envelope[chosen] *= 1 + drift * (time[chosen] - start) / 1e-6
    wave = envelope / 2 * np.sin(2 * np.pi * time / PERIOD)
    outp, outn = 2.75 + dc / 2 + wave, 2.75 - dc / 2 - wave
    rows = [" ".join(f"{value:.9e}" for value in (t, p, t, n, t, i)) for t, p, n, i in zip(time, outp, outn, idd)]
    (folder / levels.DATA).write_text("\n".join(rows) + "\n")
    return folder


def test_figures_by_hand(tmp_path):
    values, found = levels.measure(write_run(tmp_path, [0.25, 0.20, 0.30], [2.1e-3, 2.3e-3, 2.2e-3]))
    print(values)
    assert values["spread_db"] == pytest.approx(20 * math.log10(0.30 / 0.20), abs=1e-3)
    assert values["level_least_mv"] == pytest.approx(200, rel=1e-3)
    assert values["level_greatest_mv"] == pytest.approx(300, rel=1e-3)
    assert values["idd_ma"] == pytest.approx(2.3, rel=1e-6)
    assert [name for name, *_ in found] == ["l0", "l1", "l2"]


@pytest.mark.parametrize("finals", [[0.20, 0.25, 0.30], [0.30, 0.25, 0.20]])
def test_least_and_greatest_in_either_order(tmp_path, finals):
    values = levels.measure(write_run(tmp_path, finals))[0]
    assert values["level_least_mv"] == pytest.approx(200, rel=1e-3)
    assert values["level_greatest_mv"] == pytest.approx(300, rel=1e-3)
    assert values["spread_db"] == pytest.approx(3.5218, abs=1e-3)


@pytest.mark.parametrize("currents", [[2.0e-3, 2.5e-3, 2.1e-3], [2.5e-3, 2.1e-3, 2.0e-3]])
def test_greatest_current_in_either_order(tmp_path, currents):
    assert levels.measure(write_run(tmp_path, [0.25] * 3, currents))[0]["idd_ma"] == pytest.approx(2.5)


def test_dc_on_the_output_changes_nothing(tmp_path):
    clean = levels.measure(write_run(tmp_path, [0.25, 0.20, 0.30]))[0]
    (tmp_path / "dc").mkdir()
    shifted = levels.measure(write_run(tmp_path / "dc", [0.25, 0.20, 0.30], dc=0.1))[0]
    assert shifted["spread_db"] == pytest.approx(clean["spread_db"], abs=1e-4)


# the residue either side of the envelope_residue row's 0.02 dB
@pytest.mark.parametrize("drift, under", [(0.0090, True), (0.0094, False)])
def test_residue_of_a_level_that_still_moves(tmp_path, drift, under):
    # a ramp of D per microsecond moves the last five periods from the five before by 0.25 D
    write_run(tmp_path, [0.25, 0.20, 0.30], drift=drift)
    moved = 20 * math.log10(1 + drift * 0.25)
    values = levels.measure(tmp_path)[0]
    print(f"drift {drift:.4f}/us, {moved:.5f} dB between the groups, residue_db {values['residue_db']:.5f}")
    # the ramp rides on the level's settling tail, so the groups' ratio is 1 + 0.25 D only nearly
    assert values["residue_db"] == pytest.approx(moved, abs=3e-4)
    assert (values["residue_db"] <= 0.02) == under
    assert values["residue_l2_db"] == values["residue_db"]


def write_steps(folder, amplitudes):
    """One run of two levels whose carrier holds amplitude AMPLITUDES[LEVEL][K] (differential peak,
    V) in its K-th period; each amplitude changes at a zero crossing, so every period's envelope is
    exactly its amplitude."""
    count = len(amplitudes[0])
    length = count * PERIOD
    (folder / "run.log").write_text(schedule(len(amplitudes), length))
    time = np.arange(0, len(amplitudes) * length + GRID / 2, GRID)
    index = np.minimum((time / PERIOD + 1e-9).astype(int), len(amplitudes) * count - 1)
    envelope = np.concatenate([np.asarray(level, dtype=float) for level in amplitudes])[index]
    wave = envelope / 2 * np.sin(2 * np.pi * time / PERIOD)
    rows = [" ".join(f"{value:.9e}" for value in (t, 2.75 + w, t, 2.75 - w, t, -2e-3))
            for t, w in zip(time, wave)]
    (folder / levels.DATA).write_text("\n".join(rows) + "\n")
    return folder


def test_residue_by_hand(tmp_path):
    # 20 periods a level: ten at 200 mV, then five at 250 mV and five at 252.5 mV on the first
    # level, while the second holds 250 mV throughout. By hand the first level's residue is
    # 20 log10(252.5 / 250) = 0.08643 dB, and its settled level the mean of its last ten periods.
    rising = [0.200] * 10 + [0.250] * 5 + [0.2525] * 5
    values = levels.measure(write_steps(tmp_path, [rising, [0.250] * 20]))[0]
    print(values)
    assert values["residue_l0_db"] == pytest.approx(0.08643, abs=2e-4)
    assert values["residue_l1_db"] == pytest.approx(0.0, abs=2e-4)
    assert values["residue_db"] == pytest.approx(0.08643, abs=2e-4)
    assert values["level_l0_mv"] == pytest.approx(251.25, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_residue_is_the_greatest_magnitude_over_levels_in_either_order(tmp_path, order):
    # one level rises by 0.043 dB, the other falls by 0.087 dB; the figure is the larger magnitude
    rising = [0.250] * 15 + [0.25125] * 5
    falling = [0.2525] * 15 + [0.250] * 5
    pair = [rising, falling] if order == 0 else [falling, rising]
    values = levels.measure(write_steps(tmp_path, pair))[0]
    falls = f"residue_l{1 - order}_db"
    print(values)
    assert values[falls] == pytest.approx(20 * math.log10(0.250 / 0.2525), abs=2e-4)
    assert values["residue_db"] == pytest.approx(-values[falls], abs=1e-9)
    assert values["residue_db"] == pytest.approx(0.08643, abs=2e-4)


def test_window_of_no_whole_number_of_periods_fails(tmp_path):
    write_run(tmp_path, [0.25, 0.20, 0.30], length=1.51e-6)
    with pytest.raises(EnvelopeError, match="not a whole number"):
        levels.measure(tmp_path)


def test_level_shorter_than_the_settled_window_fails(tmp_path):
    write_run(tmp_path, [0.25, 0.20, 0.30], length=0.25e-6)
    with pytest.raises(levels.LevelError, match="at least 10"):
        levels.measure(tmp_path)


def test_missing_and_garbled_output_fail(tmp_path, capsys):
    write_run(tmp_path, [0.25, 0.20, 0.30])
    path = tmp_path / levels.DATA
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1e-7 x 1e-7 2.7 1e-7 -2e-3"] + lines[101:]) + "\n")
    assert levels.main([str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err
    path.unlink()
    assert levels.main([str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_waveform_that_ends_early_fails(tmp_path):
    write_run(tmp_path, [0.25, 0.20, 0.30])
    path = tmp_path / levels.DATA
    path.write_text("\n".join(path.read_text().splitlines()[:3000]) + "\n")
    with pytest.raises(levels.LevelError, match="ends before"):
        levels.measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("level l0 0 1.5e-6 0.0125\nlevel l1 1.5e-6 3e-6 0.05\n", "no carrier"),
    ("carrier 20e6\nlevel l0 0 1.5e-6 0.0125\n", "at least 2"),
    ("carrier 20e6\nlevel l0 0 1.5e-6 0.0125\nlevel l1 1.6e-6 3e-6 0.05\n", "does not start"),
    ("carrier 20e6\nlevel l0 0 1.5e-6 0.0125\nlevel l0 1.5e-6 3e-6 0.05\n", "repeats"),
    ("carrier 20e6\nlevel l0 0 1.5e-6 x\nlevel l1 1.5e-6 3e-6 0.05\n", "garbled"),
])
def test_bad_schedule_fails(tmp_path, text, message):
    write_run(tmp_path, [0.25, 0.20], text=text)
    with pytest.raises(levels.LevelError, match=message):
        levels.measure(tmp_path)


def test_command_line_prints_every_level(tmp_path, capsys):
    write_run(tmp_path, [0.25, 0.20, 0.30])
    assert levels.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.count("level_mv = ") == 3
    assert "spread_db = 3.52" in out


def test_histogram_counts_every_sample_and_names_the_worst(tmp_path, capsys):
    runs = tmp_path / "envelope"
    for sample, finals in ((1, [0.25, 0.24, 0.26]), (2, [0.25, 0.20, 0.30]), (3, [0.25, 0.25, 0.25])):
        folder = runs / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        write_run(folder, finals)
    svg = tmp_path / "spread.svg"
    assert levels.main(["--histogram", str(svg), "--runs", str(runs)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "3 samples, worst sample 2 at 3.522 dB" in out
    assert svg.read_text().startswith("<!-- Generated by groundwork_agc.measure.levels")


def test_histogram_without_samples_fails(tmp_path, capsys):
    assert levels.main(["--histogram", str(tmp_path / "spread.svg"), "--runs", str(tmp_path)]) == 1
    assert "no mismatch sample" in capsys.readouterr().err
