import klayout.db as db


def read_cell(path, name, error):
    """(layout, cell) of one cell of a GDS file, or the error class raised with the reason."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} is not a readable layout: {reason}") from None
    if not layout.has_cell(name):
        raise error(f"{path} holds no cell {name}")
    return layout, layout.cell(name)
