import sys
from dataclasses import dataclass
from pathlib import Path

from checkercell.config import SEQUENCES

RING = 1                    # dummy slots around the active grid


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    row: int                # in the whole grid, dummy ring included, 0 at the bottom
    column: int             # 0 at the left
    kind: str               # "unary", "piece" or "dummy"
    index: int = -1         # thermometer index of a unary cell
    weight: int = 0         # source weight of a binary piece
    piece: int = -1         # position of the piece in its source's stack, 0 at VDD


@dataclass(frozen=True)
class Placement:
    rows: int
    columns: int
    sequence: str
    slots: tuple[Slot, ...]

    def at(self, row: int, column: int) -> Slot:
        for slot in self.slots:
            if (slot.row, slot.column) == (row, column):
                return slot
        raise PlacementError(f"no slot at row {row}, column {column}")

    def unary(self) -> list[Slot]:
        """Unary cells in thermometer order."""
        return sorted((slot for slot in self.slots if slot.kind == "unary"), key=lambda slot: slot.index)

    def pieces(self, weight: int) -> list[Slot]:
        """The pieces of one binary source, from VDD down to the one with the cascode."""
        found = [slot for slot in self.slots if slot.kind == "piece" and slot.weight == weight]
        return sorted(found, key=lambda slot: slot.piece)

    def grid(self) -> str:
        """The grid as seen from above, top row first: thermometer indices, binary pieces as weight and
        letter (4a is the first piece of the 4-LSB source), dummies as a dot."""
        header = "| Row | " + " | ".join(f"c{column}" for column in range(self.columns)) + " |"
        lines = [header, "|---" * (self.columns + 1) + "|"]
        for row in reversed(range(self.rows)):
            marks = []
            for column in range(self.columns):
                slot = self.at(row, column)
                marks.append({"unary": str(slot.index), "piece": f"{slot.weight}{chr(ord('a') + slot.piece)}",
                              "dummy": "."}[slot.kind])
            lines.append(f"| r{row} | " + " | ".join(marks) + " |")
        return "\n".join(lines) + "\n"

    def table(self) -> str:
        lines = ["| Slot | Row | Column | Cell | Thermometer index | Binary piece |", "|---|---|---|---|---|---|"]
        for slot in sorted(self.slots, key=lambda slot: (slot.row, slot.column)):
            cell = {"unary": "current_cell", "piece": f"unit_source_{slot.weight} piece", "dummy": "dummy_source"}
            index = str(slot.index) if slot.kind == "unary" else ""
            piece = f"{slot.weight} LSB, {slot.piece + 1} of {8 // slot.weight}" if slot.kind == "piece" else ""
            lines.append(f"| r{slot.row}c{slot.column} | {slot.row} | {slot.column} | {cell[slot.kind]} | {index} | {piece} |")
        return "\n".join(lines) + "\n"


# GEOMETRY OF THE ACTIVE GRID
def _centre(rows: int, columns: int) -> tuple[float, float]:
    return (rows - 1) / 2, (columns - 1) / 2


def _mirror(position: tuple[int, int], rows: int, columns: int) -> tuple[int, int]:
    """The slot opposite position through the centre of the grid."""
    return rows - 1 - position[0], columns - 1 - position[1]


def _distance(position: tuple[int, int], rows: int, columns: int) -> float:
    middle_row, middle_column = _centre(rows, columns)
    return (position[0] - middle_row) ** 2 + (position[1] - middle_column) ** 2


# BINARY PIECES
def binary_slots(rows: int, columns: int, weights: tuple[int, ...]) -> dict[tuple[int, int], tuple[int, int]]:
    """Active slots of the binary pieces, as (row, column): (weight, piece).

    The pieces fill the two middle rows. Pairs of slots mirrored through the centre are taken from the
    centre outwards, the heaviest source first, so every source's pieces sit about the centre and a
    linear gradient cancels in each. A source's series order runs along the lower middle row from the
    left and back along the upper one, so its links stay in the channel between the two rows.
    """
    if rows % 2 or columns % 2:
        raise PlacementError(f"an active grid of {rows} x {columns} has no middle pair of rows and columns")
    lower = rows // 2 - 1
    pairs = sorted(((lower, column), _mirror((lower, column), rows, columns)) for column in range(columns))
    pairs.sort(key=lambda pair: _distance(pair[0], rows, columns))
    needed = sum(8 // weight for weight in weights)
    if needed > 2 * columns:
        raise PlacementError(f"{needed} binary pieces do not fit the {2 * columns} slots of the middle rows")

    taken = {}
    for weight in sorted(weights, reverse=True):
        chosen = [slot for pair in pairs[:8 // weight // 2] for slot in pair]
        pairs = pairs[8 // weight // 2:]
        chosen.sort(key=lambda slot: (slot[0], slot[1] if slot[0] == lower else -slot[1]))
        for piece, slot in enumerate(chosen):
            taken[slot] = (weight, piece)
    return taken


# SEQUENCES
def _raster(free: list[tuple[int, int]], rows: int, columns: int) -> list[tuple[int, int]]:
    return sorted(free)


def _symmetric(free: list[tuple[int, int]], rows: int, columns: int) -> list[tuple[int, int]]:
    """Outward from the centre, each slot followed by its mirror through the centre."""
    order, left = [], set(free)
    for slot in sorted(free, key=lambda slot: (_distance(slot, rows, columns), slot)):
        if slot not in left:
            continue
        left.discard(slot)
        order.append(slot)
        mirror = _mirror(slot, rows, columns)
        if mirror in left:
            left.discard(mirror)
            order.append(mirror)
    return order


def _quadrant(slot: tuple[int, int], rows: int, columns: int) -> int:
    middle_row, middle_column = _centre(rows, columns)
    return (2 if slot[0] > middle_row else 0) + (1 if slot[1] > middle_column else 0)


def _hierarchical_symmetric(free: list[tuple[int, int]], rows: int, columns: int) -> list[tuple[int, int]]:
    """Each quadrant is taken outward from the centre, and the quadrants take turns, diagonal
    partners first (lower left, upper right, lower right, upper left), so every four cells are
    symmetrical between the quadrants as well as within them."""
    quadrants = {quadrant: [] for quadrant in range(4)}
    for slot in sorted(free, key=lambda slot: (_distance(slot, rows, columns), slot)):
        quadrants[_quadrant(slot, rows, columns)].append(slot)
    order = []
    turn = (0, 3, 1, 2)
    while any(quadrants.values()):
        for quadrant in turn:
            if quadrants[quadrant]:
                order.append(quadrants[quadrant].pop(0))
    return order


def _segmented_antisymmetric(free: list[tuple[int, int]], rows: int, columns: int) -> list[tuple[int, int]]:
    """Four segments along the rows, each a quarter of the columns. Segments of opposite average error
    take turns (first and third, then second and fourth, as in 1, 3, 2, 4), and each segment is walked
    antisymmetrically: its slots alternate between its two corner ends towards its middle. The first two
    segments start at their lower left end and the last two at their upper right end, so the cells that
    follow one another in the order also alternate between the bottom and the top rows, and a gradient
    across the rows cancels within each group of four instead of adding up over it."""
    segments = {segment: [] for segment in range(4)}
    for slot in free:
        segments[min(3, slot[1] * 4 // columns)].append(slot)
    for segment, slots in segments.items():
        ordered = sorted(slots, reverse=segment in (2, 3))
        walked = []
        while ordered:
            walked.append(ordered.pop(0))
            if ordered:
                walked.append(ordered.pop())
        segments[segment] = walked
    order = []
    turn = (0, 2, 1, 3)
    while any(segments.values()):
        for segment in turn:
            if segments[segment]:
                order.append(segments[segment].pop(0))
    return order


ORDERS = {
    "raster": _raster,
    "symmetric": _symmetric,
    "hierarchical_symmetric": _hierarchical_symmetric,
    "segmented_antisymmetric": _segmented_antisymmetric,
}
assert set(ORDERS) == set(SEQUENCES)


# PLACER
def active_grid(unary_cells: int, weights: tuple[int, ...]) -> tuple[int, int]:
    """Rows and columns of the active grid: 6 by 8 for the trim DAC."""
    needed = unary_cells + sum(8 // weight for weight in weights)
    for rows, columns in ((6, 8), (8, 8), (8, 12), (12, 12), (12, 16)):
        if rows * columns >= needed:
            return rows, columns
    raise PlacementError(f"{needed} active slots need a grid larger than 12 x 16")


def place(unary_cells: int, weights: tuple[int, ...], sequence: str) -> Placement:
    if sequence not in ORDERS:
        raise PlacementError(f"unknown sequence {sequence!r}, choose one of {', '.join(ORDERS)}")
    rows, columns = active_grid(unary_cells, weights)
    binary = binary_slots(rows, columns, weights)
    free = [(row, column) for row in range(rows) for column in range(columns)
            if (row, column) not in binary and not rows // 2 - 1 <= row <= rows // 2]
    order = ORDERS[sequence](free, rows, columns)
    if len(order) != len(free) or len(order) < unary_cells:
        raise PlacementError(f"{sequence} placed {len(order)} of {len(free)} slots for {unary_cells} unary cells")

    slots = []
    for row in range(rows + 2 * RING):
        for column in range(columns + 2 * RING):
            position = (row - RING, column - RING)
            if position in binary:
                weight, piece = binary[position]
                slots.append(Slot(row, column, "piece", weight=weight, piece=piece))
            elif position in order[:unary_cells]:
                slots.append(Slot(row, column, "unary", index=order.index(position)))
            else:
                slots.append(Slot(row, column, "dummy"))
    return Placement(rows + 2 * RING, columns + 2 * RING, sequence, tuple(slots))


def placement(config) -> Placement:
    return place(config.unary_cells, config.binary_weights, config.sequence)


# ORDERS FOR THE NOTE
ORDERS_NOTE = Path(__file__).resolve().parents[1] / "doc" / "sequence_orders.md"


def orders_note(unary_cells: int, weights: tuple[int, ...]) -> str:
    parts = ["<!-- Generated by python -m checkercell.sequence from checkercell/sequence.py. Do not edit. -->",
             "# Switching sequences on the built grid", ""]
    for name in ORDERS:
        parts += [f"## {name}", "", place(unary_cells, weights, name).grid()]
    return "\n".join(parts)


def main(argv=None) -> int:
    from checkercell.config import TRIMDAC8

    weights = tuple(2 ** bit for bit in range(TRIMDAC8["binary_bits"]))
    text = orders_note(2 ** TRIMDAC8["unary_bits"] - 1, weights)
    ORDERS_NOTE.write_text(text)
    print(f"wrote {ORDERS_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
