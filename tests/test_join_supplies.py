#!/usr/bin/env python3
"""Tests of pex/join_supplies.py"""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "join_supplies")
SCRIPT = os.path.join(ROOT, "pex", "join_supplies.py")

failures = []


def run(case, *extra):
    out = os.path.join(tempfile.mkdtemp(), "out.spice")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), out, *extra], capture_output=True, text=True)
    text = open(out).read() if os.path.exists(out) else ""
    return result, text


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "RCX"}


def expect(name, condition, detail=""):
    print(f"test_join_supplies: {name}: {'ok' if condition else 'FAILED'} {detail}".rstrip())
    if not condition:
        failures.append(name)


# shorted at the limit, kept just under it, signal nets untouched
result, text = run("basic.spice")
found = elements(text)
expect("basic runs", result.returncode == 0, result.stderr.strip())
expect("1000 ohm on VSS is shorted", "R1" not in found)
expect("2.5 Gohm on VSS is shorted", "R2" not in found)
expect("999.999 ohm on VSS is kept", found.get("R3", [None])[:2] == ["VSS", "VSS__c"], str(found.get("R3")))
expect("5 Mohm on a signal net is kept", found.get("R4") == ["OUT__1", "OUT", "5e6"])
expect("950 ohm on VDD is kept", "R5" in found)
expect("capacitor inside a joined node is dropped", "C1" not in found)
expect("capacitor to a joined piece lands on the port", found.get("C2", [])[:2] == ["OUT__1", "VSS"], str(found.get("C2")))
expect("device body on the joined node", found.get("X1", [])[:4] == ["OUT__1", "IN", "VSS", "VSS__c"], str(found.get("X1")))
expect("model name untouched", "sky130_fd_pr__nfet_01v8" in found.get("X1", []))
expect("first line names the generator", text.startswith("* written by pex/join_supplies.py"))
expect("report counts the shorts", "cell: 2 resistors shorted, 1 capacitors" in result.stdout, result.stdout.strip())

# a higher limit keeps the 1000 ohm piece
result, text = run("basic.spice", "--ohms", "1000.001")
expect("1000 ohm kept just under a 1000.001 ohm limit", "R1" in elements(text))

# pieces of one name in two cells stay apart
result, text = run("two_cells.spice")
second = text.split(".subckt second")[1]
expect("two cells: first joined", "R1 VSS__a VSS 5000" not in text.split(".subckt second")[0])
expect("two cells: second kept", "R1 VSS__a VSS 10" in second and "C1 A VSS__a" in second)

# refusals
for case, words in [
    ("garbled_value.spice", "is not a number"),
    ("no_ends.spice", "has no .ends"),
    ("continuation.spice", "continuation lines"),
    ("no_subckt.spice", "no .subckt"),
    ("missing.spice", "No such file"),
]:
    result, text = run(case)
    expect(f"refuses {case}", result.returncode != 0 and words in result.stderr, result.stderr.strip())

result, text = run("basic.spice", "--ohms", "0")
expect("refuses a zero limit", result.returncode != 0)

if failures:
    print(f"test_join_supplies: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_join_supplies: all passed")
