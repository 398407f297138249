"""Offset bench against its own hand relation"""

from pathlib import Path

import pytest

from conftest import need
from groundwork_agc import blocks
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def offset(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("offset")
    netlists = [blocks.blocks()[name].build(folder) for name in ("agc_peak", "agc_integrator")]
    print("running the offset bench at tt", flush=True)
    values = run(ROOT / "benches" / "offset.sp", netlists, folder / "run", corner="tt",
                 expect=["split_error_mv", "null_balanced_mv", "vr_mv", "threshold_mv", "offset_mv"])
    found = {name: value[0] for name, value in values.items()}
    print(found)
    return found


def test_threshold_is_v_r_less_the_integrators_own_null(offset):
    # the loop balances where the hold nodes have risen by V_R (ref above the zero-signal hold
    # level) less the reference-side null of the integrator alone, which sits at the same inputs
    by_hand = offset["vr_mv"] - offset["null_balanced_mv"]
    print(f"threshold {offset['threshold_mv']:.3f} mV searched, {by_hand:.3f} mV from V_R and the null")
    assert 20 < offset["vr_mv"] < 60
    assert offset["threshold_mv"] == pytest.approx(by_hand, abs=0.3)


def test_offset_is_zero_without_mismatch_at_tt(offset):
    # the deck subtracts the threshold of tt without mismatch, which must still be its own
    assert abs(offset["offset_mv"]) < 0.05


def test_hold_nodes_apart_move_the_null_little(offset):
    assert offset["split_error_mv"] < 0.5
