#!/usr/bin/env python3
"""Empty-cell match: cases"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "empty_cell"
SCRIPT = ROOT / "checks" / "empty_cell.py"

# case name, schematic, extraction, expected exit code
RUNS = [
    ("same ports, no device", "schematic.spice", "extracted_good.spice", 0),
    ("device in the extraction", "schematic.spice", "extracted_device.spice", 1),
    ("device in the schematic", "extracted_device.spice", "schematic.spice", 1),
    ("port missing in the extraction", "schematic.spice", "extracted_no_port.spice", 1),
    ("port missing in the schematic", "extracted_no_port.spice", "schematic.spice", 1),
    ("extra port in the extraction", "schematic.spice", "extracted_two_ports.spice", 1),
    ("another cell's extraction", "schematic.spice", "extracted_other_name.spice", 1),
    ("extraction cut off", "schematic.spice", "garbled_no_ends.spice", 1),
    ("line outside the subcircuit", "schematic.spice", "garbled_outside.spice", 1),
    ("extraction missing", "schematic.spice", "missing.spice", 1),
]


def main():
    passed = failed = 0
    for name, schematic, extracted, want in RUNS:
        # run the check on one pair of files
        run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / schematic), str(CASES / extracted)],
                             capture_output=True, text=True)
        ok = run.returncode == want and "Traceback" not in run.stderr
        passed, failed = passed + ok, failed + (not ok)
        print(f"empty_cell: {'ok  ' if ok else 'FAIL'} {name} (exit {run.returncode}, want {want})")
        if not ok:
            print(run.stdout + run.stderr)
    print(f"empty_cell: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
