"""VGA gain-law measurement"""

import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from groundwork_agc.measure import vga_ac
from groundwork_agc.measure.vga_ac import SweepError

ROOT = Path(__file__).resolve().parents[1]

FIGURES = ("range_db", "gain_low_db", "gain_high_db", "vctrl_high_v", "lin_error_db", "central_points",
           "slope_db_per_v", "vt_v", "alpha")


def sweep(start=1.2, stop=2.1, step=0.01):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def exponential(vctrl, vt=0.3, alpha=None):
    """Gain in dB of G = alpha exp(Vctrl / VT), 0 dB at 1.65 V unless ALPHA is given."""
    alpha = math.exp(-1.65 / vt) if alpha is None else alpha
    return 20 * np.log10(alpha * np.exp(vctrl / vt))


def write_run(folder, vctrl, gain_db, name="run.log"):
    """A run log with the gain lines the bench echoes among other output."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: vga_ac", "Doing analysis at TEMP = 27.000000"]
    lines += [f"gain {volts:g} {10 ** (gain / 20):.9g}" for volts, gain in zip(vctrl, gain_db)]
    lines += ["bw_mhz = 96.4", "idd_low_ma = 3.05", "idd_high_ma = 3.06"]
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def garble(folder, index, text):
    path = folder / "run.log"
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def plateau(count, start=35):
    """A sweep that holds COUNT points in a straight ramp from -9 to +9 dB and the rest at -20 or +20 dB."""
    gain = np.full(91, -20.0)
    gain[start:start + count] = np.linspace(-9, 9, count)
    gain[start + count:] = 20.0
    return gain


# limits
def test_central_window_needs_twenty_points():
    vctrl = sweep()
    found = vga_ac.figures(vctrl, plateau(20))
    print("20 points in the window:", found["central_points"], "points, error", found["lin_error_db"])
    assert found["central_points"] == 20
    with pytest.raises(SweepError, match="only 19 sweep points"):
        vga_ac.figures(vctrl, plateau(19))


def test_step_just_past_ten_millivolts_fails():
    vctrl = sweep()
    vga_ac.figures(vctrl, exponential(vctrl))
    moved = vctrl.copy()
    moved[41] = 1.6101
    print("steps around 1.61 V:", np.round(np.diff(moved[40:43]) * 1e3, 3), "mV")
    with pytest.raises(SweepError, match="steps 10.10 mV after 1.6 V"):
        vga_ac.figures(moved, exponential(moved))


def test_range_under_twenty_decibels_fails():
    vctrl = sweep()
    for span, passes in ((20.1, True), (19.9, False)):
        vt = 0.9 / (span * math.log(10) / 20)
        print(f"range {span} dB, VT {vt:.4f} V")
        if passes:
            assert vga_ac.figures(vctrl, exponential(vctrl, vt))["range_db"] == pytest.approx(span)
        else:
            with pytest.raises(SweepError, match="spans 19.90 dB"):
                vga_ac.figures(vctrl, exponential(vctrl, vt))


@pytest.mark.parametrize("start, stop", [(1.21, 2.1), (1.2, 2.09)])
def test_sweep_short_of_the_control_range_fails(start, stop):
    vctrl = sweep(start, stop)
    print(f"sweep {start} to {stop} V")
    with pytest.raises(SweepError, match="not the control range of 1.2 to 2.1 V"):
        vga_ac.figures(vctrl, exponential(vctrl))


def test_control_voltage_that_does_not_rise_fails():
    vctrl = sweep()
    vctrl[[50, 51]] = vctrl[[51, 50]]
    with pytest.raises(SweepError, match="does not rise after 1.71 V"):
        vga_ac.figures(vctrl, exponential(vctrl))


# laws
@pytest.mark.parametrize("vt", [0.3, -0.3])
def test_exact_exponential_gives_its_own_law(vt):
    # a falling law is judged by gain like a rising one, and VT keeps its negative sign
    vctrl = sweep()
    alpha = math.exp(-1.65 / vt)
    found = vga_ac.figures(vctrl, exponential(vctrl, vt, alpha))
    print(f"VT {vt} V:", {name: round(found[name], 6) for name in ("vt_v", "alpha", "lin_error_db", "range_db")})
    assert found["lin_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["vt_v"] == pytest.approx(vt, rel=1e-6)
    assert found["alpha"] == pytest.approx(alpha, rel=1e-5)
    assert found["range_db"] == pytest.approx(20 * 0.9 / abs(vt) / math.log(10), rel=1e-6)
    assert math.copysign(1, found["slope_db_per_v"]) == math.copysign(1, vt)


def test_bump_above_or_below_the_line_gives_the_same_error():
    vctrl = sweep()
    errors = []
    for bump in (0.5, -0.5):
        gain = exponential(vctrl)
        gain[45] += bump
        errors.append(vga_ac.figures(vctrl, gain)["lin_error_db"])
        print(f"bump of {bump:+} dB at 1.65 V: line error {errors[-1]:.6f} dB")
    assert errors[0] > 0.45
    assert errors[0] == pytest.approx(errors[1], rel=1e-6)


@pytest.mark.parametrize("vt, peak", [(-0.3, 1.2), (0.3, 2.1)])
def test_highest_gain_at_either_end(vt, peak):
    vctrl = sweep()
    found = vga_ac.figures(vctrl, exponential(vctrl, vt))
    print(f"VT {vt} V: highest {found['gain_high_db']:.4f} dB at {found['vctrl_high_v']} V")
    assert found["vctrl_high_v"] == pytest.approx(peak)
    assert found["gain_high_db"] == pytest.approx(exponential(np.array([peak]), vt)[0], abs=1e-6)
    assert found["gain_low_db"] == pytest.approx(exponential(np.array([3.3 - peak]), vt)[0], abs=1e-6)


def test_cubic_bend_by_hand():
    # An exponential of VT = 0.3 V rises 28.95 dB/V, and a bend of 4 dB at the ends of the range
    # adds c u^3 with u = Vctrl - 1.65 V and c = 4 / 0.45^3. The window then holds |u| <= 0.30 V
    # (9.87 dB from the middle at 0.30 V, 10.28 dB at 0.31 V), so a = 0.30 V. Over a continuous
    # window the line through c u^3 has slope 3/5 c a^2 and leaves 2/5 c a^3 at the ends. The 61
    # points differ from the continuous window by about 5%.
    vctrl = sweep()
    bend = 4.0
    gain = exponential(vctrl) + bend * ((vctrl - 1.65) / 0.45) ** 3
    found = vga_ac.figures(vctrl, gain)

    c, a = bend / 0.45 ** 3, 0.30
    slope = 20 / (math.log(10) * 0.3) + 0.6 * c * a ** 2
    hand = {"lin_error_db": 0.4 * c * a ** 3, "vt_v": 20 / (math.log(10) * slope)}
    print("by hand", {name: round(value, 4) for name, value in hand.items()},
          "measured", {name: round(found[name], 4) for name in hand})
    assert found["central_points"] == 61
    assert found["lin_error_db"] == pytest.approx(hand["lin_error_db"], rel=0.1)
    assert found["vt_v"] == pytest.approx(hand["vt_v"], rel=0.05)


# logs
def test_run_log_is_read_and_run_out_is_the_fallback(tmp_path):
    vctrl = sweep()
    for name in ("run.log", "run.out"):
        (vctrl_read, gain_read), found = vga_ac.measure(write_run(tmp_path / name, vctrl, exponential(vctrl), name))
        print(f"{name}: {len(vctrl_read)} points, VT {found['vt_v']:.6f} V")
        assert np.allclose(vctrl_read, vctrl) and np.allclose(gain_read, exponential(vctrl), atol=1e-6)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SweepError, match="no run log"):
        vga_ac.measure(tmp_path)


def test_no_gain_lines_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: vga_ac\nbw_mhz = 96.4\n")
    with pytest.raises(SweepError, match="no gain lines"):
        vga_ac.measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("gain 1.65", "2 fields instead of 3"),
    ("gain 1.65 0.98 extra", "4 fields instead of 3"),
    ("gain 1.65 abc", "not a number"),
    ("gain x 0.98", "not a number"),
    ("gain nan 0.98", "the control voltage is not finite"),
    ("gain 1.65 -0.98", "the magnitude must be positive and finite"),
    ("gain 1.65 inf", "the magnitude must be positive and finite"),
    ("gain 1.65 nan", "the magnitude must be positive and finite"),
    ("gain 1.65 0", "the magnitude must be positive and finite"),
])
def test_garbled_gain_line_fails(tmp_path, text, message):
    vctrl = sweep()
    write_run(tmp_path, vctrl, exponential(vctrl))
    garble(tmp_path, 47, text)
    print(f"{text!r}")
    with pytest.raises(SweepError, match=f"line 48 is garbled, {message}"):
        vga_ac.measure(tmp_path)


# command line
def test_command_line_prints_every_figure(tmp_path, capsys, monkeypatch):
    vctrl = sweep()
    write_run(tmp_path / "run", vctrl, exponential(vctrl))
    assert vga_ac.main([str(tmp_path / "run"), "--csv", str(tmp_path / "sweep.csv"), "--corner", "tt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert tuple(printed) == FIGURES
    assert float(printed["vt_v"]) == pytest.approx(0.3, rel=1e-5)
    assert printed["central_points"] == "69"
    table = (tmp_path / "sweep.csv").read_text().splitlines()
    assert table[0] == "# Generated by groundwork_agc.measure.vga_ac from the vga_ac bench at tt"
    assert table[1] == "vctrl_v,gain_db" and table[2].startswith("1.2,") and len(table) == 93

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert vga_ac.main([]) == 0
    capsys.readouterr()


def test_command_line_fails_on_a_garbled_folder(tmp_path, capsys, monkeypatch):
    vctrl = sweep()
    write_run(tmp_path, vctrl, exponential(vctrl))
    garble(tmp_path, 10, "gain 1.27")
    assert vga_ac.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == "" and captured.err.startswith("error: gain line 11 is garbled")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vga_ac.main([]) == 2


# corner plot
def write_corners(runs):
    vctrl = sweep()
    for corner, vt in zip(vga_ac.CORNERS, (0.30, 0.33, 0.27, 0.31, 0.29)):
        write_run(runs / corner, vctrl, exponential(vctrl, vt))
    return runs


def test_plot_and_table_of_five_corners(tmp_path, capsys):
    runs = write_corners(tmp_path / "vga_ac")
    svg, csv = tmp_path / "vga_gain.svg", tmp_path / "vga_gain.csv"
    assert vga_ac.main(["--plot", str(svg), "--table", str(csv), "--runs", str(runs)]) == 0
    print(capsys.readouterr().out.strip())

    table = csv.read_text().splitlines()
    assert table[0] == f"# Generated by groundwork_agc.measure.vga_ac from the vga_ac runs in {runs}, gain in dB"
    assert table[1] == "vctrl_v,tt_db,ss_db,ff_db,sf_db,fs_db"
    assert len(table) == 2 + 91
    assert [float(cell) for cell in table[2].split(",")][:2] == pytest.approx([1.2, -1.5 * 20 / math.log(10)],
                                                                             abs=1e-3)

    text = svg.read_text()
    assert text.startswith("<!-- Generated by groundwork_agc.measure.vga_ac")
    root = ElementTree.fromstring(text.split("-->", 1)[1])
    lines = root.findall("{http://www.w3.org/2000/svg}polyline")
    labels = [node.text for node in root.findall("{http://www.w3.org/2000/svg}text")]
    print(f"{len(lines)} polylines, labels {labels}")
    assert len(lines) == 5 and all(len(line.get("points").split()) == 91 for line in lines)
    assert {"Vctrl (V)", "1.2", "2.1", *vga_ac.CORNERS} <= set(labels)


def test_plot_fails_without_a_corner(tmp_path, capsys):
    runs = write_corners(tmp_path / "vga_ac")
    for path in (runs / "sf").iterdir():
        path.unlink()
    (runs / "sf").rmdir()
    with pytest.raises(SweepError, match="no corner folder sf"):
        vga_ac.write_plot(runs, tmp_path / "vga_gain.svg")
    assert vga_ac.main(["--plot", str(tmp_path / "vga_gain.svg"), "--runs", str(runs)]) == 1
    print(capsys.readouterr().err.strip())
    assert not (tmp_path / "vga_gain.svg").exists()


def test_fitted_vt_at_tt_against_two_sweep_points_by_hand():
    # the committed corner table comes from the last sign-off run; two points 0.3 V apart in the
    # middle of the range give VT = dV / ln(G2 / G1) by hand
    rows = [line.split(",") for line in (ROOT / "doc" / "vga_gain.csv").read_text().splitlines()
            if line and not line.startswith(("#", "vctrl"))]
    vctrl = np.array([float(row[0]) for row in rows])
    gain_db = np.array([float(row[1]) for row in rows])
    low, high = 1.5, 1.8
    first, second = int(np.argmin(abs(vctrl - low))), int(np.argmin(abs(vctrl - high)))
    by_hand = (vctrl[second] - vctrl[first]) / ((gain_db[second] - gain_db[first]) * math.log(10) / 20)
    fitted = vga_ac.figures(vctrl, gain_db)["vt_v"]
    print(f"VT at tt: {fitted:.4f} V fitted, {by_hand:.4f} V from {low} and {high} V")
    assert 0.1 < by_hand < 0.4
    assert fitted == pytest.approx(by_hand, rel=0.1)
