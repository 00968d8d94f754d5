#!/usr/bin/env python3
"""Step rise time against the AC bandwidth"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CORNER = "tt"

# run folder of each bench at tt, the step from an ideal source as the rows name it
RUNS = {"step": "tt_rs_0", "ac": "tt"}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

# The closed loop settles like one pole, so the single-pole rise of 0.35 / f3db stands in.
# A second pole keeps the product within 0.32 to 0.35 up to 25 % overshoot, and +-35 %
# still rejects a rise off by a factor of 2 either way.
RISE_PER_BANDWIDTH = 0.35
TOLERANCE = 0.35


class Refused(Exception):
    pass


def progress(text):
    print(f"hand_step: {text}", flush=True)


def read_figure(runs, bench, name):
    """One figure of a bench's run at tt, from its run.log under a signoff sim folder."""
    log = Path(runs) / "spec" / bench / RUNS[bench] / "run.log"
    if not log.is_file():
        raise Refused(f"missing run: {log} does not exist")
    values = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if NGSPICE_ERROR.match(line):
            raise Refused(f"{log}:{number}: ngspice reported an error: '{line.strip()}'")
        if not re.match(rf"^\s*{name}\b", line):
            continue
        match = re.match(rf"^\s*{name} = (\S+)\s*$", line)
        if not match or not NUMBER.match(match.group(1)):
            raise Refused(f"{log}:{number}: garbled line for {name}: '{line.strip()}'")
        values.append(float(match.group(1)))
    if not values:
        raise Refused(f"{log}: missing figure {name}")
    if len(values) > 1:
        raise Refused(f"{log}: {name} is printed {len(values)} times")
    value = values[0]
    if not math.isfinite(value) or value <= 0:
        raise Refused(f"{log}: {name} = {value} is not a positive number")
    return value


def simulate(config, bench, out):
    """Run one bench at tt on the schematic into its own folder."""
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out)]
    progress(" ".join(command))
    try:
        process = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise Refused("signoff is not on the PATH") from None
    if process.returncode != 0:
        said = (process.stdout + process.stderr).strip().splitlines()
        raise Refused(f"signoff sim {bench} exited {process.returncode}: {said[-1] if said else 'nothing printed'}")


def main(argv):
    parser = argparse.ArgumentParser(description="compare the step's rise time with 0.35 / f3db of the ac bench")
    parser.add_argument("--config", default="signoff/pfbamp_sky130.toml")
    parser.add_argument("--out", default="build/hand", help="folder for the step and ac runs")
    parser.add_argument("--step-runs", help="read this signoff sim folder of the step bench, run nothing")
    parser.add_argument("--ac-runs", help="read this signoff sim folder of the ac bench, run nothing")
    arguments = parser.parse_args(argv)

    try:
        # run both benches, unless given their folders
        if (arguments.step_runs is None) != (arguments.ac_runs is None):
            raise Refused("give both --step-runs and --ac-runs, or neither")
        if arguments.step_runs is None:
            step_runs, ac_runs = Path(arguments.out) / "step", Path(arguments.out) / "ac"
            simulate(arguments.config, "step", step_runs)
            simulate(arguments.config, "ac", ac_runs)
        else:
            step_runs, ac_runs = Path(arguments.step_runs), Path(arguments.ac_runs)

        # read the figures
        rise_ns = read_figure(step_runs, "step", "rise_ns")
        f3db_mhz = read_figure(ac_runs, "ac", "f3db_mhz")
        progress(f"rise_ns = {rise_ns:g} from {step_runs}, f3db_mhz = {f3db_mhz:g} from {ac_runs}")

        # compare with the single pole
        hand_ns = RISE_PER_BANDWIDTH / f3db_mhz * 1e3
        ratio = rise_ns / hand_ns
        verdict = f"rise {rise_ns:g} ns, hand 0.35 / f3db = {hand_ns:.4g} ns, ratio {ratio:.3f}"
        if abs(ratio - 1) > TOLERANCE:
            raise Refused(f"{verdict}, outside 1 +- {TOLERANCE:g}")
    except Refused as error:
        progress(f"FAIL: {error}")
        return 1
    progress(f"ok: {verdict}, inside 1 +- {TOLERANCE:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
