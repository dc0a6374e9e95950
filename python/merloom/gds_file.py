"""Reading one merloom GDS file for a check: its single top cell, or a clear error."""

import pathlib

import klayout.db as db

# A GDS stream opens with a HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"


def read_one_top_cell(path, name, error, missing_hint=""):
    """(layout, cell) of the GDS at `path`, whose one top cell must be named `name`.

    `error` is the calling check's exception class, so that each check reports in its own name.
    KLayout reads many formats by their content; a check reads GDS, so the file must start as one.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS{missing_hint}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise error(f"{path}: not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise error(f"{path}: not a readable GDS: {err}") from None
    tops = [c.name for c in layout.top_cells()]
    if not tops:
        raise error(f"{path}: no top cell (an empty GDS)")
    if tops != [name]:
        raise error(f"{path}: top cells {tops}; expected the one top cell {name!r}")
    return layout, layout.cell(name)
