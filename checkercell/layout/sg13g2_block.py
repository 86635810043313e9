import klayout.db as db

from checkercell.kits import sg13g2 as kit
from checkercell.layout import sg13g2_bias, sg13g2_logic, sg13g2_matrix
from checkercell.layout.sg13g2 import Drawing, _register_pcells, _rule, _snap_down
from checkercell.layout.sg13g2_matrix import _copy, _pitch, _reach_beyond, cut, pin, wire

METALS = ("metal1", "metal2", "metal3")
TRUNK_PORTS = {"IREF": "VBP", "CLK": "CLK", "VSS": "VSS", "IOUT": "IOUT", "IOUTB": "IOUTB", "VDD": "VDD"}


# PLACED CELLS
def _ports(cell: db.Cell) -> dict[str, db.Box]:
    """Pin boxes of a drawn cell on any metal, by their labels."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.LAYERS[f"{metal}_pin"])).each()]
        for label in cell.shapes(layout.layer(*kit.LAYERS[f"{metal}_label"])).each():
            holding = [box for box in boxes if box.contains(label.text_pos)]
            if holding:
                found[label.text_string] = max(holding, key=lambda box: box.area())
    return found


def _place(drawing: Drawing, made: tuple[db.Layout, db.Cell], offset: db.Vector) -> tuple[db.Box, dict[str, db.Box]]:
    """A copy of a drawn cell moved by offset, with its bounding box and pins as the top cell sees them."""
    _copy(drawing, made, db.Trans(offset))
    return made[1].bbox().moved(offset), {name: box.moved(offset) for name, box in _ports(made[1]).items()}


def _centre(box: db.Box) -> db.Point:
    return db.Point(_snap_down(box.center().x), _snap_down(box.center().y))


def _trunk(made: tuple[db.Layout, db.Cell], box: db.Box) -> db.Box:
    """The whole Metal2 trunk of the matrix that ends in the pin box."""
    layout, cell = made
    metal2 = db.Region(cell.shapes(layout.layer(*kit.LAYERS["metal2"]))).merged()
    return next(polygon.bbox() for polygon in metal2.each() if polygon.bbox().contains(box.center()))


# BLOCK
def trimdac8(config, matrix, decoder, bias, inverter) -> tuple[db.Layout, db.Cell]:
    drawing = Drawing("trimdac8")
    m2_half, m3_half = _rule("M2.a") // 2, _rule("M3.a") // 2
    m2_pitch, m3_pitch = _pitch("M2"), _pitch("M3")
    reach = _reach_beyond()
    lines = 2 ** config.unary_bits - 1
    binary = range(config.binary_bits)

    # MATRIX AS DRAWN
    matrix_box, matrix_pins = _place(drawing, matrix, db.Vector())
    trunks = {name: _centre(matrix_pins[name]).x for name in (*TRUNK_PORTS.values(), "VBC")}

    # CHANNEL BELOW THE MATRIX
    # Line T[k] takes track k, counted down from the matrix. The data lines take every other track at
    # the east end, where no decoder line reaches, so that each corner clears the next line.
    edge = matrix_box.bottom
    tracks = [edge - _rule("M3.b") - m3_half - index * m3_pitch for index in range(lines)]

    # DECODER UNDER THE CHANNEL, ITS LINES EAST OF THE MATRIX'S
    decoder_box = decoder[1].bbox()
    decoder_ports = _ports(decoder[1])
    upper = max(_centre(matrix_pins[f"T{index}"]).x for index in range(lines))
    lower = min(_centre(decoder_ports[f"T{index}"]).x for index in range(lines)) - decoder_box.left
    left = max(matrix_box.left, upper + m2_pitch - lower)
    top = tracks[-1] - m3_half - _rule("M3.b")
    decoder_box, decoder_pins = _place(drawing, decoder, db.Vector(left - decoder_box.left, top - decoder_box.top))

    # DECODER LINES
    for index in range(lines):
        name = f"T{index}"
        y = tracks[index]
        target, source = _centre(matrix_pins[name]), _centre(decoder_pins[name])
        drawing.draw("metal2", db.Box(target.x - m2_half, y - reach, target.x + m2_half, edge))
        drawing.draw("metal2", db.Box(source.x - m2_half, decoder_pins[name].top, source.x + m2_half, y + reach))
        for x in (target.x, source.x):
            cut(drawing, "via2", db.Point(x, y))
        wire(drawing, "metal3", db.Point(target.x, y), db.Point(source.x, y))

    # DATA BUFFERS EAST OF THE DECODER, ON ITS RAILS
    inverter_box = inverter[1].bbox()
    inverter_ports = _ports(inverter[1])
    rise = decoder_pins["VDD"].bottom - inverter_ports["VDD"].bottom
    buffers = []
    for index in range(2 * len(binary)):
        offset = db.Vector(decoder_box.right + index * inverter_box.width() - inverter_box.left, rise)
        buffers.append(_place(drawing, inverter, offset))
    row_right = buffers[-1][0].right
    bottom = min(decoder_box.bottom, *(box.bottom for box, _ in buffers))

    for bit in binary:
        (_, first), (_, second) = buffers[2 * bit], buffers[2 * bit + 1]

        # INPUT DOWN TO THE BOTTOM EDGE
        entry = _centre(first["A"])
        cut(drawing, "via1", entry)
        wire(drawing, "metal2", entry, db.Point(entry.x, bottom + reach))
        pin(drawing, "metal2", f"D{bit}", db.Box(entry.x - m2_half, bottom, entry.x + m2_half,
                                                 bottom + 2 * _rule("M2.a")))

        # FIRST OUTPUT TO THE SECOND INPUT
        drawing.draw("metal1", db.Box(first["Y"].left, second["A"].bottom, second["A"].right, second["A"].top))

        # SECOND OUTPUT UP TO THE MATRIX
        target = _centre(matrix_pins[f"DIN{2 ** bit}"])
        start = db.Point(_centre(second["Y"]).x, _centre(second["A"]).y)
        y = tracks[2 * bit]
        if start.x >= target.x:
            raise ValueError(f"the buffer of DIN{2 ** bit} lies east of its matrix pin")
        cut(drawing, "via1", start)
        wire(drawing, "metal2", start, db.Point(start.x, y))
        cut(drawing, "via2", db.Point(start.x, y))
        wire(drawing, "metal3", db.Point(start.x, y), db.Point(target.x, y))
        drawing.draw("metal3", db.Box(target.x - m3_half, y - m3_half, target.x + m3_half, edge))

    # ROW SUPPLIES TO THE MATRIX TRUNKS
    for name in ("VDD", "VSS"):
        rail = decoder_pins[name]
        x = trunks[name]
        drawing.draw("metal1", db.Box(row_right, rail.bottom, x + reach, rail.top))
        point = db.Point(x, _centre(rail).y)
        cut(drawing, "via1", point)
        trunk = _trunk(matrix, matrix_pins[name])
        drawing.draw("metal2", db.Box(x - m2_half, point.y - reach, x + m2_half, trunk.bottom + _rule("M2.a")))

    # BIAS MIRROR EAST OF THE TRUNKS, LEVEL WITH THE TOP ROW
    bias_box = bias[1].bbox()
    offset = db.Vector(max(trunks.values()) + 2 * m2_pitch - bias_box.left, matrix_box.top - bias_box.top)
    bias_box, bias_pins = _place(drawing, bias, offset)
    for name in ("VDD", "VSS"):
        rail = bias_pins[name]
        x = trunks[name]
        drawing.draw("metal1", db.Box(x - reach, rail.bottom, rail.left + _rule("M1.a"), rail.top))
        cut(drawing, "via1", db.Point(x, _centre(rail).y))

    # VDD GUARD BESIDE THE BIAS MIRROR
    # The IOUTB trunk passes the mirror's gates, and a step of IOUTB would kick IREF through them.
    x = max(trunks.values()) + m2_pitch
    rail = bias_pins["VDD"]
    wire(drawing, "metal2", db.Point(x, bias_box.bottom + reach), db.Point(x, matrix_box.top - reach))
    cut(drawing, "via1", db.Point(x, _centre(rail).y))

    # IREF AND VBC ON METAL3 ABOVE THE TRUNKS
    # The gate lines rise past the ends of the other trunks, so that their feeds cross neither CLK nor
    # an output. The pad further west takes the lower level, so the two feeds never meet.
    pads = sorted(((_centre(bias_pins["IREF"]), "VBP"), (_centre(bias_pins["VBC"]), "VBC")),
                  key=lambda item: item[0].x)
    for index, (pad, trunk) in enumerate(pads):
        level = matrix_box.top + (2 + 2 * index) * m3_pitch
        x = trunks[trunk]
        cut(drawing, "via2", pad)
        cut(drawing, "via2", db.Point(x, level))
        wire(drawing, "metal3", pad, db.Point(pad.x, level))
        wire(drawing, "metal3", db.Point(pad.x, level), db.Point(x, level))
        drawing.draw("metal2", db.Box(x - m2_half, matrix_box.top - _rule("M2.a"), x + m2_half, level + reach))

    # PORTS
    for port, net in TRUNK_PORTS.items():
        pin(drawing, "metal2", port, matrix_pins[net])
    for bit in range(config.binary_bits, config.bits):
        box = decoder_pins[f"D{bit}"]
        drawing.pin(f"D{bit}", db.Box(min(matrix_box.left, box.left), box.bottom, box.right, box.top))
    return drawing.finish()


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    _register_pcells()
    matrix = sg13g2_matrix.draw_all(config)["unary_matrix"]
    logic = sg13g2_logic.draw_all(config)
    bias = sg13g2_bias.draw_all(config)["bias_mirror"]
    return {"trimdac8": trimdac8(config, matrix, logic["thermometer_decoder"], bias, logic["inv"])}
