import os
import sys

from spice import BenchError, capacitors, netlist_body

PORTS = "SIG AGG VSS".split()
CELLS = ("sense_route", "open_route")
SIGNAL = "SIG"
NEIGHBOURS = {"agg": "AGG", "shield": "VSS"}  # figure name: net


# Capacitance (F) of the signal to each neighbour, summed over every
# capacitor between the two nets, names compared case aside. No capacitor
# between SIG and AGG is a coupling of zero, but a signal with no capacitor
# to VSS means the netlist is not the one meant.
def couplings(found, cell):
    signal = SIGNAL.lower()
    if not any(signal in (first.lower(), second.lower()) for _, first, second, _ in found):
        raise BenchError(f"no capacitor of {cell} touches {SIGNAL}")
    result = {}
    for figure, net in NEIGHBOURS.items():
        pair = {signal, net.lower()}
        result[figure] = sum(value for _, first, second, value in found
                             if {first.lower(), second.lower()} == pair)
    if not result["shield"] > 0:
        raise BenchError(f"{cell} has no capacitance between {SIGNAL} and VSS")
    return result


def run(netlist, cell):
    if cell not in CELLS:
        raise BenchError(f"no cell {cell}; the bench knows {', '.join(CELLS)}")
    return couplings(capacitors(netlist_body(netlist, cell, PORTS), cell), cell)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print(f"route: give one cell, one of {', '.join(CELLS)}")
        return 2
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("route: SIGNOFF_NETLIST not set")
        return 2
    try:
        result = run(netlist, arguments[0])
    except BenchError as error:
        print(f"route: {error}")
        return 1
    for figure in NEIGHBOURS:
        print(f"c_{figure}_ff = {result[figure] * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
