import klayout.db as db

from checkercell import sizing
from checkercell.kits import sky130 as kit
from checkercell.layout.sky130 import source_rows, unit_source
from checkercell.layout.sky130_devices import (
    Sketch, area_rule, boundary, contact_length, end_contact, grow, li_over, nitride_cut, nm, on_grid, poly_contact,
    port, rule, tap, tap_width, via2_at, via_at, via_pad, with_area,
)
from checkercell.layout.sky130_steering import current_cell, lsb_cell
from checkercell.sequence import Slot, placement
from checkercell.sizing import source_geometry

PIECE_CELLS = {"start": "source_piece_start", "middle": "source_piece", "end": "source_piece_end"}


# SIZES
def _pad() -> int:
    """Across the square metal 1 and metal 2 pads of a via, and the width of every metal 2 track."""
    return rule("via.size") + 2 * rule("met1.via_enclosure_end")


def _track_pitch() -> int:
    return _pad() + rule("met2.space")


def _line() -> int:
    """Width of a metal 3 line, which takes a via 2 without a pad."""
    return rule("via2.size") + 2 * rule("met3.via2_enclosure")


def _line_pitch() -> int:
    return _line() + rule("met3.space")


def _bar() -> int:
    return rule("mcon.size") + 2 * rule("met1.mcon_enclosure")


# VIAS AND WIRES
def stack_at(sketch: Sketch, centre: db.Point) -> db.Box:
    """Via and via 2 on top of each other; returns the metal 1 pad."""
    met1 = via_at(sketch, centre)[0]
    via2_at(sketch, centre)
    return met1


def via3_at(sketch: Sketch, centre: db.Point) -> tuple[db.Box, db.Box]:
    """One via 3 centred on centre, its metal 3 pad long along y and of the least area; returns the metal 3 and
    metal 4 pads."""
    size = rule("via3.size")
    left, bottom = on_grid(centre.x - size // 2), on_grid(centre.y - size // 2)
    cut = sketch.rect("via3", left, bottom, left + size, bottom + size)
    lower = grow(cut, rule("met3.via3_enclosure"), rule("met3.via3_enclosure_end"))
    upper = grow(cut, rule("met4.via3_enclosure"), rule("met4.via3_enclosure"))
    return sketch.box("met3", with_area(lower, "y", area_rule("met3.area"))), sketch.box("met4", upper)


def lift_at(sketch: Sketch, centre: db.Point) -> db.Box:
    """Via 2 and via 3 on top of each other on one square-cornered metal 3 pad, which it returns."""
    upper = via2_at(sketch, centre)[1]
    return sketch.box("met3", upper + via3_at(sketch, centre)[0])


def _lift_pad() -> int:
    """Height of the metal 3 pad of a via 3."""
    size = rule("via3.size")
    pad = db.Box(0, 0, size + 2 * rule("met3.via3_enclosure"), size + 2 * rule("met3.via3_enclosure_end"))
    return with_area(pad, "y", area_rule("met3.area")).height()


def horizontal(sketch: Sketch, layer: str, start: int, end: int, centre: int, width: int) -> db.Box:
    return sketch.rect(layer, min(start, end), centre - width // 2, max(start, end), centre + width - width // 2)


def vertical(sketch: Sketch, layer: str, start: int, end: int, centre: int, width: int) -> db.Box:
    return sketch.rect(layer, centre - width // 2, min(start, end), centre + width - width // 2, max(start, end))


# CELLS AND PINS
def pins(sketch: Sketch) -> dict[str, db.Box]:
    """Port pads of a drawn cell by name. Labels without a pin shape, such as SW in a current cell, are left out."""
    boxes = [shape.box for shape in sketch.shapes("met1_pin").each()]
    found = {}
    for label in sketch.shapes("met1_label").each():
        point = db.Point(label.text.x, label.text.y)
        inside = [box for box in boxes if box.contains(point)]
        if inside:
            found[label.text.string] = inside[0]
    return found


def import_cell(layout: db.Layout, source: db.Cell) -> db.Cell:
    """source and its subcells copied into layout, where a cell of the same name is taken as the same cell."""
    found = layout.cell(source.name)
    if found is not None:
        return found
    cell = layout.create_cell(source.name)
    for instance in source.each_inst():
        child = import_cell(layout, instance.cell)
        array = instance.cell_inst.dup()
        array.cell_index = child.cell_index()
        cell.insert(array)
    origin = source.layout()
    for index in origin.layer_indexes():
        cell.shapes(layout.layer(origin.get_info(index))).insert(source.shapes(index))
    return cell


def region(sketch: Sketch, layer: str) -> db.Region:
    return db.Region(sketch.cell.begin_shapes_rec(sketch.layout.layer(*kit.LAYERS[layer]))).merged()


# DUMMY SOURCE
def dummy_source(unit_current: float, footprint: db.Box) -> Sketch:
    """A unit source with its gates and drain on VDD, in the footprint of a current cell."""
    sketch = Sketch("dummy_source")
    source = unit_source(sizing.UNARY_WEIGHT, unit_current)
    cell = import_cell(sketch.layout, source.cell)
    sketch.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    pads = pins(source)
    rail = pads["VDD"]
    for name in ("D", "VBC", "VBP"):
        sketch.rect("met1", rail.left, pads[name].bottom, pads[name].right, pads[name].top)
    for name in ("VDD", "VSS"):
        port(sketch, name, pads[name])
    sketch.box("boundary", footprint)
    return sketch


# SOURCE PIECES
def source_piece(unit_current: float, kind: str, footprint: db.Box, weight: int = sizing.UNARY_WEIGHT) -> Sketch:
    """One unary source's segments in one column, drawn as in unit_source. The start piece has its top
    contact on VDD and every other piece on IN. The end piece goes on into the cascode and D; every other
    piece ends in OUT at the bottom contact. The start piece of a binary source holds its trimmed segment
    at VDD and is named after its weight."""
    first, last = kind == "start", kind == "end"
    geometry = source_geometry(kit, sizing.UNARY_WEIGHT, unit_current)
    per_column = kit.UNARY_SOURCE.count
    if geometry.source.count != per_column:
        raise ValueError(f"a unary source of {geometry.source.count} segments is not one column of {per_column}")
    sketch = Sketch(f"{PIECE_CELLS[kind]}_{weight}" if first else PIECE_CELLS[kind])
    width, segment, cascode = nm(geometry.source.width), nm(geometry.source.length), nm(geometry.cascode.length)
    size, endcap = rule("licon.size"), rule("poly.endcap")
    enclosure = rule("implant.enclosure")

    # COLUMN
    ntap_left = rule("nwell.ntap_enclosure")
    ntap_right = ntap_left + tap_width()
    left = ntap_right + rule("difftap.space")
    right = left + width
    gate_contact = right + rule("licon.poly_pdiff_space")
    poly_right = gate_contact + size + rule("licon.poly_enclosure_end")

    # ROWS
    ptap_bottom, ptap_top, drain_bottom, cascode_bottom, cascode_top, bands = source_rows(segment, cascode, per_column)
    lowest, highest = bands[0][0], bands[-1][1]
    top = highest + contact_length()
    start = drain_bottom if last else lowest - contact_length()
    sketch.rect("diff", left, start, right, top)

    # GATES AND VBP
    # The trimmed gate keeps the top of its band, and the band keeps its full length past one endcap beside
    # the column, so the VBP contact stays where it is.
    trimmed = nm(source_geometry(kit, weight, unit_current).first_length) if first else segment
    for low, high in bands[:-1]:
        sketch.rect("poly", left - endcap, low, poly_right, high)
    low, high = bands[-1]
    if trimmed != segment:
        sketch.rect("poly", left - endcap, high - trimmed, right + endcap, high)
        sketch.rect("poly", right + endcap, low, poly_right, high)
    else:
        sketch.rect("poly", left - endcap, low, poly_right, high)
    middle = (lowest + highest) // 2
    inset = rule("licon.poly_enclosure_end")
    cuts = db.Box()
    for low, high in bands:
        cuts += poly_contact(sketch, gate_contact, high - inset - size if high < middle else low + inset, "y")
    nitride_cut(sketch, cuts)
    pads = {"VBP": via_pad(sketch, li_over(sketch, cuts, "y"), "y")}

    # TAPS, TOP CONTACT ON VDD OR IN
    ntap = db.Box(ntap_left, drain_bottom, ntap_right, top)
    ntap_li, pads["VDD"] = tap(sketch, ntap)
    source = end_contact(sketch, db.Box(left, highest, right, top), "top")
    if first:
        sketch.rect("li1", ntap_li.left, source.bottom, source.right, source.top)
    ptap = db.Box(ntap_left, ptap_bottom, poly_right, ptap_top)
    pads["VSS"] = tap(sketch, ptap)[1]

    # CASCODE AND D, OR OUT
    # OUT returns up beside the column and IN down beside OUT, so a link can reach either from either end.
    returns = on_grid(pads["VBP"].center().x + _pad() + rule("met1.space"))
    inlet = None if first else via_pad(sketch, source, "x")
    if last:
        sketch.rect("poly", left - endcap, cascode_bottom, poly_right, cascode_top)
        cut = poly_contact(sketch, gate_contact, on_grid((cascode_bottom + cascode_top - size) // 2), "y")
        nitride_cut(sketch, cut)
        pads["VBC"] = via_pad(sketch, li_over(sketch, cut, "y"), "y")
        drain = end_contact(sketch, db.Box(left, drain_bottom, right, cascode_bottom), "bottom")
        pads["D"] = via_pad(sketch, drain, "x")
    else:
        outlet = via_pad(sketch, end_contact(sketch, db.Box(left, start, right, lowest), "bottom"), "x")
        sketch.rect("met1", outlet.left, outlet.bottom, returns + _bar() // 2, outlet.top)
        ceiling = top if inlet is None else inlet.bottom - rule("met1.space")
        pads["OUT"] = vertical(sketch, "met1", outlet.bottom, ceiling, returns, _bar())
    if inlet is not None:
        down = returns + _line_pitch()
        sketch.rect("met1", inlet.left, inlet.bottom, down + _bar() // 2, inlet.top)
        pads["IN"] = vertical(sketch, "met1", pads["VSS"].top + rule("met1.space"), inlet.top, down, _bar())

    # WELL AND IMPLANTS, AS IN UNIT_SOURCE
    pdiff = db.Box(left, drain_bottom, right, top)
    well = grow(pdiff, rule("nwell.pdiff_enclosure"), rule("nwell.pdiff_enclosure"))
    sketch.box("nwell", well + grow(ntap, rule("nwell.ntap_enclosure"), rule("nwell.ntap_enclosure")))
    split = on_grid((ntap_right + left) // 2)
    nsdm = sketch.rect("nsdm", ntap.left - enclosure, ntap.bottom - enclosure, split, ntap.top + enclosure)
    psdm = db.Region(db.Box(split, pdiff.bottom - enclosure, pdiff.right + enclosure, pdiff.top + enclosure))
    psdm.insert(db.Box(ptap.left - enclosure, ptap.bottom - enclosure, ptap.right + enclosure, nsdm.bottom))
    sketch.region("psdm", psdm)

    # PORTS
    for name, pad in pads.items():
        port(sketch, name, pad)
    sketch.box("boundary", footprint)
    return sketch


# GUARD RING
def _spread(sketch: Sketch, layer: str, opening: db.Box, axis: str, size: int, space: int) -> None:
    """Square cuts along axis from one end of opening to the other, the spare length shared among the gaps."""
    length = opening.width() if axis == "x" else opening.height()
    count = (length + space) // (size + space)
    if count < 2:
        raise ValueError(f"fewer than two {layer} cuts fit in {opening}")
    step = (length - size) / (count - 1)
    start = opening.left if axis == "x" else opening.bottom
    across = on_grid((opening.bottom + opening.top - size) // 2 if axis == "x" else
                     (opening.left + opening.right - size) // 2)
    for index in range(count):
        offset = start + on_grid(int(index * step))
        if axis == "x":
            sketch.rect(layer, offset, across, offset + size, across + size)
        else:
            sketch.rect(layer, across, offset, across + size, offset + size)


def guard_ring(inner: db.Box) -> Sketch:
    """Substrate taps in one closed loop around inner, with li and metal 1 over licons and mcons along the
    whole loop. The bottom and top sides run the full width, and the cuts of the left and right sides start
    one cut space past theirs, which keeps every cut's end enclosure inside the loop."""
    sketch = Sketch("guard_ring")
    band = tap_width()
    outer = grow(inner, band, band)
    sides = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": db.Box(outer.left, inner.top, outer.right, outer.top),
             "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
             "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}
    loop = db.Region()
    for box in sides.values():
        loop.insert(box)
    sketch.region("tap", loop)
    enclosure = rule("implant.enclosure")
    implant = db.Region(grow(outer, enclosure, enclosure)) - db.Region(grow(inner, -enclosure, -enclosure))
    sketch.region("psdm", implant)

    # CUTS AND THEIR COVERS
    side = rule("licon.diff_enclosure")
    for layer, size, space, end, cover, cover_side in (
            ("licon", rule("licon.size"), rule("licon.space"), rule("licon.tap_enclosure_end"), "li1",
             (band - rule("licon.size")) // 2),
            ("mcon", rule("mcon.size"), rule("mcon.space"), rule("met1.mcon_enclosure_end") + side, "met1",
             side - rule("met1.mcon_enclosure"))):
        inset = (band - size) // 2
        for name, box in sides.items():
            if name in ("bottom", "top"):
                _spread(sketch, layer, grow(box, -end, -inset), "x", size, space)
            else:
                _spread(sketch, layer, grow(box, -inset, -(space - inset)), "y", size, space)
        covered = db.Region(grow(outer, -cover_side, -cover_side)) - db.Region(grow(inner, cover_side, cover_side))
        sketch.region(cover, covered)

    # VSS
    edge = side - rule("met1.mcon_enclosure")
    port(sketch, "VSS", db.Box(outer.left + edge, outer.bottom + edge, outer.right - edge, inner.bottom - edge))
    boundary(sketch)
    return sketch


# SLOTS
class Grid:
    """Slot boxes on one pitch, every slot the same way up."""

    def __init__(self, rows: int, columns: int, footprint: db.Box, channel: int, gap: int):
        self.rows, self.columns = rows, columns
        self.width, self.height = footprint.width(), footprint.height()
        self.pitch_x, self.pitch_y = self.width + channel, self.height + gap
        self.middle = rows // 2 - 1

    def trans(self, row: int, column: int) -> db.Trans:
        return db.Trans(column * self.pitch_x, row * self.pitch_y)

    def y(self, row: int, local: int) -> int:
        return row * self.pitch_y + local

    def box(self) -> db.Box:
        right = (self.columns - 1) * self.pitch_x + self.width
        return db.Box(0, 0, right, (self.rows - 1) * self.pitch_y + self.height)


class Frame:
    """Drawing in the coordinates of one slot."""

    def __init__(self, sketch: Sketch, trans: db.Trans):
        self.sketch, self.trans = sketch, trans

    def point(self, x: int, y: int) -> db.Point:
        return self.trans * db.Point(x, y)

    def box(self, layer: str, box: db.Box) -> db.Box:
        return self.sketch.box(layer, box.transformed(self.trans))

    def via(self, x: int, y: int) -> db.Point:
        centre = self.point(x, y)
        via_at(self.sketch, centre)
        return centre

    def riser(self, pin: db.Box, y: int) -> db.Point:
        """Metal 1 from pin along y to a via at y."""
        self.box("met1", db.Box(pin.left, min(pin.bottom, y), pin.right, max(pin.top, y)))
        return self.via(pin.center().x, y)


def free_bands(sketch: Sketch) -> list[tuple[int, int]]:
    """Heights across the whole cell where a metal 2 track keeps its spacing to the cell's own metal 2."""
    space, height = rule("met2.space"), sketch.cell.bbox().height()
    taken = sorted((polygon.bbox().bottom - space, polygon.bbox().top + space)
                   for polygon in region(sketch, "met2").each())
    bands, low = [], 0
    for bottom, top in taken:
        if bottom > low:
            bands.append((low, bottom))
        low = max(low, top)
    if low < height:
        bands.append((low, height))
    return bands


def full_tracks(sketch: Sketch) -> list[db.Box]:
    """The cell's own metal 2 tracks across its whole width, from the bottom up."""
    width = sketch.cell.bbox().width()
    return sorted((shape.box for shape in sketch.shapes("met2").each() if shape.box.width() == width),
                  key=lambda box: box.bottom)


def escape(sketch: Sketch, pin: db.Box, pad: db.Box) -> db.Point:
    """The nearest via position right of pin on its centre line from which metal 1 reaches back to pin, where
    pad (about the origin) keeps its spacing to the cell's other metal 1 and metal 2."""
    met1, met2 = region(sketch, "met1"), region(sketch, "met2")
    others = met1.not_interacting(db.Region(pin))
    y = pin.center().y
    for x in range(on_grid(pin.center().x), sketch.cell.bbox().right, rule("grid")):
        placed = pad.moved(db.Vector(x, y))
        reach = db.Region(placed) + db.Region(db.Box(pin.left, pin.bottom, placed.right, pin.top))
        if (reach.sized(rule("met1.space") - 1) & others).is_empty() and \
                (db.Region(placed).sized(rule("met2.space") - 1) & met2).is_empty():
            return db.Point(x, y)
    raise ValueError(f"no via fits right of {pin}")


def gate_cover(sketch: Sketch, wiring: db.Region) -> db.Region:
    """Metal 1 on VDD over the source gates of a slot and the poly of their contacts, from its VDD rail to one
    space past that poly, clear of the slot's other metal 1 and of the wiring drawn over it."""
    pads = pins(sketch)
    rail = pads["VDD"]
    space, width = rule("met1.space"), rule("met1.width")
    limit = region(sketch, "poly").interacting(db.Region(pads["VBP"])).bbox().right + space
    others = (region(sketch, "met1") + wiring).merged().not_interacting(db.Region(rail))
    cover = db.Region(db.Box(rail.left, rail.bottom, limit, rail.top)) - others.sized(space)
    cover = cover.sized(-width).sized(width) & db.Region(db.Box(rail.left, rail.bottom, limit, rail.top))
    return cover.interacting(db.Region(rail)).merged()


# MATRIX
def unary_matrix(config) -> list[Sketch]:
    """The placed slots, the binary steering beside them and the guard ring around the slots, with their
    wiring. Every row carries its own metal 2 tracks, which cross the ring to spines on the left, but for
    the CLK tracks under the top unary row, which are fed from the right. The decoder lines come from a
    channel below the ring and rise in metal 4 beside their column. Every port is at the bottom edge."""
    slots = placement(config)
    unit_current = config.unit_current
    unary = source_geometry(kit, sizing.UNARY_WEIGHT, unit_current)
    for weight in config.binary_weights:
        segment = source_geometry(kit, weight, unit_current).source
        if (segment.width, segment.length) != (unary.source.width, unary.source.length):
            raise ValueError(f"the segments of weight {weight} differ from the unary ones, which its pieces copy")
    cell = current_cell(unit_current)
    footprint = cell.cell.bbox()
    dummy = dummy_source(unit_current, footprint)
    pieces = {f"start_{weight}": source_piece(unit_current, "start", footprint, weight)
              for weight in config.binary_weights}
    pieces.update({kind: source_piece(unit_current, kind, footprint) for kind in ("middle", "end")})
    steering = lsb_cell(unit_current, config.binary_bits)
    top = Sketch("unary_matrix")
    pad, pitch, line, line_pitch, bar = _pad(), _track_pitch(), _line(), _line_pitch(), _bar()
    half = pad // 2
    via2_reach = rule("via2.size") // 2 + rule("met2.via2_enclosure_end")

    # PITCH
    # The n-well at the top of a slot keeps the well spacing to the one above the substrate tap of the next.
    unary_rows = sorted({slot.row for slot in slots.slots if slot.kind == "unary"})
    channel = rule("met3.space") + len(unary_rows) * line_pitch
    drawn = (cell, dummy, *pieces.values())
    wells = [region(sketch, "nwell").bbox() for sketch in drawn]
    below = min(well.bottom for well in wells)
    above = footprint.top - max(well.top for well in wells)
    taps = min(region(sketch, "tap").bbox().bottom for sketch in drawn)
    gap = max(rule("nwell.space") - below - above, rule("nwell.ptap_space") - taps - above, 0)
    grid = Grid(slots.rows, slots.columns, footprint, channel, -(-gap // rule("grid")) * rule("grid"))
    extent = grid.box()

    # TRACK HEIGHTS IN A SLOT
    # VSS and VBC sit in the band over IOUTB. CLK takes the bottom of the top band, and two VDD tracks fence in
    # the binary drain tracks over it. VBP runs through the VBP pads, which leaves no VBP riser in the slot.
    iout, ioutb = full_tracks(cell)[:2]
    bands = free_bands(cell)
    band_a = next(band for band in bands if band[0] >= ioutb.top)
    band_b = bands[-1]
    fence = 2 + len(config.binary_weights)
    gate_line = pins(cell)["VBP"].center().y

    def in_band(band: tuple[int, int], index: int) -> int:
        centre = band[0] + half + index * pitch
        if centre + half > band[1]:
            raise ValueError(f"track {index} does not fit between {band[0]} and {band[1]}")
        return centre

    if gate_line - half < in_band(band_b, fence) + half + rule("met2.space"):
        raise ValueError("the VBP pads sit too low for the tracks under them")

    def linked(index: int) -> int:
        centre = grid.height - pitch - index * pitch
        if centre - half < gate_line + half + rule("met2.space"):
            raise ValueError(f"link track {index} runs into the row tracks")
        return centre

    heights = {"IOUT": iout.center().y, "IOUTB": ioutb.center().y, "VSS": in_band(band_a, 0),
               "VBC": in_band(band_a, 1), "CLK": in_band(band_b, 0), "VDD": in_band(band_b, 1),
               "fence": in_band(band_b, fence), "VBP": gate_line}

    # SLOTS
    cells = {"unary": cell, "dummy": dummy, **pieces}
    indexes = {kind: import_cell(top.layout, sketch.cell).cell_index() for kind, sketch in cells.items()}
    local = {kind: pins(sketch) for kind, sketch in cells.items()}
    kinds = {}
    for slot in slots.slots:
        kind = slot.kind
        if kind == "piece":
            last = config.unary_weight // slot.weight - 1
            kind = f"start_{slot.weight}" if slot.piece == 0 else "end" if slot.piece == last else "middle"
        kinds[slot.row, slot.column] = kind
        top.cell.insert(db.CellInstArray(indexes[kind], grid.trans(slot.row, slot.column)))

    def frame(row: int, column: int) -> Frame:
        return Frame(top, grid.trans(row, column))

    # GUARD RING
    margin = 2 * pitch
    inner = grow(extent, margin, margin)
    ring = guard_ring(inner)
    top.cell.insert(db.CellInstArray(import_cell(top.layout, ring.cell).cell_index(), db.Trans()))
    band = tap_width()
    outer = grow(inner, band, band)

    # SPINES
    # CLK runs in metal 4 between two VDD lines of metal 4, over a VDD spine of metal 3 as wide as three spines.
    # This keeps its field off the VBP and VBC spines and off their tracks, which pass under it. The VDD port
    # lies between those of CLK and VBP.
    spine_nets = ("IOUT", "IOUTB", "VSS", "", "CLK", "VDD", "VBP", "VBC")
    spines = {net: outer.left - margin - line // 2 - index * line_pitch
              for index, net in enumerate(spine_nets) if net}
    reach = {net: [] for net in spines}
    clock_pads = db.Region()

    # CLK TRACKS BESIDE THE OUTPUT SPINES
    # A CLK track that would cross the IOUT, IOUTB and VSS spines is fed from the right by the CLK jumper of
    # the binary steering instead, so those spines see no clock edge. Only the top unary row takes its clock
    # from the CLK spine. A VSS patch of metal 2 over a metal 1 crossing still left 0.01 fF to IOUT for each
    # spine crossed, from the fringe that the extraction counts around the patch.
    crossed = ("IOUT", "IOUTB", "VSS")
    crossing_top = grid.y(unary_rows[-1], max(heights[net] for net in crossed)) + line // 2
    first_column = min(slot.column for slot in slots.unary()) * grid.pitch_x
    clock_rows = []

    def track(net: str, y: int, right: int) -> None:
        if net == "CLK":
            clock_rows.append(y)
            if y < crossing_top:
                horizontal(top, "met2", first_column, right, y, pad)
                return
            clock_pads.insert(lift_at(top, db.Point(spines[net], y)))
        else:
            via2_at(top, db.Point(spines[net], y))
        horizontal(top, "met2", spines[net] - via2_reach, right, y, pad)
        reach[net].append(y)

    # ROW TRACKS AND SLOT SUPPLIES
    # The substrate taps along the bottom of a row are joined in metal 1 right into the guard ring.
    chains = [slots.pieces(weight) for weight in config.binary_weights]
    steering_row = next(row for row in unary_rows if row > grid.middle + 1)
    steering_tracks = {}
    for row in range(grid.rows):
        row_kinds = {kinds[row, column] for column in range(grid.columns)}
        nets = {"VDD"}
        if "unary" in row_kinds:
            nets |= {"IOUT", "IOUTB", "VSS", "VBC", "VBP", "CLK"}
        if row_kinds & set(pieces):
            nets.add("VBP")
        if "VBP" in nets:
            nets.add("fence")
        if "end" in row_kinds:
            nets.add("VBC")
        for net in sorted(nets, key=lambda net: heights[net]):
            y = grid.y(row, heights[net])
            track("VDD" if net == "fence" else net, y, extent.right)
            if row == steering_row:
                steering_tracks[net] = y
        vss = local["dummy"]["VSS"]
        rail = db.Box(0, vss.bottom, 0, vss.top).transformed(grid.trans(row, 0))
        top.rect("met1", inner.left - band // 2, rail.bottom, inner.right + band // 2, rail.top)

        for column in range(grid.columns):
            kind, place = kinds[row, column], frame(row, column)
            pads = local[kind]
            place.via(pads["VDD"].center().x, heights["VDD"])
            if "fence" in nets:
                place.via(pads["VDD"].center().x, heights["fence"])
            if kind != "dummy":
                place.riser(pads["VBP"], heights["VBP"])
            if kind in ("unary", "end"):
                place.riser(pads["VBC"], heights["VBC"])
            if kind == "unary":
                place.riser(pads["CLK"], heights["CLK"])
            if kind in pieces:
                # VDD along the right edge of a piece keeps its link wiring apart from the decoder lines
                # in the channel beside it.
                shield = grid.width - bar // 2
                bottom = vss.top + rule("met1.space")
                place.box("met1", db.Box(shield - bar // 2, bottom, grid.width, pads["VDD"].top))
                place.via(shield, heights["VDD"])

    # PIECE LINKS
    # Each link has a track of its own, between VDD shields, at the top of the lower middle row. A piece
    # of the lower row is reached on its returns there, and one of the upper row through metal 3 from the
    # foot of its returns.
    links = [(upper, lower) for chain in chains for upper, lower in zip(chain, chain[1:])]
    lower_row = grid.middle
    for index in range(len(links) + 1):
        local_y = linked(2 * index)
        track("VDD", grid.y(lower_row, local_y), extent.right)
        for column in range(grid.columns):
            frame(lower_row, column).via(local["dummy"]["VDD"].center().x, local_y)

    def reach_link(slot: Slot, name: str, y: int) -> db.Point:
        place = frame(slot.row, slot.column)
        wire = local[kinds[slot.row, slot.column]][name]
        if slot.row == lower_row:
            return place.via(wire.center().x, y)
        foot = place.point(wire.center().x, wire.bottom + half)
        stack_at(top, foot)
        end = db.Point(foot.x, grid.y(lower_row, y))
        via2_at(top, end)
        vertical(top, "met3", foot.y, end.y, foot.x, line)
        return end

    for index, (upper, lower) in enumerate(links):
        local_y = linked(2 * index + 1)
        start, end = reach_link(upper, "OUT", local_y), reach_link(lower, "IN", local_y)
        horizontal(top, "met2", min(start.x, end.x) - via2_reach, max(start.x, end.x) + via2_reach, start.y, pad)

    # BINARY STEERING
    # The cell is mirrored, so its switch pairs face the tracks of node D just above it and its latches face
    # the data lines from below. Its supplies, clock and outputs leave on the right, away from the D tracks,
    # and rise in metal 3 to the tracks of the unary row above the pieces. The CLK jumper runs on over the
    # CLK tracks of every unary row. The lower an exit, the further out its jumper, so that only the CLK exit
    # crosses a jumper, that of VDD.
    jumpers = ("VSS", "IOUT", "IOUTB", "VDD", "CLK")
    steering_iout, steering_ioutb, steering_clock = full_tracks(steering)[:3]
    drains = [grid.y(chain[-1].row, in_band(band_b, 2 + index)) for index, chain in enumerate(chains)]
    exits = {"VSS": steering_iout.bottom - rule("met2.space") - half, "IOUT": steering_iout.center().y,
             "IOUTB": steering_ioutb.center().y, "CLK": steering_clock.center().y,
             "VDD": steering_clock.top + rule("met2.space") + half}
    mirror = db.Trans(db.Trans.M0, outer.right + margin, min(drains) - pitch + min(exits.values()))
    top.cell.insert(db.CellInstArray(import_cell(top.layout, steering.cell).cell_index(), mirror))
    steering_pads = {name: box.transformed(mirror) for name, box in pins(steering).items()}
    side = steering.cell.bbox().transformed(mirror).right
    jumper_x = {net: side + margin + line // 2 + index * line_pitch for index, net in enumerate(jumpers)}
    for net in jumpers:
        y, start = (mirror * db.Point(0, exits[net])).y, side
        if net in ("VSS", "VDD"):
            strap = steering_pads[net]
            start = side + rule("met1.space") + half
            via_at(top, db.Point(start, y))
            top.rect("met1", strap.right - bar, min(strap.bottom, y), start, max(strap.top, y))
        horizontal(top, "met2", start, jumper_x[net] + via2_reach, y, pad)
        targets = clock_rows if net == "CLK" else [steering_tracks[net]]
        for target in targets:
            horizontal(top, "met2", extent.right, jumper_x[net] + via2_reach, target, pad)
        for level in (y, *targets):
            via2_at(top, db.Point(jumper_x[net], level))
        vertical(top, "met3", min(y, *targets), max(y, *targets), jumper_x[net], line)

    # NODE D OF THE BINARY SOURCES
    for index, chain in enumerate(chains):
        end = chain[-1]
        start = frame(end.row, end.column).riser(local["end"]["D"], in_band(band_b, 2 + index))
        drop = steering_pads[f"D{end.weight}"].center()
        horizontal(top, "met2", start.x - half, drop.x + via2_reach, start.y, pad)
        for point in (db.Point(drop.x, start.y), drop):
            via2_at(top, point)
        vertical(top, "met3", start.y, drop.y, drop.x, line)

    # DECODER LINES
    # Line T[k] comes from its pin on the bottom edge to its own track in the channel under the ring, and
    # rises in the lane of its row beside the column of the cell it drives.
    count = config.unary_cells
    din = local["unary"]["DIN"]
    exit_point = escape(cell, din, db.Box(-half, -half, half, half))
    rises = {}
    for slot in slots.unary():
        place = frame(slot.row, slot.column)
        place.box("met1", db.Box(din.left, din.bottom, exit_point.x, din.top))
        centre = place.via(exit_point.x, exit_point.y)
        # The lines of the upper rows take the lanes next to their own column, which keep them furthest from
        # the VBP gates of the next one.
        lane = len(unary_rows) - 1 - unary_rows.index(slot.row)
        x = slot.column * grid.pitch_x + grid.width + rule("met3.space") + lane * line_pitch + line // 2
        horizontal(top, "met2", centre.x - half, x + via2_reach, centre.y, pad)
        lift_at(top, db.Point(x, centre.y))
        rises[slot.index] = db.Point(x, centre.y)
    channel_top = outer.bottom - margin - half
    edge = channel_top - (count - 1) * pitch - half - margin
    for index in range(count):
        rise = rises[index]
        level = channel_top - (count - 1 - index) * pitch
        pin_x = on_grid(extent.right * (2 * index + 1) // (2 * count))
        stub = vertical(top, "met1", edge, level + half, pin_x, pad)
        via_at(top, db.Point(pin_x, level))
        horizontal(top, "met2", min(pin_x, rise.x) - via2_reach, max(pin_x, rise.x) + via2_reach, level, pad)
        lift_at(top, db.Point(rise.x, level))
        vertical(top, "met4", level, rise.y, rise.x, line)
        port(top, f"T{index}", db.Box(stub.left, edge, stub.right, edge + pad))

    def edge_pin(net: str, x: int, lifted: bool = False) -> int:
        """A port on metal 1 at the bottom edge under a metal 3 line at x, or a metal 4 line if lifted; returns
        the height of its top via."""
        if not lifted:
            centre = db.Point(x, edge + line // 2)
            stack_at(top, centre)
        else:
            centre = db.Point(x, edge + _lift_pad() // 2)
            via_at(top, centre)
            clock_pads.insert(lift_at(top, centre))
        port(top, net, top.rect("met1", x - half, edge, x + half, centre.y + half))
        return centre.y

    # STEERING DATA
    steering_exit = db.Box(-via2_reach, -half, via2_reach, half)
    steering_local = pins(steering)
    for weight in config.binary_weights:
        name = f"DIN{weight}"
        point = mirror * escape(steering, steering_local[name], steering_exit)
        moved = steering_pads[name]
        top.rect("met1", moved.left, moved.bottom, point.x, moved.top)
        stack_at(top, point)
        vertical(top, "met3", edge_pin(f"DIN{weight}", point.x), point.y, point.x, line)

    # GUARD RING TO VSS
    tie = db.Point(inner.left - band // 2, (inner.bottom + extent.bottom) // 2)
    via_at(top, tie)
    horizontal(top, "met2", spines["VSS"] - via2_reach, tie.x, tie.y, pad)
    via2_at(top, db.Point(spines["VSS"], tie.y))
    reach["VSS"].append(tie.y)

    # DECODER LINE SHIELDS
    # In every row the decoder lines pass, the channel under them holds a VDD plate of metal 1 from the VBC
    # track up, VDD guards of metal 2 beside the VBC and VBP tracks and metal 3 over those tracks only. The VBP
    # patch also covers the gate contacts of the slot on the right, and in the lower middle row it goes on over
    # the link tracks. Metal 3 along the whole channel put about 150 fF more on the lines, which every rising
    # line charges from VDD.
    # In a unary row the VBC patch also reaches down over the IOUT and IOUTB tracks, and strips over those
    # tracks run on to within a space of the middle of the slots on either side. In the row of the end pieces
    # a patch tied to the VDD track covers the D tracks between it and the fence in the same way. The
    # extraction counts the fringe of a line's edges out to 8 um, so a patch no wider than the channel left
    # about half of the coupling.
    plate_keep_out = region(top, "met1").sized(rule("met1.space"))
    patch_keep_out = region(top, "met3").sized(rule("met3.wide_space"))
    highest = {}
    for slot in slots.unary():
        highest[slot.column] = max(highest.get(slot.column, slot.row), slot.row)
    brim = rule("met3.space")
    strip = (grid.width - brim) // 2
    drain_rows = {chain[-1].row for chain in chains}
    gates = region(cell, "poly").interacting(db.Region(local["unary"]["VBP"])).bbox()
    guards = (heights["VBC"] + pitch, heights["VBP"] - pitch, heights["VBP"] + pitch)
    for column, last in highest.items():
        left = column * grid.pitch_x + grid.width
        right = (column + 1) * grid.pitch_x
        middle = left + channel // 2
        for row in range(unary_rows[0], last + 1):
            floor = grid.y(row, heights["VBC"] - half)
            ceiling = grid.y(row, grid.height if row == lower_row else grid.height - 5 * pitch)

            # PLATE
            tie = db.Point(middle, grid.y(row, heights["VDD"]))
            via_at(top, tie)
            plate = db.Region(db.Box(left + rule("met1.space"), floor, right - rule("met1.space"), ceiling))
            plate = (plate - plate_keep_out).sized(-rule("met1.width") // 2).sized(rule("met1.width") // 2)
            top.region("met1", plate.interacting(db.Region(grow(db.Box(tie, tie), half, half))))

            # GUARDS AND PATCHES
            ties = db.Region()
            for level in guards:
                y = grid.y(row, level)
                horizontal(top, "met2", left + rule("met2.space"), right - rule("met2.space"), y, pad)
                stack_at(top, db.Point(middle, y))
                ties.insert(grow(db.Box(middle, y, middle, y), half, half))
            vbp_top = ceiling if row == lower_row else grid.y(row, guards[2] + half)
            bottom = grid.y(row, heights["IOUT"] - half - pitch) if row in unary_rows else floor
            patches = db.Region(db.Box(left - brim, bottom, right + brim, grid.y(row, guards[0] + half)))
            patches.insert(db.Box(left - line_pitch, grid.y(row, guards[1] - half), right + gates.right, vbp_top))
            if row in unary_rows:
                for net in ("IOUT", "IOUTB"):
                    y = grid.y(row, heights[net])
                    patches.insert(db.Box(left - strip, y - pitch + half, right + strip, y + pitch - half))
            if row in drain_rows:
                via2_at(top, tie)
                ties.insert(grow(db.Box(tie, tie), half, half))
                patches.insert(db.Box(left - strip, tie.y - half, right + strip, grid.y(row, heights["fence"] + half)))
            patches = (patches - patch_keep_out).sized(-rule("met3.width") // 2).sized(rule("met3.width") // 2)
            top.region("met3", patches.interacting(ties))

    # SPINES DOWN TO THEIR PORTS
    for net, x in spines.items():
        if net != "CLK":
            vertical(top, "met3", edge_pin(net, x), max(reach[net]) + line // 2, x, line)
    foot = edge_pin("CLK", spines["CLK"], lifted=True)
    vertical(top, "met4", foot, max(reach["CLK"]), spines["CLK"], line)
    shield = db.Box(spines["VDD"] - line // 2, edge, spines["CLK"] + line_pitch + line // 2,
                    max(reach["VDD"]) + line // 2)
    top.region("met3", db.Region(shield) - clock_pads.sized(rule("met3.space")))
    for x in (spines["CLK"] - line_pitch, spines["CLK"] + line_pitch):
        vertical(top, "met4", shield.bottom, shield.top, x, line)
        for y in reach["VDD"]:
            via3_at(top, db.Point(x, y))

    # GATE COVERS
    # VDD metal 1 over every source gate and the poly of its contacts takes the fringe field of the tracks and
    # lines that pass over or beside the slot, which would otherwise couple them to VBP.
    wiring = region(top, "met1")
    for slot in slots.slots:
        kind = kinds[slot.row, slot.column]
        if kind != "dummy":
            trans = grid.trans(slot.row, slot.column)
            drawn = (wiring & db.Region(footprint.transformed(trans))).transformed(trans.inverted())
            top.region("met1", gate_cover(cells[kind], drawn).transformed(trans))
    boundary(top)
    return [dummy, ring, top]


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketches = unary_matrix(config)
    return {sketch.cell.name: (sketch.layout, sketch.cell) for sketch in sketches}
