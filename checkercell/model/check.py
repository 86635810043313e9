import argparse
import sys
from pathlib import Path

import numpy as np

from checkercell.kits import KITS
from checkercell.model import field, linearity, placement

ROOT = Path(__file__).resolve().parents[2]
SPAN = 0.05                 # linear gradient end to end across the active slots
LIMIT = 0.5                 # LSB


def figures(table: placement.Table, span: float = SPAN) -> dict[str, tuple[float, int]]:
    """Worst |INL| in LSB and the step where it falls, for the gradient along each direction in turn."""
    found = {}
    for direction in field.DIRECTIONS:
        gradient = field.linear(direction, span, table.rows, table.columns)
        currents = 1 + field.slot_errors(gradient, table.unary)
        values = linearity.inl(currents, table.unary_weight)
        step = int(np.argmax(np.abs(values)))
        found[direction] = (float(values[step]), step)
    return found


def worst(found: dict[str, tuple[float, int]]) -> str:
    """The direction of the greatest |INL|, the first of equals."""
    if not found:
        raise linearity.ModelError("no direction to take the worst of")
    return max(found, key=lambda direction: abs(found[direction][0]))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.model.check",
                                     description="INL of the built switching sequence under a linear gradient")
    parser.add_argument("kit", help=", ".join(KITS))
    parser.add_argument("--table", type=Path, help="placement table (default build/<kit>/placement.csv)")
    parser.add_argument("--span", type=float, default=SPAN, help="gradient end to end (default %(default)s)")
    args = parser.parse_args(argv)
    if args.kit not in KITS:
        print(f"error: kit {args.kit!r} is not supported, choose one of {', '.join(KITS)}", file=sys.stderr)
        print("sequence: not checked, failed", file=sys.stderr)
        return 1
    path = args.table or ROOT / "build" / args.kit / "placement.csv"

    try:
        table = placement.read(path)
        found = figures(table, args.span)
        direction = worst(found)
    except (placement.TableError, linearity.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("sequence: not checked, failed", file=sys.stderr)
        return 1

    print(f"sequence {table.sequence} of {args.kit} from {path}: {len(table.unary)} unary cells of "
          f"{table.unary_weight} LSB on {table.rows} x {table.columns} active slots, "
          f"gradient {args.span * 100:g} % end to end")
    for name, (value, step) in found.items():
        print(f"inl_{name}_lsb = {value:+.4f} (step {step})")
    value = found[direction][0]
    if abs(value) > LIMIT:
        print(f"error: INL {value:+.4f} LSB along the {direction} exceeds {LIMIT} LSB", file=sys.stderr)
        print("sequence: failed", file=sys.stderr)
        return 1
    print(f"worst {value:+.4f} LSB along the {direction}, within {LIMIT} LSB")
    print("sequence: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
