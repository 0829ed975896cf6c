import sys
from pathlib import Path

from spice import BenchError, bench_main, cell_entry, check_ports as check_subcircuit, read_figures, simulate

# cell: device type, ports, input common mode (V), load (ohm)
CELLS = {
    "pair_n_in": ("nmos", "INP INN DP DN TAIL VSS".split(), 1.35, 100e3),
    "pair_p_in": ("pmos", "INP INN DP DN TAIL VDD VSS".split(), 0.45, 30e3),
}
DRAINS = ("DP", "DN")
TAIL_CURRENT = 20e-6  # A

# With 10 uA a side the loads put the NMOS drains 1.0 V under VDD and the
# PMOS drains 0.3 V over VSS. Each drain then stays at least 0.15 V beyond
# its gate, so the devices are saturated whatever their threshold.
DRAIN_MARGIN = 0.0  # V, least drain-gate voltage

LOOP_GAIN = 1e5  # V/V, from V(DP) - V(DN) onto V(INP) - V(INN)

# The loop drives the input difference through a tanh bounded at 0.1 V.
# Unbounded, the operating point of pair_p_in at ss_hot settled with the
# gates at tens of kV. An offset past the bound leaves DP - DN unnulled and fails
# the residual check.
LOOP_RANGE = 0.1  # V
GAIN_STEP = 1e-3  # V, each way around the offset with the loop open
RESIDUAL_LIMIT = 1e-6  # V, input-referred

NAMES = ("vin", "vout", "vtail", "vdp", "vdn", "vinp", "vinn", "vout_high", "vout_low")


def cell_table(cell):
    return cell_entry(CELLS, cell)


def check_ports(netlist, cell):
    check_subcircuit(netlist, cell, cell_table(cell)[1])


# DECK
# The behavioural sources close a loop from V(DP) - V(DN) onto the input
# difference around the common mode. This is negative feedback because INP
# drives DP and a rising gate lowers its own drain in both types. The loop is then opened at the offset found and the input
# moved by GAIN_STEP each way for the gain.
def deck(header, netlist, cell, vdd):
    kind, ports, common_mode, load = cell_table(cell)
    if kind == "nmos":
        bias = [f"ITAIL TAIL VSS dc {TAIL_CURRENT:g}", f"RDP VDD DP {load:g}", f"RDN VDD DN {load:g}"]
    else:
        bias = [f"ITAIL VDD TAIL dc {TAIL_CURRENT:g}", f"RDP DP VSS {load:g}", f"RDN DN VSS {load:g}"]
    difference = f"({LOOP_RANGE:g} * tanh(v(LOOP) * (v(DP) - v(DN)) / {LOOP_RANGE:g}) + v(NULL) + v(STEP))"
    lines = [f"* {cell}: input offset at {common_mode:g} V common mode, {TAIL_CURRENT * 1e6:g} uA tail",
             f'.include "{header}"', f'.include "{netlist}"', f"X1 {' '.join(ports)} {cell}",
             f"VVDD VDD 0 dc {vdd:g}", "VVSS VSS 0 dc 0", *bias, f"VCM CM 0 dc {common_mode:g}",
             f"VLOOP LOOP 0 dc {LOOP_GAIN:g}", "VNULL NULL 0 dc 0", "VSTEP STEP 0 dc 0",
             f"BINP INP CM V = {difference} / 2", f"BINN INN CM V = -{difference} / 2",
             ".control", "set numdgt=10",
             "op", "let vin = v(INP) - v(INN)", "let vout = v(DP) - v(DN)", "let vtail = v(TAIL)",
             "let vdp = v(DP)", "let vdn = v(DN)", "let vinp = v(INP)", "let vinn = v(INN)",
             "print vin vout vtail vdp vdn vinp vinn",
             "alter vloop dc = 0", "alter vnull dc = vin"]
    for side, step in (("high", GAIN_STEP), ("low", -GAIN_STEP)):
        lines += [f"alter vstep dc = {step:g}", "op", f"let vout_{side} = v(DP) - v(DN)", f"print vout_{side}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
# drain current of each side from its load (A)
def drain_currents(cell, figures, vdd):
    kind, _, _, load = cell_table(cell)
    drains = {"DP": figures["vdp"], "DN": figures["vdn"]}
    if kind == "nmos":
        return {name: (vdd - level) / load for name, level in drains.items()}
    return {name: level / load for name, level in drains.items()}


# voltages as magnitudes, positive in the device's own sense
def operating_point(cell, figures, vdd):
    kind = cell_table(cell)[0]
    sign = 1 if kind == "nmos" else -1
    gates = {"DP": figures["vinp"], "DN": figures["vinn"]}
    drains = {"DP": figures["vdp"], "DN": figures["vdn"]}
    tail = figures["vtail"]
    if not 0 < tail < vdd:
        raise BenchError(f"TAIL sits at {tail:.4f} V, outside the supply of {vdd:g} V")
    return {"vgs": {name: sign * (gates[name] - tail) for name in DRAINS},
            "vds": {name: sign * (drains[name] - tail) for name in DRAINS},
            "vdg": {name: sign * (drains[name] - gates[name]) for name in DRAINS},
            "currents": drain_currents(cell, figures, vdd)}


def open_loop_gain(figures):
    gain = (figures["vout_low"] - figures["vout_high"]) / (2 * GAIN_STEP)
    if not gain > 0:
        raise BenchError(f"the open-loop gain from INP - INN to DP - DN is {gain:.4g}, so INP does not drive DP "
                         f"of an amplifying pair")
    return gain


def residual(figures, gain):
    return figures["vout"] / gain


def failures(result):
    found = []
    if not abs(result["residual"]) <= RESIDUAL_LIMIT:
        found.append(f"the output difference left at the offset is {result['residual'] * 1e6:.4f} uV at the input, "
                     f"over {RESIDUAL_LIMIT * 1e6:g} uV")
    for name in DRAINS:
        margin = result["point"]["vdg"][name]
        if not margin >= DRAIN_MARGIN:
            found.append(f"{name} stands {margin:.4f} V beyond its gate, under the {DRAIN_MARGIN:g} V "
                         f"that keeps the device saturated")
    return found


# COMMAND
def run(folder, header, netlist, cell, vdd):
    cell_table(cell)
    check_ports(netlist, cell)
    # Make the paths whole, since ngspice runs in the work folder.
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    figures = read_figures(simulate(folder, "pair_offset", deck(header, netlist, cell, vdd)), NAMES)
    gain = open_loop_gain(figures)
    return {"offset": figures["vin"], "gain": gain, "residual": residual(figures, gain),
            "tail": figures["vtail"], "point": operating_point(cell, figures, vdd)}


def report(result):
    point = result["point"]
    for name in DRAINS:
        key = name.lower()
        print(f"id_{key}_ua = {point['currents'][name] * 1e6:.4f}")
        print(f"vgs_{key}_v = {point['vgs'][name]:.4f}")
        print(f"vds_{key}_v = {point['vds'][name]:.4f}")
        print(f"vdg_{key}_v = {point['vdg'][name]:.4f}")
    print(f"vtail_v = {result['tail']:.4f}")
    print(f"gain_vv = {result['gain']:.4f}")
    print(f"residual_uv = {result['residual'] * 1e6:.4f}")
    print(f"offset_mv = {result['offset'] * 1e3:.4f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    return bench_main("pair_offset", arguments, CELLS, run, report, failures)


if __name__ == "__main__":
    sys.exit(main())
