#!/usr/bin/env python3
"""R_C sweep of the control generator"""

import argparse
import csv
import datetime
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("ss", "ff")
BENCHES = ("step", "vga_ac")
STUDY = "benches/studies/rc_sweep.toml"
PATCH = "tests/faults/shorted_degeneration.patch"
BUILT_CELL = '        ResistorArray("resistor_array_s", segments=4, w=0.69, l=5),\n'
BUILT_ROLE = '"rc": "resistor_array_s"'
IGNORED = ("build", ".venv", "spec", "__pycache__", "*.egg-info", ".git", ".pytest_cache")

# folder name and the new cell's segment length in um and join; None keeps the cell as built, and the short
# takes the fault's patch. The parallel joins fill the gap between the shortest series array and the short,
# because the contacts keep a series array of 0.5 um segments at 2.9 to 3.7 kOhm.
VALUES = (("l5p00", None), ("l3p75", (3.75, "series")), ("l2p50", (2.5, "series")), ("l1p25", (1.25, "series")),
          ("l0p50", (0.5, "series")), ("l2p50_parallel", (2.5, "parallel")), ("l0p50_parallel", (0.5, "parallel")),
          ("short", "short"))
BASELINE = "l5p00"
POLL_S = 2

# vga_ac's post refuses a law with too few points in its window, which the fine deck then measures
REFUSED_WINDOW = re.compile(r"^error: only \d+ sweep points lie in the central", re.MULTILINE)


class SimFailed(RuntimeError):
    """A signoff sim that exited non-zero, other than a vga_ac window that the fine deck answers."""


def log(text):
    print(f"{datetime.datetime.now():%H:%M:%S} {text}", flush=True)


def copy_tree(source, target):
    """Copy the source tree as git lists it, or everything but build products where it is no work tree."""
    listed = subprocess.run(["git", "-C", str(source), "ls-files", "-co", "--exclude-standard", "-z"],
                            capture_output=True, text=True)
    if listed.returncode == 0:
        for name in filter(None, listed.stdout.split("\0")):
            if (source / name).is_file():
                (target / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(source / name, target / name)
    else:
        shutil.copytree(source, target, ignore=shutil.ignore_patterns(*IGNORED), dirs_exist_ok=True)


def stamp_commit(source):
    """Short commit of the source tree, and whether it has changes not committed."""
    head = subprocess.run(["git", "-C", str(source), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return None
    status = subprocess.run(["git", "-C", str(source), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def replace_once(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise SystemExit(f"error: {path} holds {text.count(old)} copies of {old.strip()!r}, one was expected")
    path.write_text(text.replace(old, new))


def set_rc(folder, change):
    """Give the control generator's rc role a cell of the same width and count with the length and join of CHANGE."""
    if change is None:
        return
    if change == "short":
        subprocess.run(["patch", "-p1", "-i", PATCH], cwd=folder, check=True, stdout=subprocess.DEVNULL)
        return
    length, join = change
    cell = BUILT_CELL.replace("resistor_array_s", "resistor_array_c").replace("l=5)", f'l={length:g}, join="{join}")')
    replace_once(folder / "src/groundwork_agc/cells.py", BUILT_CELL, BUILT_CELL + cell)
    replace_once(folder / "src/groundwork_agc/blocks.py", BUILT_ROLE, '"rc": "resistor_array_c"')


def prepare(source, folder, change):
    """Copy, change R_C and build the block netlists; the baseline also builds resistor_array_s for rc_dc."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy_tree(source, folder)
    set_rc(folder, change)
    with open(folder / "prepare.log", "w") as output:
        subprocess.run(["make", "blocks"], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True)
        if folder.name == BASELINE:
            subprocess.run([".venv/bin/python", "-m", "groundwork_agc.build", "--build", "build", "resistor_array_s"],
                           cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True,
                           env={**os.environ, "PYTHONPATH": str(folder / "src")})


def sim_command(config, bench, corner, out):
    return ["signoff", "sim", config, bench, "--corner", corner, "--schematic", "--samples", "0", "-j", "1",
            "--out", out]


class Job:
    def __init__(self, folder, config, bench, corner, out):
        self.folder, self.bench, self.corner, self.out = folder, bench, corner, out
        self.command = sim_command(config, bench, corner, out)
        self.log = folder / "sims" / f"{bench}.{corner.replace(',', '_')}.log"
        self.process = None

    def start(self):
        self.log.parent.mkdir(exist_ok=True)
        self.output = open(self.log, "w")
        # a session of its own, so that a stop reaches the sim's ngspice runs too
        self.process = subprocess.Popen(self.command, cwd=self.folder, stdout=self.output, stderr=subprocess.STDOUT,
                                        start_new_session=True)
        log(f"started {self.folder.name}: {' '.join(self.command)} (pid {self.process.pid})")

    def done(self):
        code = self.process.poll()
        if code is None:
            return False
        self.output.close()
        log(f"finished {self.folder.name} {self.bench} {self.corner}: exit {code}")
        if code != 0 and not self.refused_window():
            raise SimFailed(f"signoff sim of {self.bench} at {self.folder.name} ({self.corner}) failed (exit {code}); "
                            f"its output is in {self.log}")
        return True

    def refused_window(self):
        """True when vga_ac's post refused its window at the job's one corner, which the fine deck answers."""
        if self.bench != "vga_ac":
            return False
        post = self.folder / self.out / "spec" / self.bench / self.corner / "post.log"
        if not (post.is_file() and REFUSED_WINDOW.search(post.read_text(errors="replace"))):
            return False
        log(f"vga_ac at {self.folder.name} ({self.corner}) refused its window; the fine deck measures the law there")
        return True

    def stop(self):
        if self.process.poll() is None:
            log(f"stopping {self.folder.name} {self.bench} {self.corner} (pid {self.process.pid})")
            os.killpg(self.process.pid, signal.SIGTERM)
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(self.process.pid, signal.SIGKILL)
                self.process.wait()
        self.output.close()


def run_jobs(jobs, width):
    """Run JOBS, WIDTH at a time, never two sims of one bench in one folder at once.

    The first sim that fails stops the others and raises SimFailed.
    """
    waiting, running = list(jobs), []
    while waiting or running:
        try:
            running = [job for job in running if not job.done()]
        except SimFailed:
            for job in running:
                if job.process.returncode is None:
                    job.stop()
            raise
        busy = {(job.folder, job.bench) for job in running}
        for job in list(waiting):
            if len(running) >= width:
                break
            if (job.folder, job.bench) not in busy:
                waiting.remove(job)
                job.start()
                running.append(job)
                busy.add((job.folder, job.bench))
        if running:
            time.sleep(POLL_S)


def has_figures(folder, corner):
    """True when the vga_ac run at CORNER recorded the linearity row."""
    path = folder / f"build/signoff/agc.sim.vga_ac.{corner}/spec/values.csv"
    if not path.is_file():
        return False
    with path.open(newline="") as handle:
        return any(row[:2] == ["db_linearity", corner] for row in csv.reader(handle))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/rc_sweep", help="folder for one copy of the tree per R_C value")
    parser.add_argument("--source", default=str(ROOT), help="tree to copy (default: this repository)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--only", nargs="+", choices=[name for name, _ in VALUES], help="these values alone")
    parser.add_argument("--reuse", action="store_true", help="keep the prepared copies and their builds")
    parser.add_argument("--fine", choices=("needed", "always"), default="needed",
                        help="run vga_ac_fine where vga_ac gave no figures, or at every value and corner")
    parser.add_argument("--commit", help="commit text for the table where the source is no git work tree")
    parser.add_argument("--table", default=str(ROOT / "doc" / "rc_sweep.csv"))
    args = parser.parse_args(argv)
    work, source = Path(args.work).resolve(), Path(args.source).resolve()
    chosen = [(name, change) for name, change in VALUES if not args.only or name in args.only]

    # record the source
    commit = args.commit or stamp_commit(source)
    if not commit:
        parser.error(f"{source} is no git work tree; give --commit")
    work.mkdir(parents=True, exist_ok=True)
    stamp = work / "stamp.txt"
    if not (args.reuse and stamp.is_file()):
        stamp.write_text(f"commit {commit}\ndate {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}\n")

    # prepare the copies
    for name, change in chosen:
        if args.reuse and (work / name / "build/netlists/agc.spice").is_file():
            log(f"kept {name}")
            continue
        log(f"preparing {name}")
        prepare(source, work / name, change)

    # run both benches at both corners, the long step runs first
    jobs = [Job(work / name, "signoff/agc.toml", bench, corner, f"build/signoff/agc.sim.{bench}.{corner}")
            for bench in BENCHES for name, _ in chosen for corner in CORNERS]
    if BASELINE in dict(chosen):
        jobs.append(Job(work / BASELINE, STUDY, "rc_dc", ",".join(CORNERS), "build/signoff/rc_sweep.rc_dc"))
    try:
        run_jobs(jobs, args.jobs)

        # repeat a vga_ac run that gave no figures on the fine deck
        fine = [Job(work / name, STUDY, "vga_ac_fine", corner, f"build/signoff/rc_sweep.vga_ac_fine.{corner}")
                for name, _ in chosen for corner in CORNERS
                if args.fine == "always" or not has_figures(work / name, corner)]
        run_jobs(fine, args.jobs)
    except SimFailed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the table
    log(f"writing {args.table}")
    table = subprocess.run([sys.executable, "-m", "groundwork_agc.measure.rc_sweep", str(work), "--table", args.table],
                           cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    return table.returncode


if __name__ == "__main__":
    sys.exit(main())
