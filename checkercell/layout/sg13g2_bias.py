import klayout.db as db

from checkercell.kits import sg13g2 as kit
from checkercell.layout.sg13g2 import (EAST, NORTH, SOUTH, Device, Drawing, _mos, _reach, _register_pcells,
                                       _rule, _widened, check_latchup, gate_contact, series, source_columns,
                                       unit_source, well_tie)
from checkercell.sizing import UNARY_WEIGHT, source_geometry


# WIRES AND VIAS
def _wire() -> int:
    return _rule("Cnt.a") + 2 * _rule("M1.c1")


def _via(drawing: Drawing, centre: db.Point) -> db.Box:
    """Via1 with full endcaps in both metals. Returns its Metal2."""
    half = _rule("V1.a") // 2
    cut = db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    drawing.draw("via1", cut)
    drawing.draw("metal1", _widened(cut.enlarged(_rule("V1.c1"), _rule("V1.c1"))))
    return drawing.draw("metal2", cut.enlarged(_rule("M2.c1"), _rule("M2.c1")))


def _route(drawing: Drawing, points: list[db.Point]) -> None:
    """Metal2 path through points, each step straight along one axis, as wide as a via's Metal2."""
    half = (_rule("V1.a") + 2 * _rule("M2.c1")) // 2
    for start, end in zip(points, points[1:]):
        drawing.draw("metal2", db.Box(start, end).enlarged(half, half))


# PLACED CELLS
def _pins(cell: db.Cell) -> dict[str, db.Box]:
    """Pin boxes of a drawn cell, by the label on each."""
    layout = cell.layout()
    pins = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.LAYERS["metal1_pin"])).each()]
    found = {}
    for label in cell.shapes(layout.layer(*kit.LAYERS["metal1_label"])).each():
        spot = label.text_pos
        found[label.text_string] = max((pin for pin in pins if pin.contains(spot)), key=lambda pin: pin.area())
    return found


def _place_cell(drawing: Drawing, cell: db.Cell, trans: db.Trans) -> tuple[Device, dict[str, db.Box]]:
    placed = Device(drawing, cell, trans)
    drawing.metal += placed.boxes("metal1")
    return placed, {name: box.transformed(trans) for name, box in _pins(cell).items()}


def _ties(placed: Device) -> list[db.Box]:
    """Activ of the well ties in a placed cell, found under their nBuLay."""
    buried = placed.boxes("nbulay")
    return [activ for activ in placed.boxes("activ") if any(layer.contains(activ.p1) for layer in buried)]


def _inner_nodes(cell: db.Cell) -> list[db.Box]:
    """Metal1 of a drawn cell that touches none of its pins, the nodes between series devices."""
    layout = cell.layout()
    pins = _pins(cell).values()
    return [shape.bbox() for shape in cell.shapes(layout.layer(*kit.LAYERS["metal1"])).each()
            if not any(shape.bbox().touches(pin) for pin in pins)]


def _bridge(drawing: Drawing, pad: db.Box, spine: db.Box) -> None:
    """Metal1 from a pad east into a supply spine."""
    drawing.draw("metal1", db.Box(pad.left, pad.bottom, spine.right, pad.top))


# CELLS
def bias_mirror(unit_current: float) -> tuple[db.Layout, db.Cell]:
    geometry = source_geometry(kit, UNARY_WEIGHT, unit_current)
    drawing = Drawing("bias_mirror")
    upright = db.Trans.R90
    wire = _wire()

    # REFERENCE BETWEEN TWO DUMMIES
    _, source = unit_source(UNARY_WEIGHT, unit_current)
    unit = drawing.layout.create_cell(source.name)
    unit.copy_tree(source)
    pitch = unit.bbox().width()
    slots = [_place_cell(drawing, unit, db.Trans(index * pitch, 0)) for index in range(3)]
    (west, west_pins), (reference, reference_pins), (east, east_pins) = slots
    sources = [placed for placed, _ in slots]
    well = reference.box("nwell")

    # COPY COLUMNS IN THE FOURTH SLOT
    segment = _mos(geometry.source)
    columns, pads = source_columns(drawing, segment, geometry.source.count, 3 * pitch)
    copy_pad = pads[0] + pads[-1]
    drawing.draw("metal1", copy_pad)

    entry, copy_drain = series(drawing, columns)

    first = columns[0]
    column_metal = [box for column in columns for box in column.boxes("metal1")] + pads
    ntap = well_tie(drawing, first, column_metal)
    tie = ntap.box("metal1")
    spine = drawing.draw("metal1", db.Box(tie.left, well.bottom, tie.right, well.top))
    drawing.draw("metal1", db.Box(spine.left, entry.bottom, entry.right, entry.top))

    # DUMMY TERMINALS ON VDD
    # The nodes between the devices go to VDD as well, so that LVS finds every dummy device shorted.
    for placed, pins, target in ((west, west_pins, reference_pins["VDD"]), (east, east_pins, spine)):
        for name in ("VBP", "VBC", "D"):
            _bridge(drawing, pins[name], target)
        for node in _inner_nodes(unit):
            _bridge(drawing, node.transformed(placed.trans), target)

    # NMOS MIRROR UNDER THE SOURCES
    sink_params = _mos(kit.BIAS_SINK)
    substrate_ties = [pins["VSS"] for pins in (west_pins, reference_pins, east_pins)]
    floor = min(source.box("psd").bottom for source in sources)
    sink_activ = drawing.extent("nmos", sink_params, db.Trans.R0, "activ")
    sink_strip = min(drawing.variant("nmos", sink_params).each_shape(drawing.layer("metal1")),
                     key=lambda shape: shape.bbox().left).bbox()
    row = floor - _rule("pSD.j") - sink_activ.height()

    # The drain strip of mndiode lies under the copy drain, so VBN drops straight down.
    diode_left = copy_drain.left + sink_strip.right - sink_activ.left - sink_activ.width()
    mndiode = drawing.place("nmos", sink_params, db.Trans.R0, "activ", db.Point(diode_left, row))
    mnsink = drawing.place("nmos", sink_params, db.Trans.R0, "activ",
                           db.Point(diode_left - _rule("Act.b") - sink_activ.width(), row))
    sink_drain, sink_source = mnsink.contacts()
    diode_source, diode_drain = mndiode.contacts()

    vbn_bottom = mnsink.box("activ").bottom - _rule("M1.b") - wire
    gate_pads = []
    for device in (mnsink, mndiode):
        pad = gate_contact(drawing, device, SOUTH, SOUTH)
        gate_pads.append(drawing.draw("metal1", db.Box(pad.left, vbn_bottom, pad.right, pad.top)))
    vbn = drawing.draw("metal1", db.Box(diode_drain.left, vbn_bottom, diode_drain.left + wire, copy_drain.top))
    drawing.draw("metal1", db.Box(gate_pads[0].left, vbn_bottom, vbn.right, vbn_bottom + wire))

    vss_rail = drawing.draw("metal1", db.Box(substrate_ties[0].left, substrate_ties[0].bottom,
                                             max(substrate_ties[-1].right, diode_source.right),
                                             substrate_ties[0].top))
    drawing.draw("metal1", db.Box(sink_source.left, sink_source.bottom, diode_source.right, vss_rail.top))

    # VBC DIODE
    diode_params = _mos(kit.CASCODE_BIAS)
    activ = drawing.extent("pmos", diode_params, upright, "activ")
    endcap = activ.left - drawing.extent("pmos", diode_params, upright, "gatpoly").left
    implant_margin = activ.left - drawing.extent("pmos", diode_params, upright, "psd").left
    diode_x = max(max(drawing.reach("gatpoly", EAST), _reach(drawing.metal, EAST)) + _rule("Gat.b") + endcap,
                  _reach([column.box("psd") for column in columns], EAST) + _rule("pSD.b") + implant_margin)
    vbc_diode = drawing.place("pmos", diode_params, upright, "activ",
                              db.Point(diode_x, mnsink.box("activ").bottom))
    vbc_drain, vbc_source = vbc_diode.contacts()
    vbc_pad = gate_contact(drawing, vbc_diode, EAST, EAST)
    drawing.draw("metal1", db.Box(vbc_drain.left, vbc_drain.bottom, vbc_pad.right, vbc_drain.top))
    vbc_line = drawing.draw("metal1", db.Box(vbc_pad.left, vbc_drain.bottom, vbc_pad.right, vbc_pad.top))

    # DECOUPLING OVER THE SOURCES
    cap_params = _mos(kit.DECOUPLING)
    cap_activ = drawing.extent("pmos", cap_params, db.Trans.R0, "activ")
    cap_implant = drawing.extent("pmos", cap_params, db.Trans.R0, "psd")
    ceiling = max(source.box("psd").top for source in sources)
    cap_bottom = ceiling + _rule("pSD.b") + cap_activ.bottom - cap_implant.bottom
    cap_left = west.box("nwell").left + _rule("NW.c")
    mcapbp = drawing.place("pmos", cap_params, db.Trans.R0, "activ", db.Point(cap_left, cap_bottom))
    mcapbc = drawing.place("pmos", cap_params, db.Trans.R0, "activ",
                           db.Point(mcapbp.box("activ").right + _rule("Act.b"), cap_bottom))
    iref_pad = gate_contact(drawing, mcapbp, NORTH, NORTH)
    vbc_top = gate_contact(drawing, mcapbc, NORTH, NORTH)

    # VDD RAIL AND THE DIODE SOURCE
    vdd_rail = db.Box(west_pins["VDD"].left, well.top, vbc_pad.right, well.top + spine.width())
    for cap in (mcapbp, mcapbc):
        for contact in cap.contacts():
            drawing.draw("metal1", db.Box(contact.left, vdd_rail.bottom, contact.right, contact.top))
    drawing.draw("metal1", db.Box(vbc_source.left, vbc_source.bottom, vbc_pad.right, vbc_source.top))
    drawing.draw("metal1", db.Box(vbc_pad.left, vdd_rail.bottom, vbc_pad.right, vbc_source.top))

    # IREF ON METAL2
    drain = reference_pins["D"].center()
    gate = reference_pins["VBP"].center()
    _via(drawing, drain)
    _via(drawing, gate)
    _via(drawing, copy_pad.center())
    _via(drawing, iref_pad.center())
    _route(drawing, [drain, db.Point(drain.x, gate.y), db.Point(copy_pad.center().x, gate.y), copy_pad.center()])
    _route(drawing, [drain, db.Point(drain.x, iref_pad.center().y), iref_pad.center()])

    # VBC ON METAL2
    cascode = reference_pins["VBC"].center()
    sink = sink_drain.center()
    riser = db.Point(vbc_line.center().x, cascode.y)
    for point in (cascode, sink, riser, vbc_top.center()):
        _via(drawing, point)
    _route(drawing, [sink, db.Point(cascode.x, sink.y), cascode, riser,
                     db.Point(riser.x, vbc_top.center().y), vbc_top.center()])

    # WELL, IMPLANT AND LATCH-UP
    pmos_devices = [*columns, vbc_diode, mcapbp, mcapbc]
    ties = [ntap.box("activ")] + [box for source in sources for box in _ties(source)]
    check_latchup(ties, pmos_devices)
    nwell = db.Box()
    for device in (*sources, *pmos_devices, ntap):
        nwell += device.box("nwell")
    drawing.draw("nwell", db.Box(nwell.left, well.bottom, nwell.right, nwell.top))

    # PINS
    drawing.pin("VDD", vdd_rail)
    drawing.pin("VSS", vss_rail)
    drawing.pin("IREF", iref_pad)
    drawing.pin("VBC", vbc_top)
    return drawing.finish()


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    return {"bias_mirror": bias_mirror(config.unit_current)}
