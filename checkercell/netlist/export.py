import io
from pathlib import Path

import hdl21 as h

WRITER = "hdl21"


def spice_text(module: h.Module) -> str:
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    return buffer.getvalue()


def write_cells(cells: dict[str, h.Module], folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, module in cells.items():
        path = folder / f"{name}.spice"
        path.write_text(spice_text(module))
        written.append(path)
    return written
