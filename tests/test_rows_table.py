#!/usr/bin/env python3
"""Tests of char/rows_table.py"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rows_table")
SCRIPT = os.path.join(ROOT, "char", "rows_table.py")

failures = []


def run(values, limits="limits.toml", *extra):
    command = [sys.executable, SCRIPT, "--limits", os.path.join(CASES, limits), "--extracted", os.path.join(CASES, values), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def line_of(output, row):
    found = [line for line in output.splitlines() if line.startswith(f"| {row} |")]
    return found[0] if len(found) == 1 else ""


def expect(name, condition, detail=""):
    print(f"test_rows_table: {name}: {'ok' if condition else 'FAILED'} {detail}".rstrip())
    if not condition:
        failures.append(name)


# worst in both orders, for a max, a min and a two-sided row
for values in ("first_order.csv", "other_order.csv"):
    result = run(values)
    out = result.stdout
    expect(f"{values}: runs", result.returncode == 0, result.stderr.strip())
    expect(f"{values}: highest T is the worst", "0.72 (slow)" in line_of(out, "loop"), line_of(out, "loop"))
    expect(f"{values}: least gain is the worst", "6.2 (slow)" in line_of(out, "gain"), line_of(out, "gain"))
    expect(f"{values}: nearest bound of two", "1.08 (slow)" in line_of(out, "ratio") and "| 0.02 |" in line_of(out, "ratio"),
           line_of(out, "ratio"))

# just past each limit
out = run("past.csv").stdout
for row in ("loop", "gain", "ratio"):
    expect(f"{row} just past its limit reads unmet", line_of(out, row).endswith("| no |"), line_of(out, row))
out = run("first_order.csv").stdout
for row in ("loop", "gain", "ratio"):
    expect(f"{row} inside its limit reads met", line_of(out, row).endswith("| yes |"), line_of(out, row))

# a stretch row past its limit, and a layout figure that the schematic lacks
out = run("first_order.csv").stdout
expect("stretch row past its limit", line_of(out, "area").endswith("| no (stretch) |"), line_of(out, "area"))
result = run("first_order.csv", "limits.toml", "--schematic", os.path.join(CASES, "schematic_no_area.csv"))
expect("layout figure without a schematic value", result.returncode == 0 and "none, a figure of the layout" in line_of(result.stdout, "area"), result.stderr.strip())
result = run("first_order.csv", "limits.toml", "--schematic", os.path.join(CASES, "no_gain.csv"))
expect("refuses a schematic without a row's value", result.returncode != 0 and "row gain has no schematic value" in result.stderr, result.stderr.strip())

# by corner, schematic beside extracted
result = run("first_order.csv", "limits.toml", "--schematic", os.path.join(CASES, "other_order.csv"), "--corners", "tt,slow", "--rows", "loop")
expect("by corner", "| loop | 0.7 / 0.7 | 0.72 / 0.72 |" in result.stdout, result.stdout.strip()[-80:])

# predicted against measured T
result = run("first_order.csv", "limits.toml", "--corners", "tt,slow", "--feedback", os.path.join(CASES, "feedback.toml"), "--t-row", "loop")
expect("predicted T beside the bench's", "| slow | 0.6695 |  | 0.72 |" in result.stdout, result.stdout.strip()[-60:])
result = run("first_order.csv", "limits.toml", "--corners", "tt,fast", "--feedback", os.path.join(CASES, "feedback.toml"), "--t-row", "loop")
expect("refuses a corner the model does not predict", result.returncode != 0 and "predicts no T at fast" in result.stderr, result.stderr.strip())

# refusals
for name, values, limits, words in [
    ("garbled value", "garbled.csv", "limits.toml", "is not a number"),
    ("row without values", "no_gain.csv", "limits.toml", "row gain has no extracted value"),
    ("row without a bound", "first_order.csv", "no_bound.toml", "has neither min nor max"),
    ("missing values", "missing.csv", "limits.toml", "No such file"),
    ("missing limits", "first_order.csv", "missing.toml", "No such file"),
]:
    result = run(values, limits)
    expect(f"refuses {name}", result.returncode != 0 and words in result.stderr, result.stderr.strip())
result = run("first_order.csv", "limits.toml", "--corners", "tt,fast", "--rows", "loop")
expect("refuses a corner without a value", result.returncode != 0 and "0 values at fast" in result.stderr, result.stderr.strip())

if failures:
    print(f"test_rows_table: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_rows_table: all passed")
