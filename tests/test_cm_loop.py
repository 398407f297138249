"""Common-mode loop bench"""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.measure import cm_loop, spice
from groundwork_agc.measure.cm_loop import LoopError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = "frequency drive_re drive_im gate_re gate_im probe_re probe_im load_re load_im"


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def probe_columns(frequency, gain, source=2e-4, load=5e-5j):
    """What the probe reads on a loop of transconductance G into a source and a load admittance.

    The loop gain is G / (Ys + Yl). The voltage run drives the gate side 1 V above the drive side,
    and the current run puts 1 A into the gate side.
    """
    load = load * frequency / 1e6
    conductance = gain * (source + load)
    gate = source / (conductance + source + load)
    drive = gate - 1
    probe = (conductance + source) / (conductance + source + load)
    rest = 1 - probe
    return np.column_stack([frequency, drive.real, drive.imag, gate.real, gate.imag,
                            probe.real, probe.imag, rest.real, rest.imag])


def write_loop(path, columns):
    lines = [HEADER] + [" ".join(f"{value:.12e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


def hand_margin(dc_gain, first, second):
    """Phase margin of the two-pole loop from the root of abs(T) = 1 in u = f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def second_pole_for(margin, dc_gain=100.0, first=1e5):
    """The second pole that gives the two-pole loop MARGIN degrees, found by bisection."""
    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if hand_margin(dc_gain, first, middle)[0] < margin:
            low = middle
        else:
            high = middle
    return middle


FREQUENCY = np.logspace(3, 10, 561)


# Tian's method against the loop gain it was built from
def test_loop_gain_returns_the_loop_of_a_bilateral_probe():
    print("checking the probe's two runs against a known loop", flush=True)
    gain = two_pole(FREQUENCY, 100, 1e5, 3e7)
    found = cm_loop.loop_gain(probe_columns(FREQUENCY, gain))
    assert np.allclose(found, gain, rtol=1e-9)


@pytest.mark.parametrize("wanted", [45.5, 44.5])
def test_margin_lands_on_the_side_of_45_degrees_that_the_hand_figure_gives(tmp_path, wanted):
    second = second_pole_for(wanted)
    by_hand, crossing = hand_margin(100, 1e5, second)
    path = tmp_path / "loop.txt"
    write_loop(path, probe_columns(FREQUENCY, two_pole(FREQUENCY, 100, 1e5, second)))
    found, ugf = cm_loop.margin(*cm_loop.read_loop(path))
    print(f"second pole {second / 1e6:.2f} MHz: {found:.3f} degrees by the script, {by_hand:.3f} by hand")
    assert found == pytest.approx(by_hand, abs=0.1)
    assert (found >= 45) == (wanted > 45)
    assert ugf == pytest.approx(crossing, rel=0.01)


def test_margin_of_one_pole_is_near_90_degrees():
    found, ugf = cm_loop.margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e4, 1e12))
    assert found == pytest.approx(90, abs=0.1)
    assert ugf == pytest.approx(1e7, rel=0.01)


def test_margin_takes_the_least_of_two_crossings():
    # a gain that dips through one, rises and falls again
    bump = 1 + 3 * np.exp(-((np.log10(FREQUENCY) - 7) / 0.2) ** 2)
    gain = two_pole(FREQUENCY, 30, 1e5, 1e12) * bump
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1)) == 2
    found, ugf = cm_loop.margin(FREQUENCY, gain)
    single = cm_loop.margin(FREQUENCY, two_pole(FREQUENCY, 30, 1e5, 1e12))[0]
    assert found < single
    assert ugf > 3e6


def test_margin_fails_where_the_gain_never_falls_through_one():
    with pytest.raises(LoopError, match="never falls"):
        cm_loop.margin(FREQUENCY, two_pole(FREQUENCY, 1e6, 1e7, 1e12))


def test_margin_fails_where_the_gain_starts_under_one():
    with pytest.raises(LoopError, match="not above one"):
        cm_loop.margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e5, 1e8))


def test_margin_fails_on_positive_feedback():
    with pytest.raises(LoopError, match="negative feedback"):
        cm_loop.margin(FREQUENCY, -two_pole(FREQUENCY, 100, 1e5, 1e8))


def test_read_loop_fails_on_a_missing_file(tmp_path):
    with pytest.raises(LoopError, match="no loop gain file"):
        cm_loop.read_loop(tmp_path / "cm_loop_0.txt")


def test_read_loop_fails_on_a_garbled_row(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, probe_columns(FREQUENCY, two_pole(FREQUENCY, 100, 1e5, 1e8)))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        cm_loop.read_loop(path)


def test_read_loop_fails_on_a_short_row(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, probe_columns(FREQUENCY, two_pole(FREQUENCY, 100, 1e5, 1e8))[:, :7])
    with pytest.raises(LoopError, match="not 9 numbers"):
        cm_loop.read_loop(path)


def test_loop_gain_fails_where_the_currents_do_not_add_up():
    columns = probe_columns(FREQUENCY, two_pole(FREQUENCY, 100, 1e5, 1e8))
    columns[:, 7] += 0.01
    with pytest.raises(LoopError, match="add up"):
        cm_loop.loop_gain(columns)


# overshoot of the step
def second_order_step(damping, natural=2 * math.pi * 50e6, start=20e-9, step=0.02, level=1.65):
    time = np.linspace(0, 200e-9, 4001)
    after = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * after) * (np.cos(damped * after)
                                                      + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return time, level + step * np.where(time > start, shape, 0)


@pytest.mark.parametrize("damping", [0.3, 0.7])
def test_overshoot_matches_the_second_order_formula(damping):
    by_hand = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    found = cm_loop.overshoot(*second_order_step(damping))
    print(f"damping {damping}: overshoot {found:.4f} by the script, {by_hand:.4f} by hand")
    assert found == pytest.approx(by_hand, rel=0.01)


def test_overshoot_of_a_falling_step_counts_its_undershoot():
    time, level = second_order_step(0.5)
    falling = 2 * level[0] - level
    assert cm_loop.overshoot(time, falling) == pytest.approx(cm_loop.overshoot(time, level), rel=1e-9)


def test_overshoot_fails_where_the_output_does_not_follow():
    time = np.linspace(0, 200e-9, 401)
    with pytest.raises(LoopError, match="did not follow"):
        cm_loop.overshoot(time, np.full_like(time, 1.65) + 1e-3 * (time > 20e-9))


# the worst over the Vctrl points, in both orders
def write_folder(folder, seconds, dampings):
    for point, second in enumerate(seconds):
        write_loop(folder / f"cm_loop_{point}.txt", probe_columns(FREQUENCY, two_pole(FREQUENCY, 100, 1e5, second)))
    for point, damping in zip(cm_loop.RAILS, dampings):
        time, level = second_order_step(damping)
        (folder / f"cm_step_{point}.txt").write_text(
            "time cm\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, level)) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_margin_and_the_largest_overshoot(tmp_path, order):
    seconds = [3e7, 1e8, 3e8, 1e9][::order]
    dampings = [0.4, 0.8][::order]
    write_folder(tmp_path, seconds, dampings)
    found = cm_loop.figures(tmp_path)
    least = hand_margin(100, 1e5, 3e7)[0]
    assert found["cm_pm_deg"] == pytest.approx(least, abs=0.1)
    assert found["cm_overshoot"] == pytest.approx(math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16)), rel=0.01)
    assert found["cm_ugf_mhz"] == pytest.approx(max(hand_margin(100, 1e5, s)[1] for s in seconds) / 1e6, rel=0.01)


def test_figures_fail_on_a_missing_point(tmp_path):
    write_folder(tmp_path, [3e7, 1e8, 3e8, 1e9], [0.4, 0.8])
    (tmp_path / "cm_loop_2.txt").unlink()
    with pytest.raises(LoopError, match="no loop gain file"):
        cm_loop.figures(tmp_path)


def test_main_fails_without_the_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cm_loop.main([str(tmp_path)]) == 2


# opening the loop in a netlist
def test_open_stage_moves_the_schematic_trim_instance():
    text, moved = cm_loop.open_stage((CASES / "cm_open_schematic.spice").read_text())
    lines = text.splitlines()
    assert moved == 1
    assert lines[0].split()[-2:] == ["vpt", "vpt_t"]
    assert "xtrim vpt_t outn outp vcascp vdd current_source_p2d_s" in lines
    assert "xtrimref vpt vpt vcascp vdd current_source_p2_t" in lines
    assert "current_source_p2_t" not in lines[-1]


def test_open_stage_moves_the_extracted_trim_fingers_only():
    text, moved = cm_loop.open_stage((CASES / "cm_open_flat.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert moved == 3
    assert lines["X2"][2] == lines["X9"][2] == lines["X65"][2] == "vpt_t"
    assert lines["X55"][2] == lines["X45"][2] == "vpt"
    assert lines["X87"][2] == "vdd"
    assert lines["Cw7"][2] == "vpt"


def test_open_stage_finds_the_fingers_by_their_cascodes_and_not_by_net_names():
    text = (CASES / "cm_open_flat.spice").read_text().replace("xtrim_x1", "a_12_34#").replace("xtrimref_x1", "a_56_78#")
    _, moved = cm_loop.open_stage(text)
    assert moved == 3


def test_open_stage_fails_without_the_stage():
    with pytest.raises(LoopError, match="no subcircuit"):
        cm_loop.open_stage(".subckt other a b\nR1 a b 1k\n.ends other\n")


def test_open_stage_fails_without_a_trim_gate_on_vpt():
    text = (CASES / "cm_open_schematic.spice").read_text().replace("xtrim vpt ", "xtrim vpf ")
    with pytest.raises(LoopError, match="gate line is vpf"):
        cm_loop.open_stage(text)


def test_open_stage_fails_on_a_cut_netlist():
    text = (CASES / "cm_open_flat.spice").read_text().replace(".ends agc_vga_stage", "")
    with pytest.raises(LoopError, match="no .ends"):
        cm_loop.open_stage(text)


# the crossing against a hand estimate at tt
@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("cm_loop")
    for block in blocks.blocks().values():
        block.build(folder)
    print("running the cm_loop bench on the schematic at tt", flush=True)
    netlist, header = cm_loop.standalone(folder / "bench", "tt", folder)
    found = cm_loop.simulate(folder / "bench", netlist, header)
    print("running the hand figures at tt", flush=True)
    (folder / "hand").mkdir()
    stage, _ = cm_loop.open_stage(netlist.read_text())
    (folder / "hand" / "stage_open.spice").write_text(stage)
    hand = spice.run(CASES / "cm_hand.sp", [netlist], folder / "hand", corner="tt",
                     expect=["gm_amp", "gm_ref", "gm_trim", "c_out"])
    return found, {name: values[0] for name, values in hand.items()}


def test_crossing_follows_the_amplifier_the_trim_and_the_output_capacitance(stage_run):
    # the amplifier's vcm side carries gm/2 of a move of cms into the trim reference, whose gm sets
    # vpt; one side of the trim source turns that into current on its output's capacitance
    found, hand = stage_run
    by_hand = hand["gm_amp"] / 2 * hand["gm_trim"] / hand["gm_ref"] / (2 * math.pi * hand["c_out"])
    print(f"gm_amp {hand['gm_amp'] * 1e6:.1f} uS, gm_ref {hand['gm_ref'] * 1e6:.1f} uS, "
          f"gm_trim {hand['gm_trim'] * 1e6:.1f} uS, c_out {hand['c_out'] * 1e15:.1f} fF")
    print(f"crossing on the high rail: {found['cm_ugf_mhz_3']:.1f} MHz simulated, {by_hand / 1e6:.1f} MHz by hand")
    assert hand["c_out"] == pytest.approx(hand["c_outn"], rel=0.05)
    assert found["cm_ugf_mhz_3"] * 1e6 == pytest.approx(by_hand, rel=0.3)

