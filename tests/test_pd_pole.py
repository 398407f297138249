"""Peak-detector measurement on made-up waveforms"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from groundwork_agc.measure import pd_pole
from groundwork_agc.measure.pd_pole import WaveError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 50e-9
DT = 0.1e-9
SCHEDULE = [("zero", 0, 0.3e-6, 0), ("low", 0.3e-6, 0.8e-6, 0.0625), ("target", 0.8e-6, 1.3e-6, 0.125),
            ("above", 1.3e-6, 1.8e-6, 0.13125), ("below", 1.8e-6, 2.3e-6, 0.11875), ("high", 2.3e-6, 2.8e-6, 0.25)]


def law(amplitude):
    """A made-up detector law in volts above the zero level: 0.3 A + 1.6 A^2."""
    return 0.3 * amplitude + 1.6 * amplitude ** 2


def schedule_lines(schedule=SCHEDULE, carrier="20e6"):
    return [f"carrier {carrier}"] + [f"level {role} {start:g} {end:g} {amp:g}" for role, start, end, amp in schedule]


def write_run(folder, tau=20e-9, ripple=0.0, ref_offset=0.0, replica=(0.0, 0.0), schedule=SCHEDULE,
              log=None, drift=0.0):
    """A run folder with a log and a waveform whose mean hold follows LAW with one pole of TAU.

    The hold nodes carry a half-wave ripple in antiphase, which their mean loses. Each replica moves
    by REPLICA[side] times the amplitude over 250 mV. DRIFT adds a ramp in V/s to the last level.
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, schedule[-1][2] + DT / 2, DT)
    target = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    for _, start, end, amp in schedule:
        chosen = (time >= start - 1e-13) & (time < end - 1e-13)
        target[chosen] = law(amp)
        amplitude[chosen] = amp
    target[-1] = target[-2]
    amplitude[-1] = amplitude[-2]
    mean = np.empty_like(time)
    mean[0] = target[0]
    decay = math.exp(-DT / tau)
    for i in range(1, len(time)):
        mean[i] = target[i] + (mean[i - 1] - target[i]) * decay
    last = time >= schedule[-1][1]
    mean[last] += drift * (time[last] - schedule[-1][1])
    zero = 1.5
    phase = np.sin(2 * math.pi * time / PERIOD)
    hp = zero + mean + ripple * np.maximum(phase, 0)
    hn = zero + mean + ripple * np.maximum(-phase, 0)
    zp = zero + replica[0] * amplitude / 0.25
    zn = zero + replica[1] * amplitude / 0.25
    # the mean of the two half-wave ripples is ripple / pi, which the reference carries too
    ref = np.full_like(time, zero + ripple / math.pi + law(0.125) + ref_offset)
    idd = np.full_like(time, -150e-6)
    columns = [time]
    for values in (hp, hn, zp, zn, ref, idd):
        columns += [time, values]
    np.savetxt(folder / "pd_pole.dat", np.column_stack(columns[1:]), fmt="%.12e")
    lines = ["Circuit: pd_pole"] + (schedule_lines(schedule) if log is None else log)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_figures_of_a_one_pole_detector(tmp_path):
    # law slope at 125 mV: 0.3 + 3.2 x 0.125 = 0.7 V/V; the secant over 118.75 to 131.25 mV is the same
    found = pd_pole.measure(write_run(tmp_path, tau=20e-9, ripple=0.02, ref_offset=-0.003, replica=(0.0012, -0.0015)))
    print(found)
    assert found["tau_ns"] == pytest.approx(20, rel=0.02)
    assert found["fp_mhz"] == pytest.approx(1 / (2 * math.pi * 20e-9) / 1e6, rel=0.02)
    assert found["slope"] == pytest.approx(0.7, rel=1e-3)
    assert found["det_mv"] == pytest.approx(law(0.125) * 1e3, abs=0.01)
    assert found["ref_error_mv"] == pytest.approx(-3.0, abs=0.01)
    assert found["det_low_mv"] == pytest.approx(law(0.0625) * 1e3, abs=0.01)
    assert found["det_high_mv"] == pytest.approx(law(0.25) * 1e3, abs=0.01)
    assert found["replica_move_p_mv"] == pytest.approx(1.2, abs=1e-3)
    assert found["replica_move_n_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert found["idd_ma"] == pytest.approx(0.15)
    # one pole of 20 ns: 10 % to 90 % takes 2.2 tau, and the half-period window adds about 0.8 of 25 ns
    assert 44 < found["attack_ns"] < 44 + 25


def test_a_slower_pole_reads_slower(tmp_path):
    fast = pd_pole.measure(write_run(tmp_path / "fast", tau=12e-9))
    slow = pd_pole.measure(write_run(tmp_path / "slow", tau=36e-9))
    print("fp", fast["fp_mhz"], slow["fp_mhz"], "attack", fast["attack_ns"], slow["attack_ns"])
    assert slow["fp_mhz"] == pytest.approx(fast["fp_mhz"] / 3, rel=0.03)
    assert slow["attack_ns"] > 1.8 * fast["attack_ns"]


# the decay fit: rising and falling, and its limits
@pytest.mark.parametrize("sign", [1, -1])
def test_decay_fit_rising_and_falling(sign):
    means = [sign * 0.004 * 0.5 ** k for k in range(12)]
    tau = pd_pole.decay_tau([m + 1.0 for m in means], 1.0, 25e-9)
    assert tau == pytest.approx(25e-9 / math.log(2), rel=1e-9)


def test_decay_fit_needs_two_points_above_one_percent():
    # 10 mV, then 0.101 mV (just above 1 %) and then nothing: two points
    tau = pd_pole.decay_tau([0.010, 0.000101, 0.0], 0.0, 25e-9)
    assert tau == pytest.approx(25e-9 / math.log(0.010 / 0.000101), rel=1e-9)
    with pytest.raises(WaveError, match="only 1 window"):
        pd_pole.decay_tau([0.010, 0.000099, 0.0], 0.0, 25e-9)


def test_decay_fit_refuses_a_flat_envelope():
    pd_pole.decay_tau([0.00051, 0.0002, 0.0001], 0.0, 25e-9)
    with pytest.raises(WaveError, match="flat"):
        pd_pole.decay_tau([0.00049, 0.0002, 0.0001], 0.0, 25e-9)


def test_decay_fit_stops_where_the_envelope_crosses_over():
    # an overshoot past the final value ends the fit, which then has too few points
    with pytest.raises(WaveError, match="only 1 window"):
        pd_pole.decay_tau([0.010, -0.002, 0.001], 0.0, 25e-9)


# the rise time, both ways
@pytest.mark.parametrize("initial,final", [(0.0, 0.02), (0.02, 0.0)])
def test_rise_time_rising_and_falling(initial, final):
    time = np.arange(0, 200e-9, 0.1e-9)
    envelope = final + (initial - final) * np.exp(-time / 10e-9)
    rise = pd_pole.rise_time(time, envelope, 0, 200e-9, initial, final)
    assert rise == pytest.approx(10e-9 * math.log(9), rel=1e-3)


def test_rise_time_that_never_arrives_fails():
    time = np.arange(0, 200e-9, 0.1e-9)
    envelope = 0.02 * 0.85 * (1 - np.exp(-time / 10e-9))
    with pytest.raises(WaveError, match="never reaches 90%"):
        pd_pole.rise_time(time, envelope, 0, 200e-9, 0.0, 0.02)


# the largest replica move, in both orders
@pytest.mark.parametrize("moves,largest", [([1.0, -1.5], -1.5), ([-1.5, 1.0], -1.5),
                                            ([1.5, -1.0], 1.5), ([-1.0, 1.5], 1.5)])
def test_largest_move_in_both_orders(moves, largest):
    assert pd_pole.largest_move(moves) == largest


def test_replica_rows_print_each_side(tmp_path, capsys):
    folder = write_run(tmp_path, replica=(0.0012, -0.0019))
    assert pd_pole.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    values = [float(v) for v in re.findall(r"^replica_move_mv = (\S+)$", printed, re.M)]
    assert values == pytest.approx([1.2, 1.9], abs=1e-3)


# settling of each level
def test_a_level_that_drifts_fails(tmp_path):
    # 0.04 mV over two periods (100 ns) passes, 0.06 mV fails
    pd_pole.measure(write_run(tmp_path / "still", drift=0.04e-3 / 100e-9))
    with pytest.raises(WaveError, match="has not settled"):
        pd_pole.measure(write_run(tmp_path / "drift", drift=0.06e-3 / 100e-9))


# missing and garbled inputs
def test_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "pd_pole.dat").unlink()
    with pytest.raises(WaveError, match="no waveform"):
        pd_pole.measure(folder)
    assert pd_pole.main([str(folder)]) == 1


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(WaveError, match="no run log"):
        pd_pole.measure(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "pd_pole.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="not numbers"):
        pd_pole.measure(folder)


def drop_columns(table):
    return table[:, :-2]


def put_nan(table):
    table[700, 3] = np.nan
    return table


def flatten(table):
    table[:, 1] = table[:, 3] = 1.5
    return table


def halve(table):
    return table[: len(table) // 2]


@pytest.mark.parametrize("change, message", [(drop_columns, "not 12 columns"), (put_nan, "not finite"),
                                             (flatten, "flat"), (halve, "ends before the last level")])
def test_broken_waveform_fails(tmp_path, change, message):
    folder = write_run(tmp_path)
    path = folder / "pd_pole.dat"
    np.savetxt(path, change(np.loadtxt(path)))
    with pytest.raises(WaveError, match=message):
        pd_pole.measure(folder)


@pytest.mark.parametrize("drop", ["zero", "below"])
def test_schedule_without_a_level_fails(tmp_path, drop):
    log = [line for line in schedule_lines() if f" {drop} " not in line]
    with pytest.raises(WaveError, match=f"no level {drop}"):
        pd_pole.measure(write_run(tmp_path, log=log))


def test_garbled_schedule_fails(tmp_path):
    log = schedule_lines()
    log[3] = "level target 0.8e-6 1.3e-6"
    with pytest.raises(WaveError, match="garbled"):
        pd_pole.measure(write_run(tmp_path, log=log))


def test_schedule_without_a_carrier_fails(tmp_path):
    with pytest.raises(WaveError, match="no carrier"):
        pd_pole.measure(write_run(tmp_path, log=schedule_lines()[1:]))


def test_step_off_a_zero_crossing_fails(tmp_path):
    log = schedule_lines()
    log[4] = "level above 1.31e-6 1.8e-6 0.13125"
    with pytest.raises(WaveError, match="zero crossing"):
        pd_pole.measure(write_run(tmp_path, log=log))


def test_drop_must_fall():
    lines = schedule_lines()
    lines[4], lines[5] = "level above 1.3e-6 1.8e-6 0.11875", "level below 1.8e-6 2.3e-6 0.13125"
    with pytest.raises(WaveError, match="smaller amplitude"):
        pd_pole.read_schedule("\n".join(lines))


# the deck's stimulus and its echoed schedule
def test_deck_schedule_matches_its_stimulus():
    deck = (ROOT / "benches" / "pd_pole.sp").read_text()
    carrier, levels, order = pd_pole.read_schedule(deck.replace('echo "', "").replace('"', ""))
    pwl = re.search(r"venv env 0 pwl\((.*?)\)", deck.replace("\n+", " "), re.S)[1].split()
    points = [(float(t.rstrip("u")) * 1e-6, float(v)) for t, v in zip(pwl[::2], pwl[1::2])]
    assert carrier == float(re.search(r"fc=(\S+)", deck)[1])
    for role, (start, end, amplitude) in levels.items():
        inside = [v for t, v in points if start - 1e-12 <= t <= end + 1e-12]
        held = [v for t, v in points if start + 1e-12 < t < end - 1e-12]
        assert amplitude in inside and all(v == amplitude for v in held), role
        assert any(abs(t - start) < 1e-12 and v == amplitude for t, v in points) or start == 0, role
        assert any(abs(t - end) < 1e-12 and v == amplitude for t, v in points), role
    assert order == ["zero", "low", "target", "above", "below", "high"]


# the guide's plot
def test_plot_holds_both_nodes_and_the_envelope(tmp_path):
    import xml.etree.ElementTree as ElementTree
    folder = write_run(tmp_path / "run", ripple=0.02)
    svg = tmp_path / "peak_hold.svg"
    assert pd_pole.main([str(folder), "--plot", str(svg)]) == 0
    text = svg.read_text()
    assert text.startswith("<!-- Generated by groundwork_agc.measure.pd_pole")
    root = ElementTree.fromstring(text.split("\n", 1)[1])
    lines = root.findall("{http://www.w3.org/2000/svg}polyline")
    assert len(lines) == 3
    assert all(len(line.get("points").split()) == 1401 for line in lines)


def test_plot_of_a_missing_run_fails(tmp_path):
    assert pd_pole.main([str(tmp_path), "--plot", str(tmp_path / "peak_hold.svg")]) == 1
    assert not (tmp_path / "peak_hold.svg").exists()
