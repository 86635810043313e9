import argparse
import sys
from pathlib import Path

from checkercell import kits, layout, sequence, sizing
from checkercell.config import TRIMDAC8, ConfigError, DacConfig
from checkercell.model import placement
from checkercell.netlist import cells, export


def split(text: str) -> tuple[int, int]:
    unary, colon, binary = text.partition(":")
    if not colon or not unary.isdigit() or not binary.isdigit():
        raise argparse.ArgumentTypeError(f"split {text!r} is not of the form UNARY:BINARY, such as 5:3")
    return int(unary), int(binary)


def parse(argv) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python -m checkercell.build")
    parser.add_argument("kit", help="kit name")
    parser.add_argument("folder", type=Path, help="output folder, such as build/sky130")
    parser.add_argument("--bits", type=int, default=TRIMDAC8["bits"], help="resolution (default %(default)s)")
    parser.add_argument("--split", type=split, default=(TRIMDAC8["unary_bits"], TRIMDAC8["binary_bits"]),
                        help="unary:binary bits (default 5:3)")
    parser.add_argument("--unit-current-na", type=float, default=TRIMDAC8["unit_current"] * 1e9,
                        help="one LSB in nA (default %(default)g)")
    parser.add_argument("--sequence", default=TRIMDAC8["sequence"], help="switching sequence (default %(default)s)")
    parser.add_argument("--netlist-only", action="store_true", help="write the SPICE netlists only")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = parse(argv)
    try:
        kits.load(args.kit)
        config = DacConfig(kit=args.kit, bits=args.bits, unary_bits=args.split[0], binary_bits=args.split[1],
                           unit_current=args.unit_current_na * 1e-9, sequence=args.sequence)
        sizing.check(config, kits.load(config.kit))
    except (kits.KitError, ConfigError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"configuration {config}")

    # PLACEMENT
    path = placement.write(sequence.placement(config), config.unary_weight, args.folder / "placement.csv")
    print(f"placement {path} ({config.sequence})")

    # NETLISTS
    modules = cells.build(config)
    for path in export.write_cells(modules, args.folder / "netlist"):
        print(f"netlist {path} ({export.WRITER})")
    if args.netlist_only:
        return 0

    # LAYOUTS
    gds_folder = args.folder / "gds"
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name, (drawn, top) in layout.draw(config).items():
        path = gds_folder / f"{name}.gds"
        layout.write(drawn, top, path)
        print(f"layout {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
