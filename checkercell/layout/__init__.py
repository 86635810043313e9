import importlib

import klayout.db as db


def draw(kit_name: str) -> dict[str, tuple[db.Layout, db.Cell]]:
    """Every drawn cell of the kit, each in a layout of its own, by cell name."""
    module = importlib.import_module(f"checkercell.layout.{kit_name}")
    return module.draw_all()


def write(layout: db.Layout, cell: db.Cell, path) -> None:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
