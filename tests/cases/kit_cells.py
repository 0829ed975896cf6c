import sys

import klayout.db as db

# Every top cell of a library file, or the cells placed in it where the file
# holds a single gallery cell (as the I/O library does).
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    tops = list(layout.top_cells())
    if len(tops) == 1:
        cells = [layout.cell(index) for index in tops[0].each_child_cell()]
    else:
        cells = tops
    for cell in sorted(cells, key=lambda cell: cell.name):
        print(path, cell.name)
