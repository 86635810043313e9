import klayout.db as db

from checkercell import sizing
from checkercell.kits import sky130 as kit
from checkercell.layout.sky130 import unit_source
from checkercell.layout.sky130_devices import (
    Sketch, boundary, contact_length, diffusion_contact, end_contact, grow, li_over, nitride_cut, nm,
    on_grid, poly_contact, port, rule, tap, tap_width, via_pad,
)

CAPACITOR_FINGERS = 2       # each decoupling capacitor as parallel fingers, so both fit above the NMOS pair


# PLACEMENT
def copy_cell(sketch: Sketch, part: Sketch) -> tuple[db.Cell, dict[str, db.Box]]:
    """part's cell copied into sketch's layout; returns the copy and its port pads."""
    cell = sketch.layout.create_cell(part.cell.name)
    cell.copy_tree(part.cell)
    pins = [pin.bbox() for pin in part.shapes("met1_pin").each()]
    pads = {}
    for label in part.shapes("met1_label").each():
        point = db.Point(label.text.x, label.text.y)
        pads[label.text.string] = next(pin for pin in pins if pin.contains(point))
    return cell, pads


def extent(sketch: Sketch, cell: db.Cell, layer: str) -> db.Box:
    return cell.bbox(sketch.layout.layer(*kit.LAYERS[layer]))


# WIRING
def pad_at(sketch: Sketch, centre: db.Point, axis: str) -> db.Box:
    """One mcon centred on centre, on li drawn by the caller, and its metal 1 pad."""
    return via_pad(sketch, db.Box(centre, centre), axis)


def via_at(sketch: Sketch, centre: db.Point) -> db.Box:
    """One via centred on centre with square metal 1 and metal 2 pads; returns the metal 1 pad."""
    size = rule("via.size")
    left, bottom = on_grid(centre.x - size // 2), on_grid(centre.y - size // 2)
    cut = sketch.rect("via", left, bottom, left + size, bottom + size)
    sketch.box("met2", grow(cut, rule("met2.via_enclosure_end"), rule("met2.via_enclosure_end")))
    return sketch.box("met1", grow(cut, rule("met1.via_enclosure_end"), rule("met1.via_enclosure_end")))


def cross(sketch: Sketch, start: db.Point, end: db.Point) -> db.Box:
    """Metal 2 from start rightwards to end at the same height, with a via at each end; returns the metal 1 pad
    at end."""
    near, far = via_at(sketch, start), via_at(sketch, end)
    sketch.rect("met2", near.left, near.bottom, far.right, far.top)
    return far


def join(sketch: Sketch, pad: db.Box, track: db.Box) -> None:
    """Metal 1 as wide as pad from pad straight up or down into track."""
    sketch.rect("met1", pad.left, min(pad.bottom, track.bottom), pad.right, max(pad.top, track.top))


# DEVICES
def series_column(sketch: Sketch, left: int, width: int,
                  bands: list[tuple[int, int]]) -> tuple[db.Box, db.Box, db.Box, db.Box]:
    """PMOS in series along one diffusion column, source row at the top and drain row at the bottom, one gate
    contact a band on the right at the end nearest the middle. Returns the diffusion, the source li, the drain li
    and the gate licons."""
    right = left + width
    size, inset = rule("licon.size"), rule("licon.poly_enclosure_end")
    bottom, top = bands[0][0] - contact_length(), bands[-1][1] + contact_length()
    diffusion = sketch.rect("diff", left, bottom, right, top)
    contact = right + rule("licon.poly_pdiff_space")
    middle = (bottom + top) // 2
    cuts = db.Box()
    for low, high in bands:
        sketch.rect("poly", left - rule("poly.endcap"), low, contact + size + inset, high)
        cuts += poly_contact(sketch, contact, high - inset - size if high < middle else low + inset, "y")
    nitride_cut(sketch, cuts)
    source = end_contact(sketch, db.Box(left, bands[-1][1], right, top), "top")
    drain = end_contact(sketch, db.Box(left, bottom, right, bands[0][0]), "bottom")
    return diffusion, source, drain, cuts


def capacitor_column(sketch: Sketch, left: int, width: int, bottom: int, length: int, groups: int,
                     fingers: int) -> tuple[db.Box, list[db.Box], list[db.Box]]:
    """PMOS fingers along one diffusion column with a contact row between every two gates, all rows joined by li
    on the left. Fingers are grouped from the bottom, each group's gates contacted on the right and joined by li.
    Returns the diffusion, the row li and each group's gate li."""
    right = left + width
    size, side, inset = rule("licon.size"), rule("licon.diff_enclosure"), rule("licon.poly_enclosure_end")
    pitch = length + 2 * rule("licon.gate_space") + size
    first = bottom + contact_length()
    bands = [(first + index * pitch, first + index * pitch + length) for index in range(groups * fingers)]
    diffusion = sketch.rect("diff", left, bottom, right, bands[-1][1] + contact_length())
    contact = right + rule("licon.poly_pdiff_space")

    # ROWS
    rows = [end_contact(sketch, db.Box(left, bottom, right, bands[0][0]), "bottom")]
    for (_, high), _ in zip(bands, bands[1:]):
        low = high + rule("licon.gate_space")
        rows.append(diffusion_contact(sketch, db.Box(left + side, low, right - side, low + size), "x"))
    rows.append(end_contact(sketch, db.Box(left, bands[-1][1], right, diffusion.top), "top"))
    edge = min(row.left for row in rows)
    sketch.rect("li1", edge, rows[0].bottom, edge + rule("li.width"), rows[-1].top)

    # GATES
    gates, cuts = [], db.Box()
    for group in range(groups):
        group_cuts = db.Box()
        for low, high in bands[group * fingers:(group + 1) * fingers]:
            sketch.rect("poly", left - rule("poly.endcap"), low, contact + size + inset, high)
            group_cuts += poly_contact(sketch, contact, on_grid((low + high - size) // 2), "y")
        gates.append(li_over(sketch, group_cuts, "y"))
        cuts += group_cuts
    nitride_cut(sketch, cuts)
    return diffusion, rows, gates


# BIAS MIRROR
def bias_mirror(unit_current: float) -> Sketch:
    """The diode-connected reference source on the left, then the copy stack, the VBC diode stack and a column
    with the NMOS pair under the decoupling capacitors. Every column's gates are contacted on its right.

    A copy of the reference source with every terminal on VDD abuts it on each side, and IREF and VBC cross
    the right one in metal 2. The schematic holds both dummies, because their series devices meet at inner
    nodes and LVS does not drop them as shorted."""
    sketch = Sketch("bias_mirror")
    unary = sizing.source_geometry(kit, sizing.UNARY_WEIGHT, unit_current).source
    size, endcap, enclosure = rule("licon.size"), rule("poly.endcap"), rule("implant.enclosure")
    track = size + 2 * rule("met1.mcon_enclosure")
    pmos_gate_reach = rule("licon.poly_pdiff_space") + size + rule("licon.poly_enclosure_end")
    nmos_gate_reach = rule("licon.poly_diff_space") + size + rule("licon.poly_enclosure_end")
    column_space = pmos_gate_reach + rule("poly.space") + endcap

    # REFERENCE
    source = unit_source(sizing.UNARY_WEIGHT, unit_current)
    reference, local = copy_cell(sketch, source)
    pitch = source.cell.bbox().width()
    origins = [0, pitch, 2 * pitch]
    for x in origins:
        sketch.cell.insert(db.CellInstArray(reference.cell_index(), db.Trans(x, 0)))
    pads = {name: pad.moved(db.Vector(origins[len(origins) // 2], 0)) for name, pad in local.items()}
    last = origins[-1]
    middle = pads["VBP"].center().y
    split = rule("poly.space") // 2

    # COLUMNS
    copy_left = last + extent(sketch, reference, "poly").right + rule("poly.space") + endcap
    copy_right = copy_left + nm(unary.width)
    vbc_left = copy_right + column_space
    vbc_right = vbc_left + nm(kit.CASCODE_BIAS.width)
    cap_left = vbc_right + column_space
    cap_right = cap_left + nm(kit.DECOUPLING.width) // CAPACITOR_FINGERS
    diode_left = max(vbc_right + pmos_gate_reach + rule("poly.space") + nmos_gate_reach,
                     vbc_right + rule("nwell.pdiff_enclosure") + rule("nwell.ndiff_space"))
    sink_left = diode_left + nm(kit.BIAS_SINK.width) + rule("difftap.space")
    sink_right = sink_left + nm(kit.BIAS_SINK.width)

    # ROWS
    # The two stacks split their gates at the reference's own gap, so IREF runs straight across. Segments
    # past the reference's own count go on upwards.
    ptap_bottom = enclosure
    ptap_top = ptap_bottom + tap_width()
    nmos_bottom = ptap_top + rule("difftap.space")
    nmos_gate = nmos_bottom + contact_length()
    sink_length = nm(kit.BIAS_SINK.length)
    nmos_top = nmos_gate + sink_length + contact_length()
    cap_bottom = nmos_top + rule("nwell.ndiff_space") + rule("nwell.pdiff_enclosure")

    def stack_bands(device: sizing.Device) -> list[tuple[int, int]]:
        below = unary.count // 2
        length, step = nm(device.length), nm(device.length) + rule("poly.space")
        start = middle - split - below * step + rule("poly.space")
        return [(start + index * step, start + index * step + length) for index in range(device.count)]

    # COPY STACK
    copies = sizing.Device(unary.width, unary.length, unary.count * kit.BIAS_COPY_STACKS)
    copy_bands = stack_bands(copies)
    copy, copy_source, copy_drain, copy_cuts = series_column(sketch, copy_left, nm(unary.width), copy_bands)
    li_over(sketch, copy_cuts, "y")
    copy_gate = pad_at(sketch, db.Point(copy_cuts.center().x, middle), "y")
    copy_top, vbn_left = via_pad(sketch, copy_source, "x"), via_pad(sketch, copy_drain, "x")

    # WELL TAP OVER THE REFERENCE
    # Stacks that run on above the reference are tapped beside the copy stack, which keeps their upper
    # segments within the latch-up distance of an n-tap.
    reference_top = source.cell.bbox().top
    upper_tap = None
    if copy.top > reference_top:
        upper_tap = db.Box(copy_left - rule("difftap.space") - tap_width(), reference_top + enclosure,
                           copy_left - rule("difftap.space"), copy.top)
        upper_li = tap(sketch, upper_tap)[0]
        sketch.rect("li1", upper_li.left, copy_source.bottom, copy_source.right, copy_source.top)

    # VBC DIODE STACK, GATES AND DRAIN JOINED IN LI
    vbc_bands = stack_bands(kit.CASCODE_BIAS)
    diode, vbc_source, vbc_drain, vbc_cuts = series_column(
        sketch, vbc_left, nm(kit.CASCODE_BIAS.width), vbc_bands)
    vbc_top = via_pad(sketch, vbc_source, "x")
    vbc_pad_centre = db.Point(vbc_cuts.center().x, pads["VBC"].center().y)
    li_over(sketch, vbc_cuts, "y")
    sketch.rect("li1", vbc_cuts.left, on_grid(vbc_pad_centre.y - size // 2), vbc_cuts.right, vbc_cuts.top)
    sketch.rect("li1", vbc_drain.left, vbc_drain.bottom, vbc_cuts.right, vbc_drain.top)
    vbc_bottom = pad_at(sketch, vbc_pad_centre, "x")

    # NMOS PAIR, MNDIODE LEFT OF MNSINK UNDER ONE GATE
    strips = [sketch.rect("diff", left, nmos_bottom, left + nm(kit.BIAS_SINK.width), nmos_top)
              for left in (diode_left, sink_left)]
    gate_cut_left = diode_left - rule("licon.poly_diff_space") - size
    sketch.rect("poly", gate_cut_left - rule("licon.poly_enclosure_end"), nmos_gate, sink_right + endcap,
                nmos_gate + sink_length)
    gate_cut = poly_contact(sketch, gate_cut_left, on_grid(vbn_left.center().y - size // 2), "y")
    nitride_cut(sketch, gate_cut)
    vbn_right = via_pad(sketch, li_over(sketch, gate_cut, "y"), "x")
    sources = [end_contact(sketch, db.Box(strip.left, strip.bottom, strip.right, nmos_gate), "bottom")
               for strip in strips]
    drains = [end_contact(sketch, db.Box(strip.left, nmos_gate + sink_length, strip.right, strip.top), "top")
              for strip in strips]
    sketch.rect("li1", gate_cut.left, gate_cut.bottom, gate_cut.right, drains[0].top)
    sketch.rect("li1", gate_cut.left, drains[0].bottom, drains[0].right, drains[0].top)
    sink_drain = via_pad(sketch, drains[1], "x")

    # DECOUPLING CAPACITORS, VBC FINGERS BELOW IREF FINGERS
    capacitors, rows, (cap_vbc, cap_iref) = capacitor_column(
        sketch, cap_left, cap_right - cap_left, cap_bottom, nm(kit.DECOUPLING.length), 2, CAPACITOR_FINGERS)
    if not cap_iref.bottom + size <= pads["VBP"].center().y <= cap_iref.top - size:
        raise ValueError("the IREF track misses the gates of mcapbp")
    cap_vbc_pad = via_pad(sketch, cap_vbc, "y")
    cap_iref_pad = pad_at(sketch, db.Point(cap_iref.center().x, pads["VBP"].center().y), "y")
    cap_top = via_pad(sketch, rows[-1], "x")

    # SUBSTRATE TAP
    ptap_left = last + extent(sketch, reference, "tap").right + rule("difftap.space")
    ptap = db.Box(ptap_left, ptap_bottom, sink_right, ptap_top)
    ptap_li, ptap_met1 = tap(sketch, ptap)
    for source in sources:
        sketch.rect("li1", source.left, ptap_li.top, source.right, source.bottom)

    # WELL AND IMPLANTS
    well = rule("nwell.pdiff_enclosure")
    stacks = grow(copy + diode, well, well)
    capacitor_well = grow(capacitors, well, well)
    well_left = last + extent(sketch, reference, "nwell").right
    nwell = db.Region(db.Box(well_left, stacks.bottom, stacks.right, stacks.top))
    nwell.insert(db.Box(stacks.right - well, capacitor_well.bottom, capacitor_well.right, capacitor_well.top))
    if upper_tap is not None:
        nwell.insert(grow(upper_tap, rule("nwell.ntap_enclosure"), rule("nwell.ntap_enclosure")))
        split_x = on_grid((upper_tap.right + copy_left) // 2)
        sketch.rect("nsdm", upper_tap.left - enclosure, upper_tap.bottom - enclosure, split_x,
                    upper_tap.top + enclosure)
    sketch.region("nwell", nwell)
    nsdm = sketch.box("nsdm", grow(strips[0] + strips[1], enclosure, enclosure))
    implant_left = last + extent(sketch, reference, "psdm").right
    psdm = db.Region(db.Box(implant_left, 0, ptap.right + enclosure, nsdm.bottom))
    for diffusion in (copy, diode, capacitors):
        psdm.insert(grow(diffusion, enclosure, enclosure))
    sketch.region("psdm", psdm)

    # IREF
    d, vbp = pads["D"], pads["VBP"]
    riser = sketch.rect("met1", d.center().x - track // 2, d.bottom, d.center().x + track // 2, vbp.top)
    sketch.rect("met1", riser.left, vbp.bottom, vbp.right, vbp.top)
    cross(sketch, vbp.center(), copy_gate.center())
    iref = sketch.rect("met1", copy_gate.left, vbp.bottom, cap_iref_pad.right, vbp.top)
    join(sketch, copy_gate, iref)

    # VBC
    vbc_start = cross(sketch, pads["VBC"].center(), db.Point(copy.center().x, pads["VBC"].center().y))
    vbc_track = sketch.rect("met1", vbc_start.left, pads["VBC"].bottom, cap_vbc_pad.right, pads["VBC"].top)
    vbc = sketch.rect("met1", cap_vbc_pad.left, vbc_track.bottom, cap_vbc_pad.right, cap_vbc_pad.top)
    join(sketch, vbc_bottom, vbc_track)
    sketch.rect("met1", sink_drain.left, sink_drain.bottom, vbc.right, sink_drain.top)

    # VBN
    sketch.rect("met1", vbn_left.left, vbn_left.bottom, vbn_right.right, vbn_left.top)

    # SUPPLIES
    vdd_pad, vss_pad = pads["VDD"], pads["VSS"]
    vdd = sketch.rect("met1", local["VDD"].left, vdd_pad.top - track, cap_top.right, vdd_pad.top)
    for pad in (copy_top, vbc_top, cap_top):
        join(sketch, pad, vdd)
    vss = sketch.rect("met1", local["VSS"].left, vss_pad.bottom, ptap_met1.right, vss_pad.top)

    # DUMMIES, EVERY TERMINAL ON VDD
    # Neighbouring copies abut, so the n-wells and the tap implants between them are filled.
    own_well, own_psdm = extent(sketch, reference, "nwell"), extent(sketch, reference, "psdm")
    own_nsdm = extent(sketch, reference, "nsdm")
    for x in origins[1:]:
        sketch.rect("nwell", x - pitch + own_well.right, own_well.bottom, x + own_well.left, own_well.top)
        sketch.rect("psdm", x - pitch + own_psdm.right, own_psdm.bottom, x + own_psdm.left, own_nsdm.bottom)
    for x in (origins[0], origins[-1]):
        rail = local["VDD"].moved(db.Vector(x, 0))
        for name in ("D", "VBC", "VBP"):
            pad = local[name].moved(db.Vector(x, 0))
            sketch.rect("met1", rail.left, pad.bottom, pad.right, pad.top)

    # PORTS
    for name, pad in (("VDD", vdd), ("VSS", vss), ("IREF", iref), ("VBC", vbc)):
        port(sketch, name, pad)
    boundary(sketch)
    return sketch


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketch = bias_mirror(config.unit_current)
    return {sketch.cell.name: (sketch.layout, sketch.cell)}
