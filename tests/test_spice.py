"""ngspice runner and figure parser"""

from pathlib import Path

import pytest

from conftest import need
from groundwork_agc.measure import spice
from groundwork_agc.measure.spice import SimError, figures, run, wrap

CASES = Path(__file__).parent / "cases"


def test_figures_are_read_and_other_lines_left():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "gate_mismatch_pct = 0.41\n"
            "  gate_mismatch_pct = 0.07\n"
            "drain_mismatch_pct = 2.5e-01\n")
    assert figures(text) == {"gate_mismatch_pct": [0.41, 0.07], "drain_mismatch_pct": [0.25]}


def test_garbled_figure_fails():
    with pytest.raises(SimError, match="no number"):
        figures("gate_mismatch_pct = 0.4x\n")
    with pytest.raises(SimError, match="nan"):
        figures("gate_mismatch_pct = nan\n")


def test_deck_without_title_fails():
    with pytest.raises(SimError, match="title"):
        wrap("* comment first\nv1 a 0 1\n", [], "tt")
    with pytest.raises(SimError, match="title"):
        wrap("", [], "tt")


def test_unknown_corner_fails():
    with pytest.raises(SimError, match="unknown corner 'nokit'"):
        wrap("title\n", [], "nokit")
    # a process the kit has but the specification does not name
    with pytest.raises(SimError, match="unknown corner 'hh'"):
        wrap("title\n", [], "hh")


@pytest.mark.parametrize("corner, process, passives", [
    ("tt", "tt", ("nom", "nom", "typical__cap_typical")),
    ("ss", "ss", ("high", "high", "high__cap_high")),
    ("ff", "ff", ("low", "low", "low__cap_low")),
    ("sf", "sf", ("nom", "nom", "typical__cap_typical")),
    ("fs", "fs", ("nom", "nom", "typical__cap_typical")),
])
def test_corner_takes_the_specifications_passives(corner, process, passives):
    # the kit's own ss and ff sections keep nominal resistors and capacitors, the specification's do not
    text = wrap("title\nv1 a 0 1\n", [], corner)
    res, cap, rescap = passives
    print(corner, [line.split("/")[-1].rstrip('"') for line in text.splitlines() if "parameters_" in line or "rescap" in line])
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{res}.spice" in text and f"parameters_cap_{cap}.spice" in text
    assert f"rescap/res_{rescap}.spice" in text
    assert ".lib " not in text and ".temp 27" in text and ".param vdd=3.3" in text


def test_unreadable_or_odd_limits_fail(tmp_path):
    path = tmp_path / "agc.limits.toml"
    with pytest.raises(SimError, match="cannot be read"):
        spice.corners(path)
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nres = 'sideways'\n")
    with pytest.raises(SimError, match="cannot read"):
        spice.corners(path)
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SimError, match="cannot be read"):
        spice.corners(path)
    path.write_text("kind = 'analog'\n")
    with pytest.raises(SimError, match="names no corner"):
        spice.corners(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SimError, match="no deck"):
        run(tmp_path / "absent.sp", [], tmp_path)
    with pytest.raises(SimError, match="no netlist"):
        run(CASES / "cap_probe.sp", [tmp_path / "absent.spice"], tmp_path)


def test_ngspice_error_fails(tmp_path):
    need("ngspice")
    with pytest.raises(SimError, match="ngspice failed"):
        run(CASES / "broken.sp", [], tmp_path)


def test_missing_expected_figure_fails(tmp_path):
    need("ngspice")
    with pytest.raises(SimError, match="printed no c_other"):
        run(CASES / "cap_probe.sp", [], tmp_path, expect=["c_probe_ff", "c_other"])


def test_capacitance_probe_reads_a_known_capacitor(tmp_path):
    # the pair_caps method, abs(imag(I)) / (2 pi f), on 50 fF with a parallel resistor
    need("ngspice")
    values = run(CASES / "cap_probe.sp", [], tmp_path, expect=["c_probe_ff"])
    print("c_probe_ff =", values["c_probe_ff"][0])
    assert values["c_probe_ff"][0] == pytest.approx(50.0, rel=1e-3)
