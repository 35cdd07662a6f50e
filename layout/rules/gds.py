# GDS reading for the rule scripts

import klayout.db as db


def top_cell(path, top_name, fail):
    """The layout and its one top cell (or the named one); fail() is called with the reason."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"can't read {path}: {error}")
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        fail(f"{path} needs exactly one top cell{f' named {top_name}' if top_name else ''}; it has {names}")
    return layout, tops[0]
