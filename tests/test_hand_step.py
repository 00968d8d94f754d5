#!/usr/bin/env python3
"""Step hand check on fake run folders: cases"""
import atexit
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_cases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hand_step"
SCRIPT = ROOT / "tests" / "hand_step.py"
SCRATCH = Path(tempfile.mkdtemp(prefix="test_hand_step_"))
atexit.register(shutil.rmtree, SCRATCH, True)


def hand_step(step, ac):
    """Run the hand check on two case folders; None leaves an option out."""
    command = [sys.executable, str(SCRIPT)]
    if step is not None:
        command += ["--step-runs", str(CASES / step)]
    if ac is not None:
        command += ["--ac-runs", str(CASES / ac)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def passes(step, ac, words):
    def check():
        process = hand_step(step, ac)
        said = process.stdout + process.stderr
        return process.returncode == 0 and words in said, f"exit {process.returncode}: {said.strip().splitlines()[-1]}"
    return check


def fails(step, ac, words):
    def check():
        process = hand_step(step, ac)
        said = process.stdout + process.stderr
        lines = said.strip().splitlines()
        return process.returncode == 1 and words in said, f"exit {process.returncode}: {lines[-1] if lines else ''}"
    return check


def simulates(config, path, words):
    """A case: the script runs signoff itself, with a configuration and a PATH."""
    def check():
        out = Path(tempfile.mkdtemp(dir=SCRATCH))
        environment = dict(os.environ, PATH=path if path is not None else os.environ.get("PATH", ""))
        process = subprocess.run([sys.executable, str(SCRIPT), "--config", config, "--out", str(out)],
                                 capture_output=True, text=True, cwd=ROOT, env=environment)
        said = process.stdout + process.stderr
        lines = said.strip().splitlines()
        return process.returncode == 1 and words in said, f"exit {process.returncode}: {lines[-1] if lines else ''}"
    return check


# f3db_mhz = 175 in ac_good, so the hand value is 0.35 / 175 MHz = 2.000 ns
CASES_RUN = [
    ("rise 1.99 ns", passes("step_near", "ac_good", "ratio 0.995, inside")),
    ("rise 2.69 ns, ratio 1.345", passes("step_high_inside", "ac_good", "ratio 1.345, inside")),
    ("rise 2.71 ns, ratio 1.355", fails("step_high_outside", "ac_good", "ratio 1.355, outside")),
    ("rise 1.31 ns, ratio 0.655", passes("step_low_inside", "ac_good", "ratio 0.655, inside")),
    ("rise 1.29 ns, ratio 0.645", fails("step_low_outside", "ac_good", "ratio 0.645, outside")),
    ("rise twice the hand value", fails("step_double", "ac_good", "ratio 2.000, outside")),
    ("rise half the hand value", fails("step_half", "ac_good", "ratio 0.500, outside")),
    ("rise_ns missing", fails("step_missing", "ac_good", "missing figure rise_ns")),
    ("rise_ns garbled", fails("step_garbled", "ac_good", "garbled line for rise_ns")),
    ("rise_ns printed twice", fails("step_twice", "ac_good", "rise_ns is printed 2 times")),
    ("ngspice error in the step run", fails("step_error", "ac_good", "ngspice reported an error")),
    ("f3db_mhz missing", fails("step_near", "ac_missing", "missing figure f3db_mhz")),
    ("f3db_mhz with a unit", fails("step_near", "ac_garbled", "garbled line for f3db_mhz")),
    ("f3db_mhz of 0", fails("step_near", "ac_zero", "f3db_mhz = 0.0 is not a positive number")),
    ("no step run", fails("step_none", "ac_good", "missing run")),
    ("step and ac folders swapped", fails("ac_good", "step_near", "missing run")),
    ("ac folder not given", fails("step_near", None, "give both --step-runs and --ac-runs")),
    ("signoff refuses the configuration", simulates("tests/cases/hand_step/missing.toml", None,
                                                    "signoff sim step exited")),
    ("signoff not on the PATH", simulates("signoff/pfbamp_sky130.toml", str(SCRATCH), "signoff is not on the PATH")),
]


def main():
    return run_cases("hand_step", CASES_RUN)


if __name__ == "__main__":
    sys.exit(main())
