import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDS stream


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
