import klayout.db as db

from checkercell.kits import sg13g2 as kit
from checkercell.layout.sg13g2 import (
    EAST, NORTH, SOUTH, WEST, Device, Drawing, _lengthened, _widened, _mos, _reach, _register_pcells, _rule, _snap_down,
    _snap_up, check_latchup, cover, gate_contact, ntap_params, place_tap, switch_pair, unit_source)

LATCH_BANDS = ("clock", "data", "feedback", "output")    # gate pad rows between the P and N rows, top down


# VIAS AND PADS
def via(drawing: Drawing, centre: db.Point, horizontal: bool = True) -> tuple[db.Box, db.Box]:
    """Via1 at centre with the least Metal1 and Metal2 around it, endcaps along the given direction."""
    half = _rule("V1.a") // 2
    cut = db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    drawing.draw("via1", cut)
    if horizontal:
        return cut.enlarged(_rule("V1.c1"), _rule("V1.c")), cut.enlarged(_rule("M2.c1"), _rule("M2.c"))
    return cut.enlarged(_rule("V1.c"), _rule("V1.c1")), cut.enlarged(_rule("M2.c"), _rule("M2.c1"))


def track(drawing: Drawing, first: db.Point, second: db.Point) -> db.Box:
    """Metal2 between two via centres, the vias included, on one axis."""
    half = _rule("M2.a") // 2
    reach = _rule("V1.a") // 2 + _rule("M2.c1")
    if first.y == second.y:
        box = db.Box(min(first.x, second.x) - reach, first.y - half, max(first.x, second.x) + reach, first.y + half)
    else:
        box = db.Box(first.x - half, min(first.y, second.y) - reach, first.x + half, max(first.y, second.y) + reach)
    return drawing.draw("metal2", box)


def linked(drawing: Drawing, first: db.Point, second: db.Point) -> db.Box:
    """Metal2 with a via at each end, Metal1 landings included."""
    for point in (first, second):
        lower, _ = via(drawing, point, first.y == second.y)
        drawing.draw("metal1", lower)
    return track(drawing, first, second)


def gate_pad(drawing: Drawing, device: Device, side: str, middle: int, shift: int, grow: str) -> db.Box:
    """Poly pad, contact and Metal1 on a gate line, centred at middle beyond the Activ and shift along it."""
    gate, activ = device.box("gatpoly"), device.box("activ")
    cont, poly_margin, metal_margin = _rule("Cnt.a"), _rule("Cnt.d"), _rule("M1.c1")
    centre = _snap_down(gate.center().x) + shift
    pad_half, metal_half = cont // 2 + poly_margin, cont // 2 + metal_margin
    neck = min(gate.width(), 2 * pad_half)
    edge = activ.bottom if side == SOUTH else activ.top
    drawing.draw("gatpoly", db.Box(gate.center().x - neck // 2, min(edge, middle), gate.center().x + neck // 2,
                                   max(edge, middle)))
    drawing.draw("gatpoly", db.Box(centre - pad_half, middle - pad_half, centre + pad_half, middle + pad_half))
    drawing.draw("cont", db.Box(centre - cont // 2, middle - cont // 2, centre + cont // 2, middle + cont // 2))
    return drawing.draw("metal1", _lengthened(
        db.Box(centre - metal_half, middle - metal_half, centre + metal_half, middle + metal_half), grow))


def pad_reach(device: Device, side: str) -> int:
    """The nearest pad centre beyond the Activ of the device on side, clear of its Metal1 and Activ."""
    cont, poly_margin, metal_margin = _rule("Cnt.a"), _rule("Cnt.d"), _rule("M1.c1")
    activ, metal = device.box("activ"), device.box("metal1")
    if side == SOUTH:
        return min(activ.bottom - _rule("Gat.d") - cont // 2 - poly_margin,
                   activ.bottom - _rule("Cnt.e") - cont // 2,
                   metal.bottom - _rule("M1.b") - cont // 2 - metal_margin)
    return max(activ.top + _rule("Gat.d") + cont // 2 + poly_margin,
               activ.top + _rule("Cnt.e") + cont // 2,
               metal.top + _rule("M1.b") + cont // 2 + metal_margin)


def ties(drawing: Drawing, pmos: list[Device], nmos: list[Device], centre: int) -> tuple[Device, Device]:
    """An ntap1 above the PMOS and a ptap1 below the NMOS, with wells and implant covered."""
    activ = _reach([device.box("activ") for device in pmos], NORTH)
    ntap = place_tap(drawing, "ntap1", ntap_params(), db.Trans.R0, NORTH, centre, [
        ("activ", activ, _rule("Act.b")),
        ("nbulay", activ, 0),
        ("activ", _reach([device.box("psd") for device in pmos], NORTH), _rule("pSD.d1")),
        ("activ", _reach([device.box("gatpoly") for device in pmos], NORTH), _rule("Gat.d")),
        ("nbulay", _reach([device.box("activ") for device in nmos], NORTH), _rule("NBL.e")),
        ("metal1", drawing.reach("metal1", NORTH), _rule("M1.b")),
    ])
    check_latchup([ntap.box("activ")], pmos)
    well = cover(drawing, "nwell", [*pmos, ntap])
    cover(drawing, "psd", pmos)
    activ = _reach([device.box("activ") for device in nmos], SOUTH)
    ptap = place_tap(drawing, "ptap1", {}, db.Trans.R0, SOUTH, centre, [
        ("activ", activ, _rule("Act.b")),
        ("psd", activ, max(_rule("pSD.d"), _rule("pSD.j"))),
        ("activ", _reach([device.box("gatpoly") for device in nmos], SOUTH), _rule("Gat.d")),
        ("activ", well.bottom, _rule("NW.f")),
        ("activ", ntap.box("nbulay").bottom, _rule("NBL.f")),
        ("metal1", drawing.reach("metal1", SOUTH), _rule("M1.b")),
    ])
    return ntap, ptap


def rail(drawing: Drawing, tap: Device, reach: tuple[int, int]) -> db.Box:
    """Metal1 along the tap's own Metal1 rows, from reach[0] to reach[1] in x."""
    metal = tap.box("metal1")
    return drawing.draw("metal1", db.Box(min(reach[0], metal.left), metal.bottom, max(reach[1], metal.right),
                                         metal.top))


def riser(drawing: Drawing, strip: db.Box, rail_box: db.Box) -> None:
    drawing.draw("metal1", db.Box(strip.left, min(strip.bottom, rail_box.bottom), strip.right,
                                  max(strip.top, rail_box.top)))


# SWITCH BUFFER
def switch_buffer() -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("switch_buffer")
    down_params, up_params = _mos(kit.BUFFER_PULL_DOWN), _mos(kit.BUFFER_PULL_UP)

    # PULL-DOWN AND GATE PAD
    down = drawing.place("nmos", down_params, db.Trans.R0, "activ", db.Point(0, 0))
    source_down, drain_down = down.contacts()
    centre = _snap_down(down.box("gatpoly").center().x)
    pad = drawing.draw("metal1", gate_contact(drawing, down, NORTH, WEST))
    pad_poly = db.Region(drawing.top.shapes(drawing.layer("gatpoly"))).bbox()
    pad_bottom = pad_poly.top - 2 * (_rule("Cnt.a") // 2 + _rule("Cnt.d"))

    # PULL-UP ABOVE, GATES IN LINE
    shapes = {key: drawing.extent("pmos", up_params, db.Trans.R0, key) for key in ("activ", "nwell", "metal1", "gatpoly")}
    up_gate = shapes["gatpoly"].center().x - shapes["activ"].left
    bottom = max(down.box("activ").top + _rule("NW.d") + shapes["activ"].bottom - shapes["nwell"].bottom,
                 pad.top + _rule("M1.b") + shapes["activ"].bottom - shapes["metal1"].bottom,
                 pad_poly.top + _rule("Gat.d"))
    up = drawing.place("pmos", up_params, db.Trans.R0, "activ", db.Point(_snap_down(centre - up_gate), _snap_up(bottom)))
    source_up, drain_up = up.contacts()
    up_gate_box = up.box("gatpoly")
    neck = min(up_gate_box.width(), pad_poly.width()) // 2
    drawing.draw("gatpoly", db.Box(up_gate_box.center().x - neck, pad_bottom, up_gate_box.center().x + neck,
                                   up_gate_box.bottom))

    # OUTPUT
    width = max(drain_up.width(), _rule("V1.a") + 2 * _rule("V1.c"))
    left = max(drain_down.left, drain_up.left, pad.right + _rule("M1.b"))
    bar = db.Box(left, drain_down.bottom, left + width, drain_up.top)
    drawing.draw("metal1", db.Box(drain_down.left, drain_down.bottom, bar.right, drain_down.top))
    drawing.draw("metal1", db.Box(drain_up.left, drain_up.bottom, bar.right, drain_up.top))

    # TIES AND SUPPLIES
    ntap, ptap = ties(drawing, [up], [down], centre)
    vdd = rail(drawing, ntap, (source_up.left, source_up.right))
    vss = rail(drawing, ptap, (source_down.left, source_down.right))
    riser(drawing, source_up, vdd)
    riser(drawing, source_down, vss)
    drawing.pin("A", pad)
    drawing.pin("Y", bar)
    drawing.pin("VDD", vdd)
    drawing.pin("VSS", vss)
    return drawing.finish()


# LOCAL LATCH
def chain(drawing: Drawing, pcell: str, params: dict[str, str], count: int, pitch: int, origin: db.Point) -> list[Device]:
    """count devices in a row sharing their Activ, one gate every pitch."""
    devices = [drawing.place(pcell, params, db.Trans.R0, "activ", origin + db.Vector(index * pitch, 0))
               for index in range(count)]
    nodes = node_strips(devices)
    for strips in nodes:
        drawing.draw("metal1", strips)
    return devices


def node_strips(devices: list[Device]) -> list[db.Box]:
    """Metal1 over every diffusion node of a chain, west to east."""
    strips = [device.contacts() for device in devices]
    nodes = [strips[0][0]]
    for (_, right), (left, _) in zip(strips, strips[1:]):
        nodes.append(right + left)
    nodes.append(strips[-1][1])
    return nodes


def natural_pitch(drawing: Drawing, pcell: str, params: dict[str, str]) -> tuple[int, int]:
    """Gate pitch when neighbours share a contact region, and the gate centre from the Activ's west edge."""
    cell = drawing.variant(pcell, params)
    activ = cell.bbox(drawing.layer("activ"))
    shapes = cell.begin_shapes_rec(drawing.layer("activ"))
    region = activ.width()
    while not shapes.at_end():
        region = min(region, shapes.shape().bbox().width())
        shapes.next()
    return activ.width() - region, cell.bbox(drawing.layer("gatpoly")).center().x - activ.left


def local_latch() -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("local_latch")
    p_params, n_params = _mos(kit.LOGIC_PMOS), _mos(kit.LOGIC_NMOS)
    p_pitch, p_gate = natural_pitch(drawing, "pmos", p_params)
    n_pitch, n_gate = natural_pitch(drawing, "nmos", n_params)
    pitch = max(p_pitch, n_pitch)
    gates = 6

    # ROWS
    # Nodes west to east, P row: CLKB VDD pin QB pfb VDD Q, N row: CLKB VSS nfb QB nin VSS Q.
    # Gates, P row: CLK DIN CLKB CLK Q QB, N row: CLK Q CLKB CLK DIN QB.
    pitch_band = 2 * (_rule("Cnt.a") // 2 + _rule("Cnt.d")) + _rule("Gat.b")
    nrow = chain(drawing, "nmos", n_params, gates, pitch, db.Point(0, 0))
    output_band = pad_reach(nrow[0], NORTH)
    for device in nrow[1:]:
        output_band = max(output_band, pad_reach(device, NORTH))
    clock_band = _snap_up(output_band + (len(LATCH_BANDS) - 1) * pitch_band)
    band = {name: clock_band - index * pitch_band for index, name in enumerate(LATCH_BANDS)}
    p_activ = drawing.extent("pmos", p_params, db.Trans.R0, "activ")
    p_metal = drawing.extent("pmos", p_params, db.Trans.R0, "metal1")
    lowest = max(_rule("Gat.d") + _rule("Cnt.a") // 2 + _rule("Cnt.d"), _rule("Cnt.e") + _rule("Cnt.a") // 2,
                 p_metal.bottom - p_activ.bottom + _rule("M1.b") + _rule("Cnt.a") // 2 + _rule("M1.c1"))
    prow = chain(drawing, "pmos", p_params, gates, pitch,
                 db.Point(n_gate - p_gate, _snap_up(clock_band + lowest)))
    pnodes, nnodes = node_strips(prow), node_strips(nrow)
    for index in (2, 4):
        drawing.draw("metal1", _widened(pnodes[index]))
        drawing.draw("metal1", _widened(nnodes[index]))

    # GATE PADS
    # Pads beside the output straps (nodes 0, 3 and 6) move away from them by shift.
    metal_half = _rule("Cnt.a") // 2 + _rule("M1.c1")
    strap_gap = pnodes[1].left - prow[0].box("gatpoly").center().x
    shift = _snap_up(max(0, metal_half + _rule("M1.b") - strap_gap))
    poly_half = _rule("Cnt.a") // 2 + _rule("Cnt.d")
    clock = gate_pad(drawing, prow[0], SOUTH, band["clock"], shift, EAST)
    clock_late = gate_pad(drawing, prow[3], SOUTH, band["clock"], shift, EAST)
    nudge = _snap_up(max(0, 2 * poly_half + shift + _rule("Gat.b") - pitch,
                         clock_late.right + _rule("M1.b") + metal_half - prow[4].box("gatpoly").center().x))
    output_up = gate_pad(drawing, prow[4], SOUTH, band["clock"], nudge, EAST)
    data = gate_pad(drawing, prow[1], SOUTH, band["data"], 0, EAST)
    data_down = gate_pad(drawing, nrow[4], NORTH, band["data"], 0, EAST)
    clock_bar = gate_pad(drawing, prow[2], SOUTH, band["feedback"], -shift, WEST)
    output_bar = gate_pad(drawing, prow[5], SOUTH, band["feedback"], -shift, WEST)
    output_down = gate_pad(drawing, nrow[1], NORTH, band["output"], 0, EAST)
    for index in (0, 2, 3, 5):
        gate = prow[index].box("gatpoly")
        drawing.draw("gatpoly", db.Box(gate.left, nrow[index].box("gatpoly").top, gate.right, gate.bottom))

    # STRAPS AND LOCAL WIRES
    straps = {}
    for index in (0, 3, 6):
        straps[index] = drawing.draw("metal1", db.Box(pnodes[index].left, nnodes[index].bottom, pnodes[index].right,
                                                      pnodes[index].top))
    drawing.draw("metal1", db.Box(straps[0].left, clock_bar.bottom, clock_bar.right, clock_bar.top))
    output_bar_wire = drawing.draw("metal1", db.Box(straps[3].left, output_bar.bottom, output_bar.right,
                                                    output_bar.top))
    output_wire = drawing.draw("metal1", db.Box(output_up.left, output_up.bottom, straps[6].right, output_up.top))

    # METAL2 CROSSINGS
    linked(drawing, clock.center(), clock_late.center())
    linked(drawing, data.center(), db.Point(data_down.center().x, data.center().y))
    landing = db.Point(straps[6].left + (_rule("V1.a") // 2 + _rule("V1.c")), output_down.center().y)
    linked(drawing, output_down.center(), landing)

    # TIES AND SUPPLIES
    centre = _snap_down((prow[0].box("activ").left + prow[-1].box("activ").right) // 2)
    ntap, ptap = ties(drawing, prow, nrow, centre)
    span = (min(pnodes[0].left, nnodes[0].left), max(pnodes[-1].right, nnodes[-1].right))
    vdd, vss = rail(drawing, ntap, span), rail(drawing, ptap, span)
    for index in (1, 5):
        riser(drawing, pnodes[index], vdd)
        riser(drawing, nnodes[index], vss)

    # PINS
    drawing.pin("CLK", clock)
    drawing.pin("DIN", data)
    drawing.pin("Q", output_wire)
    drawing.pin("QB", output_bar_wire)
    drawing.pin("VDD", vdd)
    drawing.pin("VSS", vss)
    return drawing.finish()


# INSTANCES
class Placed:
    """A cell drawn on its own, copied into the drawing and placed, with its pins as the top cell sees them."""

    def __init__(self, drawing: Drawing, made: tuple[db.Layout, db.Cell], corner: db.Point):
        layout, cell = made
        if cell.name not in drawing.variants:
            copy = drawing.layout.create_cell(cell.name)
            copy.copy_tree(cell)
            # Pins and labels of the copy are dropped, so only the top cell names nets.
            for key in ("metal1_pin", "metal1_label"):
                copy.shapes(drawing.layer(key)).clear()
            drawing.variants[cell.name] = copy
        copy = drawing.variants[cell.name]
        self.box = copy.bbox()
        self.trans = db.Trans(corner - self.box.p1)
        self.box = self.box.transformed(self.trans)
        drawing.top.insert(db.CellInstArray(copy.cell_index(), self.trans))
        self.pins = {}
        boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.LAYERS["metal1_pin"])).each()]
        for shape in cell.shapes(layout.layer(*kit.LAYERS["metal1_label"])).each():
            spot = shape.text.trans.disp.to_p()
            found = max((box for box in boxes if box.contains(spot)), key=lambda box: box.area())
            self.pins[shape.text.string] = found.transformed(self.trans)


def lane_via(drawing: Drawing, point: db.Point) -> None:
    lower, _ = via(drawing, point, False)
    drawing.draw("metal1", lower)


def stub(drawing: Drawing, point: db.Point, lanes: dict, name: str) -> None:
    """Via at point, Metal2 across to the lane of name, and a via onto the lane."""
    lower, _ = via(drawing, point)
    drawing.draw("metal1", lower)
    end = db.Point(lanes[name][0], point.y)
    track(drawing, point, end)
    lane_via(drawing, end)
    lanes[name][1].append(point.y)


def path(drawing: Drawing, key: str, points: list[db.Point], width: int) -> None:
    half = width // 2
    for first, second in zip(points, points[1:]):
        drawing.draw(key, db.Box(min(first.x, second.x) - half, min(first.y, second.y) - half,
                                 max(first.x, second.x) + half, max(first.y, second.y) + half))


def draw_lanes(drawing: Drawing, lanes: dict) -> None:
    half, end = _lane_width() // 2, _rule("V1.a") // 2 + _rule("V1.c1")
    for x, heights in lanes.values():
        if heights:
            drawing.draw("metal1", db.Box(x - half, min(heights) - end, x + half, max(heights) + end))


def _lane_width() -> int:
    return _snap_up(_rule("V1.a") + 2 * _rule("V1.c") + 2 * _rule("grid"))


def _lane_pitch() -> int:
    return _lane_width() + _rule("M1.b")


def _m2_pitch() -> int:
    return _rule("M2.a") + _rule("M2.b")


def _centre(box: db.Box) -> db.Point:
    return db.Point(_snap_down(box.center().x), _snap_down(box.center().y))


LANES = ("SWB", "Q", "QB", "VDD", "VSS", "IOUTB")
OUTPUT_PITCHES = 5      # Metal2 pitches from the IOUTB rail down to the IOUT rail


def steering(drawing: Drawing, left: int, d_height: int, cells: dict) -> dict:
    """Latch, two buffers and a switch pair in one column from left, pair node D at d_height.

    Returns the placed cells, the lanes east of the column and the points the caller joins.
    """
    gap = _rule("NBL.e")
    pair_box = cells["switch_pair"][1].bbox()
    d_pin = None
    for shape in cells["switch_pair"][1].shapes(cells["switch_pair"][0].layer(*kit.LAYERS["metal1_label"])).each():
        if shape.text.string == "D":
            d_pin = shape.text.trans.disp.to_p()
    pair = Placed(drawing, cells["switch_pair"], db.Point(left, d_height - (d_pin.y - pair_box.bottom)))
    buffer = Placed(drawing, cells["switch_buffer"], db.Point(left, pair.box.top + gap))
    buffer_bar = Placed(drawing, cells["switch_buffer"], db.Point(left, buffer.box.top + gap))
    latch = Placed(drawing, cells["local_latch"], db.Point(left, buffer_bar.box.top + gap))
    placed = {"pair": pair, "buffer": buffer, "buffer_bar": buffer_bar, "latch": latch}

    # LANES
    right = max(item.box.right for item in placed.values()) + _rule("M1.b") + _lane_width() // 2
    lanes = {name: (right + index * _lane_pitch(), []) for index, name in enumerate(LANES)}

    # LATCH TO BUFFERS
    via_end = _rule("V1.a") // 2 + _rule("V1.c1")
    q, qb = latch.pins["Q"], latch.pins["QB"]
    stub(drawing, db.Point(q.right - via_end - _rule("grid"), _centre(q).y), lanes, "Q")
    stub(drawing, db.Point(qb.right - via_end - _rule("grid"), _centre(qb).y), lanes, "QB")
    stub(drawing, _centre(buffer.pins["A"]), lanes, "Q")
    stub(drawing, _centre(buffer_bar.pins["A"]), lanes, "QB")

    # BUFFERS TO SWITCHES
    # SW runs on Metal1 between the buffer and the pair. SWB leaves on the lane and comes back under the pair.
    width = _rule("M2.a")
    y_bar, sw_pad = buffer.pins["Y"], pair.pins["SW"]
    turn = pair.box.top + (buffer.box.bottom - pair.box.top) // 2
    path(drawing, "metal1", [db.Point(_centre(y_bar).x, y_bar.bottom + width // 2), db.Point(_centre(y_bar).x, turn),
                             db.Point(_centre(sw_pad).x, turn), db.Point(_centre(sw_pad).x, sw_pad.top - width // 2)],
         width)
    y_bar_b = buffer_bar.pins["Y"]
    # The via drops below the end of Y where the A wire would come too near, its own Metal1 reaching down.
    clear = _centre(buffer_bar.pins["A"]).y - _m2_pitch()
    stub(drawing, db.Point(_centre(y_bar_b).x, min(y_bar_b.bottom + via_end, clear)), lanes, "SWB")
    swb_pad = pair.pins["SWB"]
    under = pair.box.bottom - _rule("M1.b") - width // 2
    path(drawing, "metal1", [db.Point(_centre(swb_pad).x, swb_pad.top - width // 2), db.Point(_centre(swb_pad).x, under),
                             db.Point(lanes["SWB"][0], under)], width)
    lanes["SWB"][1].append(under)

    # SUPPLIES
    for item in (buffer, buffer_bar, latch):
        for name in ("VDD", "VSS"):
            pin = item.pins[name]
            stub(drawing, db.Point(pin.right - via_end - _rule("grid"), _centre(pin).y), lanes, name)
    vss = pair.pins["VSS"]
    stub(drawing, _centre(vss), lanes, "VSS")

    # OUTPUTS
    iout, ioutb = pair.pins["IOUT"], pair.pins["IOUTB"]
    lower, _ = via(drawing, _centre(ioutb), False)
    drawing.draw("metal1", lower)
    rise = db.Point(_centre(ioutb).x, turn)
    track(drawing, _centre(ioutb), rise)
    track(drawing, rise, db.Point(lanes["IOUTB"][0], turn))
    lane_via(drawing, db.Point(lanes["IOUTB"][0], turn))
    lanes["IOUTB"][1].append(turn)

    # PAIR WELL TIE
    # The pair's VDD is on its west side, so it rises past the end of the IOUTB wire to reach the lane.
    tie = _centre(pair.pins["VDD"])
    lower, _ = via(drawing, tie, False)
    drawing.draw("metal1", lower)
    bend = db.Point(tie.x, turn + _rule("V1.a") // 2 + _rule("M2.c1") + _m2_pitch() - _rule("M2.a") // 2)
    track(drawing, tie, bend)
    track(drawing, bend, db.Point(lanes["VDD"][0], bend.y))
    lane_via(drawing, db.Point(lanes["VDD"][0], bend.y))
    lanes["VDD"][1].append(bend.y)
    return {"placed": placed, "lanes": lanes, "iout": iout, "d": _centre(pair.pins["D"]),
            "right": right + (len(LANES) - 1) * _lane_pitch() + max(_lane_width() // 2, via_end)}


def outputs(drawing: Drawing, columns: list[dict], left: int, right: int, above: int) -> tuple[int, int]:
    """IOUTB and IOUT tracks on Metal2 across the slot below above, fed from every column.

    IOUT runs lowest, OUTPUT_PITCHES below IOUTB with only the empty gap between rows under it, because
    its capacitance sets the settling time and IOUTB moves against it in a step.
    """
    ioutb_y = above - _m2_pitch()
    iout_y = ioutb_y - OUTPUT_PITCHES * _m2_pitch()
    half = _rule("M2.a") // 2
    drawing.draw("metal2", db.Box(left, iout_y - half, right, iout_y + half))
    drawing.draw("metal2", db.Box(left, ioutb_y - half, right, ioutb_y + half))
    for column in columns:
        iout = column["iout"]
        x = _centre(iout).x
        drawing.draw("metal1", db.Box(iout.left, iout_y, iout.right, iout.bottom))
        lower, _ = via(drawing, db.Point(x, iout_y), False)
        drawing.draw("metal1", lower)
        column["lanes"]["IOUTB"][1].append(ioutb_y)
        lane_via(drawing, db.Point(column["lanes"]["IOUTB"][0], ioutb_y))
    return iout_y, ioutb_y


def steering_cells() -> dict:
    return {"switch_pair": switch_pair(), "switch_buffer": switch_buffer(), "local_latch": local_latch()}


# CURRENT CELL
def current_cell(unit_current: float) -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("current_cell")
    made = unit_source(8, unit_current)
    source = Placed(drawing, made, db.Point(0, 0))
    cells = steering_cells()

    # STEERING COLUMN
    d_source = source.pins["D"]
    column = steering(drawing, source.box.right + _rule("NBL.e"), _centre(d_source).y + 2 * _m2_pitch(), cells)
    placed, lanes = column["placed"], column["lanes"]

    # SOURCE TO PAIR
    drop = db.Point(column["d"].x, _centre(d_source).y)
    lower, _ = via(drawing, column["d"], False)
    drawing.draw("metal1", lower)
    track(drawing, column["d"], drop)
    track(drawing, drop, _centre(d_source))
    lower, _ = via(drawing, _centre(d_source))
    drawing.draw("metal1", lower)

    # SUPPLIES
    spine = source.pins["VDD"]
    middle = (placed["buffer_bar"].box.top + placed["latch"].box.bottom) // 2
    stub(drawing, db.Point(_centre(spine).x, _snap_down(middle)), lanes, "VDD")
    stub(drawing, _centre(source.pins["VSS"]), lanes, "VSS")

    # VDD OVER THE SOURCE GATE
    # The matrix runs CLK and the decoder lines across and beside every source gate, so Metal1 on VDD
    # covers the gate to keep their fringe off VBP.
    poly = db.Region(made[1].begin_shapes_rec(made[0].layer(*kit.LAYERS["gatpoly"]))).merged()
    gate = max((polygon.bbox() for polygon in poly.each()), key=lambda box: box.area()).transformed(source.trans)
    cover = db.Region(db.Box(spine.left, gate.bottom + _rule("M1.e"), gate.right, gate.top - _rule("M1.e")))
    cover -= db.Region(source.pins["VBP"].enlarged(_rule("M1.e"), _rule("M1.e")))
    for polygon in cover.each():
        drawing.top.shapes(drawing.layer("metal1")).insert(polygon)

    # POLY SHIELD BESIDE THE SOURCE GATE
    # The latch and buffer gates face the source gate across the gap to the steering column, and the
    # Metal1 cover does not stop fringe between poly edges. A poly strip on VDD between them takes
    # CLK, Q and QB off VBP.
    width = _rule("Cnt.a") + 2 * _rule("Cnt.d")
    middle = _snap_down((gate.right + column["placed"]["latch"].box.left) // 2)
    strip = drawing.draw("gatpoly", db.Box(middle - width // 2, gate.bottom, middle + width // 2, gate.top))
    if strip.left - gate.right < _rule("Gat.b"):
        raise ValueError("no room for the poly shield beside the source gate")
    half, pad_half = _rule("Cnt.a") // 2, _rule("Cnt.a") // 2 + _rule("M1.c1")
    tie = db.Point(middle, gate.bottom + _rule("M1.e") + pad_half)
    drawing.draw("cont", db.Box(tie.x - half, tie.y - half, tie.x + half, tie.y + half))
    drawing.draw("metal1", db.Box(gate.right - _rule("M1.a"), tie.y - pad_half, tie.x + pad_half, tie.y + pad_half))

    # OUTPUTS
    bottom = min(source.box.bottom, placed["pair"].box.bottom - _rule("M1.b") - _rule("M2.a"))
    left, right = source.box.left, column["right"]
    outputs(drawing, [column], left, right, bottom)
    draw_lanes(drawing, lanes)

    # PINS AND PROBES
    for name in ("VDD", "VSS", "VBP", "VBC"):
        drawing.pin(name, source.pins[name])
    latch = placed["latch"]
    drawing.pin("CLK", latch.pins["CLK"])
    drawing.pin("DIN", latch.pins["DIN"])
    drawing.pin("IOUT", placed["pair"].pins["IOUT"])
    drawing.pin("IOUTB", placed["pair"].pins["IOUTB"])
    probe(drawing, "SW", placed["buffer"].pins["Y"])
    probe(drawing, "SWB", placed["buffer_bar"].pins["Y"])
    return drawing.finish()


def probe(drawing: Drawing, name: str, box: db.Box) -> None:
    centre = _centre(box)
    drawing.top.shapes(drawing.layer("metal1_label")).insert(db.Text(name, db.Trans(centre.x, centre.y)))


# LSB CELL
def lsb_cell(unit_current: float, binary_bits: int) -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("lsb_cell")
    cells = steering_cells()
    weights = [2 ** bit for bit in range(binary_bits)]

    # STEERING COLUMNS
    # Each column has a CLK lane on its west side, so columns stand one lane pitch further apart.
    columns, left = [], _lane_pitch() + _rule("M1.b")
    for weight in weights:
        column = steering(drawing, left, 0, cells)
        column["clock_lane"] = left - _rule("M1.b") - _lane_width() // 2
        columns.append(column)
        left = column["right"] + _rule("NBL.e") + _lane_pitch()

    # SHARED SUPPLIES AND CLOCK ABOVE THE LATCHES
    top = max(column["placed"]["latch"].box.top for column in columns) + _rule("M1.b") + _m2_pitch()
    rows = {"VDD": top, "VSS": top + _m2_pitch(), "CLK": top + 2 * _m2_pitch()}
    for column in columns:
        for name in ("VDD", "VSS"):
            lane_via(drawing, db.Point(column["lanes"][name][0], rows[name]))
            column["lanes"][name][1].append(rows[name])
        pad = _centre(column["placed"]["latch"].pins["CLK"])
        lane = column["clock_lane"]
        track(drawing, pad, db.Point(lane, pad.y))
        column["lanes"]["CLK"] = (lane, [pad.y, rows["CLK"]])
        for height in (pad.y, rows["CLK"]):
            lane_via(drawing, db.Point(lane, height))
    for name, height in rows.items():
        track(drawing, db.Point(columns[0]["lanes"][name][0], height), db.Point(columns[-1]["lanes"][name][0], height))

    # OUTPUTS
    bottom = min(column["placed"]["pair"].box.bottom for column in columns) - _rule("M1.b") - _rule("M2.a")
    outputs(drawing, columns, columns[0]["clock_lane"] - _lane_width(), columns[-1]["right"], bottom)
    for column in columns:
        draw_lanes(drawing, column["lanes"])

    # PINS AND PROBES
    first = columns[0]["placed"]
    drawing.pin("VDD", first["latch"].pins["VDD"])
    drawing.pin("VSS", first["latch"].pins["VSS"])
    drawing.pin("CLK", first["latch"].pins["CLK"])
    drawing.pin("IOUT", first["pair"].pins["IOUT"])
    drawing.pin("IOUTB", first["pair"].pins["IOUTB"])
    for weight, column in zip(weights, columns):
        placed = column["placed"]
        drawing.pin(f"DIN{weight}", placed["latch"].pins["DIN"])
        drawing.pin(f"D{weight}", placed["pair"].pins["D"])
        probe(drawing, f"SW{weight}", placed["buffer"].pins["Y"])
        probe(drawing, f"SWB{weight}", placed["buffer_bar"].pins["Y"])
    return drawing.finish()


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    return {"switch_buffer": switch_buffer(), "local_latch": local_latch(),
            "current_cell": current_cell(config.unit_current),
            "lsb_cell": lsb_cell(config.unit_current, config.binary_bits)}
