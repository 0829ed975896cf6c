import os
import re
import sys
from pathlib import Path

from spice import (BenchError, bench_main, cell_entry, capacitors, netlist_body, read_figures, read_subcircuit,
                   simulate)

# cell: device type, ports
CELLS = {
    "pair_n_in": ("nmos", "INP INN DP DN TAIL VSS".split()),
    "pair_p_in": ("pmos", "INP INN DP DN TAIL VDD VSS".split()),
}
DRAINS = ("DP", "DN")
GATES = ("INP", "INN")
NETS = DRAINS + GATES

# edge cell: numbers of the pairs it places, each on the ports DA<k> DB<k> GA<k> GB<k> S<k>
EDGE_CELLS = {
    "edge_n": (1, 2, 3),
    "edge_p": (1, 2, 3),
    "edge_n_large": (1, 2, 3, 5),
    "edge_p_large": (1, 2, 3, 5),
}
EDGE_DRAINS = ("DA", "DB")
EDGE_GATES = ("GA", "GB")
SUPPLIES = ("VSS", "VDD")

FREQUENCY = 1e6  # Hz

# DC levels (V) away from the source rail: VSS for NMOS, VDD for PMOS. The
# gates stand 1.1 V over the tail, past the threshold of either type, and the
# drains 1.5 V past it, so each device conducts in saturation at every corner.
LEVELS = {"TAIL": 0.5, "INP": 1.6, "INN": 1.6, "DP": 2.0, "DN": 2.0}

def cell_table(cell):
    return cell_entry(CELLS, cell)


# NETLIST
def subcircuit(netlist, cell):
    return netlist_body(netlist, cell, cell_table(cell)[1])


# capacitance touching each net, names compared as SPICE does, case aside
def net_capacitances(found, cell, nets=NETS):
    sums = {}
    for net in nets:
        touching = [value for _, first, second, value in found if net.lower() in (first.lower(), second.lower())]
        if not touching:
            raise BenchError(f"no capacitor of {cell} touches {net}")
        sums[net] = sum(touching)
    return sums


def mismatch(first, second):
    mean = (first + second) / 2
    if not mean > 0:
        raise BenchError(f"no capacitance to compare: {first} F and {second} F")
    return abs(first - second) / mean * 100


# AC DECK
# one copy per driven net
def deck(header, netlist, cell, vdd):
    kind, ports = cell_table(cell)
    lines = [f"* {cell}: capacitance of each drain and gate at {FREQUENCY:g} Hz, devices biased",
             f'.include "{header}"', f'.include "{netlist}"', f"VVDD VDD 0 dc {vdd:g}", "VVSS VSS 0 dc 0"]
    for driven in NETS:
        nodes = [f"{driven}_{port}" if port in LEVELS else port for port in ports]
        lines.append(f"X{driven} {' '.join(nodes)} {cell}")
        for port in ports:
            if port in LEVELS:
                level = LEVELS[port] if kind == "nmos" else vdd - LEVELS[port]
                ac = " ac 1" if port == driven else ""
                lines.append(f"V{driven}_{port} {driven}_{port} 0 dc {level:g}{ac}")
    lines += [".control", "set numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for net in NETS:
        name = f"c_{net.lower()}_total"
        lines += [f"let {name} = -imag(i(v{net.lower()}_{net.lower()})) / (2 * pi * {FREQUENCY:g})", f"print {name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_levels(cell, vdd):
    kind = cell_table(cell)[0]
    for port, level in LEVELS.items():
        volts = level if kind == "nmos" else vdd - level
        if not 0 < volts < vdd:
            raise BenchError(f"{port} would sit at {volts:g} V, outside the supply of {vdd:g} V")


# total capacitance of each net (F)
def read_totals(output):
    found = read_figures(output, [f"c_{net.lower()}_total" for net in NETS])
    totals = {}
    for net in NETS:
        value = found[f"c_{net.lower()}_total"]
        if not value > 0:
            raise BenchError(f"ngspice gave {net} a total capacitance of {value}")
        totals[net] = value
    return totals


# COMMAND
def run(folder, header, netlist, cell, vdd):
    sums = net_capacitances(capacitors(subcircuit(netlist, cell), cell), cell)
    check_levels(cell, vdd)
    # Make the paths whole, since ngspice runs in the work folder.
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    totals = read_totals(simulate(folder, "pair_balance", deck(header, netlist, cell, vdd)))
    return {"sums": sums, "totals": totals, "drain": mismatch(*(sums[net] for net in DRAINS)),
            "gate": mismatch(*(sums[net] for net in GATES))}


def report(result):
    for net in NETS:
        print(f"c_{net.lower()}_ff = {result['sums'][net] * 1e15:.4f}")
    print(f"drain_pct = {result['drain']:.4f}")
    print(f"gate_pct = {result['gate']:.4f}")
    for net in NETS:
        print(f"c_{net.lower()}_total_ff = {result['totals'][net] * 1e15:.4f}")


# EDGE PAIRS
def edge_pair(arguments):
    cell = arguments[0]
    numbers = cell_entry(EDGE_CELLS, cell)
    listed = ", ".join(str(number) for number in numbers)
    if len(arguments) != 2:
        raise BenchError(f"give {cell} and the number of one of its pairs, {listed}")
    if not re.fullmatch(r"[0-9]+", arguments[1]):
        raise BenchError(f"the pair number '{arguments[1]}' of {cell} is not a whole number")
    number = int(arguments[1])
    if number not in numbers:
        raise BenchError(f"{cell} has no pair {number}; it has {listed}")
    return cell, number


# port stem: port of pair k
def pair_ports(number):
    return {stem: f"{stem}{number}" for stem in EDGE_DRAINS + EDGE_GATES + ("S",)}


def edge_subcircuit(netlist, cell, number):
    ports, body = read_subcircuit(netlist, cell)
    missing = [port for port in pair_ports(number).values() if port not in ports]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)} of pair {number}")
    return body


# For each net, the capacitance to nets outside the given ones, and the
# outside net it faces most (None without any), the first by name on a tie.
def outside(found, nets, inside):
    inside = {net.lower() for net in inside}
    result = {}
    for net in nets:
        faced = {}
        for _, first, second, value in found:
            if net.lower() == first.lower():
                other = second
            elif net.lower() == second.lower():
                other = first
            else:
                continue
            if other.lower() not in inside:
                name, total = faced.get(other.lower(), (other, 0.0))
                faced[other.lower()] = (name, total + value)
        largest = max(sorted(faced), key=lambda key: faced[key][1], default=None)
        result[net] = {"sum": sum(total for _, total in faced.values()),
                       "net": faced[largest][0] if largest is not None else None,
                       "value": faced[largest][1] if largest is not None else 0.0}
    return result


def edge_run(netlist, cell, number):
    ports = pair_ports(number)
    found = capacitors(edge_subcircuit(netlist, cell, number), cell)
    nets = [ports[stem] for stem in EDGE_DRAINS + EDGE_GATES]
    sums = net_capacitances(found, cell, nets)
    return {"ports": ports, "sums": sums, "outside": outside(found, nets, list(ports.values()) + list(SUPPLIES)),
            "drain": mismatch(*(sums[ports[stem]] for stem in EDGE_DRAINS)),
            "gate": mismatch(*(sums[ports[stem]] for stem in EDGE_GATES))}


# Name each neighbour on a line without '=', since signoff takes any line of
# the form name = word for a figure without value.
def edge_report(result):
    ports = result["ports"]
    stems = EDGE_DRAINS + EDGE_GATES
    for stem in stems:
        print(f"c_{stem.lower()}_ff = {result['sums'][ports[stem]] * 1e15:.4f}")
    print(f"drain_pct = {result['drain']:.4f}")
    print(f"gate_pct = {result['gate']:.4f}")
    for stem in stems:
        faced = result["outside"][ports[stem]]
        print(f"c_{stem.lower()}_outside_ff = {faced['sum'] * 1e15:.4f}")
        largest = f"{faced['net']}, {faced['value'] * 1e15:.4f} fF" if faced["net"] else "none"
        print(f"neighbour of {ports[stem]}: {largest}")


def edge_main(arguments):
    try:
        cell, number = edge_pair(arguments)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("SIGNOFF_NETLIST not set")
        result = edge_run(netlist, cell, number)
    except BenchError as error:
        print(f"pair_balance: {error}")
        return 1
    edge_report(result)
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments and arguments[0] in EDGE_CELLS:
        return edge_main(arguments)
    return bench_main("pair_balance", arguments, CELLS, run, report)


if __name__ == "__main__":
    sys.exit(main())
