"""Parameter checks of the primitives"""

import pytest

from groundwork_agc import tech
from groundwork_agc.layout.diff_pair import DiffPair
from groundwork_agc.layout.rings import RING_WIDTH, Ring, min_inner


def test_pair_accepts_the_architecture_sizes():
    DiffPair("p_s", fingers=4, w=2, l=0.5)
    DiffPair("p_m", fingers=8, w=5, l=0.5)
    DiffPair("p_l", fingers=16, w=5, l=1, rows=2)


@pytest.mark.parametrize("bad, good, message", [
    ({"w": 2.003}, {"w": 2.005}, "off the 0.005 um grid"),
    ({"l": 0.495}, {"l": 0.5}, "under the minimum of 0.5"),
    ({"w": 0.415}, {"w": 0.42}, "under the minimum of 0.42"),
])
def test_size_just_past_a_limit_is_refused(bad, good, message):
    sizes = {"fingers": 4, "w": 2, "l": 0.5}
    with pytest.raises(tech.ParameterError, match=message):
        DiffPair("p", **(sizes | bad))
    DiffPair("p", **(sizes | good))


def test_odd_finger_count_is_refused():
    with pytest.raises(tech.ParameterError, match="is odd"):
        DiffPair("p", fingers=5, w=2, l=0.5)


def test_finger_count_that_cannot_be_abba_is_refused():
    # 6 fingers are 3 units a side, which ABBA cannot split evenly
    with pytest.raises(tech.ParameterError, match="cannot be placed ABBA"):
        DiffPair("p", fingers=6, w=2, l=0.5)
    with pytest.raises(tech.ParameterError, match="cannot be placed ABBA"):
        DiffPair("p", fingers=12, w=2, l=0.5, rows=2)
    DiffPair("p", fingers=8, w=2, l=0.5, rows=2)


def test_garbled_parameters_are_refused():
    with pytest.raises(tech.ParameterError):
        DiffPair("p", fingers="8", w=2, l=0.5)
    with pytest.raises(tech.ParameterError):
        DiffPair("p", fingers=8, w="2", l=0.5)
    with pytest.raises(tech.ParameterError):
        DiffPair("p", fingers=8, w=2, l=0.5, rows=3)
    with pytest.raises(tech.ParameterError):
        DiffPair("Bad-Name", fingers=8, w=2, l=0.5)


def test_source_choice_is_checked():
    DiffPair("p", fingers=4, w=2, l=0.5, sources="split")
    with pytest.raises(tech.ParameterError, match="'common' or 'split'"):
        DiffPair("p", fingers=4, w=2, l=0.5, sources="bogus")
    with pytest.raises(tech.ParameterError, match="one row"):
        DiffPair("p", fingers=8, w=2, l=0.5, rows=2, sources="split")


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        DiffPair("p", fingers=4, w=2, l=0.5, kit="nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        Ring("r", "p", 10, 10, kit="nokit")


def test_missing_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        DiffPair("p", fingers=4, w=2, l=0.5)


def test_kit_root_without_the_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        DiffPair("p", fingers=4, w=2, l=0.5)


def test_ring_size_checks():
    smallest = 2 * RING_WIDTH + min_inner("p")
    Ring("r", "p", round(smallest, 3), round(smallest, 3))
    with pytest.raises(tech.ParameterError, match="under the minimum"):
        Ring("r", "p", round(smallest - 0.005, 3), 10)
    with pytest.raises(tech.ParameterError, match="off the"):
        Ring("r", "p", 10.001, 10)
    with pytest.raises(tech.ParameterError, match="flavour"):
        Ring("r", "x", 10, 10)


def test_refused_cell_writes_nothing(tmp_path):
    with pytest.raises(tech.ParameterError):
        DiffPair("p", fingers=5, w=2, l=0.5).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_failed_magic_leaves_no_partial_files(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    from groundwork_agc.layout.magic import MagicError
    with pytest.raises(MagicError, match="not on PATH"):
        DiffPair("p", fingers=4, w=2, l=0.5).build(tmp_path / "build")
    left = [p for p in (tmp_path / "build").rglob("*") if p.is_file()]
    assert left == []
