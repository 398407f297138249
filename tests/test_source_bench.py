"""Current-source bench figures"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import need, template_netlists
from groundwork_agc.measure import source_dc
from groundwork_agc.measure.source_dc import SourceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "source_dc.sp"
SOURCES = source_dc.library_sources()
REFERENCE = 10e-6
POINTS = 21


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def columns_of(changes=None):
    """{meter: currents} of exact copies of a 10 uA reference, with CHANGES ({meter: factors}) applied."""
    found = {}
    for cell, (units, outputs) in SOURCES.items():
        reference, tops = source_dc.meters(cell, outputs)
        found[reference] = np.full(POINTS, REFERENCE)
        for top in tops:
            found[top] = np.full(POINTS, units * REFERENCE)
    for name, factor in (changes or {}).items():
        found[name] = found[name] * np.asarray(factor, dtype=float)
    return found


def write_case(folder, changes=None, columns=None):
    """A data file as the deck writes it, with its header of names and a rising sweep."""
    columns = columns_of(changes) if columns is None else columns
    lines = [" ".join(["v-sweep", *columns])]
    for index, sweep in enumerate(np.linspace(0, 1, POINTS)):
        lines.append(" ".join([f"{sweep:.7e}"] + [f"{values[index]:.9e}" for values in columns.values()]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / source_dc.DATA).write_text("\n".join(lines) + "\n")
    return folder


def measure(folder):
    results = source_dc.measure(source_dc.read_columns(folder / source_dc.DATA), SOURCES)
    return source_dc.figures(results)


def edit_line(folder, index, text):
    path = folder / source_dc.DATA
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def test_exact_copies_read_zero(tmp_path):
    found, _ = measure(write_case(tmp_path))
    print(found)
    assert found["ratio_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["output_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert found["output_spread_na"] == pytest.approx(0, abs=1e-9)


def test_figures_match_a_hand_calculation(tmp_path):
    # p4d_v on a 24.9 uA unit: outputs of 99.1 and 99.9 uA against 4 x 24.9 = 99.6 uA are 0.502 %
    # and 0.301 % off, and 0.8 uA apart over their mean of 99.5 uA is a spread of 0.804 %, or 800 nA
    columns = columns_of()
    columns["i(vref_p4d_v)"] = np.full(POINTS, 24.9e-6)
    columns["i(vouta_p4d_v)"] = np.full(POINTS, 99.1e-6)
    columns["i(voutb_p4d_v)"] = np.full(POINTS, 99.9e-6)
    found, holders = measure(write_case(tmp_path, columns=columns))
    print(found, holders)
    assert found["ratio_error_pct"] == pytest.approx(0.502, abs=0.001)
    assert found["output_spread_pct"] == pytest.approx(0.804, abs=0.001)
    assert found["output_spread_na"] == pytest.approx(800, abs=0.01)
    assert holders == {"ratio_error_pct": "current_source_p4d_v", "output_spread_pct": "current_source_p4d_v",
                       "output_spread_na": "current_source_p4d_v"}


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_error_just_past_the_row(tmp_path, sign):
    limit = row_limit("source_ratio")
    for step, past in ((0.01, True), (-0.01, False)):
        factor = 1 + sign * (limit + step) / 100
        found, _ = measure(write_case(tmp_path / f"{step}", {"i(vout_n16_w)": factor}))
        print(sign, step, found["ratio_error_pct"])
        assert (found["ratio_error_pct"] > limit) is past
        assert found["ratio_error_pct"] == pytest.approx(limit + step, abs=1e-6)


def test_spread_just_past_the_row(tmp_path):
    # p4d_v's outputs of 4 x 10 uA, moved apart by the limit plus or minus 1 nA
    limit = row_limit("source_spread")
    for step, past in ((1, True), (-1, False)):
        apart = (limit + step) * 1e-9 / (4 * REFERENCE)
        found, _ = measure(write_case(tmp_path / f"{step}", {"i(vouta_p4d_v)": 1 + apart / 2,
                                                              "i(voutb_p4d_v)": 1 - apart / 2}))
        print(step, found["output_spread_na"])
        assert (found["output_spread_na"] > limit) is past
        assert found["output_spread_na"] == pytest.approx(limit + step, abs=1e-6)


@pytest.mark.parametrize("first, second", [("i(vout_n9_w)", "i(vout_p3_w)"), ("i(vout_p3_w)", "i(vout_n9_w)")])
def test_worst_ratio_is_taken_over_the_cells_in_either_order(tmp_path, first, second):
    found, holders = measure(write_case(tmp_path, {first: 1.003, second: 0.995}))
    print(found, holders)
    assert found["ratio_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert holders["ratio_error_pct"] == "current_source_" + second[7:-1]


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_ratio_is_taken_over_the_outputs_in_either_order(tmp_path, worse):
    better = "b" if worse == "a" else "a"
    found, _ = measure(write_case(tmp_path, {f"i(vout{worse}_n4d_x)": 0.984, f"i(vout{better}_n4d_x)": 0.994}))
    print(worse, found)
    assert found["ratio_error_pct"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("at", [0, POINTS - 1])
def test_worst_ratio_is_taken_over_the_sweep_at_either_end(tmp_path, at):
    factor = np.full(POINTS, 0.999)
    factor[at] = 0.992
    found, _ = measure(write_case(tmp_path, {"i(vout_n2_x)": factor}))
    print(at, found)
    assert found["ratio_error_pct"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("wide, narrow", [("p2d_s", "n4d_w"), ("n4d_w", "p2d_s")])
def test_widest_spread_is_taken_over_the_cells_in_either_order(tmp_path, wide, narrow):
    found, holders = measure(write_case(tmp_path, {f"i(vouta_{wide})": 1.0006, f"i(voutb_{wide})": 0.9994,
                                                   f"i(vouta_{narrow})": 1.0002, f"i(voutb_{narrow})": 0.9998}))
    print(found, holders)
    assert found["output_spread_pct"] == pytest.approx(0.12, abs=1e-6)
    assert holders["output_spread_pct"] == f"current_source_{wide}"


@pytest.mark.parametrize("far, near", [("p4d_v", "n2d_x"), ("n2d_x", "p4d_v")])
def test_farthest_spread_in_current_is_taken_over_the_cells_in_either_order(tmp_path, far, near):
    # p4d_v carries 40 uA an output, n2d_x 20 uA: 30 nA and 20 nA apart
    units = {"p4d_v": 4, "n2d_x": 2}
    apart = {far: 30e-9, near: 20e-9}
    changes = {}
    for code in (far, near):
        share = apart[code] / (units[code] * REFERENCE) / 2
        changes[f"i(vouta_{code})"] = 1 + share
        changes[f"i(voutb_{code})"] = 1 - share
    found, holders = measure(write_case(tmp_path, changes))
    print(found, holders)
    assert found["output_spread_na"] == pytest.approx(30, abs=1e-6)
    assert holders["output_spread_na"] == f"current_source_{far}"


@pytest.mark.parametrize("at", [0, POINTS - 1])
def test_widest_spread_is_taken_over_the_sweep_at_either_end(tmp_path, at):
    factor = np.ones(POINTS)
    factor[at] = 1.002
    found, _ = measure(write_case(tmp_path, {"i(voutb_n2d_x)": factor}))
    print(at, found)
    assert found["output_spread_pct"] == pytest.approx(200 * 0.002 / 2.002, abs=1e-6)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(SourceError, match="no source_dc data"):
        measure(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / source_dc.DATA).write_text("\n")
    with pytest.raises(SourceError, match="empty"):
        measure(tmp_path / "empty")

    cases = {
        "header": (0, "0 1 2"),
        "width": (3, "0.1 1e-5"),
        "word": (3, " ".join(["0.1"] + ["1e-5"] * (len(columns_of()) - 1) + ["garbage"])),
        "nan": (3, " ".join(["0.1"] + ["nan"] * len(columns_of()))),
    }
    for name, (index, text) in cases.items():
        folder = write_case(tmp_path / name)
        edit_line(folder, index, text)
        with pytest.raises(SourceError, match="header|columns|not numbers|not finite"):
            measure(folder)

    folder = write_case(tmp_path / "short")
    path = folder / source_dc.DATA
    path.write_text("\n".join(path.read_text().splitlines()[:source_dc.MIN_POINTS]) + "\n")
    with pytest.raises(SourceError, match="points"):
        measure(folder)

    folder = write_case(tmp_path / "falling")
    lines = (folder / source_dc.DATA).read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (folder / source_dc.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(SourceError, match="does not rise"):
        measure(folder)


def test_twice_named_column_fails(tmp_path):
    folder = write_case(tmp_path)
    lines = (folder / source_dc.DATA).read_text().splitlines()
    lines[0] = lines[0].replace("i(vref_n4_w)", "i(vout_n4_w)")
    (folder / source_dc.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(SourceError, match="twice"):
        measure(folder)


def test_source_without_meters_fails(tmp_path):
    columns = columns_of()
    del columns["i(voutb_p2d_s)"]
    with pytest.raises(SourceError, match="current_source_p2d_s: the data has no column i\\(voutb_p2d_s\\)"):
        measure(write_case(tmp_path, columns=columns))


def test_meter_of_no_source_fails(tmp_path):
    columns = columns_of()
    columns["i(vout_n7_w)"] = np.full(POINTS, REFERENCE)
    with pytest.raises(SourceError, match="no source in the library: i\\(vout_n7_w\\)"):
        measure(write_case(tmp_path, columns=columns))


@pytest.mark.parametrize("factor", [-1, 0, 0.009])
def test_reversed_or_dead_meter_fails(tmp_path, factor):
    # 0.009 of a 10 uA reference is 90 nA, just under the 0.1 uA floor
    with pytest.raises(SourceError, match="off or its meter is reversed"):
        measure(write_case(tmp_path, {"i(vref_p1_w)": factor}))


def test_main_prints_the_figures_and_writes_the_table(tmp_path, capsys):
    folder = write_case(tmp_path, {"i(vout_p1_w)": 1.004, "i(vouta_n8d_w)": 1.0005})
    assert source_dc.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert re.search(r"^ratio_error_pct = 0\.4$", printed, re.M)
    assert re.search(r"^output_spread_pct = 0\.049987", printed, re.M)
    table = (folder / source_dc.TABLE).read_text().splitlines()
    assert table[0].startswith("cell,units,outputs,ratio_error_pct,output_spread_pct,output_spread_na")
    assert len(table) == 1 + len(SOURCES)
    row = next(line for line in table if line.startswith("current_source_p1_w,"))
    assert row.split(",")[3] == "0.40000" and row.split(",")[4] == "" and row.split(",")[5] == ""


def test_main_fails_without_a_folder_or_with_bad_data(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert source_dc.main([]) == 2
    assert source_dc.main([str(tmp_path)]) == 1
    assert "error: no source_dc data" in capsys.readouterr().err


def test_deck_meters_every_source_of_the_library():
    text = DECK.read_text()
    written = re.findall(r"i\((v\w+)\)", text[text.index(".control"):])
    for cell, (_, outputs) in SOURCES.items():
        code = cell[len(source_dc.PREFIX):]
        reference, tops = source_dc.meters(cell, outputs)
        assert [name[2:-1] for name in [reference, *tops]] == [name for name in written if name.endswith("_" + code)]
        assert re.search(rf"^x{code} .* {cell}$", text, re.M), cell
    assert len(written) == sum(1 + outputs for _, outputs in SOURCES.values())


def test_bench_on_the_template_netlists(tmp_path):
    # The template's outputs are the reference's devices, so the two outputs of a source carry the
    # same current and a reference-only cell held across its own line voltage brackets its count.
    need("ngspice")
    netlists = template_netlists(tmp_path, list(SOURCES))
    source_dc.run_bench(netlists, tmp_path / "run", corner="tt")
    results = source_dc.measure(source_dc.read_columns(tmp_path / "run" / source_dc.DATA), SOURCES)
    for result in results:
        print(result)
        assert math.isfinite(result.ratio_error_pct) and result.ratio_error_pct < 2
        if result.outputs == 2:
            assert result.spread_pct < 0.001 and result.spread_na < 1
    line = next(result for result in results if result.cell == "current_source_n9_w")
    assert line.least_ratio < 9 < line.greatest_ratio
