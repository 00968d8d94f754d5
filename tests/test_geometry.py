#!/usr/bin/env python3
"""Geometric check: cases"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "geometry"
SCRIPT = ROOT / "checks" / "geometry.py"
MODULES = ("pair", "mirror", "res_array", "ring", "inputs", "built", "block", "group")

# Cases that stay in but do not come out as expected yet, by name, with the reason.
KNOWN_MISSES = {}


def outcome(run, want, word):
    """Whether a run came out as wanted and printed the word on a line of that outcome."""
    lines = run.stdout.splitlines()
    if "Traceback" in run.stderr or not lines:
        return False
    if want == "pass":
        ended = run.returncode == 0 and lines[-1].endswith(": PASS")
        said = any(word in line and line.endswith(": pass") for line in lines)
    else:
        ended = run.returncode == 1 and ": FAIL (" in lines[-1]
        said = any(word in line and ("FAIL" in line) for line in lines)
    return ended and said


def main():
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        print(f"geometry: {sys.executable} cannot import klayout.db; run with $PYTHON_EXE")
        return 1
    sys.path.insert(0, str(CASES))
    cases = [case for module in MODULES for case in __import__(module).CASES]

    passed = failed = missed = 0
    with tempfile.TemporaryDirectory(prefix="geometry_") as folder:
        for case in cases:
            # write the inputs and run the check on them
            try:
                arguments = case.prepare(folder)
                run = subprocess.run([sys.executable, *case.flags, str(SCRIPT), *arguments], capture_output=True, text=True)
                ok = outcome(run, case.want, case.word)
                exit_code = run.returncode
            except Exception as error:
                run, ok, exit_code = None, False, f"none: {error}"
            known = case.name in KNOWN_MISSES
            if ok:
                passed += 1
                status = "ok  "
            elif known:
                missed += 1
                status = "miss"
            else:
                failed += 1
                status = "FAIL"
            print(f"geometry: {status} {case.name} (exit {exit_code}, want {case.want}, saying '{case.word}')", flush=True)
            if ok and known:
                print(f"geometry:      {case.name} now comes out as expected; take it off the known-miss list")
            if not ok and run is not None:
                print("\n".join("    " + line for line in (run.stdout + run.stderr).splitlines()[-12:]))
            if not ok and known:
                print(f"geometry:      known miss: {KNOWN_MISSES[case.name]}")

    print(f"geometry: {passed} passed, {failed} failed, {missed} known misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
