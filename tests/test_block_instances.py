#!/usr/bin/env python3
"""Block-instance list: cases"""
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "block_instances.py"
sys.path.insert(0, str(ROOT / "tests" / "cases" / "block_instances"))

from cases import CASES  # noqa: E402


def write(folder, files):
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)


def check(case, folder):
    def run():
        # write the case's files, leaving out those it lacks
        root = Path(folder) / case.name.replace(" ", "_")
        root.mkdir()
        if case.config is not None:
            (root / "config.toml").write_text(case.config)
        if case.blocks is not None:
            write(root / "blocks", case.blocks)
        write(root / "prims", case.prims)

        # run the script and compare its lines or its refusal
        result = subprocess.run([sys.executable, str(SCRIPT), "--config", str(root / "config.toml"),
                                 "--blocks", str(root / "blocks"), "--prims", str(root / "prims")],
                                capture_output=True, text=True)
        if "Traceback" in result.stderr:
            return False, result.stderr.strip().splitlines()[-1]
        if case.lines is not None:
            printed = result.stdout.splitlines()
            return result.returncode == 0 and printed == case.lines, f"exit {result.returncode}, {len(printed)} lines"
        said = case.word in result.stderr and "FAIL" in result.stderr
        return result.returncode == 1 and said and not result.stdout, \
            f"exit {result.returncode}, {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else 'nothing said'}"
    return run


def main():
    with tempfile.TemporaryDirectory(prefix="block_instances_") as folder:
        return run_cases("block_instances", [(case.name, check(case, folder)) for case in CASES])


if __name__ == "__main__":
    sys.exit(main())
