import sys
from pathlib import Path

from spice import BenchError, bench_main, cell_entry, capacitors, netlist_body, read_figures, simulate

# cell: device type, ports
CELLS = {
    "pair_n_in": ("nmos", "INP INN DP DN TAIL VSS".split()),
    "pair_p_in": ("pmos", "INP INN DP DN TAIL VDD VSS".split()),
}
DRAINS = ("DP", "DN")
GATES = ("INP", "INN")
NETS = DRAINS + GATES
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
def net_capacitances(found, cell):
    sums = {}
    for net in NETS:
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


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    return bench_main("pair_balance", arguments, CELLS, run, report)


if __name__ == "__main__":
    sys.exit(main())
