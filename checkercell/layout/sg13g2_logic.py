import math

import klayout.db as db

from checkercell.kits import sg13g2 as kit
from checkercell.layout.sg13g2 import (
    DBU, NORTH, SOUTH, Drawing, _area_rule, _mos, _register_pcells, _rule, _size, _snap_down, _snap_up, _widened,
    place_tap)
from checkercell.layout.sg13g2_steering import Placed, chain, natural_pitch, node_strips, via
from checkercell.netlist.cells import GATES, CellParams, GateParams, logic_gate, thermometer_decoder

# Inputs on the gates west to east, then the nets on the P row and on the N row nodes.
# Every series stack keeps the netlist's order, its first input nearest Y.
NETWORKS = {
    "inv": (("A",), ("VDD", "Y"), ("VSS", "Y")),
    "nand2": (("B", "A"), ("VDD", "Y", "VDD"), ("VSS", "n0", "Y")),
    "nor2": (("A", "B"), ("VDD", "p0", "Y"), ("VSS", "Y", "VSS")),
    "nand3": (("C", "B", "A"), ("VDD", "Y", "VDD", "Y"), ("VSS", "n1", "n0", "Y")),
    "nor3": (("A", "B", "C"), ("VDD", "p0", "p1", "Y"), ("VSS", "Y", "VSS", "Y")),
    "aoi21": (("A2", "A1", "B"), ("x", "VDD", "x", "Y"), ("VSS", "n0", "Y", "VSS")),
    "oai21": (("A1", "A2", "B"), ("VDD", "p0", "Y", "VDD"), ("x", "VSS", "x", "Y")),
}
OVERHEAD = ("LB0", "LB1", "LB2", "LB3", "LB4", "LB5", "LB6", "UB0", "UB1", "UB2")   # Metal3 over the gates
BELOW = ("D7", "D6", "D5", "D4", "D3")                                                # Metal1 under VSS


# GATE TEMPLATE
def strip_width(drawing: Drawing, pcell: str, params: dict[str, str]) -> int:
    """Width of the PCell's Metal1 over one diffusion."""
    shapes = drawing.variant(pcell, params).begin_shapes_rec(drawing.layer("metal1"))
    width = None
    while not shapes.at_end():
        box = shapes.shape().bbox()
        width = box.width() if width is None else min(width, box.width())
        shapes.next()
    return width


class Template:
    """Heights and pitches that every gate shares, so that all gates abut in one row."""

    def __init__(self, drawing: Drawing):
        self.p_params, self.n_params = _mos(kit.LOGIC_PMOS), _mos(kit.LOGIC_NMOS)
        p_pitch, p_gate = natural_pitch(drawing, "pmos", self.p_params)
        n_pitch, n_gate = natural_pitch(drawing, "nmos", self.n_params)
        if p_gate != n_gate:
            raise ValueError("the logic PMOS and NMOS have their gates at different offsets from the Activ")
        self.pitch = max(p_pitch, n_pitch)
        p = {key: drawing.extent("pmos", self.p_params, db.Trans.R0, key) for key in ("activ", "metal1", "nwell")}
        n = {key: drawing.extent("nmos", self.n_params, db.Trans.R0, key) for key in ("activ", "metal1")}
        self.device_width = max(p["activ"].width(), n["activ"].width())
        self.inset = p["activ"].left - p["nwell"].left

        # PADS AND STRAP
        cont = _rule("Cnt.a")
        self.poly_half = cont // 2 + _rule("Cnt.d")
        self.pad_half = cont // 2 + _rule("M1.c1")
        self.pad_height = 2 * _snap_up(math.ceil(max(_rule("V1.a") + 2 * _rule("V1.c1"),
                                                     _area_rule("M1.d") / (2 * self.pad_half)) / 2))
        self.strap_half = max(strip_width(drawing, "nmos", self.n_params), _rule("V1.a") + 2 * _rule("V1.c")) // 2
        # Pads move west so that the last one keeps its space from the output strap on both metals.
        self.shift = _snap_up(max(0, self.strap_half + _rule("M1.b") + self.pad_half - self.pitch // 2,
                                  _rule("M2.a") + _rule("M2.b") - self.pitch // 2))

        # HEIGHTS FROM THE N ACTIV UP
        lane = n["metal1"].top + _rule("M1.b")
        self.n_lane = (lane, lane + _rule("M1.a"))
        self.band = _snap_up(max(self.n_lane[1] + _rule("M1.b") + self.pad_height // 2,
                                 n["activ"].top + _rule("Gat.d") + self.poly_half,
                                 n["activ"].top + _rule("Cnt.e") + cont // 2))
        lane = self.band + self.pad_height // 2 + _rule("M1.b")
        self.p_lane = (lane, lane + _rule("M1.a"))
        self.p_bottom = _snap_up(max(self.p_lane[1] + _rule("M1.b") + p["activ"].bottom - p["metal1"].bottom,
                                     self.band + self.poly_half + _rule("Gat.d"),
                                     self.band + cont // 2 + _rule("Cnt.e"),
                                     n["activ"].top + _rule("NW.d") + p["activ"].bottom - p["nwell"].bottom))

    def width(self, inputs: int) -> int:
        return 2 * self.inset + (inputs - 1) * self.pitch + self.device_width


# GATE PARTS
def pad(drawing: Drawing, template: Template, gate: db.Box) -> db.Box:
    """Poly pad, contact and Metal1 on a gate line in the band between the rows, moved west by the shift."""
    centre = _snap_down(gate.center().x) - template.shift
    band, cont = template.band, _rule("Cnt.a")
    poly, metal = template.poly_half, template.pad_half
    drawing.draw("gatpoly", db.Box(centre - poly, band - poly, centre + poly, band + poly))
    drawing.draw("cont", db.Box(centre - cont // 2, band - cont // 2, centre + cont // 2, band + cont // 2))
    height = template.pad_height // 2
    return drawing.draw("metal1", db.Box(centre - metal, band - height, centre + metal, band + height))


def lane(drawing: Drawing, strips: list[db.Box], columns: list[int], span: tuple[int, int], east: int) -> None:
    """Metal1 along the row at span in y, joined to the strips of columns and reaching east."""
    boxes = [strips[column] for column in columns]
    left = min(box.left for box in boxes)
    right = max(east, *(box.right for box in boxes))
    drawing.draw("metal1", db.Box(left, span[0], right, span[1]))
    for box in boxes:
        drawing.draw("metal1", db.Box(box.left, min(box.bottom, span[0]), box.right, max(box.top, span[1])))


def row_wiring(drawing: Drawing, nets: tuple[str, ...], strips: list[db.Box], span: tuple[int, int],
               strap_x: int, rail: str) -> bool:
    """Joins the nodes of one row that share a net, and widens lone inner nodes. True when Y is on the lane."""
    last = len(nets) - 1
    lanes = []
    for net in dict.fromkeys(nets):
        columns = [index for index, name in enumerate(nets) if name == net]
        if net == rail:
            continue
        if net == "Y" and columns != [last]:
            lane(drawing, strips, columns, span, strap_x)
            lanes.append(net)
        elif len(columns) > 1:
            lane(drawing, strips, columns, span, max(strips[column].right for column in columns))
            lanes.append(net)
        elif net != "Y":
            drawing.draw("metal1", _widened(strips[columns[0]]))
    if len(lanes) > 1:
        raise ValueError(f"{drawing.top.name}: {' and '.join(lanes)} want the same lane")
    return "Y" in lanes


def place_ties(drawing: Drawing, template: Template, width: int, prow: list, nrow: list) -> tuple:
    """Taps as wide as the cell: wells, buried layer and implant reach its sides, so neighbours merge."""
    middle = width // 2
    ntap_variant = drawing.variant("ntap1", {})
    activ = ntap_variant.bbox(drawing.layer("activ"))
    overhang = activ.left - ntap_variant.bbox(drawing.layer("nwell")).left
    ntap_width = width - 2 * overhang
    if ntap_width < _rule("NBL.a"):
        raise ValueError(f"{drawing.top.name}: the ntap1 would be {ntap_width} nm wide, under NBL.a")
    p_activ = max(device.box("activ").top for device in prow)
    n_activ = max(device.box("activ").top for device in nrow)
    ntap = place_tap(drawing, "ntap1", {"w": _size(ntap_width * DBU)}, db.Trans.R0, NORTH, middle, [
        ("activ", p_activ, _rule("Act.b")),
        ("nbulay", p_activ, 0),
        ("activ", max(device.box("psd").top for device in prow), _rule("pSD.d1")),
        ("activ", max(device.box("gatpoly").top for device in prow), _rule("Gat.d")),
        ("nbulay", n_activ, _rule("NBL.e")),
        ("metal1", drawing.reach("metal1", NORTH), _rule("M1.b")),
    ])
    nwell_bottom = min(device.box("nwell").bottom for device in prow)
    well = drawing.draw("nwell", db.Box(0, nwell_bottom, width, ntap.box("nwell").top))
    drawing.draw("psd", db.Box(0, min(device.box("psd").bottom for device in prow), width,
                               max(device.box("psd").top for device in prow)))

    # The substrate taps of neighbours keep Act.b between them, their implant merges.
    n_activ = min(device.box("activ").bottom for device in nrow)
    ptap = place_tap(drawing, "ptap1", {"w": _size((width - _rule("Act.b")) * DBU)}, db.Trans.R0, SOUTH, middle, [
        ("activ", n_activ, _rule("Act.b")),
        ("psd", n_activ, max(_rule("pSD.d"), _rule("pSD.j"))),
        ("activ", min(device.box("gatpoly").bottom for device in nrow), _rule("Gat.d")),
        ("activ", well.bottom, _rule("NW.f")),
        ("activ", ntap.box("nbulay").bottom, _rule("NBL.f")),
        ("metal1", drawing.reach("metal1", SOUTH), _rule("M1.b")),
    ])
    implant = ptap.box("psd")
    drawing.draw("psd", db.Box(0, implant.bottom, width, implant.top))
    return ntap, ptap


# GATES
def logic(function: str) -> tuple[db.Layout, db.Cell]:
    inputs, p_nets, n_nets = NETWORKS[function]
    if sorted(inputs) != sorted(GATES[function]):
        raise ValueError(f"{function}: the drawn inputs differ from the netlist's")
    drawing = Drawing(function)
    template = Template(drawing)
    count = len(inputs)
    width = template.width(count)

    # ROWS
    nrow = chain(drawing, "nmos", template.n_params, count, template.pitch, db.Point(template.inset, 0))
    prow = chain(drawing, "pmos", template.p_params, count, template.pitch,
                 db.Point(template.inset, template.p_bottom))
    pstrips, nstrips = node_strips(prow), node_strips(nrow)
    for index in range(count):
        gate = prow[index].box("gatpoly")
        drawing.draw("gatpoly", db.Box(gate.left, nrow[index].box("gatpoly").top, gate.right, gate.bottom))

    # PADS
    pads = {name: pad(drawing, template, prow[index].box("gatpoly")) for index, name in enumerate(inputs)}

    # NODES AND OUTPUT STRAP
    strap_x = _snap_down(nstrips[-1].center().x)
    half = template.strap_half
    p_on_lane = row_wiring(drawing, p_nets, pstrips, template.p_lane, strap_x + half, "VDD")
    n_on_lane = row_wiring(drawing, n_nets, nstrips, template.n_lane, strap_x + half, "VSS")
    top = pstrips[-1].top if p_nets[-1] == "Y" else template.p_lane[1]
    bottom = nstrips[-1].bottom if n_nets[-1] == "Y" else template.n_lane[0]
    if (p_nets[-1] != "Y" and not p_on_lane) or (n_nets[-1] != "Y" and not n_on_lane):
        raise ValueError(f"{function}: Y does not reach the strap in both rows")
    strap = drawing.draw("metal1", db.Box(strap_x - half, bottom, strap_x + half, top))

    # TIES AND SUPPLIES
    ntap, ptap = place_ties(drawing, template, width, prow, nrow)
    vdd, vss = ntap.box("metal1"), ptap.box("metal1")
    vdd = drawing.draw("metal1", db.Box(0, vdd.bottom, width, vdd.top))
    vss = drawing.draw("metal1", db.Box(0, vss.bottom, width, vss.top))
    for nets, strips, rail, name in ((p_nets, pstrips, vdd, "VDD"), (n_nets, nstrips, vss, "VSS")):
        for net, strip in zip(nets, strips):
            if net == name:
                drawing.draw("metal1", db.Box(strip.left, min(strip.bottom, rail.bottom), strip.right,
                                              max(strip.top, rail.top)))

    # PINS
    for name, box in pads.items():
        drawing.pin(name, box)
    drawing.pin("Y", strap)
    drawing.pin("VDD", vdd)
    drawing.pin("VSS", vss)
    return drawing.finish()


# THERMOMETER DECODER
def pin2(drawing: Drawing, name: str, box: db.Box) -> None:
    drawing.draw("metal2", box)
    drawing.draw("metal2_pin", box)
    centre = box.center()
    spot = db.Trans(_snap_down(centre.x), _snap_down(centre.y))
    drawing.top.shapes(drawing.layer("metal2_label")).insert(db.Text(name, spot))


def drop(drawing: Drawing, x: int, first: int, second: int) -> db.Box:
    """Metal2 on x between a via at first and a via at second, long enough for M2.d."""
    half, end = _rule("M2.a") // 2, _rule("V1.a") // 2 + _rule("M2.c1")
    bottom, top = min(first, second) - end, max(first, second) + end
    short = _snap_up(math.ceil(_area_rule("M2.d") / (2 * half))) - (top - bottom)
    if short > 0:
        bottom, top = bottom - _snap_up(short // 2 + 1), top + _snap_up(short // 2 + 1)
    return drawing.draw("metal2", db.Box(x - half, bottom, x + half, top))


def via2(drawing: Drawing, centre: db.Point) -> None:
    half = _rule("V2.a") // 2
    drawing.draw("via2", db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))


def decoder(config, gates: dict) -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("thermometer_decoder")
    module = thermometer_decoder(CellParams(kit=config.kit, unit_current=config.unit_current))
    functions = {id(logic_gate(GateParams(kit=config.kit, unit_current=config.unit_current, function=function))):
                 function for function in GATES}

    # ROW, INSTANCES IN NETLIST ORDER
    placed, left = [], 0
    for instance in module.instances.values():
        item = Placed(drawing, gates[functions[id(instance.of)]], db.Point(left, 0))
        placed.append((item, {port: signal.name for port, signal in instance.conns.items()}))
        left = item.box.right
    right, top = left, max(item.box.top for item, _ in placed)

    # TRACKS
    pitch = _rule("M3.a") + _rule("M3.b")
    middle = (min(item.box.bottom for item, _ in placed) + top) // 2
    first = _snap_down(middle + (len(OVERHEAD) - 1) * pitch // 2)
    heights = {net: first - index * pitch for index, net in enumerate(OVERHEAD)}
    width = _snap_up(_rule("V1.a") + 2 * _rule("V1.c"))
    rail = min(item.pins["VSS"].bottom for item, _ in placed)
    for index, net in enumerate(BELOW):
        heights[net] = rail - _rule("M1.e") - width // 2 - index * (width + _rule("M1.b"))

    # DROPS AND OUTPUTS
    reach = {net: [] for net in heights}
    for item, ports in placed:
        band = _snap_down(item.pins[next(port for port in ports if port not in ("VDD", "VSS", "Y"))].center().y)
        for port, net in ports.items():
            if port in ("VDD", "VSS"):
                continue
            x = _snap_down(item.pins[port].center().x)
            via(drawing, db.Point(x, band), False)
            if net in OVERHEAD:
                via2(drawing, db.Point(x, heights[net]))
                drop(drawing, x, band, heights[net])
                reach[net].append(x)
            elif net in BELOW:
                via(drawing, db.Point(x, heights[net]))
                drop(drawing, x, band, heights[net])
                reach[net].append(x)
            else:
                # Outputs rise on Metal2 to the top edge, where the unary matrix takes them.
                half, end = _rule("M2.a") // 2, _rule("V1.a") // 2 + _rule("M2.c1")
                riser = drawing.draw("metal2", db.Box(x - half, band - end, x + half, top))
                pin2(drawing, net, db.Box(riser.left, top - 2 * _rule("M2.a"), riser.right, top))

    # TRACK METAL
    for net in OVERHEAD:
        end, half = _rule("V2.a") // 2 + _rule("M3.c1"), _rule("M3.a") // 2
        y = heights[net]
        drawing.draw("metal3", db.Box(min(reach[net]) - end, y - half, max(reach[net]) + end, y + half))
    for net in BELOW:
        end, y = _rule("V1.a") // 2 + _rule("V1.c1"), heights[net]
        box = drawing.draw("metal1", db.Box(0, y - width // 2, max(reach[net]) + end, y + width // 2))
        drawing.pin(net, db.Box(0, box.bottom, 2 * width, box.top))

    # SUPPLIES
    for name in ("VDD", "VSS"):
        rail = placed[0][0].pins[name]
        drawing.pin(name, db.Box(0, rail.bottom, right, rail.top))
    return drawing.finish()


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    cells = {function: logic(function) for function in GATES}
    cells["thermometer_decoder"] = decoder(config, cells)
    return cells
