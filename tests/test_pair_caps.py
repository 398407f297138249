"""pair_caps bench against a hand calculation"""

import re
from pathlib import Path

import pytest

from conftest import need, template_netlists
from groundwork_agc import cells, tech
from groundwork_agc.measure.spice import run

ROOT = Path(__file__).resolve().parents[1]
EPS_OX = 3.9 * 8.854e-12


def model_bin(w_um, l_um):
    """toxe, dlc, cgso and cgsl of the nfet_g5v0d10v5 bin that holds W and L, read from the kit's models."""
    path = tech.kit_path() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = path.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_g5v0d10v5 ")
    body = text[start:text.index(".ends", start)]
    for card in re.split(r"(?m)^\.model ", body)[1:]:
        flat = card.replace("\n+", " ")

        def number(key):
            match = re.search(rf"\b{key}\s*=\s*\{{?\s*([-+0-9.eE]+)", flat)
            return float(match[1])
        low, high = number("lmin") * 1e6, number("lmax") * 1e6
        wlow, whigh = number("wmin") * 1e6, number("wmax") * 1e6
        if low <= l_um < high and wlow <= w_um < whigh:
            return {key: number(key) for key in ("toxe", "dlc", "cgso", "cgsl")}
    raise AssertionError(f"no bin holds W={w_um} L={l_um}")


def hand_gate_ff(w_um, l_um, fingers):
    """Gate capacitance in strong inversion with the drain on the source: Cox W (L - 2 dlc) plus both overlaps."""
    p = model_bin(w_um, l_um)
    w, l = w_um * 1e-6, l_um * 1e-6
    channel = EPS_OX / p["toxe"] * w * (l - 2 * p["dlc"])
    overlap = 2 * w * (p["cgso"] + p["cgsl"])
    return fingers * (channel + overlap) * 1e15


def test_hand_formula_at_one_finger():
    # 2.98 fF/um2 over 5 x 0.368 um plus 2 x 5 um x 0.32 fF/um: 8.68 fF
    assert hand_gate_ff(5, 0.5, 1) == pytest.approx(8.68, abs=0.02)


def test_medium_pair_gate_matches_hand_calculation(tmp_path):
    need("ngspice")
    library = cells.library()
    netlists = template_netlists(tmp_path, [f"diff_pair_{size}" for size in ("s", "m", "l", "split", "follow")])
    print("running pair_caps at tt on the template netlists", flush=True)
    values = run(ROOT / "benches" / "pair_caps.sp", netlists, tmp_path / "run", corner="tt",
                 expect=["c_ga_ff_m", "c_gb_ff_m", "gate_mismatch_pct", "drain_mismatch_pct"])
    medium = library["diff_pair_m"]
    hand = hand_gate_ff(medium.w, medium.l, medium.fingers)
    simulated = values["c_ga_ff_m"][0]
    print(f"medium pair gate A: {simulated:.2f} fF simulated, {hand:.2f} fF by hand")
    assert simulated == pytest.approx(hand, rel=0.20)
    assert values["c_gb_ff_m"][0] == pytest.approx(simulated, rel=1e-6)
    assert len(values["gate_mismatch_pct"]) == len(values["drain_mismatch_pct"]) == 5
    for size in ("s", "m", "l", "split", "follow"):
        assert values[f"c_da_ff_{size}"][0] > 0
        assert values[f"c_ga_ff_{size}"][0] > values[f"c_da_ff_{size}"][0]


def fake_pair(name, gate_a, gate_b, drain_a, drain_b, split=False):
    """A pair of plain capacitors in fF, so the bench's arithmetic can be checked by hand."""
    sources = ("sa", "sb") if split else ("s", "s")
    ports = "da db ga gb sa sb vss" if split else "da db ga gb s vss"
    holds = "".join(f"r{net} {net} vss 1meg\n" for net in dict.fromkeys(sources))
    return (f".subckt {name} {ports}\ncga ga {sources[0]} {gate_a}f\ncgb gb {sources[1]} {gate_b}f\n"
            f"cda da vss {drain_a}f\ncdb db vss {drain_b}f\n{holds}.ends {name}\n")


@pytest.mark.parametrize("caps", [(10, 11, 5, 5.5), (11, 10, 5.5, 5)])
def test_mismatch_is_the_same_in_both_orders(tmp_path, caps):
    # 1 fF in 10.5 fF mean and 0.5 fF in 5.25 fF mean: 9.524 % each way
    need("ngspice")
    path = tmp_path / "fake.spice"
    path.write_text("".join(fake_pair(f"diff_pair_{size}", *caps) for size in "sml")
                    + fake_pair("diff_pair_split", *caps, split=True) + fake_pair("diff_pair_follow", *caps, split=True))
    values = run(ROOT / "benches" / "pair_caps.sp", [path], tmp_path / "run", corner="tt",
                 expect=["gate_mismatch_pct", "drain_mismatch_pct"])
    print("gate:", values["gate_mismatch_pct"], "drain:", values["drain_mismatch_pct"])
    assert values["gate_mismatch_pct"] == pytest.approx([100 / 10.5] * 5, rel=1e-3)
    assert values["drain_mismatch_pct"] == pytest.approx([100 / 10.5] * 5, rel=1e-3)
    assert values["c_ga_ff_m"][0] == pytest.approx(caps[0], rel=1e-3)
    assert values["c_db_ff_l"][0] == pytest.approx(caps[3], rel=1e-3)
