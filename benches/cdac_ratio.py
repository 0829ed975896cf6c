import math
import os
import re
import sys

from spice import BenchError, check_ports as check_subcircuit, simulate

CELL = "cdac_side"
PORTS = "TOP B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X VSS".split()
GROUPS = {"B256": 256, "B128": 128, "B64": 64, "B32": 32, "B16": 16,
          "B8": 8, "B4": 4, "B2": 2, "B1": 1, "B1X": 1}
UNIT_GROUPS = ("B1", "B1X")
FREQUENCY = 1e6  # Hz; the 55 mOhm of each unit is negligible here

FIGURE = re.compile(r"^c_(b\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def deck(header, netlist):
    sources = "\n".join(f"V{name} {name} 0 dc 0" for name in PORTS if name != "TOP")
    prints = "\n".join(f"let c_{name} = mag(i(v{name})) / (2 * pi * {FREQUENCY:g})\nprint c_{name}"
                       for name in GROUPS)
    return f"""* {CELL}: capacitance of each bottom-plate group to TOP
.include {header}
.include {netlist}
X1 {' '.join(PORTS)} {CELL}
VTOP TOP 0 dc 0 ac 1
{sources}
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
{prints}
quit
.endc
.end
"""


def check_ports(netlist):
    check_subcircuit(netlist, CELL, PORTS)


# Group capacitances (F) from ngspice's printed vectors.
def read_capacitances(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                group = next((name for name in GROUPS if name.lower() == match.group(1)), match.group(1))
                raise BenchError(f"cannot read the capacitance of {group} in '{line.strip()}'")
    caps = {}
    for name in GROUPS:
        key = name.lower()
        if key not in found:
            raise BenchError(f"ngspice printed no capacitance for {name}")
        value = found[key]
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"ngspice gave {name} a capacitance of {value}")
        caps[name] = value
    return caps


# Deviation of each group from its weight, in LSB: (C - n * unit) / unit,
# where the unit is the mean of the 1-unit groups.
def deviations(caps):
    unit = sum(caps[name] for name in UNIT_GROUPS) / len(UNIT_GROUPS)
    return unit, {name: (caps[name] - GROUPS[name] * unit) / unit for name in GROUPS}


# The group of largest absolute deviation; the heavier group on a tie.
def worst(devs):
    return max(devs, key=lambda name: (abs(devs[name]), GROUPS[name]))


def run(folder, header, netlist):
    check_ports(netlist)
    return read_capacitances(simulate(folder, "cdac_ratio", deck(header, netlist)))


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"cdac_ratio: {', '.join(missing)} not set")
        return 2
    try:
        caps = run(*(os.environ[name] for name in names))
    except BenchError as error:
        print(f"cdac_ratio: {error}")
        return 1
    unit, devs = deviations(caps)
    for name in GROUPS:
        print(f"c_{name.lower()}_ff = {caps[name] * 1e15:.4f}")
    for name in GROUPS:
        print(f"dev_{name.lower()}_lsb = {devs[name]:.4f}")
    print(f"c_unit_ff = {unit * 1e15:.4f}")
    name = worst(devs)
    print(f"worst group: {name}")
    print(f"ratio_err_lsb = {abs(devs[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
