"""Stage gain-law measurement"""

import math

import numpy as np
import pytest

from conftest import need
from groundwork_agc.measure import vga_stage
from groundwork_agc.measure.vga_stage import SweepError

VDD = 3.3


def law(volts, slope=15.0, bow=0.0):
    """Gain in dB, straight in Vctrl with a cubic bow about the centre."""
    centre = volts - 1.65
    return 1.0 + slope * centre + bow * (centre / 0.45) ** 3


def write_case(folder, gain_db=None, step=0.01, start=1.2, stop=2.1, rails=(0.0, VDD),
               x_low=-0.69, x_high=0.69, moved=None, cm=None):
    """A sweep file as the bench writes it, rails included; MOVED = (old, new) shifts one point."""
    folder.mkdir(parents=True, exist_ok=True)
    inside = np.round(np.arange(start, stop + step / 2, step), 6)
    if moved:
        inside[int(np.argmin(np.abs(inside - moved[0])))] = moved[1]
    volts = np.sort(np.concatenate([inside, rails]))
    gain = law(volts) if gain_db is None else gain_db(volts)
    x = np.interp(volts, [0, 1.65, VDD], [x_low, 0, x_high])
    itp, itn = 100e-6 * (1 + x), 100e-6 * (1 - x)
    idd_stage = 3.15e-4 + 1e-6 * volts
    common = np.full(len(volts), 1.655) if cm is None else cm(volts)
    lines = ["control gain itp itn idd_stage idd_ctrl cm"]
    for v, g, p, n, stage, mode in zip(volts, gain, itp, itn, idd_stage, common):
        lines.append(f"{v:.6e} {10 ** (g / 20):.9e} {p:.6e} {n:.6e} {stage:.6e} 3.06e-04 {mode:.6e}")
    (folder / vga_stage.SWEEP_FILE).write_text("\n".join(lines) + "\n")
    return folder


def replace_line(folder, index, text):
    path = folder / vga_stage.SWEEP_FILE
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def measure(folder):
    return vga_stage.measure(folder, VDD)[1]


def test_straight_law_has_no_line_error(tmp_path):
    found = measure(write_case(tmp_path))
    print(found)
    assert found["range_db"] == pytest.approx(15.0 * 0.9, abs=1e-6)
    assert found["lin_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["slope_db_per_v"] == pytest.approx(15.0, abs=1e-6)
    assert found["gain_at_1v2_db"] == pytest.approx(law(np.array([1.2]))[0], abs=1e-6)
    assert found["gain_at_2v1_db"] == pytest.approx(law(np.array([2.1]))[0], abs=1e-6)


def test_rails_are_read_from_their_own_records(tmp_path):
    # rails far off the law change neither the range nor the line error
    def ends(volts):
        return np.where(volts < 1, -7.6, np.where(volts > 3, 8.7, law(volts)))
    found = measure(write_case(tmp_path, gain_db=ends))
    print(found)
    assert found["gain_at_low_rail_db"] == pytest.approx(-7.6, abs=1e-6)
    assert found["gain_at_high_rail_db"] == pytest.approx(8.7, abs=1e-6)
    assert found["range_db"] == pytest.approx(15.0 * 0.9, abs=1e-6)
    assert found["lin_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["idd_stage_low_rail_ma"] == pytest.approx(0.315, abs=1e-6)
    assert found["idd_stage_high_rail_ma"] == pytest.approx(0.315 + 1e-3 * VDD, abs=1e-6)
    assert found["idd_ctrl_low_rail_ma"] == pytest.approx(0.306, abs=1e-6)
    assert found["idd_ctrl_high_rail_ma"] == pytest.approx(0.306, abs=1e-6)


def test_bow_is_the_line_error(tmp_path):
    # the central two thirds of a cubic bow of 1 dB at the ends: the fit's residual is known
    found = measure(write_case(tmp_path, gain_db=lambda v: law(v, bow=1.0)))
    volts = np.round(np.arange(1.2, 2.1 + 0.005, 0.01), 6)
    gain = law(volts, bow=1.0)
    low, high = gain.min(), gain.max()
    central = (gain >= low + (high - low) / 6) & (gain <= high - (high - low) / 6)
    fit = np.polyval(np.polyfit(volts[central], gain[central], 1), volts[central])
    hand = np.max(np.abs(gain[central] - fit))
    print("line error", found["lin_error_db"], "by hand", hand)
    assert hand > 0.05
    assert found["lin_error_db"] == pytest.approx(hand, rel=1e-6)


def test_falling_law_reads_like_a_rising_one(tmp_path):
    rising = measure(write_case(tmp_path / "up", gain_db=lambda v: law(v, bow=1.0)))
    falling = measure(write_case(tmp_path / "down", gain_db=lambda v: law(v, slope=-15.0, bow=-1.0)))
    assert falling["range_db"] == pytest.approx(rising["range_db"], rel=1e-9)
    assert falling["lin_error_db"] == pytest.approx(rising["lin_error_db"], rel=1e-6)
    assert falling["slope_db_per_v"] == pytest.approx(-rising["slope_db_per_v"], rel=1e-6)


@pytest.mark.parametrize("x_low, x_high", [(-0.72, 0.69), (-0.69, 0.72)])
def test_clamp_is_the_larger_end_in_either_order(tmp_path, x_low, x_high):
    found = measure(write_case(tmp_path, x_low=x_low, x_high=x_high))
    assert found["clamp_x"] == pytest.approx(0.72, abs=1e-6)
    assert found["x_at_1v2"] == pytest.approx(x_low * 0.45 / 1.65, abs=1e-6)
    assert found["x_at_2v1"] == pytest.approx(x_high * 0.45 / 1.65, abs=1e-6)


def test_common_mode_error_counts_the_control_range_alone(tmp_path):
    # 41 mV off at 1.9 V counts, 100 mV off at either rail does not
    def common(volts):
        mode = np.full(len(volts), 1.65)
        mode[np.isclose(volts, 1.9)] = 1.691
        mode[(volts < 1) | (volts > 3)] = 1.75
        return mode
    found = measure(write_case(tmp_path, cm=common))
    assert found["cm_error_mv"] == pytest.approx(41.0, abs=1e-3)


def test_step_just_past_ten_millivolts_fails(tmp_path):
    # 1.61 V moved to 1.6105 V leaves steps of 10.5 and 9.5 mV
    measure(write_case(tmp_path / "fine", moved=(1.61, 1.61)))
    with pytest.raises(SweepError, match="more than 10 mV"):
        measure(write_case(tmp_path / "coarse", moved=(1.61, 1.6105)))


@pytest.mark.parametrize("start, stop", [(1.21, 2.1), (1.2, 2.09)])
def test_sweep_short_of_the_control_range_fails(tmp_path, start, stop):
    with pytest.raises(SweepError, match="control range"):
        measure(write_case(tmp_path, start=start, stop=stop))


def test_central_part_needs_twenty_points(tmp_path):
    # a law that is flat but for a steep middle puts few points in the central two thirds
    def steep(volts, width):
        return 10 * np.tanh((volts - 1.65) / width)
    with pytest.raises(SweepError, match="central part"):
        measure(write_case(tmp_path / "few", gain_db=lambda v: steep(v, 0.02)))
    measure(write_case(tmp_path / "enough", gain_db=lambda v: steep(v, 0.2)))


def test_missing_sweep_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / vga_stage.SWEEP_FILE).unlink()
    with pytest.raises(SweepError, match="no sweep file"):
        measure(tmp_path)


@pytest.mark.parametrize("rails, missing", [((VDD,), "0 V"), ((0.0,), "3.3 V"), ((), "0 V")])
def test_missing_rail_fails(tmp_path, rails, missing):
    write_case(tmp_path, rails=rails)
    with pytest.raises(SweepError, match=f"no record at {missing}"):
        measure(tmp_path)


@pytest.mark.parametrize("bad", ["1.23 0.9 1e-4 1e-4 3e-4 3e-4", "1.23 0.9 1e-4 1e-4 3e-4 3e-4 nan",
                                 "1.23 0.9 1e-4 x 3e-4 3e-4 1.65"])
def test_garbled_sweep_line_fails(tmp_path, bad):
    write_case(tmp_path)
    replace_line(tmp_path, 5, bad)
    with pytest.raises(SweepError):
        measure(tmp_path)


@pytest.mark.parametrize("index, volts", [(1, 0.0), (-1, VDD)])
@pytest.mark.parametrize("bad, message", [
    ("{v} 0.4 1e-4 1e-4 3e-4 3e-4", "columns"),
    ("{v} 0.4 1e-4 1e-4 3e-4 3e-4 nan", "not finite"),
    ("{v} 0.4 1e-4 x 3e-4 3e-4 1.65", "not numbers"),
    ("{v} 0 1e-4 1e-4 3e-4 3e-4 1.65", "gain of zero"),
    ("{v} 0.4 -1e-4 1e-4 3e-4 3e-4 1.65", "no current"),
])
def test_garbled_rail_record_fails(tmp_path, index, volts, bad, message):
    write_case(tmp_path)
    replace_line(tmp_path, index, bad.format(v=volts))
    with pytest.raises(SweepError, match=message):
        measure(tmp_path)


def test_rows_out_of_order_fail(tmp_path):
    write_case(tmp_path)
    path = tmp_path / vga_stage.SWEEP_FILE
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match="does not rise"):
        measure(tmp_path)


def test_table_holds_every_fifty_millivolts_and_both_rails(tmp_path):
    sweep, _ = vga_stage.measure(write_case(tmp_path), VDD)
    path = tmp_path / "table.csv"
    vga_stage.write_table(sweep, VDD, path, "tt")
    lines = path.read_text().splitlines()
    print("\n".join(lines[:4]))
    assert lines[0].startswith("# Generated by make vga-table") and lines[0].endswith(" at tt")
    assert lines[1] == "vctrl_v,gain_db,x"
    volts = [float(line.split(",")[0]) for line in lines[2:]]
    assert volts == [0.0] + [round(1.2 + 0.05 * step, 2) for step in range(19)] + [VDD]


def test_command_line_prints_figures_and_fails_without_a_folder(tmp_path, capsys, monkeypatch):
    write_case(tmp_path)
    assert vga_stage.main([str(tmp_path), "--vdd", "3.3"]) == 0
    printed = capsys.readouterr().out
    assert "range_db = 13.5" in printed and "clamp_x = 0.69" in printed
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vga_stage.main([]) == 2
    assert vga_stage.main([str(tmp_path / "nowhere"), "--vdd", "3.3"]) == 1
    assert math.isclose(float(printed.split("range_db = ")[1].split()[0]), 13.5, rel_tol=1e-5)


def test_runner_at_ss_gives_the_sign_off_range(tmp_path):
    # signoff's ss takes high resistors and capacitors; range_db at ss in signoff run
    # signoff/agc.toml of 2026-12-24, with the stages on shared gate lines, is 12.8051 dB
    need("ngspice")
    from groundwork_agc import blocks
    for name in vga_stage.BLOCKS:
        blocks.blocks()[name].build(tmp_path)
    print("running the vga_stage bench at ss", flush=True)
    vga_stage.run_bench(tmp_path, tmp_path / "run", corner="ss")
    found = vga_stage.measure(tmp_path / "run", VDD)[1]
    print(f"range at ss: {found['range_db']:.4f} dB from the runner, 12.8051 dB from signoff")
    assert found["range_db"] == pytest.approx(12.8051, abs=0.05)
