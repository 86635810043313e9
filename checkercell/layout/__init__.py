import importlib

import klayout.db as db


PARTS = {
    "sky130": ("sky130", "sky130_steering", "sky130_bias", "sky130_logic", "sky130_matrix", "sky130_block"),
    "sg13g2": ("sg13g2", "sg13g2_steering", "sg13g2_bias", "sg13g2_logic", "sg13g2_matrix", "sg13g2_block"),
}


def draw(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    """Every drawn cell of the configuration, each in a layout of its own, by cell name."""
    drawn = {}
    for part in PARTS[config.kit]:
        drawn.update(importlib.import_module(f"checkercell.layout.{part}").draw_all(config))
    return drawn


def write(layout: db.Layout, cell: db.Cell, path) -> None:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
