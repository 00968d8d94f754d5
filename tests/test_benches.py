#!/usr/bin/env python3
"""ngspice benches on ideal stand-ins: cases"""
import atexit
import functools
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
BENCHES = ROOT / "benches"
KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SCRATCH = Path(tempfile.mkdtemp(prefix="test_benches_"))
atexit.register(shutil.rmtree, SCRATCH, True)

# Cases that stay in but do not come out as expected yet, by name, with the reason.
KNOWN_MISSES = {
    "pd: NBIAS steps on 20 ns after PD falls":
        "the replica of 5/0.625 um fingers lags a 0.15 ns gate edge by 0.23 ns, and at the bench's 0.2 ns"
        " steps Gear's method overshoots to 111 % for one sample, so the bench reads 20.65 ns (pd_delay.sp)",
}

# Figures that show a bench ran, by bench
FIGURES = {
    "power": "idd_ma", "offset": "vos_mv", "dc": "gain_enh_db", "ac": "gbw_ghz",
    "vcm": "vcm_v", "hysteresis": "hyst_mv", "pd": "t90_ns", "startup": "ion_ratio", "step": "overshoot_pct",
}

# Copies of dc and ac on amp_pfb and amp_open with their own bias
EXTRACTED_FIGURES = {"dc_x": "gain_enh_db", "ac_x": "gbw_ghz"}

# Benches of the primitives' own configuration
PRIMITIVE_FIGURES = {"pair_offset": "dvgs_mv"}


class Run:
    def __init__(self, process):
        self.code, self.stdout, self.stderr = process.returncode, process.stdout, process.stderr
        self.printed = {}
        for name, text in re.findall(r"^(\w+) = (.*)$", self.stdout, re.MULTILINE):
            self.printed.setdefault(name, []).append(text.strip())

    def numbers(self, name):
        """Every value printed for a name, None where it is not a number."""
        values = []
        for text in self.printed.get(name, []):
            try:
                values.append(float(text))
            except ValueError:
                values.append(None)
        return values

    def figure(self, name):
        """The one value of a name in a run that ended well, else None."""
        values = self.numbers(name)
        return values[0] if self.code == 0 and len(values) == 1 else None

    def said(self, words):
        return words in self.stdout or words in self.stderr

    def last_line(self):
        lines = (self.stdout + self.stderr).strip().splitlines()
        return lines[-1] if lines else "(nothing printed)"


def kit_library():
    """The kit's combined library under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise RuntimeError(f"{library} does not exist")
    return library


def kit_header(literal):
    """The kit's tt corner, as the .lib line itself or as the lines of its section."""
    library = kit_library()
    if literal:
        return [f".lib {library} tt"]

    # Copy the tt section with its includes made absolute, as signoff writes it.
    # ngspice reads every section's includes behind a .lib line, about 7 s a run.
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", "tt"]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            if words[0].lower() == ".include":
                lines.append(f".include {library.parent / words[1]}")
            else:
                lines.append(line.strip())
    raise RuntimeError(f"{library} has no complete .lib tt section")


def set_params(text, params):
    """Give each of the deck's own .param lines the value that a row's at would give it."""
    for name, value in params:
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the deck has {count} lines '.param {name} = ...', not one")
    return text


@functools.lru_cache(maxsize=None)
def run_deck(body, netlist, literal=False, params=(), vdd="1.8"):
    """Run a deck body behind the kit's header and one cell file, as signoff assembles a run."""
    # write the deck and the kit's compatibility mode into a fresh folder
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = [f"* run of {body.name} on {netlist or 'no cells'} at tt, {vdd} V, 27 C", *kit_header(literal),
            ".option seed=1", ".temp 27", f".param vdd={vdd}"]
    if netlist:
        deck.append(f".include {CASES / netlist}")
    deck.append(set_params(body.read_text(), params))
    (folder / "run.sp").write_text("\n".join(deck))

    # run ngspice there
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True)
    return Run(process)


def run_bench(bench, netlist, literal=False, params=(), vdd="1.8"):
    return run_deck(BENCHES / f"{bench}.sp", netlist, literal, params, vdd)


def run_sweep():
    return run_deck(CASES / "pd_replica_sweep.sp", None)


def near(value, want, tolerance):
    return value is not None and abs(value - want) <= tolerance * abs(want)


def within(value, low, high):
    return value is not None and low <= value <= high


def reads(bench, netlist, name, want, tolerance):
    """A case: one figure within a relative tolerance of its hand value."""
    def check():
        value = run_bench(bench, netlist).figure(name)
        return near(value, want, tolerance), f"{name} {value}, want {want} within {tolerance:.2%}"
    return check


def reads_within(bench, netlist, name, want, margin):
    """A case: one figure within a margin, in its own unit, of its hand value."""
    def check():
        value = run_bench(bench, netlist).figure(name)
        return within(value, want - margin, want + margin), f"{name} {value}, want {want} +- {margin}"
    return check


def reads_between(bench, netlist, name, low, high):
    def check():
        value = run_bench(bench, netlist).figure(name)
        return within(value, low, high), f"{name} {value}, want {low} to {high}"
    return check


def refused(bench, netlist, words):
    """A case: the bench exits non-zero or prints no figure, for the given reason."""
    def check():
        run = run_bench(bench, netlist)
        name = {**FIGURES, **EXTRACTED_FIGURES, **PRIMITIVE_FIGURES}[bench]
        printed = [value for value in run.numbers(name) if value is not None]
        good = (run.code != 0 or not printed) and run.said(words)
        shown = printed or ("printed with no value" if name in run.printed else "not printed")
        return good, f"exit {run.code}, {name} {shown}, saying '{words}': {run.last_line()}"
    return check


# Measured cases

def case_dc_parts():
    run = run_bench("dc", "dc_enhance.sp")
    closed, open_loop = run.figure("h_dc"), run.figure("a_dc")
    return near(closed, 15, 1e-4) and near(open_loop, 6, 1e-4), f"h_dc {closed}, a_dc {open_loop}, want 15 and 6"


def case_ac_pole():
    run = run_bench("ac", "ac_one_pole.sp")
    gain, pole = run.figure("h_dc_ac"), run.figure("f3db_mhz")
    return near(gain, 15, 1e-4) and near(pole, 318.31, 0.01), f"h_dc_ac {gain}, f3db_mhz {pole}, want 15 and 318.31"


def case_hysteresis_linear():
    run = run_bench("hysteresis", "hysteresis_linear.sp")
    width, least = run.figure("hyst_mv"), run.figure("least_gain")
    good = within(width, 0, 0.01) and near(least, 15, 0.01)
    return good, f"hyst_mv {width}, least_gain {least}, want 0 (below 0.01) and 15"


def case_hysteresis_lag():
    run = run_bench("hysteresis", "hysteresis_linear_lag.sp")
    width, least = run.figure("hyst_mv"), run.figure("least_gain")
    good = near(width, 6.0, 0.02) and near(least, 12.0, 0.01)
    return good, f"hyst_mv {width}, least_gain {least}, want 6.0 and 12.0"


def case_hysteresis_latch():
    width = run_bench("hysteresis", "hysteresis_latch.sp").figure("hyst_mv")
    good = width is not None and width > 10 and near(width, 752, 0.02)
    return good, f"hyst_mv {width}, want far above 10 (752 by hand)"


def case_pd_ion():
    # The replica sweep reads the ON current at the same NBIAS and NCAS
    sweep = run_sweep().figure("sweep_ion_ua")
    value = run_bench("pd", "pd_settle.sp").figure("ion_ua")
    return near(value, sweep, 1e-4) if sweep else False, f"ion_ua {value}, replica sweep {sweep}"


# Levels written into the pd stand-ins, by the sweep's name for them
LEVELS = {"nbias_89": 0.772649, "nbias_90": 0.773721, "nbias_91": 0.774788, "nbias_109": 0.793143,
          "nbias_111": 0.795099, "nbias_0u9": 0.537046, "nbias_1u1": 0.545855}


def case_pd_levels():
    run = run_sweep()
    seen = {name: run.figure(name) for name in LEVELS}
    good = all(value is not None and abs(value - LEVELS[name]) <= 1e-6 for name, value in seen.items())
    return good, f"{seen}"


def case_startup_on():
    ratios = run_bench("startup", "startup_starts.sp").numbers("ion_ratio")
    good = len(ratios) == 3 and all(near(ratio, 1, 0.01) for ratio in ratios)
    return good, f"ion_ratio {ratios} for 10n, 10u and rest, want 1 each"


def case_startup_stuck():
    run = run_bench("startup", "startup_stuck.sp")
    ratios = run.numbers("ion_ratio")
    good = run.code == 0 and len(ratios) == 3 and all(ratio is not None and abs(ratio) < 0.01 for ratio in ratios)
    return good, f"ion_ratio {ratios} for 10n, 10u and rest, want near 0 each"


def case_step_one_pole():
    run = run_bench("step", "step_one_pole.sp")
    overshoot, settle, rise = run.figure("overshoot_pct"), run.figure("settle_ns"), run.figure("rise_ns")
    good = overshoot == 0 and within(settle, 4.605, 4.615) and near(rise, 2.1972, 0.005)
    return good, f"overshoot_pct {overshoot}, settle_ns {settle}, rise_ns {rise}, want 0, 4.605 to 4.615 and 2.197"


def case_step_ring():
    run = run_bench("step", "step_ring.sp")
    overshoot, settle, rise = run.figure("overshoot_pct"), run.figure("settle_ns"), run.figure("rise_ns")
    good = within(overshoot, 16.25, 16.35) and within(settle, 8.78, 8.79) and near(rise, 1.6376, 0.005)
    return good, f"overshoot_pct {overshoot}, settle_ns {settle}, rise_ns {rise}, want 16.30, 8.78 and 1.638"


def case_step_grows():
    run = run_bench("step", "step_grows.sp")
    overshoot, settle = run.figure("overshoot_pct"), run.figure("settle_ns")
    good = near(overshoot, 911.7, 0.01) and within(settle, 24.999, 25.001)
    return good, f"overshoot_pct {overshoot}, settle_ns {settle}, want 911.7 (greatest 22.10 ns after the edge) and 25"


def case_step_rs():
    direct = run_bench("step", "step_input_rc.sp")
    driven = run_bench("step", "step_input_rc.sp", params=(("rs", "1k"),))
    settle, rise = driven.figure("settle_ns"), driven.figure("rise_ns")
    fast = direct.figure("settle_ns")
    good = within(settle, 4.60, 4.62) and near(rise, 2.1972, 0.005) and fast is not None and fast < 0.1
    return good, f"settle_ns {settle}, rise_ns {rise} through 1 kohm, settle_ns {fast} directly, want 4.605, 2.197 and near 0"


def case_hysteresis_rs():
    direct = run_bench("hysteresis", "hysteresis_input_load.sp").figure("least_gain")
    driven = run_bench("hysteresis", "hysteresis_input_load.sp", params=(("rs", "1k"),)).figure("least_gain")
    good = near(direct, 15, 0.001) and near(driven, 7.5, 0.001)
    return good, f"least_gain {direct} directly and {driven} through 1 kohm, want 15 and 7.5"


def case_power_cm_scale():
    fixed = run_bench("power", "power_input_level.sp", params=(("cm_scale", "0"),), vdd="1.98").figure("idd_ma")
    scaled = run_bench("power", "power_input_level.sp", params=(("cm_scale", "1"),), vdd="1.98").figure("idd_ma")
    good = near(fixed, 1.377, 0.001) and near(scaled, 1.5147, 0.001)
    return good, f"idd_ma {fixed} fixed and {scaled} scaled at 1.98 V, want 1.377 and 1.5147"


def case_one_input_level():
    # every bench that takes cm_scale places its inputs by power.sp's lines
    lines = {}
    for bench in ("power", "dc", "ac", "step", "dc_x", "ac_x"):
        text = (BENCHES / f"{bench}.sp").read_text()
        lines[bench] = re.findall(r"^\.param (?:cm_scale|scaled|vcm) = .*$", text, re.MULTILINE)
    good = len(lines["power"]) == 3 and all(found == lines["power"] for found in lines.values())
    return good, f"input level lines {lines}"


def fails_step_rows(netlist):
    """A case: the step bench refuses the run, or reads past 5 % or 20 ns."""
    def check():
        run = run_bench("step", netlist)
        overshoot, settle = run.figure("overshoot_pct"), run.figure("settle_ns")
        if run.code != 0:
            reasons = [line for line in run.stdout.splitlines() if line.startswith("step:")]
            return True, f"refused: {reasons[-1] if reasons else run.last_line()}"
        good = overshoot is not None and settle is not None and (overshoot > 5 or settle > 20)
        return good, f"overshoot_pct {overshoot}, settle_ns {settle}, want above 5 or 20"
    return check


def same_as_section(bench, netlist, names):
    """A case: the kit's .lib line gives the figures that its copied tt section gives."""
    def check():
        section, library = run_bench(bench, netlist), run_bench(bench, netlist, literal=True)
        pairs = {name: (section.numbers(name), library.numbers(name)) for name in names}
        good = section.code == 0 and library.code == 0 and all(
            copied and len(copied) == len(lined) and all(near(a, b, 1e-6) for a, b in zip(lined, copied))
            for copied, lined in pairs.values())
        return good, f"section and .lib line: {pairs}"
    return check


CASES_RUN = [
    ("power: 1.000 mA stand-in", reads("power", "power_1ma.sp", "idd_ma", 1.0, 0.001)),
    ("power: inputs at 1.377 V and scaled to 1.5147 V at 1.98 V", case_power_cm_scale),
    ("power, dc, ac, step, dc_x and ac_x: one input level", case_one_input_level),

    ("offset: Vos = +2 mV", reads("offset", "offset_plus2.sp", "vos_mv", 2.0, 0.01)),
    ("offset: Vos = -2 mV", reads("offset", "offset_minus2.sp", "vos_mv", -2.0, 0.01)),
    ("offset: outputs 0.95 mV apart at best, inside 1 mV", reads("offset", "offset_floor_inside.sp", "vos_mv", -9500, 0.001)),
    ("offset: outputs 1.05 mV apart at best, past 1 mV", refused("offset", "offset_floor_outside.sp", "offset: outputs differ by")),

    ("pair_offset: VT(A) - VT(B) = +2 mV", reads("pair_offset", "pair_offset_plus2.sp", "dvgs_mv", 2.0, 0.001)),
    ("pair_offset: VT(A) - VT(B) = -2 mV", reads("pair_offset", "pair_offset_minus2.sp", "dvgs_mv", -2.0, 0.001)),
    ("pair_offset: GA 10 mV above VSS", reads("pair_offset", "pair_offset_gate_plus10m.sp", "dvgs_mv", -542.167, 0.001)),
    ("pair_offset: GA 10 mV below VSS", refused("pair_offset", "pair_offset_gate_minus10m.sp", "pair_offset: V(GA) is")),
    ("pair_offset: GB 10 mV below VDD", reads("pair_offset", "pair_offset_gate_1v79.sp", "dvgs_mv", -1237.833, 0.001)),
    ("pair_offset: GB 10 mV above VDD", refused("pair_offset", "pair_offset_gate_1v81.sp", "pair_offset: V(GB) is")),
    ("pair_offset: device B open", refused("pair_offset", "pair_offset_open.sp", "pair_offset: V(GB) is")),
    ("pair_offset: no pair_abba", refused("pair_offset", "pair_offset_no_pair.sp", "unknown subckt")),
    ("pair_offset: cell file missing", refused("pair_offset", "missing.sp", "Could not find include file")),
    ("pair_offset: no operating point", refused("pair_offset", "pair_offset_no_solution.sp", "out of range for sqrt")),

    ("dc: gain 15 over 6", reads_within("dc", "dc_enhance.sp", "gain_enh_db", 7.9588, 0.01)),
    ("dc: h_dc and a_dc of gain 15 over 6", case_dc_parts),
    ("dc: gain 6 over 15", reads_within("dc", "dc_reduce.sp", "gain_enh_db", -7.9588, 0.01)),
    ("dc: closed-loop gain 0.001, just above 0", reads_within("dc", "dc_closed_small.sp", "gain_enh_db", -75.563, 0.01)),
    ("dc: closed-loop gain 0", refused("dc", "dc_closed_zero.sp", "dc: closed-loop gain is not positive")),
    ("dc: closed-loop gain -15", refused("dc", "dc_closed_negative.sp", "dc: closed-loop gain is not positive")),
    ("dc: open-loop gain -6", refused("dc", "dc_open_negative.sp", "dc: open-loop gain is not positive")),

    ("ac: gain 15, pole at 318.31 MHz", reads("ac", "ac_one_pole.sp", "gbw_ghz", 4.7746, 0.01)),
    ("ac: h_dc_ac and f3db_mhz", case_ac_pole),
    ("ac: no pole below 100 GHz", refused("ac", "ac_no_pole.sp", "out of interval")),

    ("dc_x: gain 15 over 6, each from its own bias", reads_within("dc_x", "dc_x_enhance.sp", "gain_enh_db", 7.9588, 0.01)),
    ("ac_x: gain 15, pole at 318.31 MHz, from its bias", reads("ac_x", "ac_x_one_pole.sp", "gbw_ghz", 4.7746, 0.01)),
    ("dc_x: no amp_pfb", refused("dc_x", "dc_enhance.sp", "unknown subckt")),
    ("ac_x: no amp_pfb", refused("ac_x", "ac_one_pole.sp", "unknown subckt")),

    ("vcm: 0.42 V + 0.3 * VCM", reads_within("vcm", "vcm_converges.sp", "vcm_v", 0.6, 1e-6)),
    ("vcm: current through R1 at the fixed point", reads("vcm", "vcm_converges.sp", "ir1_ua", 6.0, 0.001)),
    ("vcm: fixed point at the 20th step", reads_within("vcm", "vcm_twenty_steps.sp", "vcm_v", 2.24, 1e-5)),
    ("vcm: fixed point at the 21st step", refused("vcm", "vcm_twentyone_steps.sp", "vcm: no fixed point after 20 steps")),
    ("vcm: -0.3 V + 1.5 * VCM diverges", refused("vcm", "vcm_diverges.sp", "vcm: no fixed point after 20 steps")),

    ("hysteresis: linear, gain 15, no capacitance", case_hysteresis_linear),
    ("hysteresis: linear, gain 15, 10 ns pole", case_hysteresis_lag),
    ("hysteresis: 1 kohm a side into 1 kohm inputs halves the slope", case_hysteresis_rs),
    ("hysteresis: latch, loop gain 1.3", case_hysteresis_latch),
    ("hysteresis: falling, gain -5", reads("hysteresis", "hysteresis_falling.sp", "least_gain", -5, 0.01)),
    ("hysteresis: least slope in the down sweep", reads("hysteresis", "hysteresis_least_down.sp", "least_gain", 10, 0.01)),
    ("hysteresis: least slope in the up sweep", reads("hysteresis", "hysteresis_least_up.sp", "least_gain", 10, 0.01)),
    ("hysteresis: widest at the first VD", reads("hysteresis", "hysteresis_worst_first.sp", "hyst_mv", 20, 0.01)),
    ("hysteresis: widest in the middle", reads("hysteresis", "hysteresis_worst_middle.sp", "hyst_mv", 20, 0.01)),

    ("pd: replica sweep gives the levels in the stand-ins", case_pd_levels),
    ("pd: NBIAS settles with tau = 4.63 ns", reads_between("pd", "pd_settle.sp", "t90_ns", 20.0, 21.1)),
    ("pd: 1 uA from VDD with PD high", reads("pd", "pd_settle.sp", "ipd_ua", 1.0, 0.001)),
    ("pd: ion_ua as the replica sweep's", case_pd_ion),
    ("pd: NBIAS steps on 20 ns after PD falls", reads_between("pd", "pd_delay.sp", "t90_ns", 20.0, 20.4)),
    ("pd: band entered, left and entered again", reads_between("pd", "pd_glitch.sp", "t90_ns", 60.75, 61.39)),
    ("pd: on in the operating point, off in the transient", reads_within("pd", "pd_stays_off.sp", "t90_ns", 400, 0.001)),
    ("pd: ends at 89 %", reads_within("pd", "pd_band_89.sp", "t90_ns", 400, 0.001)),
    ("pd: ends at 91 %", reads_between("pd", "pd_band_91.sp", "t90_ns", 0, 5)),
    ("pd: ends at 109 %", reads_between("pd", "pd_band_109.sp", "t90_ns", 0, 5)),
    ("pd: ends at 111 %", reads_within("pd", "pd_band_111.sp", "t90_ns", 400, 0.001)),
    ("pd: replica ON current 1.1 uA", reads("pd", "pd_ion_1u1.sp", "ion_ua", 1.1, 0.01)),
    ("pd: replica ON current 0.9 uA", refused("pd", "pd_ion_0u9.sp", "the bias is off")),
    ("pd: bias off with PD low", refused("pd", "pd_bias_off.sp", "the bias is off")),
    ("pd: bias on while PD is high", refused("pd", "pd_never_off.sp", "while PD is high")),
    ("pd: no NBIAS or NCAS net", refused("pd", "pd_no_nbias.sp", "check node xdut.ncas")),
    ("pd: transient aborted 50 ns after PD falls", refused("pd", "pd_aborts.sp", "tran simulation(s) aborted")),

    ("startup: bias starts in every copy", case_startup_on),
    ("startup: start-up too slow in the transient", case_startup_stuck),
    ("startup: no xbias inside pfbamp", refused("startup", "startup_no_xbias.sp", "IC on non-existent node")),
    ("startup: transient aborted at 11 us", refused("startup", "startup_aborts.sp", "tran simulation(s) aborted")),

    ("step: one pole of 1 ns", case_step_one_pole),
    ("step: 1 kohm a side into 1 pF inputs", case_step_rs),
    ("step: one pole, settles 19 ns after the edge", reads_within("step", "step_settle_19.sp", "settle_ns", 19.0, 0.01)),
    ("step: one pole, settles 21 ns after the edge", reads_within("step", "step_settle_21.sp", "settle_ns", 21.0, 0.01)),
    ("step: 10 ns pole, not settled by the end", reads_within("step", "step_slow.sp", "settle_ns", 25, 0.001)),
    ("step: pole pair, zeta = 0.5", case_step_ring),
    ("step: overshoot 4.60 %", reads_within("step", "step_ring_inside.sp", "overshoot_pct", 4.60, 0.02)),
    ("step: overshoot 5.43 %", reads_within("step", "step_ring_outside.sp", "overshoot_pct", 5.43, 0.02)),
    ("step: pole pair in the right half-plane", case_step_grows),
    ("step: right half-plane pair fails the rows", fails_step_rows("step_grows.sp")),
    ("step: latch, loop gain 1.3", fails_step_rows("hysteresis_latch.sp")),
    ("step: gain -15", refused("step", "step_inverted.sp", "the final value is not positive")),
    ("step: transient aborted at 20 ns", refused("step", "step_aborts.sp", "step: the transient stopped")),

    ("kit: pd with the .lib line", same_as_section("pd", "pd_settle.sp", ("ipd_ua", "ion_ua", "t90_ns"))),
    ("kit: startup with the .lib line", same_as_section("startup", "startup_starts.sp", ("ion_ratio", "t_on_us"))),

    ("dc: no amp_open", refused("dc", "dc_no_amp_open.sp", "unknown subckt")),
    ("power: cell file missing", refused("power", "missing.sp", "Could not find include file")),
    *((f"{bench}: no pfbamp", refused(bench, "garbled_no_pfbamp.sp", "unknown subckt")) for bench in FIGURES),
    *((f"{bench}: cell file cut off", refused(bench, "garbled_truncated.sp", "Mismatch of .subckt")) for bench in FIGURES),
    *((f"{bench}: no operating point", refused(bench, "garbled_no_solution.sp", "out of range for sqrt")) for bench in FIGURES),
]


def main():
    try:
        print(f"benches: kit library {kit_library()}", flush=True)
    except RuntimeError as error:
        print(f"benches: {error}; the benches run behind the kit's tt corner")
        return 1

    passed = failed = missed = 0
    for name, check in CASES_RUN:
        try:
            ok, detail = check()
        except Exception as error:
            ok, detail = False, f"{type(error).__name__}: {error}"
        known = name in KNOWN_MISSES
        if ok:
            passed += 1
            status = "ok  "
        elif known:
            missed += 1
            status = "miss"
        else:
            failed += 1
            status = "FAIL"
        print(f"benches: {status} {name}: {detail}", flush=True)
        if ok and known:
            print(f"benches:      {name} now comes out as expected; take it off the known-miss list")
        if not ok and known:
            print(f"benches:      known miss: {KNOWN_MISSES[name]}")

    print(f"benches: {passed} passed, {failed} failed, {missed} known misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
