import klayout.db as db

from checkercell.kits import sky130 as kit


# UNITS
def nm(microns: float) -> int:
    return round(microns * 1000)


def rule(name: str) -> int:
    """A spacing, width or enclosure of the kit's rules in nm."""
    return nm(kit.RULES[name])


def area_rule(name: str) -> int:
    """A minimum area of the kit's rules in nm2."""
    return round(kit.RULES[name] * 1e6)


def on_grid(value: int) -> int:
    return value // rule("grid") * rule("grid")


# BOXES
def grow(box: db.Box, x: int, y: int) -> db.Box:
    return db.Box(box.left - x, box.bottom - y, box.right + x, box.top + y)


def stretch(box: db.Box, axis: str, amount: int) -> db.Box:
    return grow(box, amount, 0) if axis == "x" else grow(box, 0, amount)


def with_area(box: db.Box, axis: str, minimum: int) -> db.Box:
    """box stretched evenly along axis until it holds minimum nm2."""
    across = box.height() if axis == "x" else box.width()
    length = box.width() if axis == "x" else box.height()
    missing = max(0, -(-minimum // across) - length)
    step = -(-missing // (2 * rule("grid"))) * rule("grid")
    return stretch(box, axis, step)


class Sketch:
    """One top cell in a layout of its own, drawn in nm."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer: str) -> db.Shapes:
        return self.cell.shapes(self.layout.layer(*kit.LAYERS[layer]))

    def box(self, layer: str, box: db.Box) -> db.Box:
        self.shapes(layer).insert(box)
        return box

    def rect(self, layer: str, left: int, bottom: int, right: int, top: int) -> db.Box:
        return self.box(layer, db.Box(left, bottom, right, top))

    def region(self, layer: str, region: db.Region) -> None:
        self.shapes(layer).insert(region.merged())


# CUTS
def cut_row(sketch: Sketch, layer: str, opening: db.Box, axis: str, size: int, space: int) -> db.Box:
    """As many square cuts as fit in opening, in a row along axis and centred; returns their extent."""
    length = opening.width() if axis == "x" else opening.height()
    count = (length + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {layer} fits in {opening}")
    span = count * size + (count - 1) * space
    start = (opening.left if axis == "x" else opening.bottom) + on_grid((length - span) // 2)
    centre = (opening.bottom + opening.top) // 2 if axis == "x" else (opening.left + opening.right) // 2
    middle = on_grid(centre - size // 2)
    for index in range(count):
        offset = start + index * (size + space)
        if axis == "x":
            sketch.rect(layer, offset, middle, offset + size, middle + size)
        else:
            sketch.rect(layer, middle, offset, middle + size, offset + size)
    if axis == "x":
        return db.Box(start, middle, start + span, middle + size)
    return db.Box(middle, start, middle + size, start + span)


def licons(sketch: Sketch, opening: db.Box, axis: str) -> db.Box:
    return cut_row(sketch, "licon", opening, axis, rule("licon.size"), rule("licon.space"))


def mcons(sketch: Sketch, opening: db.Box, axis: str) -> db.Box:
    return cut_row(sketch, "mcon", opening, axis, rule("mcon.size"), rule("mcon.space"))


# CONTACT COVERS
def li_over(sketch: Sketch, cuts: db.Box, axis: str) -> db.Box:
    """Local interconnect over a row of licons, with the one-direction enclosure along axis."""
    cover = stretch(cuts, axis, rule("li.licon_enclosure_end"))
    return sketch.box("li1", with_area(cover, axis, area_rule("li.area")))


def met1_over(sketch: Sketch, cuts: db.Box, axis: str) -> db.Box:
    """Metal 1 over a row of mcons, with the one-direction enclosure along axis."""
    cover = grow(cuts, rule("met1.mcon_enclosure"), rule("met1.mcon_enclosure"))
    cover = stretch(cover, axis, rule("met1.mcon_enclosure_end") - rule("met1.mcon_enclosure"))
    return sketch.box("met1", with_area(cover, axis, area_rule("met1.area")))


def via_pad(sketch: Sketch, li: db.Box, axis: str) -> db.Box:
    """One mcon in the middle of li and its metal 1 pad; returns the pad."""
    size = rule("mcon.size")
    left, bottom = on_grid(li.center().x - size // 2), on_grid(li.center().y - size // 2)
    cut = sketch.rect("mcon", left, bottom, left + size, bottom + size)
    return met1_over(sketch, cut, axis)


# CONTACTS
def diffusion_contact(sketch: Sketch, opening: db.Box, axis: str) -> db.Box:
    """A row of licons along axis in opening, which the caller keeps clear of gates; returns the li."""
    return li_over(sketch, licons(sketch, opening, axis), axis)


def end_contact(sketch: Sketch, diffusion: db.Box, end: str) -> db.Box:
    """Licons across the end of a diffusion strip whose gate lies on the side away from end
    (top, bottom, left or right); returns the li."""
    side, outer, size = rule("licon.diff_enclosure"), rule("licon.diff_enclosure_end"), rule("licon.size")
    if end in ("top", "bottom"):
        bottom = diffusion.bottom + outer if end == "bottom" else diffusion.top - outer - size
        opening = db.Box(diffusion.left + side, bottom, diffusion.right - side, bottom + size)
        return diffusion_contact(sketch, opening, "x")
    left = diffusion.left + outer if end == "left" else diffusion.right - outer - size
    opening = db.Box(left, diffusion.bottom + side, left + size, diffusion.top - side)
    return diffusion_contact(sketch, opening, "y")


def contact_length() -> int:
    """Diffusion from a gate's edge to the end of a strip that holds a contact row."""
    return rule("licon.gate_space") + rule("licon.size") + rule("licon.diff_enclosure_end")


def poly_contact(sketch: Sketch, left: int, bottom: int, axis: str) -> db.Box:
    """A licon on poly at (left, bottom) and its poly pad, with the one-direction enclosure across axis,
    the direction in which the li over it will run. Returns the licon."""
    size = rule("licon.size")
    cut = sketch.rect("licon", left, bottom, left + size, bottom + size)
    pad = grow(cut, rule("licon.poly_enclosure"), rule("licon.poly_enclosure"))
    across = "y" if axis == "x" else "x"
    sketch.box("poly", stretch(pad, across, rule("licon.poly_enclosure_end") - rule("licon.poly_enclosure")))
    return cut


def nitride_cut(sketch: Sketch, cuts: db.Box) -> db.Box:
    """One NPC over a group of poly licons, which would otherwise fall closer than the NPC spacing."""
    return sketch.box("npc", grow(cuts, rule("npc.licon_enclosure"), rule("npc.licon_enclosure")))


def tap_width() -> int:
    """Across a tap strip with one row of licons."""
    return rule("licon.size") + 2 * rule("licon.diff_enclosure")


def tap(sketch: Sketch, strip: db.Box) -> tuple[db.Box, db.Box]:
    """A tap strip contacted along its length through li and mcons to metal 1; returns the li and the
    metal 1. The implant and the well are drawn by the cell."""
    axis = "x" if strip.width() >= strip.height() else "y"
    sketch.box("tap", strip)
    end, side = rule("licon.tap_enclosure_end"), rule("licon.diff_enclosure")
    opening = grow(strip, -side, -end) if axis == "y" else grow(strip, -end, -side)
    li = li_over(sketch, licons(sketch, opening, axis), axis)
    return li, met1_over(sketch, mcons(sketch, li, axis), axis)


# PORTS AND BOUNDARY
def port(sketch: Sketch, name: str, met1: db.Box) -> None:
    sketch.box("met1_pin", met1)
    sketch.shapes("met1_label").insert(db.Text(name, db.Trans(met1.center())))


def boundary(sketch: Sketch) -> db.Box:
    """The prBoundary around every drawn shape."""
    return sketch.box("boundary", sketch.cell.bbox())


# STRIPS
def strip_contact(sketch: Sketch, strip: db.Box, centre: int) -> db.Box:
    """A column of licons across a horizontal diffusion strip at x = centre; returns the li."""
    size, side = rule("licon.size"), rule("licon.diff_enclosure")
    left = on_grid(centre - size // 2)
    return diffusion_contact(sketch, db.Box(left, strip.bottom + side, left + size, strip.top - side), "y")


def gate_contact(sketch: Sketch, centre: db.Point) -> db.Box:
    """A poly licon centred on centre with li running along x; returns the li. The caller draws the NPC."""
    size = rule("licon.size")
    cut = poly_contact(sketch, on_grid(centre.x - size // 2), on_grid(centre.y - size // 2), "x")
    return li_over(sketch, cut, "x")


# METAL
def mcon_at(sketch: Sketch, centre: db.Point, axis: str) -> db.Box:
    """One mcon centred on centre, on li drawn by the caller, and its metal 1 pad; returns the pad."""
    size = rule("mcon.size")
    left, bottom = on_grid(centre.x - size // 2), on_grid(centre.y - size // 2)
    return met1_over(sketch, sketch.rect("mcon", left, bottom, left + size, bottom + size), axis)


def via_at(sketch: Sketch, centre: db.Point) -> tuple[db.Box, db.Box]:
    """One via centred on centre with square metal 1 and metal 2 pads; returns both pads."""
    size = rule("via.size")
    left, bottom = on_grid(centre.x - size // 2), on_grid(centre.y - size // 2)
    cut = sketch.rect("via", left, bottom, left + size, bottom + size)
    lower = grow(cut, rule("met1.via_enclosure_end"), rule("met1.via_enclosure_end"))
    upper = grow(cut, rule("met2.via_enclosure_end"), rule("met2.via_enclosure_end"))
    return (sketch.box("met1", with_area(lower, "x", area_rule("met1.area"))),
            sketch.box("met2", with_area(upper, "x", area_rule("met2.area"))))


def wire(sketch: Sketch, layer: str, start: db.Point, end: db.Point, width: int) -> db.Box:
    """A straight wire of width from start to end, which share x or y, its ends grown by half the width."""
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                 max(start.x, end.x) + half, max(start.y, end.y) + half)
    return sketch.box(layer, box)


def via2_at(sketch: Sketch, centre: db.Point) -> tuple[db.Box, db.Box]:
    """One via 2 centred on centre, its metal 2 pad long along x; returns the metal 2 and metal 3 pads."""
    size = rule("via2.size")
    left, bottom = on_grid(centre.x - size // 2), on_grid(centre.y - size // 2)
    cut = sketch.rect("via2", left, bottom, left + size, bottom + size)
    lower = grow(cut, rule("met2.via2_enclosure_end"), rule("met2.via2_enclosure"))
    upper = grow(cut, rule("met3.via2_enclosure"), rule("met3.via2_enclosure"))
    return sketch.box("met2", lower), sketch.box("met3", upper)


# TRACKS
def first_fit(order: list[str], spans: dict[str, tuple[int, int]], space: int) -> dict[str, int]:
    """Track index of each span, taken in the given order, each on the lowest track whose last span
    ends at least space before it starts."""
    ends: list[int] = []
    tracks = {}
    for net in order:
        start, end = spans[net]
        free = [index for index, last in enumerate(ends) if last + space <= start]
        if free:
            tracks[net] = free[0]
            ends[free[0]] = end
        else:
            tracks[net] = len(ends)
            ends.append(end)
    return tracks
