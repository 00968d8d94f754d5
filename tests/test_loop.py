#!/usr/bin/env python3
"""Loop-gain bench: cases"""
import atexit
import importlib.util
import os
import re
import shutil
import stat
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_cases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
SCRIPT = ROOT / "benches" / "loop.py"
HEADER = CASES / "header.sp"
SCRATCH = Path(tempfile.mkdtemp(prefix="test_loop_"))
atexit.register(shutil.rmtree, SCRATCH, True)


class Run:
    def __init__(self, process, folder):
        self.code, self.stdout, self.stderr, self.folder = process.returncode, process.stdout, process.stderr, folder

    def abeta(self):
        found = re.findall(r"^abeta = (\S+)$", self.stdout, re.MULTILINE)
        return float(found[0]) if len(found) == 1 and self.code == 0 else None

    def text(self, name):
        path = self.folder / name
        return path.read_text() if path.is_file() else ""


def run_bench(netlist, arguments=("--vcm", "1.2"), vdd="1.8", drop=(), change=None, path=None):
    """Run loop.py on one netlist in a fresh SIGNOFF_DIR."""
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(CASES / netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_CORNER="case")
    for key in drop:
        del environment[key]
    environment.update(change or {})
    if path is not None:
        environment["PATH"] = path
    process = subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                             capture_output=True, text=True)
    return Run(process, folder)


def near(value, want, tolerance):
    return value is not None and abs(value - want) <= tolerance * abs(want)


def fake_ngspice(body):
    """A folder whose only ngspice is a script with the given body."""
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Measured cases

def case_t06():
    run = run_bench("flat_t06.sp")
    return near(run.abeta(), 0.6, 0.01), f"abeta {run.abeta()}, want 0.6 within 1 %"


def case_t13():
    run = run_bench("flat_t13.sp")
    value = run.abeta()
    return value is not None and value > 1 and near(value, 1.3, 0.01), f"abeta {value}, want above 1 (1.3 by hand)"


def case_negative():
    run = run_bench("negative.sp")
    value = run.abeta()
    return value is not None and value < 0 and near(value, -0.6, 0.01), f"abeta {value}, want -0.6"


def moved_gates(copy):
    """Gates of the M and X fingers in a written flat copy."""
    gates = []
    for line in copy.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "mx":
            gates.append(words[2])
    return gates


def case_pieces():
    run = run_bench("pieces.sp")
    copy = run.text("pfbamp_loop.spice")
    gates = moved_gates(copy)
    left = [gate for gate in gates if re.match(r"x[pn]", gate, re.IGNORECASE)]
    sources = re.findall(r"^BLOOP_G[PN] .*", copy, re.MULTILINE)
    good = (gates.count("LOOP_GP") == 4 and gates.count("LOOP_GN") == 2 and not left
            and len(sources) == 2 and all("v(XP) + v(XN__2)" in line for line in sources))
    return good and near(run.abeta(), 0.6, 0.01), \
        f"gates {gates}, sources {sources}, abeta {run.abeta()}, want 4 on LOOP_GP, 2 on LOOP_GN, mean of XP and XN__2, 0.6"


def case_extracted():
    run = run_bench("extracted.sp")
    gates = moved_gates(run.text("pfbamp_loop.spice"))
    good = gates.count("LOOP_GP") == 2 and gates.count("LOOP_GN") == 2
    return good and near(run.abeta(), 0.6, 0.01), f"gates {gates}, abeta {run.abeta()}, want 2 and 2 moved, 0.6"


def case_hierarchy():
    flat, nested = run_bench("flat_t06.sp").abeta(), run_bench("hierarchy.sp").abeta()
    return flat is not None and near(nested, flat, 1e-4), f"hierarchical {nested}, flat {flat}"


def case_nested_expression():
    run = run_bench("hierarchy_sources.sp")
    sources = re.findall(r"^B\.XCORE\.BTAIL .*", run.text("pfbamp_loop.spice"), re.MULTILINE)
    good = len(sources) == 1 and "v(XCORE.REF)" in sources[0]
    return good and near(run.abeta(), 0.6, 0.01), f"{sources}, abeta {run.abeta()}, want v(XCORE.REF) and 0.6"


def case_source_resistance():
    # T = gm*RL*(R1 + Rs)/(RL + R1 + R2 + Rs) = 10 * 2.2k / 21k = 1.0476
    run = run_bench("flat_t06.sp", ("--vcm", "1.2", "--rs", "1000"))
    return near(run.abeta(), 1.0476, 0.01), f"abeta {run.abeta()}, want 1.0476 with 1 kohm per input"


def deck_vcm(run):
    found = re.findall(r"^VINP INP 0 (\S+)$", run.text("loop.sp"), re.MULTILINE)
    return float(found[0]) if found else None


def case_cm_scale():
    scaled = run_bench("flat_t06.sp", ("--vcm", "1.2", "--cm-scale", "1"), vdd="1.98")
    fixed = run_bench("flat_t06.sp", ("--vcm", "1.2"), vdd="1.98")
    good = near(deck_vcm(scaled), 1.32, 1e-9) and near(deck_vcm(fixed), 1.2, 1e-9)
    return good and scaled.abeta() is not None, f"Vcm {deck_vcm(scaled)} scaled, {deck_vcm(fixed)} fixed, want 1.32 and 1.2"


def case_cm_scale_from_signoff():
    scaled = run_bench("flat_t06.sp", vdd="1.62", change={"SIGNOFF_CM_SCALE": "1"})
    half = run_bench("flat_t06.sp", vdd="1.62", change={"SIGNOFF_CM_SCALE": "0.5"})
    good = near(deck_vcm(scaled), 1.08, 1e-9) and near(deck_vcm(half), 1.14, 1e-9)
    return good, f"Vcm {deck_vcm(scaled)} and {deck_vcm(half)} at 1.62 V, want 1.08 and 1.14"


def case_rs_from_signoff():
    run = run_bench("flat_t06.sp", change={"SIGNOFF_RS": "1000"})
    return near(run.abeta(), 1.0476, 0.01), f"abeta {run.abeta()}, want 1.0476 with SIGNOFF_RS = 1000"


def case_fake_numbers():
    path = fake_ngspice('print("loop_plus = 6e-4")\nprint("loop_minus = -6e-4")')
    run = run_bench("flat_t06.sp", path=path)
    return near(run.abeta(), 0.6, 1e-9), f"abeta {run.abeta()} from a stand-in ngspice that prints both values"


def deck_options(run):
    found = re.findall(r"^\.options .*", run.text("loop.sp"), re.MULTILINE)
    return found[0] if len(found) == 1 else None


def case_limits_in_deck():
    run = run_bench("flat_t06.sp", ("--vcm", "1.2", "--iterations", "150", "--step-iterations", "200",
                                    "--gmin-steps", "3", "--source-steps", "4"))
    options = deck_options(run)
    good = options == ".options itl1=150 itl2=200 gminsteps=3 srcsteps=4"
    return good and near(run.abeta(), 0.6, 0.01), f"{options}, abeta {run.abeta()}"


def case_default_limits():
    run = run_bench("flat_t06.sp")
    options = deck_options(run)
    good = options == ".options itl1=300 itl2=200 gminsteps=1 srcsteps=50"
    return good and near(run.abeta(), 0.6, 0.01), f"{options}, abeta {run.abeta()}"


def case_least_limits():
    run = run_bench("flat_t06.sp", ("--vcm", "1.2", "--iterations", "100", "--step-iterations", "100",
                                    "--gmin-steps", "2", "--source-steps", "2"))
    return near(run.abeta(), 0.6, 0.01), f"{deck_options(run)}, abeta {run.abeta()}"


def case_stiff_default():
    run = run_bench("stiff.sp")
    return near(run.abeta(), 0.6, 0.01), f"abeta {run.abeta()}, want 0.6 within 1 %"


def case_stiff_source_steps():
    run = run_bench("stiff.sp", ("--vcm", "1.2", "--iterations", "100", "--step-iterations", "100", "--gmin-steps", "10",
                                 "--source-steps", "4"))
    return near(run.abeta(), 0.6, 0.01), f"abeta {run.abeta()} with 4 source steps, want 0.6 within 1 %"


def case_stiff_iterations():
    run = run_bench("stiff.sp", ("--vcm", "1.2", "--iterations", "121", "--gmin-steps", "2", "--source-steps", "2",
                                 "--step-iterations", "100"))
    return near(run.abeta(), 0.6, 0.01), f"abeta {run.abeta()} with 121 iterations, want 0.6 within 1 %"


def case_stiff_step_iterations():
    run = run_bench("stiff.sp", ("--vcm", "1.2", "--iterations", "100", "--gmin-steps", "2", "--source-steps", "2",
                                 "--step-iterations", "142"))
    return near(run.abeta(), 0.6, 0.01), f"abeta {run.abeta()} with 142 iterations a step, want 0.6 within 1 %"


def bias_arguments(cell="bias_ideal", netlist="bias_ideal.sp"):
    return ("--cell", "amp_pfb", "--vcm", "1.2", "--bias", cell, "--bias-netlist", str(CASES / netlist))


def case_biased():
    run = run_bench("biased_t048.sp", bias_arguments())
    instances = re.findall(r"^X(?:BIAS|DUT) .*", run.text("loop.sp"), re.MULTILINE)
    want = ["XBIAS 0 NCAS VDD PD NBIAS bias_ideal", "XDUT INP INN OUTP OUTN NBIAS NCAS PD VDD 0 LOOP_VT amp_pfb_loop"]
    return instances == want and near(run.abeta(), 0.48, 0.01), f"{instances}, abeta {run.abeta()}, want 0.48"


def case_bias_unused():
    run = run_bench("flat_t06.sp", ("--vcm", "1.2", "--bias", "bias_ideal", "--bias-netlist", str(CASES / "bias_ideal.sp")))
    placed = "XBIAS 0 NCAS VDD PD NBIAS bias_ideal" in run.text("loop.sp")
    return placed and near(run.abeta(), 0.6, 0.01), f"bias placed {placed}, abeta {run.abeta()}, want 0.6"


# Refused cases: name, netlist, options, changes, expected words in the message

REFUSED = [
    ("no pair gate on XP", "no_xp.sp", {}, "no pair finger has its gate on XP"),
    ("garbled line", "garbled_line.sp", {}, "neither an element nor a dot-card"),
    ("instance one node short", "garbled_pins.sp", {}, "has 5 nodes"),
    ("no .ends", "garbled_no_ends.sp", {}, "has no .ends"),
    ("stray .ends", "garbled_stray_ends.sp", {}, ".ends without its .subckt"),
    ("unread element in an unused subcircuit", "garbled_unused.sp", {}, "element type Q"),
    (".include in the netlist", "garbled_include.sp", {}, ".include is not read"),
    ("transistor with no model", "garbled_short_element.sp", {}, "needs at least 5"),
    ("m= on an own subcircuit", "m_on_subckt.sp", {}, "m= on XPAIR"),
    ("two XP nets", "two_xp.sp", {}, "different XP nets"),
    ("XP joins only pair gates", "gate_only.sp", {}, "joins nothing but pair gates"),
    ("singular matrix", "singular.sp", {}, "singular matrix"),
    ("model missing", "no_model.sp", {}, "ngspice: Error"),
    ("cell missing", "flat_t06.sp", {"arguments": ("--cell", "amp_pfb", "--vcm", "1.2")}, "no .subckt amp_pfb"),
    ("netlist missing", "missing.sp", {}, "SIGNOFF_NETLIST="),
    ("header missing", "flat_t06.sp", {"change": {"SIGNOFF_HEADER": str(CASES / "missing.sp")}}, "SIGNOFF_HEADER="),
    ("SIGNOFF_HEADER unset", "flat_t06.sp", {"drop": ("SIGNOFF_HEADER",)}, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_NETLIST unset", "flat_t06.sp", {"drop": ("SIGNOFF_NETLIST",)}, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_DIR unset", "flat_t06.sp", {"drop": ("SIGNOFF_DIR",)}, "SIGNOFF_DIR is not set"),
    ("SIGNOFF_VDD unset", "flat_t06.sp", {"drop": ("SIGNOFF_VDD",)}, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD garbled", "flat_t06.sp", {"vdd": "1.8V"}, "not a number"),
    ("SIGNOFF_DIR not a folder", "flat_t06.sp", {"change": {"SIGNOFF_DIR": str(HEADER)}}, "is not a folder"),
    ("--vcm missing", "flat_t06.sp", {"arguments": ()}, "--vcm"),
    ("--vt at zero", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--vt", "0")}, "--vt is 0"),
    ("--rs just below zero", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--rs=-1e-9")}, "below 0"),
    ("SIGNOFF_RS garbled", "flat_t06.sp", {"change": {"SIGNOFF_RS": "25ohm"}}, "--rs is 25ohm, not a number"),
    ("--cm-scale just above 1", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--cm-scale", "1.001")},
     "outside 0 to 1"),
    ("--cm-scale just below 0", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--cm-scale=-0.001")},
     "outside 0 to 1"),
    ("SIGNOFF_CM_SCALE garbled", "flat_t06.sp", {"change": {"SIGNOFF_CM_SCALE": "one"}}, "not a number"),
    ("ngspice not on PATH", "flat_t06.sp", {"path": "fake:empty"}, "not on PATH"),
    ("ngspice prints no value", "flat_t06.sp", {"path": 'print("loop_plus = 6e-4")'}, "loop_minus 0 times"),
    ("ngspice prints a garbled value", "flat_t06.sp",
     {"path": 'print("loop_plus = 6e-4.1")\nprint("loop_minus = -6e-4")'}, "not a number"),
    ("ngspice prints nan", "flat_t06.sp", {"path": 'print("loop_plus = nan")\nprint("loop_minus = -6e-4")'}, "nan"),
    ("ngspice fails after printing", "flat_t06.sp",
     {"path": 'print("loop_plus = 6e-4")\nprint("loop_minus = -6e-4")\nsys.exit(1)'}, "status 1"),
    ("ngspice falls back to a transient operating point", "flat_t06.sp",
     {"path": 'print("Note: Transient op started")\nprint("loop_plus = 6e-4")\nprint("loop_minus = -6e-4")'},
     "Transient op started"),
    ("--iterations at zero", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--iterations", "0")},
     "--iterations is 0, not a positive integer"),
    ("--iterations just below 100", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--iterations", "99")},
     "--iterations is 99, below 100"),
    ("--iterations garbled", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--iterations", "1e3")},
     "--iterations is 1e3, not a positive integer"),
    ("--step-iterations just below 100", "flat_t06.sp",
     {"arguments": ("--vcm", "1.2", "--step-iterations", "99")}, "--step-iterations is 99, below 100"),
    ("--step-iterations negative", "flat_t06.sp",
     {"arguments": ("--vcm", "1.2", "--step-iterations=-100")}, "--step-iterations is -100, not a positive integer"),
    ("--gmin-steps at zero", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--gmin-steps", "0")},
     "--gmin-steps is 0, not a positive integer"),
    ("--gmin-steps garbled", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--gmin-steps", "2.5")},
     "--gmin-steps is 2.5, not a positive integer"),
    ("--source-steps at zero", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--source-steps", "0")},
     "--source-steps is 0, not a positive integer"),
    ("--source-steps at one", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--source-steps", "1")},
     "--source-steps is 1, below 2"),
    ("--source-steps garbled", "flat_t06.sp", {"arguments": ("--vcm", "1.2", "--source-steps", "ten")},
     "--source-steps is ten, not a positive integer"),
    ("bias ports and no --bias", "biased_t048.sp", {"arguments": ("--cell", "amp_pfb", "--vcm", "1.2")},
     "bias port NBIAS, so the bench needs --bias"),
    ("--bias without --bias-netlist", "biased_t048.sp",
     {"arguments": ("--cell", "amp_pfb", "--vcm", "1.2", "--bias", "bias_ideal")}, "go together"),
    ("--bias-netlist without --bias", "biased_t048.sp",
     {"arguments": ("--cell", "amp_pfb", "--vcm", "1.2", "--bias-netlist", str(CASES / "bias_ideal.sp"))},
     "go together"),
    ("bias netlist missing", "biased_t048.sp", {"arguments": bias_arguments(netlist="missing.sp")}, "is not a file"),
    ("no such bias subcircuit", "biased_t048.sp", {"arguments": bias_arguments(cell="bias_cgm")},
     "defines no .subckt bias_cgm"),
    ("bias cell without NCAS", "biased_t048.sp", {"arguments": bias_arguments(cell="bias_no_ncas")},
     "bias_no_ncas has no port NCAS"),
    ("bias cell with a stray port", "biased_t048.sp", {"arguments": bias_arguments(cell="bias_extra")},
     "port IREF of the bias cell"),
    ("stiff branch, 3 source steps", "stiff.sp",
     {"arguments": ("--vcm", "1.2", "--iterations", "100", "--step-iterations", "100", "--gmin-steps", "10",
                   "--source-steps", "3")},
     "source stepping failed"),
    ("stiff branch, 120 iterations", "stiff.sp",
     {"arguments": ("--vcm", "1.2", "--iterations", "120", "--gmin-steps", "2", "--source-steps", "2",
                    "--step-iterations", "100")},
     "source stepping failed"),
    ("stiff branch, 141 iterations a step", "stiff.sp",
     {"arguments": ("--vcm", "1.2", "--iterations", "100", "--gmin-steps", "2", "--source-steps", "2",
                    "--step-iterations", "141")},
     "source stepping failed"),
]


def refused_case(netlist, options, words):
    def check():
        options_now = dict(options)
        if "path" in options_now:
            body = options_now["path"]
            options_now["path"] = str(Path(tempfile.mkdtemp(dir=SCRATCH))) if body == "fake:empty" \
                else fake_ngspice(body)
        run = run_bench(netlist, **options_now)
        good = (run.code != 0 and "abeta" not in run.stdout and "Traceback" not in run.stderr
                and words in run.stderr)
        last = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else "(nothing on stderr)"
        return good, f"exit {run.code}, stdout {run.stdout.strip()!r}, {last}"
    return check


# Net naming rules, read from the bench itself

def case_net_names():
    bench = load_bench()
    want = {"XP": "xp", "xp": "xp", "x1.XP": "xp", "x1_xn": "xn", "x1/XN": "xn", "XP__3": "xp",
            "x1_XP__label0xt7": "xp", "AXP": None, "XPA": None, "XP_3": None, "XP__": None, "x1.XP.a": None}
    seen = {net: bench.side_of(net) for net in want}
    return seen == want, f"{seen}"


def case_main_net():
    bench = load_bench()
    orders = [["XN__10", "XN__2"], ["XN__2", "XN__10"]]
    picks = [bench.main_net(nets) for nets in orders]
    with_main = [bench.main_net(nets) for nets in (["x1_XP__1", "x1_XP"], ["x1_XP", "x1_XP__1"])]
    good = picks == ["XN__2", "XN__2"] and with_main == ["x1_XP", "x1_XP"]
    return good, f"pieces only {picks}, with the main net {with_main}"


CASES_RUN = [
    ("T = 0.6 reads 0.6", case_t06),
    ("T = 1.3 reads above 1", case_t13),
    ("negative feedback reads negative", case_negative),
    ("gate pieces XP__1, XP__2, XN__2, XN__10 all moved", case_pieces),
    ("extraction-style names and X fingers", case_extracted),
    ("hierarchy reads as its flat twin", case_hierarchy),
    ("nested B source reads its block's node", case_nested_expression),
    ("source resistance adds to R1", case_source_resistance),
    ("bias of ideal sources, T = 0.48", case_biased),
    ("bias beside a cell without bias ports", case_bias_unused),
    ("--cm-scale 1", case_cm_scale),
    ("cm_scale from signoff's parameter", case_cm_scale_from_signoff),
    ("Rs from signoff's parameter", case_rs_from_signoff),
    ("values from a stand-in ngspice", case_fake_numbers),
    ("limits written to the deck", case_limits_in_deck),
    ("default limits", case_default_limits),
    ("least limits accepted", case_least_limits),
    ("stiff branch at the default limits", case_stiff_default),
    ("stiff branch, 4 source steps", case_stiff_source_steps),
    ("stiff branch, 121 iterations", case_stiff_iterations),
    ("stiff branch, 142 iterations a step", case_stiff_step_iterations),
    ("net names on both sides of each rule", case_net_names),
    ("main net of the pieces, both orders", case_main_net),
    *((f"refused: {name}", refused_case(netlist, options, words)) for name, netlist, options, words in REFUSED),
]


def main():
    return run_cases("loop", CASES_RUN)


if __name__ == "__main__":
    sys.exit(main())
