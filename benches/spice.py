import math
import os
import re
import subprocess
from pathlib import Path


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
