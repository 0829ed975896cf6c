import os
import sys
from decimal import Decimal

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDS stream


# A check exits 1 on a violation and 2 when it cannot run. Python exits 1
# on an uncaught exception, which would read as a violation, so a crash
# exits 2 after the usual traceback. Returns the check's stop().
def exits_of(check):
    def crash(kind, error, trace):
        sys.__excepthook__(kind, error, trace)
        print(f"{check}: cannot run: {kind.__name__}: {error}", flush=True)
        sys.stderr.flush()
        os._exit(2)

    def stop(message):
        print(f"{check}: {message}")
        sys.exit(2)

    sys.excepthook = crash
    return stop


# The layout of a GDS file, or the reason it cannot be read, as
# (layout, None) or (None, message).
def read_gds(path):
    if not os.path.isfile(path):
        return None, f"no file {path}"

    # KLayout also reads OASIS, CIF, DXF and Magic files, so check the GDS
    # header before handing the file over.
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        return None, f"cannot read {path}: {error.strerror}"
    if header != GDS_HEADER:
        return None, f"{path} is not a GDS file"

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return None, f"cannot read {path}: {str(error).splitlines()[0]}"
    return layout, None


# The cell named on the command line, or else the file's one top cell, as
# (cell, None) or (None, message).
def pick_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            return None, f"no cell {name} in {path}"
        return cell, None
    tops = list(layout.top_cells())
    if not tops:
        return None, f"{path} holds no top cell"
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:5])
        more = ", ..." if len(tops) > 5 else ""
        return None, f"{path} holds {len(tops)} top cells ({names}{more}): name one"
    return tops[0], None


# The layout and cell named by a command line FILE.gds [CELL].
def command_line_cell(script, stop):
    if len(sys.argv) not in (2, 3):
        stop(f"usage: {script} FILE.gds [CELL]")
    path = sys.argv[1]
    layout, problem = read_gds(path)
    if problem:
        stop(problem)
    cell, problem = pick_cell(layout, path, sys.argv[2] if len(sys.argv) == 3 else None)
    if problem:
        stop(problem)
    return layout, cell


# The shapes of one layer in a cell and all below it, flat.
def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# A length in dbu as um, in full where it falls off the nm grid (centres of
# shapes with an odd size in dbu fall on half a dbu).
def microns(value, dbu):
    value = Decimal(repr(value)) * Decimal(repr(dbu))
    if value == value.quantize(Decimal("0.001")):
        return f"{value:.3f}"
    return f"{value.normalize():f}"


def point(x, y, dbu):
    return f"({microns(x, dbu)}, {microns(y, dbu)}) um"
