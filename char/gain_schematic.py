#!/usr/bin/env python3
"""Least gain enhancement of the all-schematic dc runs"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xcore_table import CORNER, Refused, read_figure  # noqa: E402

# folder suffixes that signoff sim --at cm_scale=0,1 gives
LEVELS = ("cm_scale_0.0", "cm_scale_1.0")


def least(folder, corners):
    """The least gain_enh_db over every corner at both input levels, with its run."""
    found = []
    for corner in corners:
        for level in LEVELS:
            run = folder / "spec" / "dc_x" / f"{corner}_{level}"
            if not run.is_dir():
                raise Refused(f"missing run: {run} does not exist")
            found.append((read_figure(run / "run.log", "gain_enh_db"), f"{corner} {level}"))
    return min(found)


def main(argv):
    parser = argparse.ArgumentParser(prog="gain_schematic.py", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of signoff sim dc_x --schematic --at cm_scale=0,1")
    parser.add_argument("--corners", required=True, help="corner names, comma separated")
    parser.add_argument("--min-db", type=float, required=True, help="least gain enhancement, dB")
    options = parser.parse_args(argv[1:])
    try:
        corners = options.corners.split(",")
        if not corners or any(not CORNER.match(c) for c in corners) or len(set(corners)) != len(corners):
            raise Refused(f"bad --corners list '{options.corners}'")
        value, where = least(Path(options.runs), corners)
    except Refused as error:
        print(f"gain_schematic: FAIL ({error})")
        return 1
    ok = value >= options.min_db
    print(f"gain_schematic: least gain enhancement {value:.4f} dB at {where}, limit {options.min_db} dB: {'pass' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
