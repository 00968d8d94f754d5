#!/usr/bin/env python3
"""Empty-cell match"""
import sys
from pathlib import Path


class Refused(Exception):
    pass


def read_subckt(path):
    """Name, ports and device lines of the one subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    head, devices, ended = None, [], False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        # skip comments and blank lines
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if head is not None or len(words) < 2:
                raise Refused(f"{path}:{number}: a second or nameless .subckt")
            head = (words[1], words[2:])
        elif keyword == ".ends":
            if head is None or ended:
                raise Refused(f"{path}:{number}: .ends without its .subckt")
            ended = True
        elif head is None or ended:
            raise Refused(f"{path}:{number}: line outside the subcircuit: {line}")
        else:
            devices.append(line)
    if head is None or not ended:
        raise Refused(f"{path}: no complete .subckt ... .ends")
    return head[0], head[1], devices


# Stands in for signoff's lvs, which refuses a cell with no device (a guard
# ring around an empty core): the extraction must have the schematic's ports
# in order, and neither netlist may hold a device.
def compare(schematic, extracted):
    """Reasons the two netlists differ, or an empty list."""
    name, ports, devices = read_subckt(schematic)
    ext_name, ext_ports, ext_devices = read_subckt(extracted)
    reasons = []
    if ext_name != name:
        reasons.append(f"the extraction is of {ext_name}, not {name}")
    if ext_ports != ports:
        reasons.append(f"ports are {' '.join(ext_ports) or 'none'} in the extraction, {' '.join(ports) or 'none'} in the schematic")
    for label, lines in (("schematic", devices), ("extraction", ext_devices)):
        if lines:
            reasons.append(f"the {label} holds {len(lines)} device lines, first: {lines[0]}")
    return reasons


def main(argv):
    if len(argv) != 3:
        print("usage: empty_cell.py SCHEMATIC EXTRACTED", file=sys.stderr)
        return 2
    try:
        reasons = compare(argv[1], argv[2])
    except Refused as error:
        print(f"empty_cell: FAIL {error}")
        return 1
    if reasons:
        print(f"empty_cell: FAIL {argv[1]}: " + "; ".join(reasons))
        return 1
    print(f"empty_cell: pass {argv[1]}: same ports, no device")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
