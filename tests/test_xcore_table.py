#!/usr/bin/env python3
"""Extracted-core table: cases"""
import atexit
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_cases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "xcore_table"
SCRIPT = ROOT / "char" / "xcore_table.py"
SCRATCH = Path(tempfile.mkdtemp(prefix="test_xcore_table_"))
atexit.register(shutil.rmtree, SCRATCH, True)


def runs(swap=None, drop=None):
    """Copies of the two run folders, with one log swapped for a case's or one path removed."""
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    for view in ("schematic", "extracted"):
        shutil.copytree(CASES / view, folder / view)
    if swap:
        target, log = swap
        shutil.copyfile(CASES / "logs" / log, folder / target)
    if drop:
        path = folder / drop
        shutil.rmtree(path) if path.is_dir() else path.unlink()
    return folder


def run_table(folder, corners="tt,slow"):
    return subprocess.run([sys.executable, str(SCRIPT), "--corners", corners, "--schematic",
                           str(folder / "schematic"), "--extracted", str(folder / "extracted")],
                          capture_output=True, text=True)


def case_good():
    run = run_table(runs())
    rows = [line for line in run.stdout.splitlines() if line.startswith("| tt") or line.startswith("| slow")]
    want = ["| tt | 0.6200 | 0.8000 | 6.02 | 8.90 | 3.000 | 2.800 |",
            "| slow | 0.5500 | 0.7000 | 5.10 | 7.50 | 2.500 | 2.300 |"]
    return run.returncode == 0 and rows == want, f"exit {run.returncode}, rows {rows}"


def case_order():
    run = run_table(runs(), "slow,tt")
    rows = [line.split(" | ")[0] for line in run.stdout.splitlines()[2:]]
    return run.returncode == 0 and rows == ["| slow", "| tt"], f"exit {run.returncode}, rows {rows}"


def refused(words, corners="tt,slow", **change):
    def check():
        run = run_table(runs(**change), corners)
        good = run.returncode != 0 and not run.stdout and words in run.stderr
        last = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else "(nothing on stderr)"
        return good, f"exit {run.returncode}, stdout {run.stdout.strip()!r}, {last}"
    return check


DC_TT = "extracted/spec/dc_x/tt/run.log"

CASES_RUN = [
    ("two corners, both views", case_good),
    ("rows in the order of --corners", case_order),
    ("a corner with no run", refused("missing corner", corners="tt,slow,fast")),
    ("a bench with no run at one corner", refused("missing corner", drop="schematic/spec/ac_x/slow")),
    ("no log in a run", refused("does not exist", drop="schematic/spec/loop_x/tt/command.log")),
    ("no spec folder", refused("is not a folder", drop="extracted/spec")),
    ("garbled value", refused("garbled line for gain_enh_db", swap=(DC_TT, "garbled.log"))),
    ("figure missing", refused("printed 0 times", swap=(DC_TT, "no_figure.log"))),
    ("figure printed twice", refused("printed 2 times", swap=(DC_TT, "twice.log"))),
    ("nan", refused("garbled line for gain_enh_db", swap=(DC_TT, "nan.log"))),
    ("infinite", refused("gain_enh_db is not finite", swap=(DC_TT, "infinite.log"))),
    ("corner named twice", refused("names a corner twice", corners="tt,tt")),
    ("empty corner name", refused("is not a corner name", corners="tt,,slow")),
]


def main():
    return run_cases("xcore_table", CASES_RUN)


if __name__ == "__main__":
    sys.exit(main())
