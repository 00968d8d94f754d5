"""Cases built by tuspa"""
import subprocess
from pathlib import Path

from draw import Case

ROOT = Path(__file__).resolve().parents[3]
TUSPA = ROOT / "target" / "release" / "tuspa"


def built(description, cell):
    def prepare(folder):
        # run from the root, where the feedback path of a description is read
        subprocess.run([str(TUSPA), "build", "--kit", "sky130", "--out", folder, description], cwd=ROOT, check=True,
                       capture_output=True)
        return ["--kit", "sky130", "--kind", "res_array", "--cell", cell, str(Path(folder) / "gds" / "sky130" / f"{cell}.gds")]
    return prepare


CASES = [
    # patterns made from strip counts
    Case("built array of strips 4, 2 and 6", built("tests/cases/res_strips_three.toml", "res_strips_three"), "pass",
         "MA-PA (4 strips) 12250 nm, MB-PB (2 strips) 12250 nm, MC-PC (6 strips) 12250 nm"),
    Case("built array of R1 and R2 from the feedback file", built("tests/cases/res_feedback.toml", "res_feedback"), "pass",
         "MA-PA (8 strips) 28450 nm, MB-PB (24 strips) 28450 nm"),

    # series strips and groups of parallel strips read as one resistor
    Case("built array of 4.5, 0.5, 12.125 and 3 strips", built("tests/cases/res_strips_mixed.toml", "res_strips_mixed"), "pass",
         "MA-PA (6 strips) 27640 nm, MB-PB (2 strips) 27640 nm, MC-PC (20 strips) 27640 nm, ME-PE (3 strips) 27640 nm"),
    Case("built array of R1 = 13 and R2 = 12.25 from the feedback file",
         built("tests/cases/res_feedback_fraction.toml", "res_feedback_fraction"), "pass",
         "MA-PA (16 strips) 28450 nm, MB-PB (16 strips) 28450 nm"),
]
