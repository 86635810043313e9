"""Build the netlists and layouts of one kit: python -m checkercell.build KIT FOLDER."""
import argparse
import sys
from pathlib import Path

from checkercell import kits, layout
from checkercell.netlist import cells, export


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.build")
    parser.add_argument("kit", help="kit name")
    parser.add_argument("folder", type=Path, help="output folder, such as build/sky130")
    parser.add_argument("--netlist-only", action="store_true", help="write the SPICE netlists only")
    args = parser.parse_args(argv)

    try:
        kits.load(args.kit)
    except kits.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # NETLISTS
    modules = cells.build(args.kit)
    for path in export.write_cells(modules, args.folder / "netlist"):
        print(f"netlist {path} ({export.WRITER})")
    if args.netlist_only:
        return 0

    # LAYOUTS
    gds_folder = args.folder / "gds"
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name, (drawn, top) in layout.draw(args.kit).items():
        path = gds_folder / f"{name}.gds"
        layout.write(drawn, top, path)
        print(f"layout {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
