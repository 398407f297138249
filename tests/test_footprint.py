"""Block area table"""

import json

import klayout.db as db
import pytest

from groundwork_agc import cells
from groundwork_agc.layout import footprint

# agc_bias holds 15 primitives, read off its subcircuit: six resistor_array_m, two current_mirror_n4_m,
# three current_source_p4_w, one each of current_source_p1_w, _p2_w and _p3_w, and one resistor_array_n
BIAS_CELLS = ["resistor_array_m", "current_mirror_n4_m", "current_source_p4_w", "current_source_p1_w",
              "current_source_p2_w", "current_source_p3_w", "resistor_array_n"]


def box_gds(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


@pytest.fixture
def views(tmp_path):
    for name in BIAS_CELLS:
        width = 20 if name == "current_mirror_n4_m" else 10
        box_gds(tmp_path / f"{name}.gds", name, width, 10)
    box_gds(tmp_path / "agc_bias.gds", "agc_bias", 40, 60)
    return tmp_path


def test_bias_row_against_a_hand_sum(views):
    found = {"agc_bias.area_um2": 2400.0, "agc_bias.wiring_fF": 1153.83}
    line = footprint.row("agc_bias", views, found)
    print(line)

    # 13 cells of 100 um2 and two mirrors of 200 um2
    assert line["primitives_um2"] == 1700
    assert line["instances"] == 15
    assert (line["width_um"], line["height_um"]) == (40, 60)
    assert line["area_ratio"] == pytest.approx(2400 / 1700, abs=0.01)
    assert line["wiring_fF"] == 1153.8


def test_missing_primitive_view_fails(views):
    (views / "resistor_array_n.gds").unlink()
    with pytest.raises(footprint.FootprintError, match="no GDS"):
        footprint.row("agc_bias", views, {"agc_bias.area_um2": 1.0, "agc_bias.wiring_fF": 1.0})


def test_garbled_view_fails(views):
    (views / "agc_bias.gds").write_text("not a stream file\n")
    with pytest.raises(footprint.FootprintError, match="no readable GDS"):
        footprint.row("agc_bias", views, {"agc_bias.area_um2": 1.0, "agc_bias.wiring_fF": 1.0})


@pytest.mark.parametrize("missing", ["agc_bias.area_um2", "agc_bias.wiring_fF"])
def test_missing_figure_fails(views, missing):
    found = {"agc_bias.area_um2": 2400.0, "agc_bias.wiring_fF": 1153.83}
    del found[missing]
    with pytest.raises(footprint.FootprintError, match=missing):
        footprint.row("agc_bias", views, found)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(footprint.FootprintError, match="no sign-off report"):
        footprint.figures(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{ not json")
    with pytest.raises(footprint.FootprintError, match="no sign-off report"):
        footprint.figures(tmp_path / "report.json")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(footprint.FootprintError, match="no sign-off report"):
        footprint.figures(tmp_path / "report.json")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert footprint.main(["--run", str(tmp_path), "--gds", str(tmp_path), "--table", str(tmp_path / "t.csv")]) == 1
    assert "no sign-off report" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


def test_vga_counts_the_primitives_of_its_blocks(tmp_path):
    # 15 in agc_bias, 12 in agc_vga_ctrl, 11 in each of three stages and 6 in agc_vga_out, read off their subcircuits
    for name in cells.library():
        box_gds(tmp_path / f"{name}.gds", name, 10, 10)
    count, total = footprint.primitives("agc_vga", tmp_path)
    print(count, total)
    assert count == 15 + 12 + 3 * 11 + 6
    assert total == pytest.approx(100 * count)
