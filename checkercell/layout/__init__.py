import importlib

import klayout.db as db


def draw(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    """Every drawn cell of the configuration, each in a layout of its own, by cell name."""
    module = importlib.import_module(f"checkercell.layout.{config.kit}")
    return module.draw_all(config)


def write(layout: db.Layout, cell: db.Cell, path) -> None:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
