import klayout.db as db

from checkercell.kits import sky130 as kit
from checkercell.layout.sky130_devices import (
    Sketch, area_rule, boundary, first_fit, grow, li_over, mcon_at, nitride_cut, nm, poly_contact, port, rule,
    strip_contact, tap, tap_width, via_at, with_area,
)
from checkercell.netlist import cells


# NETWORKS
# Poly order of the inputs, then the net at each contact column of the PMOS and the NMOS strip from left to
# right, None where two gates in series share uncontacted diffusion. Y is always on the last NMOS column.
NETWORKS = {
    "inv": (("A",), ("VDD", "Y"), ("VSS", "Y")),
    "nand2": (("B", "A"), ("Y", "VDD", "Y"), ("VSS", None, "Y")),
    "nor2": (("A", "B"), ("VDD", None, "Y"), ("Y", "VSS", "Y")),
    "nand3": (("C", "B", "A"), ("VDD", "Y", "VDD", "Y"), ("VSS", None, None, "Y")),
    "nor3": (("A", "B", "C"), ("VDD", None, None, "Y"), ("VSS", "Y", "VSS", "Y")),
    "aoi21": (("A1", "A2", "B"), ("x", "VDD", "x", "Y"), ("Y", None, "VSS", "Y")),
    "oai21": (("A1", "A2", "B"), ("VDD", None, "Y", "VDD"), ("x", "VSS", "x", "Y")),
}


# SIZES
def _half(box: db.Box, axis: str) -> int:
    return (box.width() if axis == "x" else box.height()) // 2


def _gate_pad() -> int:
    """From the centre of a gate contact to the top of its li pad, which runs along y."""
    size = rule("licon.size")
    box = db.Box(0, 0, size, size + 2 * rule("li.licon_enclosure_end"))
    return _half(with_area(box, "y", area_rule("li.area")), "y")


def _input_pad() -> int:
    """From the centre of a gate contact to the top of its metal 1 pad."""
    size = rule("mcon.size") + 2 * rule("met1.mcon_enclosure")
    box = db.Box(0, 0, size, rule("mcon.size") + 2 * rule("met1.mcon_enclosure_end"))
    return _half(with_area(box, "y", area_rule("met1.area")), "y")


def _strip_pad(width: int) -> int:
    """From the centre of a strip to the far side of the li over a contact column across it."""
    size, space = rule("licon.size"), rule("licon.space")
    opening = width - 2 * rule("licon.diff_enclosure")
    count = (opening + space) // (size + space)
    span = count * size + (count - 1) * space
    box = db.Box(0, 0, size, span + 2 * rule("li.licon_enclosure_end"))
    return _half(with_area(box, "y", area_rule("li.area")), "y")


def _strap() -> int:
    """Height of the metal 1 that joins contacts of one net along a strip."""
    return rule("mcon.size") + 2 * rule("met1.mcon_enclosure")


def _via_pad() -> int:
    return rule("via.size") + 2 * max(rule("met1.via_enclosure_end"), rule("met2.via_enclosure_end"))


def _end() -> int:
    return rule("licon.size") // 2 + rule("licon.diff_enclosure_end")


class _Frame:
    """Heights of every gate from the bottom up: substrate tap, NMOS strip, gate contacts, PMOS strip, well tap."""

    def __init__(self):
        enclosure, size, space = rule("implant.enclosure"), rule("licon.size"), rule("li.space")
        pwidth, nwidth = nm(kit.LOGIC_PMOS.width), nm(kit.LOGIC_NMOS.width)
        gap = max(rule("difftap.space"), 2 * enclosure)
        self.ptap = (enclosure, enclosure + tap_width())
        self.ndiff = (self.ptap[1] + gap, self.ptap[1] + gap + nwidth)
        ncentre = (self.ndiff[0] + self.ndiff[1]) // 2
        self.level = max(self.ndiff[1] + rule("licon.poly_diff_space") + size // 2,
                         ncentre + _strip_pad(nwidth) + space + _gate_pad(),
                         ncentre + _strap() // 2 + rule("met1.space") + _input_pad())
        pdiff = max(self.level + rule("licon.poly_pdiff_space") + size // 2,
                    self.level + _gate_pad() + space + _strip_pad(pwidth) - pwidth // 2,
                    self.level + _input_pad() + rule("met1.space") + _strap() // 2 - pwidth // 2,
                    self.ndiff[1] + rule("nwell.ndiff_space") + rule("nwell.pdiff_enclosure"))
        self.pdiff = (pdiff, pdiff + pwidth)
        self.ntap = (self.pdiff[1] + gap, self.pdiff[1] + gap + tap_width())
        self.top = self.ntap[1] + rule("nwell.ntap_enclosure")


# GATE
class Gate:
    """A static CMOS gate with its pin centres: inputs on their gate contacts, Y over the PMOS and over the
    NMOS strip on the last column, and the rails."""

    def __init__(self, function: str):
        self.function = function
        self.sketch = Sketch(function)
        self.pins: dict[str, db.Point] = {}
        self.rails: dict[str, db.Box] = {}
        self._draw()

    def _columns(self, length: int) -> tuple[list[int], list[int], int]:
        inputs, pnets, nnets = NETWORKS[self.function]
        size, margin = rule("licon.size"), max(rule("nwell.pdiff_enclosure"), rule("difftap.space") // 2)
        contact = length // 2 + rule("licon.gate_space") + size // 2
        pad = size + 2 * rule("licon.poly_enclosure")
        shared = max(length + rule("poly.space"), pad + rule("poly.space"), _via_pad() + rule("met2.space"))
        # Y crosses on the last column in metal 1, a via pad and a space from the last input, so that the
        # decoder's pads for the two never meet on neighbouring tracks.
        crossing = max(contact, _via_pad() + max(rule("met1.space"), rule("met2.space")))
        columns, gates = [margin + _end()], [margin + _end() + contact]
        for index in range(1, len(inputs)):
            contacted = pnets[index] is not None or nnets[index] is not None
            pitch = max(2 * contact, shared) if contacted else shared
            pitch = -(-pitch // (2 * rule("grid"))) * 2 * rule("grid")
            columns.append(gates[-1] + pitch // 2)
            gates.append(gates[-1] + pitch)
        columns.append(gates[-1] + crossing)
        return columns, gates, columns[-1] + _end() + margin

    def _draw(self) -> None:
        sketch = self.sketch
        inputs, pnets, nnets = NETWORKS[self.function]
        plength, nlength = nm(kit.LOGIC_PMOS.length), nm(kit.LOGIC_NMOS.length)
        frame = _Frame()
        columns, gates, width = self._columns(max(plength, nlength))
        enclosure, endcap, size = rule("implant.enclosure"), rule("poly.endcap"), rule("licon.size")
        margin = columns[0] - _end()

        # STRIPS
        pstrip = sketch.rect("diff", columns[0] - _end(), frame.pdiff[0], columns[-1] + _end(), frame.pdiff[1])
        nstrip = sketch.rect("diff", columns[0] - _end(), frame.ndiff[0], columns[-1] + _end(), frame.ndiff[1])

        # GATES
        level, cuts = frame.level, db.Box()
        for name, centre in zip(inputs, gates):
            sketch.rect("poly", centre - plength // 2, level, centre + plength - plength // 2, frame.pdiff[1] + endcap)
            sketch.rect("poly", centre - nlength // 2, frame.ndiff[0] - endcap, centre + nlength - nlength // 2, level)
            cut = poly_contact(sketch, centre - size // 2, level - size // 2, "x")
            li_over(sketch, cut, "y")
            cuts += cut
            mcon_at(sketch, db.Point(centre, level), "y")
            self.pins[name] = db.Point(centre, level)
        nitride_cut(sketch, cuts)

        # TAPS, WELL AND IMPLANTS
        ntap_li, vdd = tap(sketch, db.Box(margin, frame.ntap[0], width - margin, frame.ntap[1]))
        ptap_li, vss = tap(sketch, db.Box(margin, frame.ptap[0], width - margin, frame.ptap[1]))
        self.rails["VDD"] = sketch.rect("met1", 0, vdd.bottom, width, vdd.top)
        self.rails["VSS"] = sketch.rect("met1", 0, vss.bottom, width, vss.top)
        sketch.rect("nwell", 0, frame.pdiff[0] - rule("nwell.pdiff_enclosure"), width, frame.top)
        sketch.rect("nsdm", 0, frame.pdiff[1] + enclosure, width, frame.ntap[1] + enclosure)
        sketch.rect("psdm", 0, frame.pdiff[0] - enclosure, width, frame.pdiff[1] + enclosure)
        sketch.rect("nsdm", 0, frame.ndiff[0] - enclosure, width, frame.ndiff[1] + enclosure)
        sketch.rect("psdm", 0, frame.ptap[0] - enclosure, width, frame.ndiff[0] - enclosure)

        # CONTACTS AND STRAPS
        strap = _strap()
        for strip, nets in ((pstrip, pnets), (nstrip, nnets)):
            centre = strip.center().y
            joined: dict[str, list[int]] = {}
            for column, net in zip(columns, nets):
                if net is None:
                    continue
                li = strip_contact(sketch, strip, column)
                if net == "VDD":
                    sketch.rect("li1", column - size // 2, li.bottom, column + size - size // 2, ntap_li.top)
                elif net == "VSS":
                    sketch.rect("li1", column - size // 2, ptap_li.bottom, column + size - size // 2, li.top)
                else:
                    mcon_at(sketch, db.Point(column, centre), "x")
                    joined.setdefault(net, []).append(column)
            if "Y" in joined:
                joined["Y"].append(columns[-1])
            reach = rule("mcon.size") // 2 + rule("met1.mcon_enclosure_end")
            for spread in joined.values():
                box = db.Box(min(spread) - reach, centre - strap // 2, max(spread) + reach, centre + strap - strap // 2)
                sketch.box("met1", with_area(box, "x", area_rule("met1.area")))

        # Y ACROSS THE GATE CONTACTS
        top, bottom = pstrip.center().y, nstrip.center().y
        y = sketch.rect("met1", columns[-1] - strap // 2, bottom - strap // 2, columns[-1] + strap - strap // 2,
                        top + strap - strap // 2)
        self.pins["Y up"] = db.Point(columns[-1], top)
        self.pins["Y down"] = db.Point(columns[-1], bottom)

        # PORTS
        for name in inputs:
            centre = self.pins[name]
            port(sketch, name, grow(db.Box(centre, centre), strap // 2, _input_pad()))
        port(sketch, "Y", y)
        port(sketch, "VDD", self.rails["VDD"])
        port(sketch, "VSS", self.rails["VSS"])
        boundary(sketch)


# DECODER
def _label(sketch: Sketch, layer: str, name: str, box: db.Box) -> None:
    sketch.box(f"{layer}_pin", box)
    sketch.shapes(f"{layer}_label").insert(db.Text(name, db.Trans(box.center())))


def _vertical(sketch: Sketch, x: int, first: int, second: int) -> db.Box:
    width = rule("met2.width")
    return sketch.rect("met2", x - width // 2, min(first, second), x + width - width // 2, max(first, second))


def thermometer_decoder(unit_current: float) -> Sketch:
    """The gates of the netlist abutted in one row, in its order, over a channel of metal 1 tracks for the
    inputs and the inner lines. Every input drops to its gate in metal 2, LB and UB come down from their
    gates to their tracks, and each T rises in metal 2 to the top edge."""
    netlist = cells.thermometer_decoder(cells.CellParams(kit=kit.NAME, unit_current=unit_current))
    top = Sketch("thermometer_decoder")
    instances = []
    for instance in netlist.instances.values():
        # hdl21 names a generated module after its parameters, as in nand2(951a...)
        function = instance.of.name.split("(")[0]
        instances.append((function, {terminal: signal.name for terminal, signal in instance.conns.items()}))
    gates, indexes = {}, {}
    for function, _ in instances:
        if function not in gates:
            gates[function] = Gate(function)
            cell = top.layout.create_cell(function)
            cell.copy_tree(gates[function].sketch.cell)
            indexes[function] = cell.cell_index()

    # TRACKS
    # Lines that do not overlap share a track. Pads on neighbouring tracks stay apart in x because no two
    # gate pins are closer than a pad and a space.
    pad, width, space = _via_pad(), rule("met1.width"), rule("met1.space")
    inputs = {function: NETWORKS[function][0] for function in gates}
    lefts = [0]
    for function, _ in instances:
        lefts.append(lefts[-1] + gates[function].sketch.cell.bbox().width())
    spans: dict[str, list[int]] = {}
    for (function, conns), left in zip(instances, lefts):
        for terminal in inputs[function]:
            spans.setdefault(conns[terminal], []).append(left + gates[function].pins[terminal].x)
    for (function, conns), left in zip(instances, lefts):
        if conns["Y"] in spans:
            spans[conns["Y"]].append(left + gates[function].pins["Y down"].x)
    bits = [signal.name for signal in netlist.ports.values() if signal.name in spans]
    extents = {net: (0 if net in bits else min(xs) - pad // 2, max(xs) + pad // 2) for net, xs in spans.items()}
    row_of = first_fit(sorted(extents, key=lambda net: (extents[net][0], net)), extents, space)
    rows = max(row_of.values()) + 1
    pitch = -(-(pad // 2 + space + width // 2) // rule("grid")) * rule("grid")
    tracks = {net: pad // 2 + (rows - 1 - row) * pitch for net, row in row_of.items()}
    sample = next(iter(gates.values()))
    bottom = pad // 2 + (rows - 1) * pitch + pad // 2 + space - sample.rails["VSS"].bottom
    height = sample.sketch.cell.bbox().height()

    # ROW
    for (function, conns), left in zip(instances, lefts):
        gate = gates[function]
        offset = db.Vector(left, bottom)
        top.cell.insert(db.CellInstArray(indexes[function], db.Trans(offset)))
        for terminal in inputs[function]:
            pin, net = gate.pins[terminal] + offset, conns[terminal]
            via_at(top, pin)
            via_at(top, db.Point(pin.x, tracks[net]))
            _vertical(top, pin.x, tracks[net], pin.y)
        net = conns["Y"]
        if net in tracks:
            pin = gate.pins["Y down"] + offset
            via_at(top, pin)
            via_at(top, db.Point(pin.x, tracks[net]))
            _vertical(top, pin.x, tracks[net], pin.y)
        else:
            pin = gate.pins["Y up"] + offset
            via_at(top, pin)
            line = _vertical(top, pin.x, pin.y, bottom + height)
            _label(top, "met2", net, db.Box(line.left, line.top - pad, line.right, line.top))

    # CHANNEL
    for net, (start, end) in extents.items():
        track = top.rect("met1", start, tracks[net] - width // 2, end, tracks[net] + width - width // 2)
        if net in bits:
            port(top, net, db.Box(track.left, track.bottom, track.left + pad, track.top))

    # SUPPLIES
    for name, rail in sample.rails.items():
        port(top, name, top.rect("met1", 0, bottom + rail.bottom, lefts[-1], bottom + rail.top))
    boundary(top)
    return top


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketches = [Gate(function).sketch for function in cells.GATES] + [thermometer_decoder(config.unit_current)]
    return {sketch.cell.name: (sketch.layout, sketch.cell) for sketch in sketches}
