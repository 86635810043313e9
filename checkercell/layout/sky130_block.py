import klayout.db as db

from checkercell.layout.sky130_bias import bias_mirror
from checkercell.layout.sky130_devices import Sketch, boundary, first_fit, on_grid, port, rule, via2_at, via_at
from checkercell.layout.sky130_logic import Gate, thermometer_decoder
from checkercell.layout.sky130_matrix import (
    _line, _line_pitch, _pad, _track_pitch, horizontal, import_cell, pins, stack_at, unary_matrix, vertical,
)

SPINES = ("CLK", "VBC", "VBP", "VDD", "VSS", "IOUTB", "IOUT")   # the matrix's pins left of its T pins
EDGE_PORTS = {"CLK": "CLK", "VBP": "IREF", "VDD": "VDD", "VSS": "VSS", "IOUTB": "IOUTB", "IOUT": "IOUT"}


# SIZES
def _via2_reach() -> int:
    """From the centre of a via 2 to the end of its metal 2 pad."""
    return rule("via2.size") // 2 + rule("met2.via2_enclosure_end")


def _via2_side() -> int:
    """From the centre of a via 2 to the side of its metal 2 pad."""
    return rule("via2.size") // 2 + rule("met2.via2_enclosure")


# PLACED PARTS
class Part:
    """A drawn cell placed in the block, with its port pads moved into place."""

    def __init__(self, top: Sketch, sketch: Sketch, offset: db.Vector):
        self.sketch, self.offset = sketch, offset
        cell = import_cell(top.layout, sketch.cell)
        top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset)))
        self.pads = {name: box.moved(offset) for name, box in pins(sketch).items()}

    def box(self) -> db.Box:
        return self.sketch.cell.bbox().moved(self.offset)


def decoder_lines(sketch: Sketch) -> dict[str, db.Box]:
    """The decoder's T pins, which are on metal 2 at its top edge."""
    boxes = [shape.box for shape in sketch.shapes("met2_pin").each()]
    found = {}
    for label in sketch.shapes("met2_label").each():
        point = db.Point(label.text.x, label.text.y)
        found[label.text.string] = next(box for box in boxes if box.contains(point))
    return found


def pack(spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Track index of each span, lowest free track first, spans taken from the left."""
    return first_fit(sorted(spans, key=lambda net: spans[net]), spans, rule("met2.space"))


# BLOCK
def trimdac8(config) -> Sketch:
    """The unary matrix as drawn, the decoder under it across a channel of T lines, the data buffers on the
    decoder's row and the bias mirror left of the matrix. Every port is on the bottom edge, and IOUT and
    IOUTB come down between the VSS spine and a VSS shield."""
    top = Sketch("trimdac8")
    pad, pitch, line, line_pitch = _pad(), _track_pitch(), _line(), _line_pitch()
    half, reach, side = pad // 2, _via2_reach(), _via2_side()

    # MATRIX
    matrix_sketch = unary_matrix(config)[-1]
    matrix = Part(top, matrix_sketch, db.Vector(0, 0))
    edge = matrix.box().bottom
    spine_x = {net: matrix.pads[net].center().x for net in SPINES}
    shield_x = max(spine_x.values()) + line_pitch

    # DECODER INPUTS LEFT OF THE DECODER
    # The highest input track runs furthest left, so no via pad meets the track below it.
    decoder_sketch = thermometer_decoder(config.unit_current)
    decoder_pads = pins(decoder_sketch)
    upper_bits = [f"D{bit}" for bit in range(config.binary_bits, config.bits)]
    order = sorted(upper_bits, key=lambda name: -decoder_pads[name].center().y)
    first = shield_x + reach + rule("met2.space") + half
    data_x = {name: first + index * pitch for index, name in enumerate(order)}
    decoder_left = on_grid(max(data_x.values()) + pitch)

    # BUFFERS AFTER THE DECODER ON ITS ROW
    inverter = Gate("inv").sketch
    inverter_pads = pins(inverter)
    decoder_width = decoder_sketch.cell.bbox().width()
    row_y = decoder_pads["VSS"].bottom - inverter_pads["VSS"].bottom
    buffers = []
    for bit in range(config.binary_bits):
        for stage in range(2):
            buffers.append((bit, stage, decoder_left + decoder_width + len(buffers) * inverter.cell.bbox().width()))

    # CHANNEL SPANS
    lines = decoder_lines(decoder_sketch)
    count = config.unary_cells
    rises, drops = {}, {}
    for index in range(count):
        rises[f"T{index}"] = lines[f"T{index}"].center().x + decoder_left
        drops[f"T{index}"] = matrix.pads[f"T{index}"].center().x
    outputs = {}
    for bit, stage, left in buffers:
        if stage == 1:
            net = f"DIN{2 ** bit}"
            outputs[net] = bit
            rises[net] = left + inverter_pads["Y"].center().x
            drops[net] = matrix.pads[net].center().x
    spans = {net: (min(rises[net], drops[net]) - reach, max(rises[net], drops[net]) + reach) for net in rises}
    tracks = pack(spans)
    levels = {net: edge - rule("met2.space") - half - index * pitch for net, index in tracks.items()}
    foot = min(levels.values()) - half - rule("met2.space") - side
    decoder_top = foot - side
    decoder_y = decoder_top - decoder_sketch.cell.bbox().height()
    bottom = decoder_y

    # DECODER AND BUFFERS
    decoder = Part(top, decoder_sketch, db.Vector(decoder_left, decoder_y))
    inverters = {}
    for bit, stage, left in buffers:
        inverters[bit, stage] = Part(top, inverter, db.Vector(left, decoder_y + row_y))

    # T AND DIN LINES
    # Each line rises in metal 3, crosses in metal 2 and drops in metal 1 from its matrix pin, so no rise
    # meets a drop whatever the order of the tracks.
    for net, level in levels.items():
        x, drop = rises[net], drops[net]
        if net in outputs:
            start = inverters[outputs[net], 1].pads["Y"].center().y
            stack_at(top, db.Point(x, start))
        else:
            start = foot
            pin = lines[net].moved(db.Vector(decoder_left, decoder_y))
            top.rect("met2", pin.left, pin.top - pad, pin.right, foot)
            via2_at(top, db.Point(x, foot))
        vertical(top, "met3", start, level, x, line)
        via2_at(top, db.Point(x, level))
        horizontal(top, "met2", min(x, drop) - reach, max(x, drop) + reach, level, pad)
        via_at(top, db.Point(drop, level))
        target = matrix.pads[net]
        top.rect("met1", target.left, level - half, target.right, target.bottom)

    # PORTS ON THE BOTTOM EDGE
    def edge_pin(net: str, x: int) -> None:
        """A metal 1 port under metal 2 at x."""
        via_at(top, db.Point(x, bottom + half))
        port(top, net, db.Box(x - half, bottom, x + half, bottom + pad))

    # BUFFER CHAINS
    for bit in range(config.binary_bits):
        first_stage, second_stage = inverters[bit, 0], inverters[bit, 1]
        output, following = first_stage.pads["Y"], second_stage.pads["A"]
        top.rect("met1", output.left, following.bottom, following.right, following.top)
        data = first_stage.pads["A"].center()
        via_at(top, data)
        vertical(top, "met2", bottom + half, data.y, data.x, pad)
        edge_pin(f"D{bit}", data.x)

    # UPPER DATA BITS
    for name, x in data_x.items():
        track = decoder.pads[name]
        top.rect("met1", x - half, track.bottom, track.right, track.top)
        via_at(top, db.Point(x, track.center().y))
        vertical(top, "met2", bottom + half, track.center().y, x, pad)
        edge_pin(name, x)

    # BIAS MIRROR
    bias_sketch = bias_mirror(config.unit_current)
    bias_pads = pins(bias_sketch)
    return_y = bottom + line + rule("met2.space") + half
    bias_right = matrix.box().left - 2 * pitch
    offset = db.Vector(bias_right - bias_sketch.cell.bbox().right, return_y - bias_pads["VSS"].center().y)
    bias = Part(top, bias_sketch, offset)

    def across(pin: db.Box, y: int, x: int) -> None:
        """Metal 2 from a via at the right end of pin to a via 2 on the spine at x."""
        start = db.Point(pin.right - half, y)
        via_at(top, start)
        horizontal(top, "met2", start.x - half, x + reach, y, pad)
        via2_at(top, db.Point(x, y))

    across(bias.pads["VDD"], bias.pads["VDD"].center().y, spine_x["VDD"])
    across(bias.pads["IREF"], bias.pads["IREF"].center().y, spine_x["VBP"])
    vbc = bias.pads["VBC"]
    across(vbc, vbc.top - half, spine_x["VBC"])
    vertical(top, "met3", vbc.top - half, edge, spine_x["VBC"], line)

    # VSS RETURN AND SHIELD
    across(bias.pads["VSS"], return_y, shield_x)
    via2_at(top, db.Point(spine_x["VSS"], return_y))
    vertical(top, "met3", bottom, edge, shield_x, line)

    # DECODER RAILS TO THE SPINES
    for net, x in (("VSS", shield_x), ("VDD", spine_x["VDD"])):
        rail = decoder.pads[net]
        top.rect("met1", x - half, rail.bottom, rail.left, rail.top)
        stack_at(top, db.Point(x, rail.center().y))

    # SPINES DOWN TO THE BOTTOM EDGE
    for net, name in EDGE_PORTS.items():
        x = spine_x[net]
        centre = db.Point(x, bottom + line // 2)
        stack_at(top, centre)
        port(top, name, top.rect("met1", x - half, bottom, x + half, centre.y + half))
        vertical(top, "met3", centre.y, edge, x, line)

    boundary(top)
    return top


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketch = trimdac8(config)
    return {sketch.cell.name: (sketch.layout, sketch.cell)}
