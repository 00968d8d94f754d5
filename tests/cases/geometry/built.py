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

    # each resistor in a row of its own, a dummy at both ends of every row
    Case("built rows of 4.5, 3, 2 in parallel and 5 strips", built("tests/cases/res_rows.toml", "res_rows"), "pass",
         "MA-PA (6 strips) 7390 nm, MB-PB (3 strips) 7390 nm, MC-PC (2 strips) 7390 nm, ME-PE (5 strips) 7390 nm"),
    Case("built rows of R1 = 13 and R2 = 12.25 from the feedback file",
         built("tests/cases/res_rows_feedback.toml", "res_rows_feedback"), "pass",
         "MA-PA (16 strips) 15490 nm, MB-PB (16 strips) 15490 nm"),
]


AMP_CORE_INSTANCES = ["--instance", "pair_abba:amp_pair", "--instance", "res_array:amp_res", "--instance", "mirror_cascode:amp_tail"]


def built_core(tap_cut=False):
    def prepare(folder):
        # build amp_core from the project's own description and chooser file
        subprocess.run([str(TUSPA), "build", "--kit", "sky130", "--out", folder, "block/sky130/amp_core.toml"], cwd=ROOT,
                       check=True, capture_output=True)
        path = Path(folder) / "gds" / "sky130" / "amp_core.gds"
        if tap_cut:
            cut_pair_tap(path)
        return ["--kit", "sky130", "--kind", "block", *AMP_CORE_INSTANCES, "--cell", "amp_core", str(path)]
    return prepare


def cut_pair_tap(path):
    """Remove a 0.2 um slice of the left side of the pair's ring tap at half its height, leaving its li and metal 1 whole."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    pair = layout.cell("amp_pair")
    tap = layout.layer(65, 44)
    box = pair.bbox()
    region = db.Region(pair.shapes(tap))
    middle = (box.bottom + box.top) // 2
    slice_ = db.Region(db.Box(box.left, middle - 100, box.left + 2000, middle + 100))
    pair.shapes(tap).clear()
    pair.shapes(tap).insert(region - slice_)
    layout.write(str(path))


CASES += [
    # the block itself, with and without a cut in the pair's tap under its intact straps
    Case("built amp_core", built_core(), "pass", "amp_pair at"),
    Case("built amp_core with the pair's tap cut under its straps", built_core(tap_cut=True), "fail",
         "tap is one polygon with 0 holes"),
]


BIAS_INSTANCES = ["--instance", "group:bias_cgm_beta", "--instance", "group:bias_cgm_mirror", "--instance", "res_array:bias_r0"]


def built_bias():
    def prepare(folder):
        # build bias_cgm from the project's own description
        subprocess.run([str(TUSPA), "build", "--kit", "sky130", "--out", folder, "block/sky130/bias_cgm.toml"], cwd=ROOT,
                       check=True, capture_output=True)
        path = Path(folder) / "gds" / "sky130" / "bias_cgm.gds"
        return ["--kit", "sky130", "--kind", "block", *BIAS_INSTANCES, "--cell", "bias_cgm", str(path)]
    return prepare


CASES += [
    # the bias with its two groups and R0
    Case("built bias_cgm, MN1 and MN2", built_bias(), "pass", "bias_cgm_beta at"),
    Case("built bias_cgm, the PMOS mirror", built_bias(), "pass", "PG on NBIAS"),
]
