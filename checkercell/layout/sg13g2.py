import math
import sys
from dataclasses import replace

import klayout.db as db

from checkercell import kits
from checkercell.kits import sg13g2 as kit
from checkercell.netlist.cells import source_name
from checkercell import sizing
from checkercell.sizing import source_geometry

DBU = 0.001                 # um per layout unit
EAST, WEST, NORTH, SOUTH = "east", "west", "north", "south"
FACING_Y = (NORTH, SOUTH)


# UNITS AND RULES
def _um(value: float) -> int:
    return round(value / DBU)


def _rule(name: str) -> int:
    return _um(kit.RULES[name])


def _area_rule(name: str) -> int:
    return round(kit.RULES[name] / DBU**2)


def _snap_up(value: int) -> int:
    grid = _rule("grid")
    return -(-value // grid) * grid


def _snap_down(value: int) -> int:
    return value // _rule("grid") * _rule("grid")


def _size(value_um: float) -> str:
    return f"{value_um:g}u"


def _mos(device) -> dict[str, str]:
    return {"w": _size(device.width), "l": _size(device.length), "ng": "1"}


def _register_pcells() -> None:
    python = kits.pdk_root() / kit.PDK_DIR / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name(kit.PCELL_LIBRARY) is None:
        raise RuntimeError(f"the kit's PCell library {kit.PCELL_LIBRARY} did not load")


# GEOMETRY
def _apart(first: db.Box, second: db.Box, space: int) -> bool:
    """True when the two boxes keep space on at least one axis."""
    return (max(second.left - first.right, first.left - second.right) >= space
            or max(second.bottom - first.top, first.bottom - second.top) >= space)


def _beside(box: db.Box, side: str, near: int, far: int, middle: int, half: int) -> db.Box:
    """A box outside one side of box, from near to far from that side, spanning middle +- half along it."""
    if side == EAST:
        return db.Box(box.right + near, middle - half, box.right + far, middle + half)
    if side == WEST:
        return db.Box(box.left - far, middle - half, box.left - near, middle + half)
    if side == NORTH:
        return db.Box(middle - half, box.top + near, middle + half, box.top + far)
    return db.Box(middle - half, box.bottom - far, middle + half, box.bottom - near)


def _lengthened(box: db.Box, side: str) -> db.Box:
    """Metal1 box, lengthened towards side until it holds the least area."""
    area = _area_rule("M1.d")
    if box.area() >= area:
        return box
    if side in FACING_Y:
        length = _snap_up(math.ceil(area / box.width()))
        return (db.Box(box.left, box.bottom, box.right, box.bottom + length) if side == NORTH
                else db.Box(box.left, box.top - length, box.right, box.top))
    length = _snap_up(math.ceil(area / box.height()))
    return (db.Box(box.left, box.bottom, box.left + length, box.top) if side == EAST
            else db.Box(box.right - length, box.bottom, box.right, box.top))


def _widened(box: db.Box) -> db.Box:
    """Metal1 box, widened evenly in x until it holds the least area."""
    area = _area_rule("M1.d")
    if box.area() >= area:
        return box
    grow = _snap_up((math.ceil(area / box.height()) - box.width() + 1) // 2)
    return box.enlarged(grow, 0)


def _reach(boxes: list[db.Box], side: str) -> int:
    """How far the boxes go towards side."""
    return {EAST: max(box.right for box in boxes), WEST: min(box.left for box in boxes),
            NORTH: max(box.top for box in boxes), SOUTH: min(box.bottom for box in boxes)}[side]


class Device:
    """A kit PCell placed in the top cell, with its shapes as the top cell sees them."""

    def __init__(self, drawing: "Drawing", cell: db.Cell, trans: db.Trans):
        self.drawing, self.cell, self.trans = drawing, cell, trans
        drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def box(self, key: str) -> db.Box:
        return self.cell.bbox(self.drawing.layer(key)).transformed(self.trans)

    def boxes(self, key: str) -> list[db.Box]:
        found = set()
        shapes = self.cell.begin_shapes_rec(self.drawing.layer(key))
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                found.add(shape.bbox().transformed(shapes.trans()).transformed(self.trans))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom, box.right, box.top))

    def contacts(self) -> list[db.Box]:
        """The Metal1 strips over source and drain, west to east or south to north."""
        strips = self.boxes("metal1")
        if self.box("activ").height() > self.box("activ").width():
            strips.sort(key=lambda box: box.bottom)
        return strips


class Drawing:
    """One cell in a layout of its own, drawn from kit PCells and own shapes."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = kit.TECHNOLOGY
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.metal = []

    def layer(self, key: str) -> int:
        return self.layout.layer(*kit.LAYERS[key])

    def variant(self, pcell: str, params: dict[str, str]) -> db.Cell:
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(pcell, kit.PCELL_LIBRARY, params)
        return self.variants[key]

    def extent(self, pcell: str, params: dict[str, str], turn: db.Trans, key: str) -> db.Box:
        return self.variant(pcell, params).bbox(self.layer(key)).transformed(turn)

    def place_at(self, pcell: str, params: dict[str, str], trans: db.Trans) -> Device:
        device = Device(self, self.variant(pcell, params), trans)
        self.metal += device.boxes("metal1")
        return device

    def place(self, pcell: str, params: dict[str, str], turn: db.Trans, key: str, corner: db.Point) -> Device:
        """A PCell turned by turn, with the lower left corner of its shapes on layer key at corner."""
        box = self.extent(pcell, params, turn, key)
        return self.place_at(pcell, params, db.Trans(corner - box.p1) * turn)

    def draw(self, key: str, box: db.Box) -> db.Box:
        self.top.shapes(self.layer(key)).insert(box)
        if key == "metal1":
            self.metal.append(box)
        return box

    def reach(self, key: str, side: str) -> int:
        """How far the shapes on layer key, the PCells' included, go towards side."""
        return _reach([self.top.bbox(self.layer(key))], side)

    def pin(self, name: str, box: db.Box) -> None:
        self.draw("metal1", box)
        self.draw("metal1_pin", box)
        centre = box.center()
        spot = db.Trans(_snap_down(centre.x), _snap_down(centre.y))
        self.top.shapes(self.layer("metal1_label")).insert(db.Text(name, spot))

    def finish(self) -> tuple[db.Layout, db.Cell]:
        extent = self.top.bbox()
        self.draw("boundary", db.Box(_snap_down(extent.left), _snap_down(extent.bottom),
                                     _snap_up(extent.right), _snap_up(extent.top)))
        return self.layout, self.top


# GATE CONTACTS
def gate_contact(drawing: Drawing, device: Device, side: str, grow: str) -> db.Box:
    """Poly pad and contact beside the middle of a gate. Returns their Metal1, lengthened towards grow, undrawn."""
    activ, gate = device.box("activ"), device.box("gatpoly")
    cont, poly_margin, metal_margin = _rule("Cnt.a"), _rule("Cnt.d"), _rule("M1.c1")
    middle = _snap_down(gate.center().x if side in FACING_Y else gate.center().y)
    gate_half = (gate.width() if side in FACING_Y else gate.height()) // 2
    pad_half, metal_half = cont // 2 + poly_margin, cont // 2 + metal_margin

    # The pad is wider than a short gate, so it keeps Gat.d from the Activ beside the gate.
    offset = max(_rule("Cnt.e"), _rule("Gat.d") + poly_margin)
    metal = _beside(activ, side, offset - metal_margin, offset + cont + metal_margin, middle, metal_half)
    if not all(_apart(metal, other, _rule("M1.b")) for other in drawing.metal):
        offset = max(offset, _rule("M1.b") + metal_margin)
        metal = _beside(activ, side, offset - metal_margin, offset + cont + metal_margin, middle, metal_half)

    drawing.draw("gatpoly", _beside(activ, side, 0, offset, middle, min(gate_half, pad_half)))
    drawing.draw("gatpoly", _beside(activ, side, offset - poly_margin, offset + cont + poly_margin, middle, pad_half))
    drawing.draw("cont", _beside(activ, side, offset, offset + cont, middle, cont // 2))
    return _lengthened(metal, grow)


# TAPS AND WELLS
def place_tap(drawing: Drawing, pcell: str, params: dict[str, str], turn: db.Trans, side: str, middle: int,
              clearances: list[tuple[str, int, int]]) -> Device:
    """A tap outside one side of what is drawn, centred on middle along that side.

    clearances holds (layer of the tap, reach of the drawn shapes towards side, least space) for every
    rule that sets the distance. Magic takes P+ Activ over an ntap1's nBuLay for a pnpMPA emitter, so
    that layer is kept off the Activ of the devices.
    """
    variant = drawing.variant(pcell, params)
    activ = variant.bbox(drawing.layer("activ")).transformed(turn)
    sign = 1 if side in (EAST, NORTH) else -1
    edges = []
    for key, reach, space in clearances:
        shape = variant.bbox(drawing.layer(key)).transformed(turn)
        inset = {EAST: activ.left - shape.left, WEST: activ.right - shape.right,
                 NORTH: activ.bottom - shape.bottom, SOUTH: activ.top - shape.top}[side]
        edges.append(reach + sign * space + inset)
    near = max(edges) if sign > 0 else min(edges)
    if side == EAST:
        corner = db.Point(near, _snap_down(middle - activ.height() // 2))
    elif side == WEST:
        corner = db.Point(near - activ.width(), _snap_down(middle - activ.height() // 2))
    elif side == NORTH:
        corner = db.Point(_snap_down(middle - activ.width() // 2), near)
    else:
        corner = db.Point(_snap_down(middle - activ.width() // 2), near - activ.height())
    return drawing.place(pcell, params, turn, "activ", corner)


def check_latchup(ties: list[db.Box], devices: list[Device]) -> None:
    """Every corner of P+ Activ lies within LU.a of a well tie."""
    limit = _rule("LU.a")
    for device in devices:
        activ = device.box("activ")
        for x in (activ.left, activ.right):
            for y in (activ.bottom, activ.top):
                nearest = min(math.hypot(max(tie.left - x, 0, x - tie.right), max(tie.bottom - y, 0, y - tie.top))
                              for tie in ties)
                if nearest > limit:
                    raise ValueError(f"{device.drawing.top.name}: Activ at ({x * DBU:g}, {y * DBU:g}) um is "
                                     f"{nearest * DBU:.2f} um from the nearest well tie, over LU.a")


def cover(drawing: Drawing, key: str, devices: list[Device]) -> db.Box:
    """One box on layer key over the devices' own shapes on it."""
    extent = db.Box()
    for device in devices:
        extent += device.box(key)
    return drawing.draw(key, extent)


# SOURCE STACKS
def source_columns(drawing: Drawing, params: dict[str, str], count: int, left: int,
                   first: dict[str, str] | None = None, bottom: int = 0) -> tuple[list[Device], list[db.Box]]:
    """count upright PMOS columns side by side from left, their Activ from bottom up, each with its gate
    contact on the east. first, when given, sizes the first column instead of params."""
    columns, pads = [], []
    for index in range(count):
        sizes = first if first is not None and index == 0 else params
        column = drawing.place("pmos", sizes, db.Trans.R90, "activ", db.Point(left, bottom))
        columns.append(column)
        pads.append(gate_contact(drawing, column, EAST, EAST))
        endcap = column.box("activ").left - column.box("gatpoly").left
        left = drawing.reach("gatpoly", EAST) + _rule("Gat.b") + endcap
    return columns, pads


def series(drawing: Drawing, columns: list[Device]) -> tuple[db.Box, db.Box]:
    """Joins the columns in series on Metal1, alternating in direction so that the last one ends at the
    bottom, and returns the free contacts of the first and of the last column."""
    vdd_at_top = len(columns) % 2 == 1
    ends = []
    for index, column in enumerate(columns):
        bottom, top = column.contacts()
        ends.append((top, bottom) if vdd_at_top == (index % 2 == 0) else (bottom, top))
    for (_, leaving), (entering, _) in zip(ends, ends[1:]):
        drawing.draw("metal1", leaving + entering)
    return ends[0][0], ends[-1][1]


def well_tie(drawing: Drawing, first: Device, metal: list[db.Box]) -> Device:
    """An ntap1 west of the first source column, as close as its rules and the given Metal1 allow."""
    return place_tap(drawing, "ntap1", ntap_params(), db.Trans.R90, WEST, first.box("gatpoly").center().y, [
        ("activ", first.box("activ").left, _rule("Act.b")),
        ("nbulay", first.box("activ").left, 0),
        ("activ", first.box("psd").left, _rule("pSD.d1")),
        ("activ", first.box("gatpoly").left, _rule("Gat.d")),
        ("metal1", _reach(metal, WEST), _rule("M1.b")),
    ])


# CELLS
def ntap_params() -> dict[str, str]:
    # ntap1 is drawn NBL.a wide, as signoff's notes on IHP ask. These cells also passed at the PCell's 0.78 um.
    return {"w": _size(kit.RULES["NBL.a"])}


def unit_source(weight: int, unit_current: float) -> tuple[db.Layout, db.Cell]:
    geometry = source_geometry(kit, weight, unit_current)
    drawing = Drawing(source_name(weight))
    upright = db.Trans.R90
    segment, cascode_params = _mos(geometry.source), _mos(geometry.cascode)
    first = _mos(replace(geometry.source, length=geometry.first_length))

    # SOURCE COLUMNS, THE ONE AT VDD TRIMMED
    columns, pads = source_columns(drawing, segment, geometry.source.count, 0, first)

    # CASCODE UNDER THE LAST COLUMN
    height = drawing.extent("pmos", cascode_params, upright, "activ").height()
    last = columns[-1].box("activ")
    cascode = drawing.place("pmos", cascode_params, upright, "activ",
                            db.Point(last.left, last.bottom - _rule("Act.b") - height))

    # SERIES WIRING
    entry, last_end = series(drawing, columns)
    drawing.draw("metal1", last_end + cascode.contacts()[1])

    # GATES AND DRAIN
    drawing.pin("VBP", pads[0] + pads[-1])
    drawing.pin("VBC", gate_contact(drawing, cascode, EAST, EAST))
    drawing.pin("D", _lengthened(cascode.contacts()[0], SOUTH))

    # WELL TIE AND VDD
    ntap = well_tie(drawing, columns[0], drawing.metal)
    devices = [*columns, cascode]
    check_latchup([ntap.box("activ")], devices)
    well = cover(drawing, "nwell", [*devices, ntap])
    implant = cover(drawing, "psd", devices)
    tie = ntap.box("metal1")
    spine = db.Box(tie.left, well.bottom, tie.right, well.top)
    drawing.draw("metal1", db.Box(spine.left, entry.bottom, entry.right, entry.top))
    drawing.pin("VDD", spine)

    # SUBSTRATE TIE
    ptap = place_tap(drawing, "ptap1", {}, db.Trans.R0, SOUTH, ntap.box("activ").center().x, [
        ("activ", well.bottom, _rule("NW.f")),
        ("psd", implant.bottom, _rule("pSD.b")),
        ("activ", ntap.box("nbulay").bottom, _rule("NBL.f")),
        ("metal1", _reach(drawing.metal, SOUTH), _rule("M1.b")),
    ])
    drawing.pin("VSS", ptap.box("metal1"))
    return drawing.finish()


def switch_pair() -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("switch_pair")
    params = _mos(kit.SWITCH)

    # SHARED DRAIN ON D
    mout = drawing.place("pmos", params, db.Trans.R0, "activ", db.Point(0, 0))
    shared = max(mout.boxes("activ"), key=lambda box: box.left)
    moutb = drawing.place_at("pmos", params, db.Trans(shared.left + shared.right, 0) * db.Trans.M90)
    iout, drain, ioutb = sorted(set(mout.contacts() + moutb.contacts()), key=lambda box: box.left)
    drawing.pin("IOUT", _lengthened(iout, WEST))
    drawing.pin("D", _widened(drain))
    drawing.pin("IOUTB", _lengthened(ioutb, EAST))

    # GATES
    drawing.pin("SW", gate_contact(drawing, mout, NORTH, WEST))
    drawing.pin("SWB", gate_contact(drawing, moutb, SOUTH, EAST))

    # WELL AND SUBSTRATE TIES
    devices = [mout, moutb]
    activ = mout.box("activ") + moutb.box("activ")
    ntap = place_tap(drawing, "ntap1", ntap_params(), db.Trans.R0, WEST, activ.center().y, [
        ("activ", activ.left, _rule("Act.b")),
        ("nbulay", activ.left, 0),
        ("activ", _reach([device.box("psd") for device in devices], WEST), _rule("pSD.d1")),
        ("activ", drawing.reach("gatpoly", WEST), _rule("Gat.d")),
        ("metal1", _reach(drawing.metal, WEST), _rule("M1.b")),
    ])
    check_latchup([ntap.box("activ")], devices)
    well = cover(drawing, "nwell", [*devices, ntap])
    ptap = place_tap(drawing, "ptap1", {}, db.Trans.R0, EAST, activ.center().y, [
        ("activ", well.right, _rule("NW.f")),
        ("psd", _reach([device.box("psd") for device in devices], EAST), _rule("pSD.b")),
        ("activ", ntap.box("nbulay").right, _rule("NBL.f")),
        ("metal1", _reach(drawing.metal, EAST), _rule("M1.b")),
    ])
    drawing.pin("VDD", ntap.box("metal1"))
    drawing.pin("VSS", ptap.box("metal1"))
    return drawing.finish()


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    cells = {source_name(weight): unit_source(weight, config.unit_current) for weight in sizing.weights(config)}
    cells["switch_pair"] = switch_pair()
    return cells
