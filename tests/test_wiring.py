#!/usr/bin/env python3
"""Wiring capacitance: cases"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
SCRIPT = ROOT / "char" / "wiring.py"

sys.path.insert(0, str(ROOT / "tests"))
from runner import run_cases  # noqa: E402

NETS = ["core/XP", "core/XN", "OUTP", "OUTN"]

# Hand sums of good.spice in fF
GOOD = {
    "wiring_total_ff": 21.75,
    "wiring_elements": 12,
    "wiring_same_net_elements": 1,
    "wiring_core_XP_ff": 6.25,
    "wiring_core_XP_to_VSS_ff": 3.0,
    "wiring_core_XP_to_core_XN_ff": 0.75,
    "wiring_core_XP_to_OUTP_ff": 1.0,
    "wiring_core_XP_to_OUTN_ff": 0.0,
    "wiring_core_XP_to_others_ff": 1.5,
    "wiring_core_XN_ff": 3.25,
    "wiring_core_XN_to_VSS_ff": 2.5,
    "wiring_core_XN_to_core_XP_ff": 0.75,
    "wiring_core_XN_to_OUTP_ff": 0.0,
    "wiring_core_XN_to_OUTN_ff": 0.0,
    "wiring_core_XN_to_others_ff": 0.0,
    "wiring_OUTP_ff": 8.0,
    "wiring_OUTP_to_VSS_ff": 3.0,
    "wiring_OUTP_to_core_XP_ff": 1.0,
    "wiring_OUTP_to_core_XN_ff": 0.0,
    "wiring_OUTP_to_OUTN_ff": 4.0,
    "wiring_OUTP_to_others_ff": 0.0,
    "wiring_OUTN_ff": 10.0,
    "wiring_OUTN_to_VSS_ff": 6.0,
    "wiring_OUTN_to_core_XP_ff": 0.0,
    "wiring_OUTN_to_core_XN_ff": 0.0,
    "wiring_OUTN_to_OUTP_ff": 4.0,
    "wiring_OUTN_to_others_ff": 0.0,
}


def run(case, nets, extra=()):
    """Exit code, figures and text of one run of wiring.py."""
    command = [sys.executable, str(SCRIPT), str(CASES / case), *nets, *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def refused(case, nets, says, extra=()):
    """A case that must exit non-zero with a message and no figure."""
    def check():
        code, figures, text = run(case, nets, extra)
        ok = code != 0 and not figures and says in text and "Traceback" not in text
        return ok, f"exit {code}, {'says' if says in text else 'does not say'} '{says}'"
    return check


def figures_equal(got, want):
    """Names missing or off by more than 1e-6 fF."""
    wrong = [name for name in want if name not in got or abs(got[name] - want[name]) > 1e-6]
    return wrong + [name for name in got if name not in want]


# Hand sums of strips.spice with XP listed: a_1, a_2 and the open end are inner nodes, while the port INP,
# mid (on a transistor) and body (on a strip's substrate pin) are not
STRIPS = {
    "wiring_total_ff": 15.9375,
    "wiring_elements": 8,
    "wiring_same_net_elements": 0,
    "wiring_XP_ff": 6.0,
    "wiring_XP_to_VSS_ff": 4.0,
    "wiring_XP_to_others_ff": 2.0,
    "wiring_inner_nets": 3,
    "wiring_inner_ff": 3.9375,
    "wiring_inner_to_VSS_ff": 1.125,
}
STRIP = "sky130_fd_pr__res_high_po"


def sums(case, nets, want, extra=()):
    """A case whose figures must equal hand values."""
    def check():
        code, figures, text = run(case, nets, extra)
        wrong = figures_equal(figures, want)
        if code != 0 or wrong:
            return False, f"exit {code}, wrong or extra: {', '.join(wrong) or 'none'}\n{text}"
        return True, f"{len(want)} figures equal the hand values"
    return check


def same_in_both_orders():
    """XP and XN listed either way round give the same figures."""
    _, forward, _ = run("good.spice", ["core/XP", "core/XN"])
    _, backward, _ = run("good.spice", ["core/XN", "core/XP"])
    wrong = figures_equal(backward, forward)
    return bool(forward) and not wrong, f"{len(forward)} figures, differing: {', '.join(wrong) or 'none'}"


def names_in_any_case():
    """Nets are found whatever the case, as Magic lower-cases inner nets."""
    _, upper, _ = run("good.spice", ["CORE/XP", "OUTP"])
    _, lower, _ = run("good.spice", ["core/xp", "outp"])
    _, with_x, _ = run("good.spice", ["Xcore/XP", "OUTP"])
    want = (GOOD["wiring_core_XP_ff"], GOOD["wiring_OUTP_ff"])
    got = [(figures.get(first), figures.get(second)) for figures, first, second in
           ((upper, "wiring_CORE_XP_ff", "wiring_OUTP_ff"), (lower, "wiring_core_xp_ff", "wiring_outp_ff"),
            (with_x, "wiring_Xcore_XP_ff", "wiring_OUTP_ff"))]
    return all(pair == want for pair in got), f"XP and OUTP read {got}, want {want}"


CASES_RUN = [
    ("four nets of good.spice", sums("good.spice", NETS, GOOD)),
    ("nets in both orders", same_in_both_orders),
    ("case of names and the instance's X", names_in_any_case),
    ("ground as a listed net", sums("good.spice", ["VSS"], {
        "wiring_total_ff": 21.75, "wiring_elements": 12, "wiring_same_net_elements": 1,
        "wiring_VSS_ff": 14.5, "wiring_VSS_to_others_ff": 14.5})),
    ("missing file", refused("missing.spice", NETS, "no such file")),
    ("empty file", refused("empty.spice", NETS, "empty")),
    ("file of comments only", refused("comment_only.spice", NETS, "empty")),
    ("no C element", refused("no_capacitor.spice", NETS, "no C element")),
    ("C line of three fields", refused("fields_three.spice", NETS, "3 fields")),
    ("C line of five fields", refused("fields_five.spice", NETS, "5 fields")),
    ("garbled value", refused("value_garbled.spice", NETS, "4e-1.5")),
    ("negative value", refused("value_negative.spice", NETS, "-4e-15")),
    ("unknown suffix", refused("suffix_unknown.spice", NETS, "suffix x")),
    ("atto suffix", refused("suffix_atto.spice", NETS, "suffix a")),
    ("farad after the scale twice", refused("suffix_twice.spice", NETS, "suffix fFF")),
    ("element of no known kind", refused("line_unknown.spice", NETS, "cannot read")),
    ("control line", refused("line_param.spice", NETS, "cannot read")),
    ("continuation first", refused("continuation_first.spice", NETS, "continuation")),
    ("second subcircuit", refused("second_subckt.spice", NETS, "second .subckt")),
    ("line after .ends", refused("outside.spice", NETS, "outside the subcircuit")),
    ("no .ends", refused("no_ends.spice", NETS, "no complete")),
    ("net with no piece", refused("good.spice", ["core/XQ"], "core/XQ: no piece")),
    ("inner net named as a top net", refused("good.spice", ["XP"], "XP: no piece")),
    ("ground with no piece", refused("good.spice", NETS, "VSSA: no piece", ["--ground", "VSSA"])),
    ("path of two readings", refused("ambiguous.spice", ["core/XP"], "more than one net")),
    ("net listed twice", refused("good.spice", ["core/XP", "Xcore/XP"], "listed twice")),
    ("inner nodes of strips.spice", sums("strips.spice", ["XP"], STRIPS, ["--strips", STRIP])),
    ("strip name in capitals", sums("strips.spice", ["XP"], STRIPS, ["--strips", STRIP.upper()])),
    ("strips with no inner node", sums("good.spice", ["OUTP"], {
        "wiring_total_ff": 21.75, "wiring_elements": 12, "wiring_same_net_elements": 1,
        "wiring_OUTP_ff": 8.0, "wiring_OUTP_to_VSS_ff": 3.0, "wiring_OUTP_to_others_ff": 5.0,
        "wiring_inner_nets": 0, "wiring_inner_ff": 0.0, "wiring_inner_to_VSS_ff": 0.0}, ["--strips", STRIP])),
    ("no strip of the name", refused("strips.spice", ["XP"], "no instance of a subcircuit whose name begins with "
                                     "sky130_fd_pr__res_xhigh_po", ["--strips", "sky130_fd_pr__res_xhigh_po"])),
]


if __name__ == "__main__":
    sys.exit(run_cases("wiring", CASES_RUN))
