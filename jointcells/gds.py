"""GDS output that is the same bytes for the same layout."""

from pathlib import Path

import klayout.db as db


def write(layout, cell, path):
    """Write one cell and its subcells, without time stamps or PCell context."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path
