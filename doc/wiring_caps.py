# ----------------------------------------------------------------------
# wiring_caps.py
# Wiring capacitance of named nets in an extracted netlist
# ----------------------------------------------------------------------

import argparse
import re
import sys


class NetlistError(Exception):
    pass


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def value(text, number):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)F?", text)
    if not match:
        raise NetlistError(f"line {number}: capacitance '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# Capacitance of every net from the C elements, each counted on both of
# its nets; a coupling capacitor between two named nets loads each
def totals(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    nets = {}
    count = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor '{line}' has no value")
        farads = value(fields[3], number)
        for net in set(fields[1:3]):
            nets[net] = nets.get(net, 0.0) + farads
        count += 1
    if count == 0:
        raise NetlistError(f"no capacitor in {path}")
    return nets


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run(argv):
    parser = argparse.ArgumentParser(prog="wiring_caps.py")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args(argv)
    nets = totals(options.netlist)
    for net in options.nets:
        if net not in nets:
            raise NetlistError(f"no capacitor on net {net}")
    for net in options.nets:
        print(f"{net} {nets[net] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(run(sys.argv[1:]))
    except NetlistError as error:
        print(f"wiring_caps: ERROR {error}")
        sys.exit(2)
