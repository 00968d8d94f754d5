#!/usr/bin/env python3
"""Loop-gain bench"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# ngspice raises an iteration limit below 100 to 100, and reads one step as its adaptive stepping
LEAST_ITERATIONS = 100
LEAST_STEPS = 2
LEAST_GMIN_STEPS = 1

PORT_NODES = {"inp": "INP", "inn": "INN", "outp": "OUTP", "outn": "OUTN", "pd": "PD", "vdd": "VDD", "vss": "0"}
BIAS_NODES = {"nbias": "NBIAS", "ncas": "NCAS", "pd": "PD", "vdd": "VDD", "vss": "0"}
BIASED_PORTS = ("nbias", "ncas")
NEEDED_PORTS = ("inp", "inn", "vdd", "vss")
NEW_NODES = ("loop_gp", "loop_gn", "loop_vt")
GROUND = {"0", "gnd"}

# element letter: nodes before the value or model
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "b": 2, "e": 4, "g": 4}
EXPRESSION_WORDS = ("value", "vol", "cur")
FLAT_CARDS = (".param", ".model")

VOLTAGE_CALL = re.compile(r"\bv\(\s*([^,\s()]+)\s*(?:,\s*([^,\s()]+)\s*)?\)", re.IGNORECASE)

# Count ngspice's last fallback, a transient operating point, as a failure, because it ends where a
# fixed run stops, which need not be a DC solution
NGSPICE_FAULTS = re.compile(
    r"^\s*error|singular matrix|source stepping failed|iteration limit|timestep too small|transient op started"
    r"|simulation\(s\) aborted|simulation interrupted|no such vector",
    re.IGNORECASE)


class Refused(Exception):
    pass


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


class Subckt:
    def __init__(self, name, ports, number):
        self.name, self.ports, self.number = name, ports, number
        self.body = []


class Leaf:
    def __init__(self, name, nodes, tail, model):
        self.name, self.nodes, self.tail, self.model = name, nodes, tail, model

    def line(self):
        return " ".join([self.name, *self.nodes, self.tail]).rstrip()

    def is_transistor(self):
        kind = self.name[0].lower()
        return kind == "m" or (kind == "x" and ("fet" in self.model.lower() or "mos" in self.model.lower()))


class Flat:
    def __init__(self, cell, ports):
        self.cell, self.ports = cell, ports
        self.leaves, self.cards, self.outer = [], [], []


# Netlist reading

def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Refused(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_netlist(path):
    """Subcircuits by lower-case name, and the cards outside them."""
    source = Path(path).name
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise Refused(f"cannot read the netlist {path}: {error.strerror}")
    subckts, outer, current = {}, [], None
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        where = f"{source}:{number}"
        if keyword == ".end":
            if current is not None:
                raise Refused(f"{where}: .end inside .subckt {current.name}")
            break
        if keyword == ".subckt":
            if current is not None:
                raise Refused(f"{where}: .subckt inside .subckt {current.name} is not read")
            if len(words) < 2:
                raise Refused(f"{where}: .subckt with no name")
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise Refused(f"{where}: subcircuit parameters on {words[1]} are not read")
            if words[1].lower() in subckts:
                raise Refused(f"{where}: a second .subckt {words[1]}")
            current = Subckt(words[1], words[2:], number)
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise Refused(f"{where}: .ends without its .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise Refused(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            current = None
        elif keyword.startswith("."):
            if keyword == ".global" and current is None:
                outer.append((where, line))
            elif keyword in FLAT_CARDS:
                (current.body if current else outer).append((where, line))
            else:
                raise Refused(f"{where}: {words[0]} is not read by the loop bench")
        elif current is None:
            raise Refused(f"{where}: element outside a subcircuit: {line}")
        elif not keyword[0].isalpha():
            raise Refused(f"{where}: neither an element nor a dot-card: {line}")
        else:
            current.body.append((where, line))
    if current is not None:
        raise Refused(f"{source}: .subckt {current.name} from line {current.number} has no .ends")
    check_netlist(subckts)
    return subckts, outer


# Flattening

def node_count(words, where):
    kind = words[0][0].lower()
    if kind not in NODE_COUNTS:
        raise Refused(f"{where}: element type {kind.upper()} is not read by the loop bench: {' '.join(words)}")
    count = NODE_COUNTS[kind]
    if kind in "eg" and len(words) > 3:
        head = words[3].lower()
        if head.startswith(("poly", "table", "laplace")):
            raise Refused(f"{where}: {head.split('(')[0].upper()} sources are not read by the loop bench")
        if head.split("=")[0] in EXPRESSION_WORDS:
            count = 2
    least = count + (0 if kind in "vibeg" else 1)
    if len(words) < 1 + least:
        raise Refused(f"{where}: {words[0]} has {len(words) - 1} fields, needs at least {least}")
    return count


def parse_element(where, line, subckts):
    """An element line as ('instance', nodes, child) or ('leaf', nodes, tail, model)."""
    words = line.split()
    if words[0][0].lower() == "x":
        named = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if named < 3:
            raise Refused(f"{where}: {words[0]} needs nodes and a subcircuit name")
        nodes, model, params = words[1:named - 1], words[named - 1], words[named:]
        child = subckts.get(model.lower())
        if child is None:
            return "leaf", nodes, " ".join([model, *params]), model
        if any(p.lower().startswith("m=") for p in params):
            raise Refused(f"{where}: m= on {words[0]}, an instance of the defined subcircuit {model}")
        if params:
            raise Refused(f"{where}: parameters on {words[0]} ({' '.join(params)}) are not read")
        if len(nodes) != len(child.ports):
            raise Refused(f"{where}: {words[0]} has {len(nodes)} nodes, .subckt {child.name} has {len(child.ports)} ports")
        return "instance", nodes, child
    count = node_count(words, where)
    tail = line.split(None, 1 + count)[1 + count] if len(words) > 1 + count else ""
    return "leaf", words[1:1 + count], tail, words[1 + count] if len(words) > 1 + count else ""


def check_netlist(subckts):
    """Parse every element of every subcircuit, used or not."""
    for subckt in subckts.values():
        for where, line in subckt.body:
            if not line.startswith("."):
                parse_element(where, line, subckts)


def rename_voltages(tail, rename, where):
    """Rewrite the nodes of v(a) and v(a,b) in an expression."""
    if re.search(r"\bi\(", tail, re.IGNORECASE):
        raise Refused(f"{where}: branch currents in a nested expression are not read")

    def swap(match):
        return "v(" + ",".join(rename(node) for node in match.groups() if node) + ")"
    return VOLTAGE_CALL.sub(swap, tail)


def flatten(subckts, outer, cell):
    """Leaves of the cell with hierarchical net names."""
    top = subckts.get(cell.lower())
    if top is None:
        raise Refused(f"the netlist defines no .subckt {cell}")
    flat = Flat(top.name, top.ports)
    flat.outer = [line for _, line in outer]
    global_nets = set(GROUND)
    for _, line in outer:
        if line.split()[0].lower() == ".global":
            global_nets.update(word.lower() for word in line.split()[1:])
    cards = {}

    def walk(subckt, path, bindings, stack):
        def rename(node):
            key = node.lower()
            if key in global_nets:
                return node
            if key in bindings:
                return bindings[key]
            return ".".join([*path, node])

        for where, line in subckt.body:
            words = line.split()
            keyword = words[0].lower()

            # hoist parameters and models
            if keyword in FLAT_CARDS:
                name = words[1].split("=")[0].lower() if len(words) > 1 else ""
                key = (keyword, name)
                if key in cards and cards[key] != line:
                    raise Refused(f"{where}: {keyword} {name} differs from an earlier one")
                if key not in cards:
                    cards[key] = line
                    flat.cards.append(line)
                continue

            # descend into defined subcircuits
            parsed = parse_element(where, line, subckts)
            if parsed[0] == "instance":
                _, nodes, child = parsed
                if child.name.lower() in stack:
                    raise Refused(f"{where}: {child.name} instantiates itself")
                inner = {port.lower(): rename(node) for port, node in zip(child.ports, nodes)}
                walk(child, [*path, words[0]], inner, [*stack, child.name.lower()])
                continue

            # keep leaves under their hierarchical names
            _, nodes, tail, model = parsed
            kind = keyword[0]
            name = words[0] if not path else f"{kind.upper()}.{'.'.join(path)}.{words[0]}"
            if path and (kind == "b" or kind in "eg" and len(nodes) == 2):
                tail = rename_voltages(tail, rename, where)
            flat.leaves.append(Leaf(name, [rename(node) for node in nodes], tail, model))

    walk(top, [], {port.lower(): port for port in top.ports}, [top.name.lower()])
    return flat


# Pair fingers

def side_of(net):
    """'xp' or 'xn' when the net's last component is XP or XN, or one of its RC pieces."""
    match = re.search(r"(?:^|[._/])(xp|xn)(?:__\w+)?$", net, re.IGNORECASE)
    return match.group(1).lower() if match else None


def base_of(net):
    """The net without its RC-piece suffix."""
    match = re.match(r"(.*(?:^|[._/])x[pn])__\w+$", net, re.IGNORECASE)
    return match.group(1) if match else net


def piece_order(net):
    """Sort key that puts a net before its pieces, and piece 2 before piece 10."""
    suffix = net[len(base_of(net)):]
    return (suffix != "", [(0, int(part), "") if part.isdigit() else (1, 0, part.lower())
                           for part in re.findall(r"\d+|\D+", suffix)])


def main_net(nets):
    return min(nets, key=piece_order)


def open_loop(flat):
    """Move the pair's gates to LOOP_GP and LOOP_GN; return the main XP and XN nets and finger counts."""
    taken = {node.lower() for leaf in flat.leaves for node in leaf.nodes} | {p.lower() for p in flat.ports}
    clash = [name for name in NEW_NODES if name in taken]
    if clash:
        raise Refused(f"the netlist already has a net named {clash[0].upper()}")

    # collect the fingers on each side
    fingers = {"xp": [], "xn": []}
    for leaf in flat.leaves:
        if leaf.is_transistor():
            side = side_of(leaf.nodes[1])
            if side:
                fingers[side].append(leaf)
    for side in ("xp", "xn"):
        if not fingers[side]:
            raise Refused(f"no pair finger has its gate on {side.upper()} (a net ending in {side.upper()} or {side.upper()}__k)")

    # move the gates
    bases = {}
    for side, node in (("xp", "LOOP_GP"), ("xn", "LOOP_GN")):
        bases[side] = {base_of(leaf.nodes[1]).lower() for leaf in fingers[side]}
        if len(bases[side]) > 1:
            raise Refused(f"pair gates sit on {len(bases[side])} different {side.upper()} nets: {', '.join(sorted(bases[side]))}")
        for leaf in fingers[side]:
            leaf.nodes[1] = node

    # name the main net of each side from what the move left
    mains = {}
    for side in ("xp", "xn"):
        base = next(iter(bases[side]))
        nets = {node for leaf in flat.leaves for node in leaf.nodes if base_of(node).lower() == base}
        if not nets:
            raise Refused(f"{base} joins nothing but pair gates, so the returned voltage cannot be read")
        mains[side] = main_net(nets)
    return mains["xp"], mains["xn"], len(fingers["xp"]), len(fingers["xn"])


def write_copy(flat, xp, xn, path):
    name = f"{flat.cell}_loop"
    common = f"(v({xp}) + v({xn}))/2"
    lines = [f"* {name}: {flat.cell} flattened, pair gates moved to LOOP_GP and LOOP_GN",
             *flat.outer,
             f".subckt {name} {' '.join(flat.ports)} LOOP_VT",
             *flat.cards,
             *(leaf.line() for leaf in flat.leaves),
             f"BLOOP_GP LOOP_GP 0 V={common} + v(LOOP_VT)/2",
             f"BLOOP_GN LOOP_GN 0 V={common} - v(LOOP_VT)/2",
             f".ends {name}", ""]
    path.write_text("\n".join(lines))
    return name


# Deck and run

def deck_nodes(ports, biased):
    keys = [port.lower() for port in ports]
    known = {**PORT_NODES, **({key: BIAS_NODES[key] for key in BIASED_PORTS} if biased else {})}
    unbiased = [port for port in ports if port.lower() in BIASED_PORTS and not biased]
    if unbiased:
        raise Refused(f"the cell has the bias port {unbiased[0]}, so the bench needs --bias and --bias-netlist")
    stray = [port for port in ports if port.lower() not in known]
    if stray:
        raise Refused(f"port {stray[0]} has no place in the loop bench (known: {' '.join(p.upper() for p in known)})")
    missing = [key.upper() for key in NEEDED_PORTS if key not in keys]
    if missing:
        raise Refused(f"the cell has no port {missing[0]}")
    return [known[key] for key in keys]


def bias_nodes(path, cell):
    """Deck nodes of the bias cell's ports, in its .subckt order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise Refused(f"cannot read the bias netlist {path}: {error.strerror}")
    found = [line.split() for _, line in logical_lines(text, Path(path).name)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
             and line.split()[1].lower() == cell.lower()]
    if not found:
        raise Refused(f"the bias netlist {path} defines no .subckt {cell}")
    ports = found[0][2:]
    keys = [port.lower() for port in ports]
    missing = [key.upper() for key in BIAS_NODES if key not in keys]
    if missing:
        raise Refused(f"the bias cell {cell} has no port {missing[0]}")
    stray = [port for port in ports if port.lower() not in BIAS_NODES]
    if stray:
        raise Refused(f"port {stray[0]} of the bias cell {cell} has no place in the loop bench"
                      f" (known: {' '.join(p.upper() for p in BIAS_NODES)})")
    return [BIAS_NODES[key] for key in keys]


def spice_number(value):
    return format(value, ".12g")


def write_deck(path, header, copy, cell, subckt, ports, vdd, vcm, rs, vt, xp, xn, corner, limits, bias=None):
    keys = {port.lower() for port in ports}
    lines = [f"* loop gain of {cell}, corner {corner}",
             f'.include "{header}"',
             f'.include "{copy}"']
    if bias:
        lines.append(f'.include "{bias.netlist}"')
    lines.append(f"VVDD VDD 0 {spice_number(vdd)}")
    if "pd" in keys or bias:
        lines.append("VPD PD 0 0")
    if bias:
        lines.append(f"XBIAS {' '.join(bias.nodes)} {bias.cell}")
    for pin in ("INP", "INN"):
        if rs > 0:
            lines += [f"V{pin} {pin}_SOURCE 0 {spice_number(vcm)}", f"RS_{pin} {pin}_SOURCE {pin} {spice_number(rs)}"]
        else:
            lines.append(f"V{pin} {pin} 0 {spice_number(vcm)}")
    lines += ["VLOOP_VT LOOP_VT 0 0",
              f"XDUT {' '.join(deck_nodes(ports, bias is not None))} LOOP_VT {subckt}",
              f".options itl1={limits.iterations} itl2={limits.step_iterations}"
              f" gminsteps={limits.gmin_steps} srcsteps={limits.source_steps}",
              ".control",
              "set num_threads=1",
              "set numdgt=12"]
    for label, value in (("loop_plus", vt), ("loop_minus", -vt)):
        lines += [f"alter VLOOP_VT dc={spice_number(value)}",
                  "op",
                  f"let {label} = v(xdut.{xp}) - v(xdut.{xn})",
                  f"print {label}"]
    lines += ["quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def read_result(text, label):
    """The one value printed as 'label = number'."""
    found = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise Refused(f"ngspice printed {label} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise Refused(f"ngspice printed {label} = {found[0]}, not a number")
    if not math.isfinite(value):
        raise Refused(f"ngspice printed {label} = {found[0]}")
    return value


def check_log(text, returncode):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    faults = [k for k, line in enumerate(lines) if NGSPICE_FAULTS.search(line)]
    if faults:
        first = faults[0]
        raise Refused("ngspice: " + " / ".join(lines[first:first + (2 if lines[first].endswith(":") else 1)]))
    if returncode != 0:
        raise Refused(f"ngspice exited with status {returncode}")


def run_ngspice(deck, folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise Refused("ngspice is not on PATH")
    log = run.stdout + run.stderr
    (folder / "loop.log").write_text(log)
    check_log(log, run.returncode)
    return log


# Command line

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise Refused(f"{name} is not set")
    return value


def readable_file(name):
    path = Path(environment_value(name))
    try:
        path.open().close()
    except OSError as error:
        raise Refused(f"{name}={path}: {error.strerror}")
    return path


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{what} is {text}, not a number")
    if not math.isfinite(value):
        raise Refused(f"{what} is {text}")
    return value


def count(text, what, least, reason):
    if not re.fullmatch(r"[0-9]+", text) or int(text) == 0:
        raise Refused(f"{what} is {text}, not a positive integer")
    if int(text) < least:
        raise Refused(f"{what} is {text}, below {least}, because {reason}")
    return int(text)


class Bias:
    def __init__(self, options):
        if (options.bias is None) != (options.bias_netlist is None):
            raise Refused("--bias and --bias-netlist go together")
        self.cell = options.bias
        path = Path(options.bias_netlist)
        if not path.is_file():
            raise Refused(f"--bias-netlist {path} is not a file")
        self.netlist = path.resolve()
        self.nodes = bias_nodes(path, self.cell)


class Limits:
    def __init__(self, options):
        iterations = f"ngspice raises a limit below {LEAST_ITERATIONS} to {LEAST_ITERATIONS}"
        adaptive = "ngspice takes 1 as its adaptive stepping, whose number of steps has no limit"
        self.iterations = count(options.iterations, "--iterations", LEAST_ITERATIONS, iterations)
        self.step_iterations = count(options.step_iterations, "--step-iterations", LEAST_ITERATIONS, iterations)
        self.gmin_steps = count(options.gmin_steps, "--gmin-steps", LEAST_GMIN_STEPS, adaptive)
        self.source_steps = count(options.source_steps, "--source-steps", LEAST_STEPS, adaptive)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="DC loop gain of the pair's positive feedback")
    parser.add_argument("--cell", default="pfbamp")
    parser.add_argument("--vcm", required=True, help="input common mode, V")
    parser.add_argument("--cm-scale", default=os.environ.get("SIGNOFF_CM_SCALE", "0"),
                        help="0 holds --vcm, 1 scales it by SIGNOFF_VDD / --vdd-nominal (default: SIGNOFF_CM_SCALE or 0)")
    parser.add_argument("--vdd-nominal", default="1.8", help="V, for --cm-scale")
    parser.add_argument("--rs", default=os.environ.get("SIGNOFF_RS", "0"),
                        help="series source resistance per input, ohm (default: SIGNOFF_RS or 0)")
    parser.add_argument("--vt", default="1e-3", help="test voltage of each injection, V")
    parser.add_argument("--iterations", default="300", help="Newton iterations of a direct operating point")
    parser.add_argument("--step-iterations", default="200", help="Newton iterations of each gmin or source step")
    parser.add_argument("--gmin-steps", default="1",
                        help="gmin steps of one decade each, or 1 for ngspice's dynamic gmin stepping")
    parser.add_argument("--source-steps", default="50", help="source steps from zero to full supply")
    parser.add_argument("--bias", help="bias cell that feeds the cell's NBIAS and NCAS, with --bias-netlist")
    parser.add_argument("--bias-netlist", help="netlist that defines the --bias cell")
    return parser.parse_args(argv)


def measure(options):
    vcm = number(options.vcm, "--vcm")
    rs = number(options.rs, "--rs")
    vt = number(options.vt, "--vt")
    limits = Limits(options)
    bias = None if options.bias is None and options.bias_netlist is None else Bias(options)
    if rs < 0:
        raise Refused(f"--rs is {options.rs}, below 0")
    if vt <= 0:
        raise Refused(f"--vt is {options.vt}, not above 0")

    # read the environment
    header = readable_file("SIGNOFF_HEADER")
    netlist = readable_file("SIGNOFF_NETLIST")
    folder = Path(environment_value("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise Refused(f"SIGNOFF_DIR={folder} is not a folder")
    vdd = number(environment_value("SIGNOFF_VDD"), "SIGNOFF_VDD")
    if vdd <= 0:
        raise Refused(f"SIGNOFF_VDD is {vdd}, not above 0")
    # move the input level along its range, as the deck benches do
    scale = number(options.cm_scale, "--cm-scale")
    if not 0 <= scale <= 1:
        raise Refused(f"--cm-scale is {options.cm_scale}, outside 0 to 1")
    nominal = number(options.vdd_nominal, "--vdd-nominal")
    if nominal <= 0:
        raise Refused(f"--vdd-nominal is {options.vdd_nominal}, not above 0")
    vcm *= 1 + scale * (vdd / nominal - 1)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # flatten and open the loop
    subckts, outer = read_netlist(netlist)
    progress(f"read {len(subckts)} subcircuits from {netlist}")
    flat = flatten(subckts, outer, options.cell)
    progress(f"flattened {flat.cell} to {len(flat.leaves)} leaves")
    deck_nodes(flat.ports, bias is not None)
    if bias:
        progress(f"{bias.cell} from {bias.netlist} feeds {' '.join(bias.nodes)}")
    xp, xn, plus_count, minus_count = open_loop(flat)
    progress(f"moved {plus_count} gates from {xp} to LOOP_GP and {minus_count} from {xn} to LOOP_GN")
    copy = folder / f"{flat.cell}_loop.spice"
    subckt = write_copy(flat, xp, xn, copy)
    progress(f"wrote {copy}")

    # run the two injections
    deck = folder / "loop.sp"
    write_deck(deck, header.resolve(), copy.resolve(), flat.cell, subckt, flat.ports, vdd, vcm, rs, vt, xp, xn, corner,
               limits, bias)
    progress(f"ngspice -b {deck}: VDD {vdd:g} V, Vcm {vcm:g} V, Rs {rs:g} ohm, test voltage +-{vt:g} V")
    progress(f"operating point within {limits.iterations} iterations, or {limits.gmin_steps} gmin steps"
             f" and then {limits.source_steps} source steps of {limits.step_iterations} iterations each")
    log = run_ngspice(deck, folder)
    plus = read_result(log, "loop_plus")
    minus = read_result(log, "loop_minus")
    progress(f"XP - XN is {plus:.6g} V at +{vt:g} V and {minus:.6g} V at -{vt:g} V")
    return (plus - minus) / (2 * vt)


def main(argv):
    options = parse_arguments(argv)
    try:
        abeta = measure(options)
    except Refused as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    print(f"abeta = {abeta:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
