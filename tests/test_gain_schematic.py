#!/usr/bin/env python3
"""All-schematic gain check: cases"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "gain_schematic.py"
CORNERS = ("tt", "slow")


def write_runs(folder, values, skip=None, text=None):
    """One run log a corner and level, printing the value given for it."""
    for corner in CORNERS:
        for level in ("cm_scale_0.0", "cm_scale_1.0"):
            name = f"{corner}_{level}"
            if name == skip:
                continue
            run = folder / "spec" / "dc_x" / name
            run.mkdir(parents=True)
            line = text if text and name == "slow_cm_scale_1.0" else f"gain_enh_db = {values.get(name, 7.0)}"
            (run / "run.log").write_text(f"h_dc = 14.2\na_dc = 6.3\n{line}\n")


def case(name, want, word, values=None, skip=None, text=None, corners="tt,slow"):
    with tempfile.TemporaryDirectory(prefix="gain_") as folder:
        folder = Path(folder)
        write_runs(folder, values or {}, skip, text)
        run = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(folder), "--corners", corners, "--min-db", "6"],
                             capture_output=True, text=True)
    ok = (run.returncode == 0) == (want == "pass") and word in run.stdout and "Traceback" not in run.stderr
    print(f"gain_schematic: {'ok  ' if ok else 'FAIL'} {name}: exit {run.returncode}, {run.stdout.strip()}", flush=True)
    return ok


def main():
    results = [
        case("every run at 7 dB", "pass", "least gain enhancement 7.0000 dB"),
        case("one run at the limit", "pass", "6.0000 dB at slow cm_scale_0.0", {"slow_cm_scale_0.0": 6.0}),
        case("one run just under the limit", "fail", "5.9990 dB at tt cm_scale_1.0, limit 6.0 dB: FAIL", {"tt_cm_scale_1.0": 5.999}),
        case("least first", "pass", "6.1000 dB at tt cm_scale_0.0", {"tt_cm_scale_0.0": 6.1, "slow_cm_scale_1.0": 6.2}),
        case("least last", "pass", "6.1000 dB at slow cm_scale_1.0", {"tt_cm_scale_0.0": 6.2, "slow_cm_scale_1.0": 6.1}),
        case("a run missing", "fail", "missing run", skip="slow_cm_scale_0.0"),
        case("a garbled figure", "fail", "garbled line for gain_enh_db", text="gain_enh_db = 6.2e"),
        case("no figure", "fail", "printed 0 times", text="dc: no DC sweep"),
        case("a corner with no run", "fail", "missing run", corners="tt,slow,fast"),
        case("a bad corner list", "fail", "bad --corners list", corners="tt,,slow"),
    ]
    failed = results.count(False)
    print(f"gain_schematic: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
