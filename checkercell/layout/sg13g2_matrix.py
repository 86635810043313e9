import math
from dataclasses import dataclass, replace

import klayout.db as db

from checkercell.kits import sg13g2 as kit
from checkercell.layout.sg13g2 import (EAST, SOUTH, Drawing, _area_rule, _lengthened, _mos, _reach,
                                       _register_pcells, _rule, _snap_down, _snap_up, _um, check_latchup, cover,
                                       gate_contact, series, source_columns, unit_source, well_tie)
from checkercell.layout.sg13g2_steering import current_cell, lsb_cell
from checkercell.sequence import placement
from checkercell.sizing import UNARY_WEIGHT, source_geometry

ROW_NETS = ("VSS", "VBC", "VDD", "VBP", "CLK")       # horizontal Metal3 tracks over a row
TRUNKS = ("VBP", "VBC", "VDD", "CLK", "VSS", "IOUT", "IOUTB")   # vertical Metal2 east of the ring, west to east, CLK between supplies
TRUNK_GAPS = {"CLK": 2, "VSS": 1, "IOUT": 8, "IOUTB": 8}     # empty Metal2 pitches west of a trunk
PLATE_REACH = 1.0       # um of shield plate beyond the Metal3 line that an underpass passes
SLOT_NETS = {
    "unary": ("VSS", "VBC", "VDD", "VBP", "CLK"),
    "dummy": ("VSS", "VDD"),
    "source_piece_lower": ("VSS", "VDD", "VBP"),
    "source_piece_upper": ("VSS", "VDD", "VBP"),
    "source_piece_end": ("VSS", "VBC", "VDD", "VBP"),
}
START = "source_piece_start"    # piece at VDD of a binary source, one cell for each weight
LABELS = ("metal1_pin", "metal1_label", "metal2_pin", "metal2_label", "metal3_pin", "metal3_label")


# WIRES AND VIAS
def _half(key: str) -> int:
    return _rule(key) // 2


def _reach_beyond() -> int:
    """How far a wire runs past the centre of the via at its end."""
    return max(_half("V1.a") + _rule("M2.c1"), _half("V2.a") + _rule("V2.c1"), _half("V2.a") + _rule("M3.c1"))


def _pitch(metal: str) -> int:
    return _rule(f"{metal}.a") + _rule(f"{metal}.b")


def cut(drawing: Drawing, key: str, centre: db.Point) -> None:
    half = _half("V1.a" if key == "via1" else "V2.a")
    drawing.draw(key, db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))


def wire(drawing: Drawing, metal: str, first: db.Point, second: db.Point) -> db.Box:
    """Metal2 or Metal3 between two via centres on one axis, with room for a via at each end."""
    half, reach = _rule("M2.a" if metal == "metal2" else "M3.a") // 2, _reach_beyond()
    if first.y == second.y:
        box = db.Box(min(first.x, second.x) - reach, first.y - half, max(first.x, second.x) + reach, first.y + half)
    elif first.x == second.x:
        box = db.Box(first.x - half, min(first.y, second.y) - reach, first.x + half, max(first.y, second.y) + reach)
    else:
        raise ValueError(f"wire from {first} to {second} is not straight")
    return drawing.draw(metal, box)


def landing() -> int:
    """Side of a square Metal2 pad between stacked vias, large enough for M2.d."""
    return _snap_up(math.ceil(math.sqrt(_area_rule("M2.d"))))


def stack(drawing: Drawing, centre: db.Point, metal2: db.Region | None = None) -> None:
    """Via1 and Via2 at centre, with a Metal2 pad unless metal2 already holds the Via2 with its enclosure."""
    half = _half("V2.a")
    needed = db.Box(centre.x - half - _rule("V2.c1"), centre.y - half - _rule("V2.c"),
                    centre.x + half + _rule("V2.c1"), centre.y + half + _rule("V2.c"))
    cut(drawing, "via2", centre)
    if metal2 is not None and (db.Region(needed) - metal2).is_empty():
        return
    cut(drawing, "via1", centre)
    side = landing() // 2
    drawing.draw("metal2", db.Box(centre.x - side, centre.y - side, centre.x + side, centre.y + side))


def pin(drawing: Drawing, metal: str, name: str, box: db.Box) -> None:
    drawing.draw(metal, box)
    drawing.draw(f"{metal}_pin", box)
    centre = box.center()
    drawing.top.shapes(drawing.layer(f"{metal}_label")).insert(
        db.Text(name, db.Trans(_snap_down(centre.x), _snap_down(centre.y))))


def via_pad(drawing: Drawing, centre: db.Point) -> db.Box:
    """Metal1 around a Via1 at centre, endcaps along x."""
    half = _half("V1.a")
    return drawing.draw("metal1", db.Box(centre.x - half - _rule("V1.c1"), centre.y - half - _rule("V1.c"),
                                         centre.x + half + _rule("V1.c1"), centre.y + half + _rule("V1.c")))


def _centre(box: db.Box) -> db.Point:
    return db.Point(_snap_down(box.center().x), _snap_down(box.center().y))


def _copy(drawing: Drawing, made: tuple[db.Layout, db.Cell], trans: db.Trans) -> None:
    """An instance of a cell drawn on its own. Pins and labels of the copy are dropped, so that only the
    top cell names nets."""
    _, cell = made
    if cell.name not in drawing.variants:
        copy = drawing.layout.create_cell(cell.name)
        copy.copy_tree(cell)
        for key in LABELS:
            copy.shapes(drawing.layer(key)).clear()
        drawing.variants[cell.name] = copy
    drawing.top.insert(db.CellInstArray(drawing.variants[cell.name].cell_index(), trans))


def _pins(cell: db.Cell) -> dict[str, db.Box]:
    """Pin boxes of a drawn cell by their labels. Probe labels without a pin are left out."""
    layout = cell.layout()
    boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.LAYERS["metal1_pin"])).each()]
    found = {}
    for label in cell.shapes(layout.layer(*kit.LAYERS["metal1_label"])).each():
        holding = [box for box in boxes if box.contains(label.text_pos)]
        if holding:
            found[label.text_string] = max(holding, key=lambda box: box.area())
    return found


def _metal2(made: tuple[db.Layout, db.Cell]) -> db.Region:
    layout, cell = made
    index = layout.find_layer(*kit.LAYERS["metal2"])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


# DUMMY SOURCE
def dummy_source(unit_current: float, footprint: db.Box) -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("dummy_source")
    made = unit_source(UNARY_WEIGHT, unit_current)
    trans = db.Trans(-made[1].bbox().p1)
    _copy(drawing, made, trans)
    pins = {name: box.transformed(trans) for name, box in _pins(made[1]).items()}

    # TERMINALS ON VDD
    # The node between source and cascode stays open, so LVS keeps both devices as the schematic does.
    spine = pins["VDD"]
    for name in ("VBP", "VBC", "D"):
        pad = pins[name]
        drawing.draw("metal1", db.Box(spine.right, pad.bottom, pad.left, pad.top))
    drawing.pin("VDD", spine)
    drawing.pin("VSS", pins["VSS"])
    drawing.draw("boundary", footprint)
    return drawing.layout, drawing.top


# BINARY SOURCE PIECES
def source_piece(unit_current: float, kind: str, footprint: db.Box,
                 weight: int = UNARY_WEIGHT) -> tuple[tuple[db.Layout, db.Cell], dict]:
    """One unary source's segments of a binary source, drawn where unit_source sits in current_cell.

    kind is source_piece_lower (below the link channel, both nodes reached from the top),
    source_piece_upper (above it, both nodes reached from the bottom) or source_piece_end (above it,
    with the cascode and node D). Returns the cell and the via points of its links. A weight other
    than the unary one gives the start piece of that source, with its segment at VDD trimmed.
    """
    geometry = source_geometry(kit, UNARY_WEIGHT, unit_current)
    made = unit_source(UNARY_WEIGHT, unit_current)
    reference = made[1]
    shift = db.Trans(-reference.bbox().p1)
    reference_pins = _pins(reference)
    drawing = Drawing(kind if weight == UNARY_WEIGHT else f"{START}_{weight}")
    upright = db.Trans.R90

    # SEGMENTS
    # A trimmed segment grows downwards, because the segment already reaches the top of the slot.
    segment = _mos(geometry.source)
    trimmed = _mos(replace(geometry.source, length=source_geometry(kit, weight, unit_current).first_length))
    growth = (drawing.extent("pmos", trimmed, upright, "activ").height()
              - drawing.extent("pmos", segment, upright, "activ").height())
    columns, pads = source_columns(drawing, segment, geometry.source.count, 0, trimmed, -growth)
    upper, lower = series(drawing, columns)
    vbp = drawing.draw("metal1", pads[0] + pads[-1])
    pins = {"VBP": reference_pins["VBP"]}
    gate_lines = [vbp, pins["VBP"]]
    if vbp != pins["VBP"]:
        # The strap is kept narrow, so the pads it joins stay under the M1.e width and the riser needs only M1.b.
        half = _rule("M1.a") // 2
        middle = _centre(pins["VBP"]).x
        gate_lines.append(drawing.draw("metal1", db.Box(middle - half, _centre(vbp).y, middle + half,
                                                        _centre(pins["VBP"]).y)))
    devices = list(columns)

    # CASCODE
    if kind == "source_piece_end":
        cascode_params = _mos(geometry.cascode)
        height = drawing.extent("pmos", cascode_params, upright, "activ").height()
        last = columns[-1].box("activ")
        cascode = drawing.place("pmos", cascode_params, upright, "activ",
                                db.Point(last.left, last.bottom - _rule("Act.b") - height))
        drawing.draw("metal1", lower + cascode.contacts()[1])
        pins["VBC"] = drawing.draw("metal1", gate_contact(drawing, cascode, EAST, EAST))
        pins["D"] = drawing.draw("metal1", _lengthened(cascode.contacts()[0], SOUTH))
        devices.append(cascode)

    # RISER
    # The node at the far end from the link channel rises beside the gate pads on Metal1.
    width = _rule("V1.a") + 2 * _rule("V1.c")
    left = _reach(drawing.metal, EAST) + _rule("M1.b")
    if kind != "source_piece_lower":
        left += _pitch("M2")
    riser_x = left + width // 2
    end_x = _rule("V1.a") // 2 + _rule("V1.c1")
    if kind == "source_piece_lower":
        drawing.draw("metal1", db.Box(lower.left, lower.bottom, left + width, lower.top))
        drawing.draw("metal1", db.Box(left, lower.bottom, left + width, upper.top))
        ports = {"upper": db.Point(upper.right - end_x, _centre(upper).y), "lower": db.Point(riser_x, _centre(upper).y)}
    else:
        drawing.draw("metal1", db.Box(upper.left, upper.bottom, left + width, upper.top))
        drawing.draw("metal1", db.Box(left, lower.bottom, left + width, upper.top))
        ports = {"upper": db.Point(riser_x, _centre(lower).y)}
        if kind == "source_piece_upper":
            ports["lower"] = db.Point(lower.left + end_x, _centre(lower).y)
        else:
            ports["D"] = db.Point(pins["D"].left + end_x, _centre(pins["D"]).y)
    for point in ports.values():
        via_pad(drawing, point)

    # WELL TIE AND VDD
    first = columns[0]
    ntap = well_tie(drawing, first, drawing.metal)
    check_latchup([ntap.box("activ")], devices)
    well = cover(drawing, "nwell", [*devices, ntap])
    implant = cover(drawing, "psd", devices)
    tie = ntap.box("metal1")
    vss = reference_pins["VSS"]
    pins["VDD"] = db.Box(tie.left, max(well.bottom, vss.top + _rule("M1.b")), tie.right, well.top)

    # SUBSTRATE TIE WHERE UNIT_SOURCE HAS IT, LOWER UNDER A WELL THAT A TRIMMED SEGMENT EXTENDS
    tap = {key: drawing.extent("ptap1", {}, db.Trans.R0, key) for key in ("metal1", "activ", "psd")}
    base = vss.bottom - tap["metal1"].bottom
    drop = max(0, base + tap["activ"].top - well.bottom + _rule("NW.f"),
               base + tap["psd"].top - implant.bottom + _rule("pSD.b"))
    ptap = drawing.place("ptap1", {}, db.Trans.R0, "metal1", vss.p1 - db.Vector(0, drop))
    pins["VSS"] = ptap.box("metal1") + vss

    # VDD OVER THE GATE, AS IN CURRENT_CELL
    gate = columns[0].box("gatpoly")
    plate = db.Region(db.Box(pins["VDD"].left, gate.bottom + _rule("M1.e"), min(gate.right, left - _rule("M1.e")),
                             gate.top - _rule("M1.e")))
    for box in gate_lines:
        plate -= db.Region(box.enlarged(_rule("M1.e"), _rule("M1.e")))
    for polygon in plate.each():
        drawing.top.shapes(drawing.layer("metal1")).insert(polygon)

    for name, box in pins.items():
        drawing.pin(name, box)
    drawing.top.transform(shift)
    drawing.draw("boundary", footprint)
    return (drawing.layout, drawing.top), {name: shift * point for name, point in ports.items()}


# GUARD RING
def guard_ring(inner: db.Box) -> tuple[db.Layout, db.Cell]:
    """Substrate taps in one closed loop around inner, with contacts along the whole loop."""
    drawing = Drawing("guard_ring")
    contact, pitch = _rule("Cnt.a"), _rule("Cnt.a") + _rule("Cnt.b")
    activ_half = contact // 2 + _rule("Cnt.c")
    metal_half = contact // 2 + _rule("M1.c1")
    implant_half = activ_half + _rule("pSD.c1")

    # CENTRE LINE, EVERY SIDE A WHOLE NUMBER OF CONTACT PITCHES
    line = inner.enlarged(implant_half, implant_half)
    across = -(-line.width() // pitch)
    up = -(-line.height() // pitch)
    line = db.Box(line.left, line.bottom, line.left + across * pitch, line.bottom + up * pitch)

    # LOOPS
    for key, half in (("activ", activ_half), ("metal1", metal_half), ("psd", implant_half)):
        loop = db.Region(line.enlarged(half, half)) - db.Region(line.enlarged(-half, -half))
        for polygon in loop.each():
            drawing.top.shapes(drawing.layer(key)).insert(polygon)

    # CONTACTS
    centres = [db.Point(line.left + step * pitch, y) for step in range(across + 1) for y in (line.bottom, line.top)]
    centres += [db.Point(x, line.bottom + step * pitch) for step in range(1, up) for x in (line.left, line.right)]
    for centre in centres:
        drawing.draw("cont", db.Box(centre.x - contact // 2, centre.y - contact // 2,
                                    centre.x + contact // 2, centre.y + contact // 2))

    corner = line.p1
    drawing.pin("VSS", db.Box(corner.x - metal_half, corner.y - metal_half, corner.x + metal_half, corner.y + metal_half))
    return drawing.finish()


def ring_width() -> int:
    return 2 * (_rule("Cnt.a") // 2 + _rule("Cnt.c") + _rule("pSD.c1"))


# SERIES LINKS
def link_tracks(links: list[dict], first_signal: int) -> int:
    """Signal tracks of the link channel for links without one, first fit from the west. Returns the
    number of signal tracks in use."""
    clearance = 2 * _reach_beyond() + _rule("M3.b")
    ends = {}
    for link in links:
        if "track" in link:
            ends[link["track"]] = math.inf
    for link in sorted((link for link in links if "track" not in link), key=lambda link: link["span"][0]):
        track = first_signal
        while ends.get(track, -math.inf) + clearance > link["span"][0]:
            track += 1
        link["track"] = track
        ends[track] = link["span"][1]
    return max(ends) + 1


# SHIELD PLATES
@dataclass
class Plate:
    """A Metal2 plate over the dives of an underpass, with the span it must keep over its trunks and vias."""
    west: int
    east: int
    bottom: int
    upper: int
    need_west: int
    need_east: int


def spread_plates(plates: list[Plate], space: int) -> None:
    """Part plates that share rows to `space` (the wide-line rule M2.e), taken first from the west plate's spare
    reach and then from the east plate's; a plate that uncovers or would uncover its trunks or vias raises
    ValueError."""
    for plate in plates:
        if plate.west > plate.need_west or plate.east < plate.need_east:
            raise ValueError(f"the plate at {plate.west} to {plate.east} uncovers its trunks or vias")
    ordered = sorted(plates, key=lambda plate: plate.west)
    for index, west in enumerate(ordered):
        for east in ordered[index + 1:]:
            if not (east.bottom < west.upper and west.bottom < east.upper):
                continue
            if east.west < west.east:
                raise ValueError(f"plates at {west.west} and {east.west} overlap")
            short = space - (east.west - west.east)
            if short <= 0:
                continue
            give = min(short, west.east - west.need_east)
            west.east -= give
            east.west += short - give
            if east.west > east.need_west:
                raise ValueError(f"plates at {west.west} and {east.west} cannot stand {space} apart")


# MATRIX
def unary_matrix(config, cell, dummy, pieces, steering) -> tuple[tuple[db.Layout, db.Cell], tuple[db.Layout, db.Cell]]:
    plan = placement(config)
    footprint = cell[1].bbox()
    width, height = footprint.width(), footprint.height()
    drawing = Drawing("unary_matrix")
    m2_pitch, m3_pitch = _pitch("M2"), _pitch("M3")
    m2_half, m3_half = _rule("M2.a") // 2, _rule("M3.a") // 2
    end_reach = _reach_beyond()

    # VIA POINTS OF A SLOT
    cell_pins = _pins(cell[1])
    cell_metal2 = _metal2(cell)
    spine = cell_pins["VDD"]
    stub = (cell_metal2 & db.Region(spine)).bbox()
    points = {name: _centre(cell_pins[name]) for name in ("VSS", "VBC", "VBP", "CLK", "DIN")}
    points["VDD"] = db.Point(_centre(spine).x, _centre(stub).y)
    outputs = sorted((box for box in (polygon.bbox() for polygon in cell_metal2.each())
                      if box.left <= footprint.left and box.right >= footprint.right), key=lambda box: box.bottom)
    rails = {"IOUT": outputs[0], "IOUTB": outputs[1]}     # outputs() draws IOUT below IOUTB

    # PIECE ROWS
    piece_rows = sorted({slot.row for slot in plan.slots if slot.kind == "piece"})
    if len(piece_rows) != 2 or piece_rows[1] != piece_rows[0] + 1:
        raise ValueError(f"binary pieces must fill two neighbouring rows, found rows {piece_rows}")
    below, above = piece_rows
    last = {weight: len(plan.pieces(weight)) - 1 for weight in config.binary_weights}

    # START PIECES
    pieces, slot_nets = dict(pieces), dict(SLOT_NETS)
    for weight in config.binary_weights:
        if last[weight] == 0:
            raise ValueError(f"the {weight}-LSB source is one piece, which cannot hold both its trim and the cascode")
        shape = "source_piece_lower" if plan.pieces(weight)[0].row == below else "source_piece_upper"
        pieces[f"{START}_{weight}"] = source_piece(config.unit_current, shape, footprint, weight)
        slot_nets[f"{START}_{weight}"] = SLOT_NETS[shape]

    metal2 = {"unary": cell_metal2, "dummy": _metal2(dummy)}
    slot_cells = {"unary": cell, "dummy": dummy}
    links = {}
    for kind, (made, ports) in pieces.items():
        slot_cells[kind] = made
        metal2[kind] = _metal2(made)
        links[kind] = ports

    # KIND OF EVERY SLOT
    def kind_of(slot) -> str:
        if slot.kind != "piece":
            return slot.kind
        if slot.piece == last[slot.weight]:
            if slot.row != above:
                raise ValueError(f"the last piece of the {slot.weight}-LSB source must lie above the link channel")
            return "source_piece_end"
        if slot.piece == 0:
            return f"{START}_{slot.weight}"
        return "source_piece_lower" if slot.row == below else "source_piece_upper"

    kinds = {(slot.row, slot.column): kind_of(slot) for slot in plan.slots}

    # PITCH
    by_column = {}
    for slot in plan.unary():
        by_column.setdefault(slot.column, []).append(slot)
    for column in by_column.values():
        column.sort(key=lambda slot: slot.row)
    lines = max(len(column) for column in by_column.values())
    guarded = lines + 2       # the decoder lines of a column and a VDD shield on each side
    pitch_x = _snap_up(width + (guarded + 1) * _rule("M2.b") + guarded * _rule("M2.a"))

    # LINK CHANNEL
    weights = sorted(config.binary_weights)
    steering_pins = _pins(steering[1])
    steering_box = steering[1].bbox()
    chains = []
    for weight in weights:
        chain = plan.pieces(weight)
        for first, second in zip(chain, chain[1:]):
            chains.append({"name": f"link{weight}_{first.piece}", "ends": [first, second]})
    link_list, d_links = [], []
    for weight in sorted(weights, key=lambda weight: steering_pins[f"D{weight}"].left):
        end = plan.pieces(weight)[-1]
        d_links.append({"name": f"D{weight}", "slot": end, "track": len(d_links),
                        "span": (end.column * pitch_x + links["source_piece_end"]["D"].x, math.inf)})

    def port(slot, node: str) -> db.Point:
        return links[kinds[(slot.row, slot.column)]][node] + db.Vector(slot.column * pitch_x, 0)

    for chain in chains:
        first, second = chain["ends"]
        xs = (port(first, "lower").x, port(second, "upper").x)
        link_list.append({"name": chain["name"], "ends": [(first, "lower"), (second, "upper")],
                          "span": (min(xs), max(xs))})
    signals = link_tracks(d_links + link_list, len(d_links))
    channel = signals * 2 + 1
    gap_y = 2 * _rule("M3.b") + channel * _rule("M3.a") + (channel - 1) * _rule("M3.b")
    pitch_y = _snap_up(height + gap_y)

    def origin(row: int, column: int) -> db.Vector:
        return db.Vector(column * pitch_x, row * pitch_y)

    # SLOTS
    for slot in plan.slots:
        _copy(drawing, slot_cells[kinds[(slot.row, slot.column)]], db.Trans(origin(slot.row, slot.column)))
    grid = db.Box(footprint.left, footprint.bottom, (plan.columns - 1) * pitch_x + footprint.right,
                  (plan.rows - 1) * pitch_y + footprint.top)

    # GUARD RING
    clearance = _snap_up(max(_rule("NBL.f"), _rule("NW.f"), _rule("pSD.b")) + _rule("M2.b") + landing())
    ring = guard_ring(grid.enlarged(clearance, clearance))
    _copy(drawing, ring, db.Trans())
    ring_box = ring[1].bbox()
    ring_line_x = ring_box.right - ring_width() // 2

    # TRUNKS AND STEERING
    trunk_x, x = {}, _snap_up(ring_box.right + 2 * m2_pitch)
    for name in TRUNKS:
        x += TRUNK_GAPS.get(name, 0) * m2_pitch
        trunk_x[name] = x
        x += m2_pitch
    channel_bottom = below * pitch_y + footprint.top + _rule("M3.b") + m3_half
    tracks = [channel_bottom + index * m3_pitch for index in range(channel)]
    steering_origin = db.Vector(trunk_x[TRUNKS[-1]] + 2 * m2_pitch - steering_box.left,
                                below * pitch_y + footprint.top - steering_box.top)
    _copy(drawing, steering, db.Trans(steering_origin))
    lsb = {name: box.moved(steering_origin) for name, box in steering_pins.items()}
    trunk_spans = {name: [] for name in TRUNKS}

    # ROW TRACKS
    clock_rows = []
    for row in range(plan.rows):
        slots = [plan.at(row, column) for column in range(plan.columns)]
        nets = [net for net in ROW_NETS if any(net in slot_nets[kinds[(row, slot.column)]] for slot in slots)]
        for net in nets:
            y = row * pitch_y + points[net].y
            drops = []
            for slot in slots:
                kind = kinds[(row, slot.column)]
                if net in slot_nets[kind]:
                    spot = points[net] + origin(row, slot.column)
                    stack(drawing, spot, metal2[kind].moved(origin(row, slot.column)))
                    drops.append(spot.x)
            if net == "VSS":
                stack(drawing, db.Point(ring_line_x, y))
            wire(drawing, "metal3", db.Point(min(drops), y), db.Point(trunk_x[net], y))
            cut(drawing, "via2", db.Point(trunk_x[net], y))
            trunk_spans[net].append(y)
            if net == "CLK":
                clock_rows.append(y)

    # SHIELDS ABOVE THE GATE LINES
    # VBP and VBC recover from a kick over microseconds, so a VDD track above each keeps CLK and the
    # decoder hops off them. Each entry of crossings spans a gate line and its shield, where the decoder
    # lines dive to Metal1 under a VDD plate, and holds the shield tracks that the plate joins.
    crossings = []
    for row in range(plan.rows):
        for net in ("VBP", "VBC"):
            drops = [points[net].x + origin(row, column).x for column in range(plan.columns)
                     if net in slot_nets[kinds[(row, column)]]]
            if not drops:
                continue
            y = row * pitch_y + points[net].y + m3_pitch
            wire(drawing, "metal3", db.Point(min(drops), y), db.Point(trunk_x["VDD"], y))
            cut(drawing, "via2", db.Point(trunk_x["VDD"], y))
            trunk_spans["VDD"].append(y)
            crossings.append((y - 3 * m3_pitch, y + 2 * m3_pitch, (y,), min(drops), False))

    # OUTPUT RAILS
    # The cells' IOUT and IOUTB rails run on Metal2, so they hop the gaps between slots on Metal3.
    # The decoder lines pass under each hop on Metal1 below a VDD plate, as under the gate lines.
    output_rows = []
    for row in range(plan.rows):
        if not any(kinds[(row, column)] == "unary" for column in range(plan.columns)):
            continue
        for net, rail in rails.items():
            y = row * pitch_y + _centre(rail).y
            for column in range(plan.columns):
                base = origin(row, column)
                if kinds[(row, column)] != "unary":
                    drawing.draw("metal2", rail.moved(base))
                west = db.Point(base.x + footprint.left + end_reach, y)
                east = db.Point(base.x + footprint.right - end_reach, y)
                cut(drawing, "via2", east)
                if column > 0:
                    cut(drawing, "via2", west)
                    wire(drawing, "metal3", east - db.Vector(pitch_x, 0), west)
            east = db.Point((plan.columns - 1) * pitch_x + footprint.right - end_reach, y)
            wire(drawing, "metal3", east, db.Point(trunk_x[net], y))
            cut(drawing, "via2", db.Point(trunk_x[net], y))
            trunk_spans[net].append(y)
        output_rows.append([row * pitch_y + _centre(rail).y for rail in rails.values()])
        crossings.append((min(output_rows[-1]) - 5 * m3_pitch, max(output_rows[-1]) + 3 * m3_pitch, (),
                          grid.left, True))

    # A crossing that ends close below the next one joins it, so that the lines dive once under one plate.
    joined = []
    for low, high, shields, west, outputs in sorted(crossings):
        if joined and low - joined[-1][1] < 6 * m2_pitch:
            before = joined.pop()
            low, high = before[0], max(before[1], high)
            shields, west, outputs = before[2] + shields, min(before[3], west), before[4] or outputs
        joined.append((low, high, shields, west, outputs))
    crossings = joined

    # DECODER LINES
    # Each line rises in the gap east of its column to the DIN pad of its cell. The line of the lowest
    # row runs easternmost, so the shortest line passes the source gates of the next column.
    def rise(x: int, start: int, end: int, outer: bool) -> None:
        """Metal2 from start to end, on Metal1 under each crossing. Magic merges Via1 cuts that stand in
        line at the least spacing, so the dives of neighbouring lines differ in length."""
        for low, high, _, west, _ in crossings:
            if x < west or low <= start or end <= high:
                continue
            if outer:
                low, high = low - 2 * m2_pitch, high + 2 * m2_pitch
            wire(drawing, "metal2", db.Point(x, start), db.Point(x, low))
            for point in (db.Point(x, low), db.Point(x, high)):
                cut(drawing, "via1", point)
            half, reach = _half("V1.a") + _rule("V1.c"), _half("V1.a") + _rule("V1.c1")
            drawing.draw("metal1", db.Box(x - half, low - reach, x + half, high + reach))
            start = high
        last = wire(drawing, "metal2", db.Point(x, start), db.Point(x, end))
        grow = _snap_up(max(0, math.ceil(_area_rule("M2.d") / last.width()) - last.height()) // 2)
        drawing.draw("metal2", last.enlarged(0, grow))

    rising, guards = {}, []
    for column, cells in by_column.items():
        gap = column * pitch_x + footprint.right + _rule("M2.b") + m2_half
        for index, slot in enumerate(cells):
            rising[slot.index] = (gap + (len(cells) - index) * m2_pitch, slot, index % 2 == 1)
        guards += [gap, gap + (len(cells) + 1) * m2_pitch]
    bands = [(column * pitch_x + footprint.right - m2_pitch, (column + 1) * pitch_x + m2_pitch) for column in by_column]

    # PLATES OVER THE DIVES
    for column, cells in by_column.items():
        gap = column * pitch_x + footprint.right + _rule("M2.b") + m2_half
        east = gap + (len(cells) + 1) * m2_pitch
        for low, high, shields, west, outputs in crossings:
            if gap < west:
                continue
            plate = drawing.draw("metal2", db.Box(gap - m2_half, low + end_reach + _rule("M2.b"), east + m2_half,
                                                  high - end_reach - _rule("M2.b")))
            for y in shields:
                cut(drawing, "via2", db.Point(gap, y))

            # Under the output hops the end dives of a gap face the cell's IOUTB strap on Metal1 to the west
            # and the rail ends of the next slot to the east, so Metal1 screens tied to the plate flank them.
            if outputs:
                half, reach = _half("V1.a") + _rule("V1.c"), _half("V1.a") + _rule("V1.c1")
                for x in (gap, east):
                    cut(drawing, "via1", db.Point(x, _centre(plate).y))
                    drawing.draw("metal1", db.Box(x - half, low - 2 * m2_pitch - reach, x + half,
                                                  high + 2 * m2_pitch + reach))

        # The shield on the east side runs the whole height, because the decoder lines face the source
        # gate of the next column there.
        wire(drawing, "metal2", db.Point(east, grid.bottom + end_reach), db.Point(east, grid.top - end_reach))

    entries, x = [], grid.left + m2_pitch
    while len(entries) < len(rising):
        if not any(low <= x <= high for low, high in bands):
            entries.append(x)
        x += m2_pitch
    decoder_top = ring_box.bottom - _rule("M3.b") - m3_half
    bottom = decoder_top - len(rising) * m3_pitch - m2_pitch
    for index in range(len(rising)):
        x, slot, outer = rising[index]
        y = decoder_top - index * m3_pitch
        din = points["DIN"] + origin(slot.row, slot.column)
        entry = db.Point(entries[index], y)
        wire(drawing, "metal2", db.Point(entry.x, bottom), entry)
        cut(drawing, "via2", entry)
        wire(drawing, "metal3", entry, db.Point(x, y))
        cut(drawing, "via2", db.Point(x, y))
        rise(x, y, din.y, outer)
        cut(drawing, "via2", db.Point(x, din.y))
        wire(drawing, "metal3", db.Point(x, din.y), din)
        stack(drawing, din, metal2["unary"].moved(origin(slot.row, slot.column)))
        pin(drawing, "metal2", f"T{index}", db.Box(entry.x - m2_half, bottom - end_reach, entry.x + m2_half,
                                                    bottom - end_reach + 2 * _rule("M2.a")))

    # LINK CHANNEL
    steering_metal2 = _metal2(steering).moved(steering_origin)

    # Series links and the binary D nodes run on their own Metal3 tracks between VDD shields.
    for index in range(0, channel, 2):
        y = tracks[index]
        wire(drawing, "metal3", db.Point(grid.left + end_reach, y), db.Point(trunk_x["VDD"], y))
        cut(drawing, "via2", db.Point(trunk_x["VDD"], y))
        trunk_spans["VDD"].append(y)

    # The link drops are Metal2 like the decoder lines, so VDD shields flank the decoder lines past the
    # piece rows, tied to the VDD tracks of the channel.
    for x in guards:
        wire(drawing, "metal2", db.Point(x, below * pitch_y + footprint.bottom),
             db.Point(x, above * pitch_y + footprint.top))
        for index in range(0, channel, 2):
            cut(drawing, "via2", db.Point(x, tracks[index]))

    def drop(point: db.Point, y: int) -> None:
        cut(drawing, "via1", point)
        wire(drawing, "metal2", point, db.Point(point.x, y))
        cut(drawing, "via2", db.Point(point.x, y))

    def absolute(slot, node: str) -> db.Point:
        return links[kinds[(slot.row, slot.column)]][node] + origin(slot.row, slot.column)

    def signal_y(track: int) -> int:
        """The D tracks take the top of the channel, next to the end pieces, with the westmost target lowest
        so that no D track crosses another on its way down to the steering cell. The links run below."""
        order = len(d_links) - 1 - track if track < len(d_links) else track
        return tracks[channel - 2 - 2 * order]

    for link in link_list:
        y = signal_y(link["track"])
        for slot, node in link["ends"]:
            drop(absolute(slot, node), y)
        wire(drawing, "metal3", db.Point(link["span"][0], y), db.Point(link["span"][1], y))
    for weight in weights:
        first = plan.pieces(weight)[0]
        drop(absolute(first, "upper"), tracks[0] if first.row == below else tracks[-1])
    # Each D line drops into the steering cell midway between its column and the next, clear of the
    # latch's clock wires and of the DIN line beside the column.
    d_pads = sorted(_centre(lsb[f"D{weight}"]).x for weight in weights)
    din_pads = sorted(_centre(lsb[f"DIN{weight}"]).x for weight in weights)
    shift = _snap_down((din_pads[1] - d_pads[0]) // 2) if len(weights) > 1 else 0
    for link in d_links:
        y = signal_y(link["track"])
        start = absolute(link["slot"], "D")
        drop(start, y)

        # VDD between the D drop and the link drop of its piece
        middle = _snap_down((start.x + absolute(link["slot"], "upper").x) // 2)
        wire(drawing, "metal2", db.Point(middle, start.y), db.Point(middle, y))
        cut(drawing, "via2", db.Point(middle, tracks[-1]))
        target = _centre(lsb[link["name"]])
        x = target.x + shift
        wire(drawing, "metal3", db.Point(start.x, y), db.Point(x, y))
        wire(drawing, "metal3", db.Point(x, y), db.Point(x, target.y))
        wire(drawing, "metal3", db.Point(x, target.y), target)
        stack(drawing, target, steering_metal2)

    # STEERING CELL
    west = lsb["VDD"].left + end_reach
    feeds = {"VDD": db.Point(west, _centre(lsb["VDD"]).y), "VSS": db.Point(west, _centre(lsb["VSS"]).y),
             "CLK": _centre(lsb["CLK"])}
    steering_rails = sorted((box for box in (polygon.bbox() for polygon in steering_metal2.each())
                             if box.width() >= steering_box.width()), key=lambda box: box.bottom)
    for net, rail in zip(("IOUT", "IOUTB"), steering_rails):
        feeds[net] = db.Point(rail.left + end_reach, _centre(rail).y)
    for net, point in feeds.items():
        stack(drawing, point, steering_metal2)
        wire(drawing, "metal3", db.Point(trunk_x[net], point.y), point)
        cut(drawing, "via2", db.Point(trunk_x[net], point.y))
        trunk_spans[net].append(point.y)
    for weight in weights:
        pad = _centre(lsb[f"DIN{weight}"])
        stack(drawing, pad, steering_metal2)
        wire(drawing, "metal3", pad, db.Point(pad.x, bottom))
        pin(drawing, "metal3", f"DIN{weight}", db.Box(pad.x - m3_half, bottom - end_reach, pad.x + m3_half,
                                                       bottom - end_reach + 2 * _rule("M3.a")))

    # UNDERPASSES
    # CLK must not cross IOUT, IOUTB, the gate lines or the D tracks, and the outputs must not cross the
    # gate lines. Where a Metal3 line crosses such a trunk, the trunk dives to Metal1 under a Metal2 plate
    # joined to a supply trunk.
    top = max(grid.top, ring_box.top) + 2 * m2_pitch
    plate_reach = _um(PLATE_REACH)
    dives = {name: [] for name in TRUNKS}
    plates: list[Plate] = []
    order = sorted(TRUNKS, key=lambda name: trunk_x[name])

    def underpass(names: tuple[str, ...], lines: list[int], quiet: str) -> None:
        half, reach = _half("V1.a") + _rule("V1.c"), _half("V1.a") + _rule("V1.c1")
        bottom = min(lines) - m3_half - plate_reach
        upper = max(lines) + m3_half + plate_reach
        diving = [name for name in names if min(trunk_spans[name]) < min(lines) and max(lines) < top]
        if not diving:
            return
        for step, name in enumerate(diving):
            # Neighbouring dives end a pitch apart, so that their Via1 cuts do not stand in line.
            low = bottom - _rule("M2.b") - end_reach - step * m2_pitch
            high = upper + _rule("M2.b") + end_reach + step * m2_pitch
            if any(low - m2_pitch < y < high + m2_pitch for y in trunk_spans[name]):
                raise ValueError(f"the {name} trunk lands a track where it passes under a line")
            x = trunk_x[name]
            for y in (low, high):
                cut(drawing, "via1", db.Point(x, y))
            drawing.draw("metal1", db.Box(x - half, low - reach, x + half, high + reach))
            dives[name].append((low, high))

        # Metal1 of the supply beside the outer dives screens them from wiring beyond the plate.
        xs = [trunk_x[name] for name in diving]
        screens = [trunk_x[quiet]]
        if trunk_x[quiet] > min(xs):
            screens.append(min(xs) - m2_pitch)
        if trunk_x[quiet] < max(xs):
            screens.append(max(xs) + m2_pitch)
        for x in screens:
            cut(drawing, "via1", db.Point(x, _snap_down((bottom + upper) // 2)))
            drawing.draw("metal1", db.Box(x - half, low - reach, x + half, high + reach))
        joined = [*diving, quiet]
        first = min(order.index(name) for name in joined)
        last = max(order.index(name) for name in joined)
        if any(name not in joined for name in order[first:last + 1]):
            raise ValueError(f"a plate of {quiet} would cover a trunk that does not dive")
        west = trunk_x[order[first]] - m2_half - m2_pitch
        if first > 0:
            west = max(west, trunk_x[order[first - 1]] + m2_half + _rule("M2.e"))
        east = trunk_x[order[last]] + m2_half + m2_pitch
        if last + 1 < len(order):
            east = min(east, trunk_x[order[last + 1]] - m2_half - _rule("M2.e"))
        covered = [trunk_x[name] for name in joined] + screens
        enclosure = max(m2_half, _half("V1.a") + _rule("M2.c"))
        plates.append(Plate(west, east, bottom, upper, min(covered) - enclosure, max(covered) + enclosure))

    for y in clock_rows:
        underpass(("VBP", "VBC"), [y], "VDD")
    for ys in output_rows:
        underpass(("VBP", "VBC"), ys, "VDD")
        underpass(("CLK",), ys, "VSS")
    underpass(("CLK",), [signal_y(link["track"]) for link in d_links], "VSS")
    underpass(("IOUT", "IOUTB"), [feeds["CLK"].y], "VSS")
    # The VDD plate over VBP and VBC and the VSS plate over CLK share the output rows; reaching a pitch
    # beyond their trunks, they would stand only the plain space M2.b apart, under the wide-line space M2.e.
    spread_plates(plates, _rule("M2.e"))
    for plate in plates:
        drawing.draw("metal2", db.Box(plate.west, plate.bottom, plate.east, plate.upper))

    # TRUNKS
    for name, x in trunk_x.items():
        start = min(trunk_spans[name])
        for low, high in sorted(dives[name]):
            wire(drawing, "metal2", db.Point(x, start), db.Point(x, low))
            start = high
        wire(drawing, "metal2", db.Point(x, start), db.Point(x, top))
        pin(drawing, "metal2", name, db.Box(x - m2_half, top + end_reach - 2 * _rule("M2.a"), x + m2_half,
                                            top + end_reach))
    return drawing.finish(), ring


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    cell = current_cell(config.unit_current)
    footprint = cell[1].bbox()
    dummy = dummy_source(config.unit_current, footprint)
    pieces = {kind: source_piece(config.unit_current, kind, footprint)
              for kind in ("source_piece_lower", "source_piece_upper", "source_piece_end")}
    steering = lsb_cell(config.unit_current, config.binary_bits)
    matrix, ring = unary_matrix(config, cell, dummy, pieces, steering)
    return {"dummy_source": dummy, "guard_ring": ring, "unary_matrix": matrix}
