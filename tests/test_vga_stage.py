"""Stage gain-law measurement"""

import math

import numpy as np
import pytest

from groundwork_agc.measure import vga_stage
from groundwork_agc.measure.vga_stage import SweepError

VDD = 3.3


def law(volts, slope=15.0, bow=0.0):
    """Gain in dB, straight in Vctrl with a cubic bow about the centre."""
    centre = volts - 1.65
    return 1.0 + slope * centre + bow * (centre / 0.45) ** 3


def write_case(folder, gain_db=None, step=0.01, stop=VDD, x_low=-0.69, x_high=0.69,
               carrier_points=(0.0, 1.2, 1.5, 1.8, 2.1, VDD), rolloff_db=-0.02, moved=None):
    """A sweep file and carrier lines as the bench writes them; MOVED = (old, new) shifts one point."""
    folder.mkdir(parents=True, exist_ok=True)
    volts = np.round(np.arange(0.0, stop + step / 2, step), 6)
    if moved:
        volts[int(np.argmin(np.abs(volts - moved[0])))] = moved[1]
    gain = law(volts) if gain_db is None else gain_db(volts)
    x = np.interp(volts, [0, 1.65, VDD], [x_low, 0, x_high])
    itp, itn = 100e-6 * (1 + x), 100e-6 * (1 - x)
    lines = ["v-sweep gain_lf itp itn idd_stage idd_ctrl cm"]
    for v, g, p, n in zip(volts, gain, itp, itn):
        lines.append(f"{v:.6e} {10 ** (g / 20):.9e} {p:.6e} {n:.6e} 3.16e-04 3.07e-04 1.655")
    (folder / vga_stage.SWEEP_FILE).write_text("\n".join(lines) + "\n")
    carrier = []
    for point in carrier_points:
        gain_at = float(gain[int(np.argmin(np.abs(volts - point)))]) + rolloff_db
        carrier.append(f"carrier {point:g} {10 ** (gain_at / 20):.9g}")
    (folder / "run.out").write_text("Circuit: vga_stage\n" + "\n".join(carrier) + "\n")
    return folder


def measure(folder):
    return vga_stage.measure(folder, VDD)[1]


def test_straight_law_has_no_line_error(tmp_path):
    found = measure(write_case(tmp_path))
    print(found)
    assert found["range_db"] == pytest.approx(15.0 * 0.9, abs=1e-6)
    assert found["lin_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["slope_db_per_v"] == pytest.approx(15.0, abs=1e-6)


def test_roll_off_at_the_carrier_is_applied(tmp_path):
    found = measure(write_case(tmp_path, rolloff_db=-0.5))
    assert found["gain_at_2v1_db"] == pytest.approx(law(np.array([2.1]))[0] - 0.5, abs=1e-6)
    assert found["gain_at_high_rail_db"] == pytest.approx(law(np.array([VDD]))[0] - 0.5, abs=1e-6)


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


def test_step_just_past_ten_millivolts_fails(tmp_path):
    # 1.61 V moved to 1.6105 V leaves steps of 10.5 and 9.5 mV
    measure(write_case(tmp_path / "fine", moved=(1.61, 1.61)))
    with pytest.raises(SweepError, match="more than 10 mV"):
        measure(write_case(tmp_path / "coarse", moved=(1.61, 1.6105)))


def test_sweep_short_of_the_control_range_fails(tmp_path):
    with pytest.raises(SweepError, match="control range"):
        measure(write_case(tmp_path, stop=2.09, carrier_points=(0.0, 1.2, 1.5, 1.8, 2.09)))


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


def test_missing_run_output_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "run.out").unlink()
    with pytest.raises(SweepError, match="no run output"):
        measure(tmp_path)


@pytest.mark.parametrize("bad", ["1.2 0.9 1e-4 1e-4 3e-4 3e-4", "1.2 0.9 1e-4 1e-4 3e-4 3e-4 nan",
                                 "1.2 0.9 1e-4 x 3e-4 3e-4 1.65"])
def test_garbled_sweep_line_fails(tmp_path, bad):
    write_case(tmp_path)
    path = tmp_path / vga_stage.SWEEP_FILE
    lines = path.read_text().splitlines()
    lines[5] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError):
        measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("no carrier here\n", "no carrier lines"),
    ("carrier 1.2\n", "garbled"),
    ("carrier 1.2 -0.4\n", "garbled"),
    ("carrier 1.2 0.5 extra\n", "garbled"),
])
def test_missing_or_garbled_carrier_fails(tmp_path, text, message):
    write_case(tmp_path)
    (tmp_path / "run.out").write_text(text)
    with pytest.raises(SweepError, match=message):
        measure(tmp_path)


def test_carrier_point_off_the_sweep_fails(tmp_path):
    write_case(tmp_path, carrier_points=(0.0, 1.2, 1.655, 2.1, VDD))
    with pytest.raises(SweepError, match="not on the sweep"):
        measure(tmp_path)


def test_carrier_points_must_span_the_range(tmp_path):
    write_case(tmp_path, carrier_points=(0.0, 1.5, 2.1, VDD))
    with pytest.raises(SweepError, match="span"):
        measure(tmp_path)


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
