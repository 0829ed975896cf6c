import math
import os
import re
import subprocess
from pathlib import Path

# Suffixes as SPICE reads them, case aside, so a bare F is femto.
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:([fpanu])f?)?", re.IGNORECASE)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# The ports of the extracted subcircuit, which must be the bench's.
def check_ports(netlist, cell, ports):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if words[2:] != list(ports):
                raise BenchError(f"{cell} has the ports {' '.join(words[2:])}, not {' '.join(ports)}")
            return
    raise BenchError(f"{netlist} has no subcircuit {cell}")


# Runs NAME.sp in the folder and keeps its output in NAME.out. Any error
# that ngspice prints voids the run, as it does in signoff.
def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run: {error}")
    (Path(folder) / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode}, see {folder}/{name}.out")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}")
    return result.stdout


# printed vectors, all finite
def read_figures(output, names):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read {match.group(1)} in '{line.strip()}'")
            if not math.isfinite(value):
                raise BenchError(f"ngspice gave {match.group(1)} = {value}")
            found[match.group(1)] = value
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no {name}")
    return found


# what a bench holds for the named cell
def cell_entry(cells, cell):
    if cell not in cells:
        raise BenchError(f"no cell {cell}; the bench knows {', '.join(cells)}")
    return cells[cell]


# A bench of one cell, as signoff runs it: the cell named on the command
# line and the work folder, header, netlist and supply of the corner.
def cell_inputs(arguments, cells):
    if len(arguments) != 1:
        raise BenchError("give one cell, one of " + ", ".join(cells))
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return (arguments[0], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], supply())


# Supply of the corner from SIGNOFF_VDD, in volts.
def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD is {text}, not a supply in volts")
    return vdd


# EXTRACTED NETLIST
# ports and lines of a subcircuit, continuations joined
def read_subcircuit(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:
                ports, body = words[2:], []
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line.strip())
    if ports is None:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    raise BenchError(f"the subcircuit {cell} in {netlist} has no .ends")


# subcircuit lines of a cell with exactly the given ports
def netlist_body(netlist, cell, ports):
    found, body = read_subcircuit(netlist, cell)
    if found != ports:
        raise BenchError(f"{cell} has the ports {' '.join(found)}, not {' '.join(ports)}")
    return body


def capacitance(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
    return value if math.isfinite(value) and value >= 0 else None


# capacitors as (name, net, net, farads)
def capacitors(body, cell):
    found = []
    for line in body:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        # Refuse any field after the value, since a multiplier or model there would change it.
        if len(words) != 4:
            raise BenchError(f"cannot read the capacitor '{line}' of {cell}: it takes two nets and a value")
        value = capacitance(words[3])
        if value is None:
            raise BenchError(f"cannot read the value {words[3]} of the capacitor '{line}' of {cell}")
        found.append((words[0], words[1], words[2], value))
    return found


# COMMAND
# figures, then every failure; exit 1 on a failure or an error
def bench_main(name, arguments, cells, measure, report, failures=lambda result: []):
    try:
        cell, folder, header, netlist, vdd = cell_inputs(arguments, cells)
        result = measure(folder, header, netlist, cell, vdd)
    except BenchError as error:
        print(f"{name}: {error}")
        return 1
    report(result)
    found = failures(result)
    for failure in found:
        print(f"{name}: {failure}")
    return 1 if found else 0
