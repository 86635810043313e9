import argparse
import importlib
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from checkercell.kits import KITS

TOP = "unary_matrix"
GUARD_RING = "guard_ring"
DUMMY = "dummy_source"
UNARY = "current_cell"
PIECE = "source_piece"      # prefix of the binary pieces
NAMED = 3                   # slots named in one message


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    cell: str
    kind: str               # "unary", "piece" or "dummy"
    origin: tuple[int, int]
    box: db.Box


@dataclass
class Result:
    checked: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.checked) and not self.failures


# INPUTS
def load_kit(name: str):
    if name not in KITS:
        raise RingError(f"kit {name!r} is not supported, choose one of {', '.join(KITS)}")
    kit = importlib.import_module(f"checkercell.kits.{name}")
    if not hasattr(kit, "RING_CHECK"):
        raise RingError(f"kit {name} has no RING_CHECK")
    return kit


def read(path: Path) -> db.Layout:
    if not path.exists():
        raise RingError(f"{path} does not exist")
    if not path.is_file():
        raise RingError(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} cannot be read as GDS: {error}") from None
    return layout


def kind_of(name: str) -> str | None:
    if name == UNARY:
        return "unary"
    if name == DUMMY:
        return "dummy"
    if name.startswith(PIECE):
        return "piece"
    return None


def instances(layout: db.Layout, top: db.Cell) -> tuple[list[Placed], list[db.ICplxTrans]]:
    """Slots and guard rings placed directly in the top cell. Arrays count member by member."""
    slots, rings = [], []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        kind = kind_of(cell.name)
        for trans in instance.cell_inst.each_cplx_trans():
            if cell.name == GUARD_RING:
                rings.append(trans)
            elif kind:
                origin = (trans.disp.x, trans.disp.y)
                slots.append(Placed(cell.name, kind, origin, cell.bbox().transformed(trans)))
    return slots, rings


# DUMMY RING
def where(row: int, column: int) -> str:
    return f"row {row}, column {column}"


def axis(values: set[int]) -> tuple[int, int]:
    """First coordinate and pitch of one axis of the grid, the pitch 0 for a single line."""
    ordered = sorted(values)
    steps = Counter(later - earlier for earlier, later in zip(ordered, ordered[1:]))
    # The most common step is the pitch, the larger on a tie, so one slot off the grid splits a
    # step in two and is reported alone instead of shrinking the pitch.
    pitch = max(steps, key=lambda step: (steps[step], step), default=0)
    return ordered[0], pitch


def grid(slots: list[Placed], dbu: float, result: Result) -> dict[tuple[int, int], list[Placed]] | None:
    """Slots by (row, column), row 0 at the bottom, from the distinct origins."""
    x0, pitch_x = axis({slot.origin[0] for slot in slots})
    y0, pitch_y = axis({slot.origin[1] for slot in slots})
    cells = {}
    for slot in slots:
        x, y = slot.origin
        if (pitch_x and (x - x0) % pitch_x) or (pitch_y and (y - y0) % pitch_y):
            result.failures.append(f"{slot.cell} at ({x * dbu:.3f}, {y * dbu:.3f}) um is off the slot pitch of "
                                   f"{pitch_x * dbu:.3f} x {pitch_y * dbu:.3f} um")
            return None
        position = ((y - y0) // pitch_y if pitch_y else 0, (x - x0) // pitch_x if pitch_x else 0)
        cells.setdefault(position, []).append(slot)
    return cells


def beside(cells: dict[tuple[int, int], list[Placed]], row: int, column: int) -> str:
    """The first active neighbour of a position, for a message."""
    for step_row in (-1, 0, 1):
        for step_column in (-1, 0, 1):
            for slot in cells.get((row + step_row, column + step_column), []):
                if slot.kind != "dummy":
                    return f" beside the {slot.cell} at {where(row + step_row, column + step_column)}"
    return ""


def check_dummies(slots: list[Placed], dbu: float, result: Result) -> None:
    if not any(slot.kind != "dummy" for slot in slots):
        result.failures.append(f"{TOP} holds no {UNARY} and no {PIECE} slot")
        return
    cells = grid(slots, dbu, result)
    if cells is None:
        return
    rows = 1 + max(row for row, _ in cells)
    columns = 1 + max(column for _, column in cells)
    failed = len(result.failures)

    for (row, column), placed in sorted(cells.items()):
        if len(placed) > 1:
            names = ", ".join(slot.cell for slot in placed)
            result.failures.append(f"{len(placed)} slots share {where(row, column)}: {names}")

    for row in range(rows):
        for column in range(columns):
            placed = cells.get((row, column))
            outer = row in (0, rows - 1) or column in (0, columns - 1)
            if outer and placed is None:
                result.failures.append(f"no {DUMMY} at {where(row, column)} of the dummy ring")
            elif outer:
                for slot in placed:
                    if slot.kind != "dummy":
                        result.failures.append(f"{slot.cell} at {where(row, column)} lies on the dummy ring")
            elif placed is None:
                result.failures.append(f"no slot at {where(row, column)}: the grid has a hole{beside(cells, row, column)}")

    if len(result.failures) == failed:
        count = {kind: sum(slot.kind == kind for slot in slots) for kind in ("dummy", "unary", "piece")}
        _, pitch_x = axis({slot.origin[0] for slot in slots})
        _, pitch_y = axis({slot.origin[1] for slot in slots})
        result.checked.append(f"dummy ring: {rows} x {columns} slots at {pitch_x * dbu:.3f} x {pitch_y * dbu:.3f} um "
                              f"({count['unary']} {UNARY}, {count['piece']} {PIECE}*, {count['dummy']} {DUMMY}), "
                              f"every outer slot a {DUMMY}, no hole in the grid")


# GUARD RING
def shapes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int], trans: db.ICplxTrans) -> db.Region | None:
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).transformed(trans)
    return None if region.is_empty() else region


def named(slots: list[Placed], dbu: float) -> str:
    listed = ", ".join(f"{slot.cell} at ({slot.origin[0] * dbu:.3f}, {slot.origin[1] * dbu:.3f}) um"
                       for slot in slots[:NAMED])
    return listed + (", ..." if len(slots) > NAMED else "")


def hole_of(polygon: db.Polygon, number: int) -> db.Polygon:
    return db.Polygon(list(polygon.each_point_hole(number)))


def check_loop(name: str, region: db.Region, slots: list[Placed], dbu: float, result: Result) -> None:
    # Corner-touching shapes stay apart, so a ring closed only by a kissing corner is open.
    merged = region.merged(True, 0)
    if merged.count() > 1:
        result.failures.append(f"{name} of {GUARD_RING} is {merged.count()} separate polygons, expected one closed loop")
        return
    polygon = next(merged.each())
    if polygon.holes() == 0:
        result.failures.append(f"{name} of {GUARD_RING} is open: its shapes enclose no hole")
        return
    if polygon.holes() > 1:
        result.failures.append(f"{name} of {GUARD_RING} has {polygon.holes()} holes, expected one closed loop")
        return

    hole = db.Region(hole_of(polygon, 0))
    outside = [slot for slot in slots if not (db.Region(slot.box) - hole).is_empty()]
    if outside:
        result.failures.append(f"slots outside the {name} loop of {GUARD_RING} ({len(outside)}): {named(outside, dbu)}")
        return
    result.checked.append(f"{name} of {GUARD_RING}: one closed loop around all {len(slots)} slots")


def check_cuts(name: str, cuts: db.Region, joined: dict[str, db.Region], gap: float, dbu: float,
               slots: list[Placed], result: Result) -> None:
    failed = len(result.failures)
    for layer, region in joined.items():
        stray = cuts.not_inside(region).count()
        if stray:
            result.failures.append(f"{name} cuts of {GUARD_RING} outside its {layer} ({stray})")

    # Cuts are scaled by two so that half the gap is a whole database unit. Grown by that half, two
    # cuts touch when the space between them is at most the gap, and a closed chain of touching cuts
    # around every slot centre has no larger gap along the loop.
    limit = round(gap / dbu)
    grown = cuts.transformed(db.ICplxTrans(2.0)).sized(limit).merged()
    centres = [slot.box.center() * 2.0 for slot in slots]
    closed = any(all(hole_of(polygon, number).inside(centre) for centre in centres)
                 for polygon in grown.each() for number in range(polygon.holes()))
    if not closed:
        result.failures.append(f"{name} cuts of {GUARD_RING} leave a gap wider than {gap:.3f} um along the loop")

    if len(result.failures) == failed:
        result.checked.append(f"{name} of {GUARD_RING}: {cuts.count()} cuts inside {' and '.join(joined)}, "
                              f"no gap over {gap:.3f} um along the loop")


def check_guard_ring(layout: db.Layout, kit, rings: list[db.ICplxTrans], slots: list[Placed], result: Result) -> None:
    if not rings:
        result.failures.append(f"{TOP} has no {GUARD_RING} instance")
        return
    if len(rings) > 1:
        result.failures.append(f"{TOP} has {len(rings)} {GUARD_RING} instances, expected one")
        return
    spec = kit.RING_CHECK
    cell = layout.cell(GUARD_RING)

    regions = {}
    for name in (*spec["conductors"], *spec["contacts"]):
        region = shapes(layout, cell, kit.LAYERS[name], rings[0])
        if region is None:
            layer, datatype = kit.LAYERS[name]
            result.failures.append(f"{GUARD_RING} has no shapes on {name} ({layer}/{datatype})")
        else:
            regions[name] = region

    for name in spec["conductors"]:
        if name in regions:
            check_loop(name, regions[name], slots, layout.dbu, result)
    for name, layers in spec["contacts"].items():
        if name in regions:
            joined = {layer: regions[layer] for layer in layers if layer in regions}
            check_cuts(name, regions[name], joined, spec["gap"], layout.dbu, slots, result)


# CHECK
def check(kit_name: str, path: Path) -> Result:
    kit = load_kit(kit_name)
    layout = read(Path(path))
    top = layout.cell(TOP)
    if top is None:
        raise RingError(f"{path} has no cell {TOP}")

    result = Result()
    slots, rings = instances(layout, top)
    check_guard_ring(layout, kit, rings, slots, result)
    check_dummies(slots, layout.dbu, result)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.checks.rings",
                                     description=f"guard ring and dummy ring of {TOP} in a built GDS")
    parser.add_argument("kit", help=", ".join(KITS))
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    print(f"rings of {TOP} in {args.gds} for {args.kit}")
    try:
        result = check(args.kit, args.gds)
    except RingError as error:
        print(f"error: {error}", file=sys.stderr)
        print("rings: not checked, failed", file=sys.stderr)
        return 1
    for line in result.checked:
        print(f"ok: {line}")
    for line in result.failures:
        print(f"error: {line}", file=sys.stderr)
    if not result.passed:
        print("rings: failed", file=sys.stderr)
        return 1
    print("rings: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
