"""Magic Tcl writer"""

import pytest

from conftest import need
from groundwork_agc import tech
from groundwork_agc.layout.magic import MagicError, Script, run_magic


def test_paint_is_written_in_microns_with_contacts_last():
    script = Script("cell")
    script.rect("viali", 0, 0, 0.17, 0.17)
    script.rect("metal1", -0.03, -0.06, 0.2, 0.23)
    script.port("a", "metal1", 0, 0, 0.1, 0.1)
    lines = script.tcl().splitlines()
    assert lines.index("paint metal1") < lines.index("paint viali")
    assert "box -0.03 -0.06 0.2 0.23" in lines
    assert "label a c metal1" in lines and "port make 1" in lines
    assert lines[-3:] == ["save cell", "gds write cell.gds", "quit -noprompt"]


def test_empty_box_is_refused():
    with pytest.raises(tech.ParameterError, match="empty metal1 box"):
        Script("cell").rect("metal1", 0, 0, 0, 1)


def test_box_is_snapped_to_the_grid():
    shape = Script("cell").rect("metal1", 0.0021, 0, 1.0024, 1)
    assert (shape.x1, shape.x2) == (0.0, 1.0)


def test_unknown_layer_fails_and_leaves_nothing(tmp_path):
    need("magic")
    script = Script("bad")
    script.rect("metal1", 0, 0, 1, 1)
    script.rect("nosuchlayer", 0, 0, 1, 1)
    with pytest.raises(MagicError, match="Unrecognized layer"):
        run_magic(script, tmp_path)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_good_cell_is_written(tmp_path):
    need("magic")
    script = Script("good")
    script.rect("metal1", 0, 0, 1, 1)
    gds = run_magic(script, tmp_path)
    assert gds == tmp_path.resolve() / "gds" / "good.gds" and gds.stat().st_size > 0
    assert (tmp_path / "mag" / "good.mag").is_file()
