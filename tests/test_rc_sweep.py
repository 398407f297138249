"""R_C sweep table from the sweep's run folders"""

import csv
import importlib.util
import os
import sys
import time
import tomllib
from pathlib import Path

import pytest

from groundwork_agc.measure import rc_sweep

ROOT = Path(__file__).resolve().parents[1]
LAW = {"vga_bandwidth": 100.0, "gain_range": 38.0, "db_linearity": 0.4, "vt_fit": 0.22,
       "vga_span_low": -6.5, "vga_span_high": 31.5}
STEP = {"settling": 0.5, "settling_down": 0.6, "settling_strict": 0.7, "startup": 0.8}
FINE = {"fine_bandwidth": 101.0, "fine_range": 40.0, "fine_linearity": 0.9, "fine_span_low": -8.0,
        "fine_span_high": 32.0, "fine_vt": 0.058, "fine_alpha": 1e-12, "fine_central_points": 58}
RESISTANCE = {"rc_5p00": 13.2, "rc_3p75": 10.6, "rc_2p50": 8.0, "rc_1p25": 5.3, "rc_0p50": 3.7,
              "rc_2p50_parallel": 2.0, "rc_0p50_parallel": 0.93, "rc_cell": 13.2}
POST = "alpha = 0.0028\ncentral_points = 51\n"
TOO_FEW = "error: only 9 sweep points lie in the central 20 dB, at least 20 are needed\n"
STAMP = "commit 0123abc with uncommitted changes\ndate 2026-12-24\n"


@pytest.fixture(scope="module")
def rows():
    return rc_sweep.read_rows()


def write_run(copy, bench, rows, post="", corners=rc_sweep.CORNERS, changes=None):
    """A signoff sim folder with its values.csv and a post log at each corner."""
    out = copy / rc_sweep.RUNS.get(bench, rc_sweep.RESISTANCE).format(corner=corners[0])
    (out / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row, value in {**rows, **(changes or {}).get(corner, {})}.items():
            if value is not None:
                lines.append(f"{row},{corner},{value},,schematic")
        log = out / "spec" / bench / corner
        log.mkdir(parents=True)
        (log / "post.log").write_text(post)
    (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return out


def make_copy(work, name, law=None, step=None, vga_post=POST, fine=False):
    """One value's copy with vga_ac and step runs at ss and ff, each in its own folder."""
    copy = work / name
    for corner in rc_sweep.CORNERS:
        law_rows = {} if vga_post.startswith("error") else {**LAW, **(law or {}).get(corner, {})}
        write_run(copy, "vga_ac", law_rows, vga_post, (corner,))
        write_run(copy, "step", {**STEP, **(step or {}).get(corner, {})}, "", (corner,))
        if fine:
            write_run(copy, "vga_ac_fine", FINE, "", (corner,))
    if name == rc_sweep.BASELINE:
        write_run(copy, "rc_dc", RESISTANCE, "")
    return copy


def make_sweep(tmp_path, names=("l5p00", "short", "l0p50_parallel", "l2p50")):
    work = tmp_path / "work"
    for name in names:
        make_copy(work, name)
    (work / "stamp.txt").write_text(STAMP)
    return work


def run_main(work, tmp_path, capsys):
    table = tmp_path / "rc_sweep.csv"
    status = rc_sweep.main([str(work), "--table", str(table)])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, table, output


def read_table(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


# values files
def test_missing_values_file_fails(tmp_path, rows):
    with pytest.raises(rc_sweep.SweepError, match="no values file at"):
        rc_sweep.read_values(tmp_path / "values.csv", rows)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "does not begin with the header"),
    ("row,where,value,unit,netlist\ngain_range,ss,38\n", "line 2 has 3 fields, not 5"),
    ("row,where,value,unit,netlist\ngain_range,ss,wide,dB,schematic\n", "gives gain_range at ss as 'wide'"),
    ("row,where,value,unit,netlist\ngain_range,ss,nan,dB,schematic\n", "gives gain_range at ss as 'nan'"),
    ("row,where,value,unit,netlist\nno_such_row,ss,1,dB,schematic\n", "names the row 'no_such_row'"),
    ("row,where,value,unit,netlist\ngain_range,ss,38,dB,layout\n", "not the schematic"),
    ("row,where,value,unit,netlist\ngain_range,ss,38,dB,schematic\ngain_range,ss,39,dB,schematic\n", "twice"),
])
def test_garbled_values_file_fails(tmp_path, rows, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(rc_sweep.SweepError, match=message):
        rc_sweep.read_values(path, rows)


def test_missing_values_file_stops_the_table(tmp_path, capsys):
    work = make_sweep(tmp_path)
    (work / "l2p50" / "build/signoff/agc.sim.step.ff/spec/values.csv").unlink()
    status, table, output = run_main(work, tmp_path, capsys)
    assert status == 1 and not table.exists()
    assert "no values file at" in output.err and "agc.sim.step.ff" in output.err


def test_unexplained_gap_fails(tmp_path, capsys):
    work = make_sweep(tmp_path, ("l5p00",))
    (work / "l5p00/build/signoff/agc.sim.vga_ac.ss/spec/values.csv").write_text("row,where,value,unit,netlist\n")
    status, _, output = run_main(work, tmp_path, capsys)
    assert status == 1 and "and no error in its run folder" in output.err


def test_value_without_a_law_fails(tmp_path, capsys):
    # vga_ac refused its window and the fine deck was not run there, so the value has no law to judge
    work = make_sweep(tmp_path, ("l5p00",))
    out = work / "l5p00" / rc_sweep.RUNS["vga_ac"].format(corner="ss")
    (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    (out / "spec/vga_ac/ss/post.log").write_text(TOO_FEW)
    status, table, output = run_main(work, tmp_path, capsys)
    print(output.err)
    assert status == 1 and not table.exists()
    assert "L = 5 um, series at ss has no vt_v" in output.err and "sweep points" in output.err


def test_missing_stamp_fails(tmp_path, capsys):
    work = make_sweep(tmp_path, ("l5p00",))
    (work / "stamp.txt").unlink()
    status, _, output = run_main(work, tmp_path, capsys)
    assert status == 1 and "no stamp file" in output.err


# limits
def binding(rows):
    return rc_sweep.limited_rows(rows)[0]


def test_binding_rows_are_the_plan(rows):
    assert sorted(row["name"] for row in binding(rows)) == [
        "db_linearity", "gain_range", "settling", "vga_bandwidth", "vga_span_high", "vga_span_low"]


def test_each_limit_just_past(rows):
    for row in binding(rows):
        if "max" in row:
            assert rc_sweep.judge(row["max"], row) == "pass"
            assert rc_sweep.judge(row["max"] + 1e-3, row) == "miss", row["name"]
        if "min" in row:
            assert rc_sweep.judge(row["min"], row) == "pass"
            assert rc_sweep.judge(row["min"] - 1e-3, row) == "miss", row["name"]


def test_unsettled_phase_is_a_bound(rows):
    settling = next(row for row in binding(rows) if row["name"] == "settling")
    assert rc_sweep.judge(1.5, settling, bound=True) == "miss"
    assert rc_sweep.judge(0.9, settling, bound=True) == "not judged"
    notes = ["up has not settled in its 1.5 us (no band); its settling figures print the phase's length"]
    assert rc_sweep.bounds(notes) == {"settle_us", "settle_strict_us"}


def test_rc_missing_for_a_value_fails(tmp_path, capsys):
    work = make_sweep(tmp_path, ("l5p00", "l1p00"))
    status, _, output = run_main(work, tmp_path, capsys)
    assert status == 1 and "the rc_dc run gives no R_C for l1p00 at ss" in output.err


# first miss
def line(value, corner, rc_kohm, **figures):
    return {"value": value, "corner": corner, "rc_kohm": rc_kohm, "notes": [], **figures}


@pytest.mark.parametrize("reverse", [False, True])
def test_first_miss_is_the_largest_rc(rows, reverse):
    lines = [line("l5p00", "ss", 13.2, lin_error_db=0.4), line("l2p50", "ss", 8.0, lin_error_db=1.6, vt_v=0.1),
             line("l0p50_parallel", "ff", 0.73, lin_error_db=1.9), line("short", "ss", 0.0, range_db=10)]
    found = rc_sweep.first_miss(lines[::-1] if reverse else lines, binding(rows))
    assert [(item["value"], missed) for item, missed in found] == [("l2p50", ["db_linearity"])]


@pytest.mark.parametrize("reverse", [False, True])
def test_first_miss_keeps_both_corners_of_a_value(rows, reverse):
    lines = [line("l2p50", "ss", 8.0, settle_us=1.01), line("l2p50", "ff", 6.2, bw_mhz=79.9),
             line("l0p50", "ss", 3.7, bw_mhz=60), line("short", "ff", 0.0, bw_mhz=10)]
    found = rc_sweep.first_miss(lines[::-1] if reverse else lines, binding(rows))
    assert sorted((item["corner"], missed) for item, missed in found) == [
        ("ff", ["vga_bandwidth"]), ("ss", ["settling"])]


def test_no_miss(rows):
    lines = [line("l5p00", "ss", 13.2, settle_us=1.0, bw_mhz=80, range_db=24, lin_error_db=1.5, gain_low_db=-1,
                  gain_high_db=29)]
    assert rc_sweep.first_miss(lines, binding(rows)) == []


# whole table
def test_table_from_a_sweep(tmp_path, capsys):
    work = make_sweep(tmp_path)
    short = work / "short"
    for corner in rc_sweep.CORNERS:
        out = short / rc_sweep.RUNS["vga_ac"].format(corner=corner)
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
        (out / "spec/vga_ac" / corner / "post.log").write_text(TOO_FEW)
        write_run(short, "vga_ac_fine", FINE, "", (corner,))
    status, table, output = run_main(work, tmp_path, capsys)
    head, lines = read_table(table)

    assert status == 0
    assert head.startswith("# generated by python -m groundwork_agc.measure.rc_sweep (benches/studies/rc_sweep.py)")
    assert table.read_text().splitlines()[1] == (
        "segment_l_um,join,rc_kohm,corner,vga_bench,vt_v,db_per_v,alpha,central_points,bw_mhz,range_db,"
        "lin_error_db,gain_low_db,gain_high_db,settle_us,settle_down_us,settle_strict_us,startup_us,"
        "misses,stretch_misses,notes")
    assert "commit 0123abc with uncommitted changes" in head and "2026-12-24" in head
    assert [(item["segment_l_um"], item["join"], item["corner"]) for item in lines] == [
        ("5", "series", "ss"), ("5", "series", "ff"), ("2.5", "series", "ss"), ("2.5", "series", "ff"),
        ("0.5", "parallel", "ss"), ("0.5", "parallel", "ff"), ("", "short", "ss"), ("", "short", "ff")]
    assert [item["rc_kohm"] for item in lines[::2]] == ["13.2", "8", "0.93", "0"]
    assert lines[0]["vga_bench"] == "vga_ac" and lines[0]["central_points"] == "51"
    assert lines[0]["db_per_v"] == f"{rc_sweep.DB_PER_NEPER / 0.22:.5g}"

    # the short's law comes from the fine deck, and the error of vga_ac stands as printed
    short_ss = lines[6]
    assert short_ss["vga_bench"] == "vga_ac_fine" and short_ss["vt_v"] == "0.058"
    assert short_ss["central_points"] == "58" and short_ss["alpha"] == "1e-12"
    assert "vga_ac: " + TOO_FEW.strip() in short_ss["notes"]
    assert short_ss["misses"] == "" and "no binding row misses" in output.out


def test_table_names_the_first_miss(tmp_path, capsys):
    work = tmp_path / "work"
    make_copy(work, "l5p00")
    make_copy(work, "l2p50", step={"ff": {"settling": 1.01}})
    make_copy(work, "l0p50", law={"ss": {"db_linearity": 1.6}}, step={"ff": {"settling": 1.2}})
    (work / "stamp.txt").write_text(STAMP)
    status, table, output = run_main(work, tmp_path, capsys)
    _, lines = read_table(table)
    assert status == 0
    assert [item["misses"] for item in lines] == ["", "", "", "settling", "db_linearity", "settling"]
    assert "first miss at L = 2.5 um, series (8 kOhm), ff: settling; VT = 0.22 V (39.5 dB/V)" in output.out


def test_unsettled_step_is_a_bound(tmp_path, capsys):
    work = tmp_path / "work"
    make_copy(work, "l5p00", step={"ss": {"settling": 1.5, "settling_strict": 1.5}, "ff": {"settling": 0.9}})
    note = "note: up has not settled in its 1.5 us (band not reached); its settling figures print the phase's length\n"
    for corner in rc_sweep.CORNERS:
        (work / f"l5p00/build/signoff/agc.sim.step.{corner}/spec/step/{corner}/post.log").write_text(note)
    (work / "stamp.txt").write_text(STAMP)
    status, table, _ = run_main(work, tmp_path, capsys)
    _, lines = read_table(table)
    assert status == 0 and "step: up has not settled" in lines[0]["notes"]
    assert [item["misses"] for item in lines] == ["settling", ""]
    assert "settling_strict" in lines[0]["stretch_misses"] and lines[1]["stretch_misses"] == ""


def test_study_corners_are_the_locked_ones():
    locked = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff/agc.limits.toml").read_text())["corner"]}
    study = tomllib.loads((ROOT / "benches/studies/rc_sweep.toml").read_text())["corner"]
    assert {corner["name"] for corner in study} >= set(rc_sweep.CORNERS)
    for corner in study:
        assert corner == locked[corner["name"]]


def test_fine_deck_follows_the_vga_ac_bench():
    # the study deck may differ from benches/vga_ac.sp only in its title lines and its Vctrl step
    root = Path(__file__).resolve().parents[1]
    bench = (root / "benches" / "vga_ac.sp").read_text().splitlines()
    fine = (root / "benches" / "studies" / "vga_ac_fine.sp").read_text().splitlines()
    fine = [fine[0]] + fine[4:]
    assert len(fine) == len(bench)
    changed = [(old, new) for old, new in zip(bench[1:], fine[1:]) if old != new]
    print("lines that differ:", changed)
    assert changed == [
        ('* runs at every 10 mV of Vctrl from 1.2 to 2.1 V and echoes "gain VCTRL MAGNITUDE"; the post script',
         '* runs at every 2 mV of Vctrl from 1.2 to 2.1 V and echoes "gain VCTRL MAGNITUDE"; the post script'),
        ("while point < 2.1005", "while point < 2.1001"),
        ("  let point = point + 0.01", "  let point = point + 0.002"),
    ]


# the driver, with a stub signoff on PATH
STUB = """#!{python}
import os, sys, time
from pathlib import Path

arguments = sys.argv[1:]
bench, corner, out = arguments[2], arguments[arguments.index("--corner") + 1], arguments[arguments.index("--out") + 1]
value = Path.cwd().name
with open(os.environ["STUB_CALLS"], "a") as calls:
    calls.write(f"{{value}} {{bench}} {{corner}}\\n")
case = f"{{bench}}:{{value}}"
if case in os.environ.get("STUB_SLOW", "").split():
    time.sleep(60)
if case in os.environ.get("STUB_REFUSE", "").split():
    post = Path(out) / "spec" / bench / corner / "post.log"
    post.parent.mkdir(parents=True, exist_ok=True)
    post.write_text("error: only 14 sweep points lie in the central 20 dB, at least 20 are needed\\n")
    print(f"{{bench}} {{corner}}: the post of bench {{bench}} exited with 1")
    sys.exit(1)
if case in os.environ.get("STUB_FAIL", "").split():
    print(f"{{bench}} {{corner}}: planted failure")
    sys.exit(1)
(Path(out) / "spec").mkdir(parents=True, exist_ok=True)
(Path(out) / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n")
"""


def load_driver():
    spec = importlib.util.spec_from_file_location("rc_sweep_driver", ROOT / "benches" / "studies" / "rc_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def driver(tmp_path, monkeypatch):
    """The driver module with a stub signoff first on PATH, which logs each call to STUB_CALLS."""
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text(STUB.format(python=sys.executable))
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STUB_CALLS", str(tmp_path / "calls"))
    module = load_driver()
    monkeypatch.setattr(module, "POLL_S", 0.05)
    return module


def calls(tmp_path):
    path = tmp_path / "calls"
    return path.read_text().splitlines() if path.is_file() else []


def make_jobs(driver, work, cases):
    """Jobs of signoff/agc.toml, one per (value, bench), at ss."""
    jobs = []
    for value, bench in cases:
        (work / value).mkdir(parents=True, exist_ok=True)
        jobs.append(driver.Job(work / value, "signoff/agc.toml", bench, "ss", f"build/signoff/agc.sim.{bench}.ss"))
    return jobs


def test_driver_runs_every_sim(driver, tmp_path):
    cases = [("l5p00", "step"), ("l5p00", "vga_ac"), ("l2p50", "step"), ("l2p50", "vga_ac")]
    driver.run_jobs(make_jobs(driver, tmp_path / "work", cases), 3)
    print("\n".join(calls(tmp_path)))
    assert sorted(calls(tmp_path)) == sorted(f"{value} {bench} ss" for value, bench in cases)


def test_refused_window_of_vga_ac_goes_on(driver, tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_REFUSE", "vga_ac:short")
    cases = [("short", "vga_ac"), ("short", "step"), ("l5p00", "vga_ac")]
    driver.run_jobs(make_jobs(driver, tmp_path / "work", cases), 1)
    assert len(calls(tmp_path)) == 3


def test_refusal_outside_vga_ac_stops(driver, tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_REFUSE", "step:short")
    with pytest.raises(driver.SimFailed, match=r"signoff sim of step at short \(ss\) failed \(exit 1\)"):
        driver.run_jobs(make_jobs(driver, tmp_path / "work", [("short", "step")]), 1)


def test_failed_sim_stops_the_run(driver, tmp_path, monkeypatch):
    monkeypatch.setenv("STUB_FAIL", "vga_ac:l2p50")
    monkeypatch.setenv("STUB_SLOW", "step:l5p00")
    jobs = make_jobs(driver, tmp_path / "work", [("l5p00", "step"), ("l2p50", "vga_ac"), ("l0p50", "step")])
    start = time.monotonic()
    with pytest.raises(driver.SimFailed) as failure:
        driver.run_jobs(jobs, 2)
    elapsed = time.monotonic() - start
    print(failure.value, f"after {elapsed:.1f} s")
    assert str(failure.value).startswith("signoff sim of vga_ac at l2p50 (ss) failed (exit 1)")
    assert str(jobs[1].log) in str(failure.value)
    assert "planted failure" in jobs[1].log.read_text()

    # the slow sim is stopped and the waiting one never starts
    assert elapsed < 30 and jobs[0].process.returncode is not None and jobs[0].process.returncode < 0
    assert sorted(calls(tmp_path)) == ["l2p50 vga_ac ss", "l5p00 step ss"]


def test_failed_sim_ends_the_sweep_without_a_table(driver, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("STUB_FAIL", "vga_ac:l2p50")
    work = tmp_path / "work"
    for value in ("l5p00", "l2p50"):
        (work / value / "build" / "netlists").mkdir(parents=True)
        (work / value / "build" / "netlists" / "agc.spice").write_text("* kept build\n")
    table = tmp_path / "rc_sweep.csv"
    status = driver.main(["--work", str(work), "--only", "l5p00", "l2p50", "--reuse", "--commit", "0123abc",
                          "--jobs", "1", "--table", str(table)])
    output = capsys.readouterr()
    print(output.out, output.err)
    assert status == 1 and not table.exists()
    assert "error: signoff sim of vga_ac at l2p50 (ss) failed (exit 1)" in output.err
    assert not any("vga_ac_fine" in line for line in calls(tmp_path))
