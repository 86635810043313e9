import klayout.db as db

from checkercell import sizing
from checkercell.kits import sky130 as kit
from checkercell.layout import sky130 as analog
from checkercell.layout.sky130_devices import (
    Sketch, area_rule, boundary, gate_contact, grow, mcon_at, nitride_cut, nm, on_grid, port, rule, strip_contact, tap,
    tap_width, via_at, wire, with_area,
)


# SPACINGS
def _half_pad() -> int:
    """From the centre of a gate contact to the far side of its li pad or metal 1 pad."""
    size = rule("licon.size")
    li = with_area(db.Box(0, 0, size, size + 2 * rule("li.licon_enclosure_end")), "y", area_rule("li.area"))
    met1 = db.Box(0, 0, size + 2 * rule("met1.mcon_enclosure"), size + 2 * rule("met1.mcon_enclosure_end"))
    met1 = with_area(met1, "y", area_rule("met1.area"))
    return max(li.height(), met1.height()) // 2


def _clearance(length: int) -> int:
    """From a gate's centre to the centre of the next contact column, whose li or metal 1 may run past the
    gate contacts."""
    li = _half_pad() + rule("li.space") + rule("licon.size") // 2
    met1 = _half_pad() + rule("met1.space") + rule("mcon.size") // 2 + rule("met1.mcon_enclosure")
    return on_grid(max(li, met1, _beside(length)) + rule("grid") - 1)


def _beside(length: int) -> int:
    """From a gate's centre to the centre of a contact column whose li stays on its own diffusion."""
    return on_grid(length // 2 + rule("licon.gate_space") + rule("licon.size") // 2 + rule("grid") - 1)


def _shared(length: int) -> int:
    """Diffusion between two gates in series, wide enough for a gate contact pad beside the other gate."""
    pad = rule("licon.size") // 2 + rule("licon.poly_enclosure")
    return rule("poly.space") + max(0, pad - length // 2)


def _end() -> int:
    return rule("licon.size") // 2 + rule("licon.diff_enclosure_end")


def _level_pitch() -> int:
    """Between rows of gate contacts, which may straddle a poly jog of minimum width."""
    pad = rule("licon.size") // 2 + rule("licon.poly_enclosure_end")
    return max(pad + rule("poly.space") + rule("poly.width") // 2, rule("licon.size") + rule("li.space"))


def _columns(pattern: str, length: int, start: int) -> tuple[list[int], list[int], int]:
    """Centres of the contacts (c) and gates (g) along a strip that begins at start, with s for diffusion
    shared by two gates in series; returns the contacts, the gates and the end of the strip."""
    contacts, gates, position, previous = [], [], start + _end(), ""
    for item in pattern:
        if item == "c":
            position = position if not previous else position + _clearance(length)
            contacts.append(position)
        elif item == "g":
            if previous == "s":
                position += length + _shared(length)
            elif previous == "c":
                position += _clearance(length)
            gates.append(position)
        previous = item
    return contacts, gates, position + _end()


class _Rows:
    """Heights of a cell with a substrate tap, an NMOS strip, rows of gate contacts, a PMOS strip and a
    well tap, from the bottom up."""

    def __init__(self, pmos_width: int, nmos_width: int, levels: int):
        enclosure, size = rule("implant.enclosure"), rule("licon.size")
        gap = max(rule("difftap.space"), 2 * enclosure)
        self.ptap = (enclosure, enclosure + tap_width())
        self.ndiff = (self.ptap[1] + gap, self.ptap[1] + gap + nmos_width)
        first = self.ndiff[1] + rule("licon.poly_diff_space") + size // 2
        self.levels = [first + index * _level_pitch() for index in range(levels)]
        pdiff = max(self.levels[-1] + rule("licon.poly_pdiff_space") + size // 2,
                    self.ndiff[1] + rule("nwell.ndiff_space") + rule("nwell.pdiff_enclosure"))
        self.pdiff = (pdiff, pdiff + pmos_width)
        self.ntap = (self.pdiff[1] + gap, self.pdiff[1] + gap + tap_width())

    def frame(self, sketch: Sketch, left: int, right: int) -> tuple[db.Box, db.Box, db.Box, db.Box]:
        """Taps, well and implants across left to right; returns the well tap's li and metal 1, then the
        substrate tap's."""
        enclosure = rule("implant.enclosure")
        ntap_li, vdd = tap(sketch, db.Box(left, self.ntap[0], right, self.ntap[1]))
        ptap_li, vss = tap(sketch, db.Box(left, self.ptap[0], right, self.ptap[1]))
        well = rule("nwell.ntap_enclosure")
        sketch.rect("nwell", left - well, self.pdiff[0] - rule("nwell.pdiff_enclosure"), right + well,
                    self.ntap[1] + well)
        sketch.rect("psdm", left - enclosure, self.pdiff[0] - enclosure, right + enclosure, self.pdiff[1] + enclosure)
        sketch.rect("nsdm", left - enclosure, self.pdiff[1] + enclosure, right + enclosure, self.ntap[1] + enclosure)
        sketch.rect("nsdm", left - enclosure, self.ndiff[0] - enclosure, right + enclosure, self.ndiff[1] + enclosure)
        sketch.rect("psdm", left - enclosure, self.ptap[0] - enclosure, right + enclosure, self.ndiff[0] - enclosure)
        return ntap_li, vdd, ptap_li, vss


def _gate(sketch: Sketch, centre: int, length: int, bottom: int, top: int) -> db.Box:
    return sketch.rect("poly", centre - length // 2, bottom, centre + length - length // 2, top)


def _li_column(sketch: Sketch, centre: int, bottom: int, top: int) -> db.Box:
    width = rule("licon.size")
    return sketch.rect("li1", centre - width // 2, bottom, centre + width - width // 2, top)


def _npc(sketch: Sketch, pads: list[db.Box]) -> None:
    """One NPC over every poly contact of the cell, so that no two NPC shapes fall closer than their spacing."""
    half, cuts = rule("licon.size") // 2, db.Box()
    for pad in pads:
        cuts += grow(db.Box(pad.center(), pad.center()), half, half)
    nitride_cut(sketch, cuts)


# SWITCH BUFFER
def switch_buffer() -> Sketch:
    """The gated buffer where the kit gives BUFFER_GATE, else a plain inverter."""
    return _plain_buffer() if getattr(kit, "BUFFER_GATE", None) is None else _gated_buffer()


def _gated_buffer() -> Sketch:
    """An inverter whose pull-up runs through a second PMOS, gated by B, at the VDD end of the PMOS strip.
    A is contacted on the upper row of gate contacts and B on the lower one. The drains meet in a li column
    that carries Y."""
    sketch = Sketch("switch_buffer")
    gate, pull_up, pull_down = kit.BUFFER_GATE, kit.BUFFER_PULL_UP, kit.BUFFER_PULL_DOWN
    blength, plength, nlength = nm(gate.length), nm(pull_up.length), nm(pull_down.length)
    rows = _Rows(nm(pull_up.width), nm(pull_down.width), 2)
    lower, upper = rows.levels
    endcap = rule("poly.endcap")

    # COLUMNS
    # The li of the VDD and VSS contacts runs away from the gate contacts, so those columns close up on
    # their gates.
    length = max(blength, plength)
    vdd_column = rule("nwell.ntap_enclosure") + _end()
    b_centre = vdd_column + _beside(blength)
    a_centre = b_centre + length + _shared(length)
    y_column = a_centre + _clearance(plength)
    ncontacts = [a_centre - _beside(nlength), a_centre + _clearance(nlength)]
    pstrip = sketch.rect("diff", vdd_column - _end(), rows.pdiff[0], y_column + _end(), rows.pdiff[1])
    nstrip = sketch.rect("diff", ncontacts[0] - _end(), rows.ndiff[0], ncontacts[1] + _end(), rows.ndiff[1])
    left, right = min(pstrip.left, nstrip.left), max(pstrip.right, nstrip.right)

    # GATES
    _gate(sketch, b_centre, blength, lower, rows.pdiff[1] + endcap)
    _gate(sketch, a_centre, plength, upper, rows.pdiff[1] + endcap)
    _gate(sketch, a_centre, nlength, rows.ndiff[0] - endcap, upper)
    a = gate_contact(sketch, db.Point(a_centre, upper))
    b = gate_contact(sketch, db.Point(b_centre, lower))
    _npc(sketch, [a, b])

    # Y
    ptop = strip_contact(sketch, pstrip, y_column)
    nbottom = strip_contact(sketch, nstrip, ncontacts[1])
    _li_column(sketch, y_column, lower, ptop.top)
    _li_column(sketch, ncontacts[1], nbottom.bottom, lower)
    step = wire(sketch, "li1", db.Point(y_column, lower), db.Point(ncontacts[1], lower), rule("licon.size"))

    # SUPPLIES
    ntap_li, vdd, ptap_li, vss = rows.frame(sketch, left, right)
    source = strip_contact(sketch, pstrip, vdd_column)
    _li_column(sketch, vdd_column, source.bottom, ntap_li.top)
    source = strip_contact(sketch, nstrip, ncontacts[0])
    _li_column(sketch, ncontacts[0], ptap_li.bottom, source.top)

    # PORTS
    pads = {"VDD": vdd, "VSS": vss, "A": mcon_at(sketch, a.center(), "y"), "B": mcon_at(sketch, b.center(), "y"),
            "Y": mcon_at(sketch, step.center(), "x")}
    for name in ("VDD", "VSS", "A", "B", "Y"):
        port(sketch, name, pads[name])
    boundary(sketch)
    return sketch


def _plain_buffer() -> Sketch:
    """An inverter of one PMOS over one NMOS with centred gates, A contacted under the PMOS. Each drain has
    its own contact, joined by li that steps across between the two rows of gate contacts."""
    sketch = Sketch("switch_buffer")
    pmos, nmos = kit.BUFFER_PULL_UP, kit.BUFFER_PULL_DOWN
    plength, nlength = nm(pmos.length), nm(nmos.length)
    rows = _Rows(nm(pmos.width), nm(nmos.width), 2)
    lower, upper = rows.levels
    endcap = rule("poly.endcap")

    # COLUMNS
    left = rule("nwell.ntap_enclosure")
    centre = left + on_grid(max(_clearance(plength), _clearance(nlength)) + _end())
    pcontacts = [centre - _clearance(plength), centre + _clearance(plength)]
    ncontacts = [centre - _clearance(nlength), centre + _clearance(nlength)]
    pstrip = sketch.rect("diff", pcontacts[0] - _end(), rows.pdiff[0], pcontacts[1] + _end(), rows.pdiff[1])
    nstrip = sketch.rect("diff", ncontacts[0] - _end(), rows.ndiff[0], ncontacts[1] + _end(), rows.ndiff[1])
    right = max(pstrip.right, nstrip.right)
    left = min(pstrip.left, nstrip.left)

    # GATE A
    _gate(sketch, centre, plength, upper, rows.pdiff[1] + endcap)
    _gate(sketch, centre, nlength, rows.ndiff[0] - endcap, upper)
    a = gate_contact(sketch, db.Point(centre, upper))
    _npc(sketch, [a])

    # Y
    ptop = strip_contact(sketch, pstrip, pcontacts[1])
    nbottom = strip_contact(sketch, nstrip, ncontacts[1])
    _li_column(sketch, pcontacts[1], lower, ptop.top)
    _li_column(sketch, ncontacts[1], nbottom.bottom, lower)
    step = wire(sketch, "li1", db.Point(pcontacts[1], lower), db.Point(ncontacts[1], lower), rule("licon.size"))

    # SUPPLIES
    ntap_li, vdd, ptap_li, vss = rows.frame(sketch, left, right)
    source = strip_contact(sketch, pstrip, pcontacts[0])
    _li_column(sketch, pcontacts[0], source.bottom, ntap_li.top)
    source = strip_contact(sketch, nstrip, ncontacts[0])
    _li_column(sketch, ncontacts[0], ptap_li.bottom, source.top)

    # PORTS
    pads = {"VDD": vdd, "VSS": vss, "A": mcon_at(sketch, a.center(), "y"), "Y": mcon_at(sketch, step.center(), "x")}
    for name in ("VDD", "VSS", "A", "Y"):
        port(sketch, name, pads[name])
    boundary(sketch)
    return sketch


# LOCAL LATCH
def local_latch() -> Sketch:
    """The clock inverter, the input and feedback clocked inverters and the output inverter on one PMOS
    and one NMOS strip, CLKB, VDD, QB, VDD and Q contacted from left to right. The clocked gates on either
    side of QB swap between the strips, so the CLKB gates cross over in a poly jog and CLK crosses in
    metal 1."""
    sketch = Sketch("local_latch")
    plength, nlength = nm(kit.LOGIC_PMOS.length), nm(kit.LOGIC_NMOS.length)
    length = max(plength, nlength)
    rows = _Rows(nm(kit.LOGIC_PMOS.width), nm(kit.LOGIC_NMOS.width), 3)
    lower, middle, upper = rows.levels
    endcap, jog = rule("poly.endcap"), rule("poly.width")
    ptop, nbottom = rows.pdiff[1] + endcap, rows.ndiff[0] - endcap

    # COLUMNS
    left = rule("nwell.ntap_enclosure")
    contacts, gates, right = _columns("cgcgsgcgsgcgc", length, left)
    clkb, vdd_left, qb, vdd_right, q = contacts
    clk, din, input_clock, feedback_clock, q_gate, qb_gate = gates
    pstrip = sketch.rect("diff", left, rows.pdiff[0], right, rows.pdiff[1])
    nstrip = sketch.rect("diff", left, rows.ndiff[0], right, rows.ndiff[1])

    # GATES
    pads = {}
    for name, centre, level in (("CLK", clk, lower), ("DIN", din, middle), ("Q", q_gate, lower),
                                ("QB", qb_gate, middle)):
        _gate(sketch, centre, plength, level, ptop)
        _gate(sketch, centre, nlength, nbottom, level)
        pads[name] = gate_contact(sketch, db.Point(centre, level))
    _gate(sketch, input_clock, plength, middle - jog // 2, ptop)
    sketch.rect("poly", input_clock - plength // 2, middle - jog // 2, feedback_clock + nlength - nlength // 2,
                middle + jog - jog // 2)
    _gate(sketch, feedback_clock, nlength, nbottom, middle + jog - jog // 2)
    pads["CLKB_P"] = gate_contact(sketch, db.Point(input_clock, upper))
    _gate(sketch, feedback_clock, plength, upper, ptop)
    pads["CLK_P"] = gate_contact(sketch, db.Point(feedback_clock, upper))
    _gate(sketch, input_clock, nlength, nbottom, lower)
    pads["CLK_N"] = gate_contact(sketch, db.Point(input_clock, lower))
    _npc(sketch, list(pads.values()))

    # OUTPUTS AND CLKB, PMOS TO NMOS IN LI
    for centre in (clkb, qb, q):
        top = strip_contact(sketch, pstrip, centre)
        bottom = strip_contact(sketch, nstrip, centre)
        _li_column(sketch, centre, bottom.bottom, top.top)
    width = rule("licon.size")
    wire(sketch, "li1", db.Point(clkb, upper), db.Point(input_clock, upper), width)
    wire(sketch, "li1", db.Point(clk, lower), db.Point(input_clock, lower), width)
    wire(sketch, "li1", db.Point(qb, middle), db.Point(qb_gate, middle), width)
    wire(sketch, "li1", db.Point(q_gate, lower), db.Point(q, lower), width)

    # CLK CROSSING IN METAL 1
    mcon_at(sketch, db.Point(input_clock, lower), "x")
    mcon_at(sketch, db.Point(feedback_clock, upper), "y")
    bar = rule("mcon.size") + 2 * rule("met1.mcon_enclosure")
    clock = wire(sketch, "met1", db.Point(input_clock, lower), db.Point(feedback_clock, lower), bar)
    wire(sketch, "met1", db.Point(feedback_clock, lower), db.Point(feedback_clock, upper), bar)

    # SUPPLIES
    ntap_li, vdd, ptap_li, vss = rows.frame(sketch, left, right)
    for centre in (vdd_left, vdd_right):
        source = strip_contact(sketch, pstrip, centre)
        _li_column(sketch, centre, source.bottom, ntap_li.top)
        source = strip_contact(sketch, nstrip, centre)
        _li_column(sketch, centre, ptap_li.bottom, source.top)

    # PORTS
    ports = {"VDD": vdd, "VSS": vss, "CLK": clock,
             "DIN": mcon_at(sketch, pads["DIN"].center(), "y"),
             "Q": mcon_at(sketch, db.Point(q, upper), "y"),
             "QB": mcon_at(sketch, pads["QB"].center(), "y")}
    for name in ("VDD", "VSS", "CLK", "DIN", "Q", "QB"):
        port(sketch, name, ports[name])
    boundary(sketch)
    return sketch


# PLACEMENT
class _Placed:
    """An instance in a composed cell, its box and its port pads in the composed cell's coordinates."""

    def __init__(self, top: Sketch, index: int, sketch: Sketch, trans: db.Trans):
        top.cell.insert(db.CellInstArray(index, trans))
        self.box = sketch.cell.bbox().transformed(trans)
        self.well = db.Region(sketch.cell.begin_shapes_rec(sketch.layout.layer(*kit.LAYERS["nwell"]))).bbox()
        self.well = self.well.transformed(trans)
        labels = sketch.shapes("met1_label")
        self.pins = {}
        for shape in sketch.shapes("met1_pin").each():
            for text in labels.each():
                if shape.box.contains(text.text.trans.disp):
                    self.pins[text.text.string] = shape.box.transformed(trans)

    def __getitem__(self, name: str) -> db.Box:
        return self.pins[name]


def _copy(top: Sketch, sketch: Sketch) -> int:
    cell = top.layout.create_cell(sketch.cell.name)
    cell.copy_tree(sketch.cell)
    return cell.cell_index()


def _turned(left: int, bottom: int, sketch: Sketch) -> db.Trans:
    """A quarter turn anticlockwise that puts the cell's well tap on the left, at left and bottom."""
    return db.Trans(db.Trans.R90, left + sketch.cell.bbox().height(), bottom)


def _via_pad() -> int:
    return rule("via.size") + 2 * rule("met1.via_enclosure_end")


def _hop(top: Sketch, corners: list[db.Point]) -> None:
    """Metal 2 along corners, which turn at right angles, with a via at either end."""
    for centre in (corners[0], corners[-1]):
        via_at(top, centre)
    for first, second in zip(corners, corners[1:]):
        if first != second:
            wire(top, "met2", first, second, rule("met2.width"))


def _steering(top: Sketch, left: int, bottom: int, pair: Sketch, buffer: Sketch, latch: Sketch,
              suffix: str = "") -> dict[str, db.Box]:
    """One pair, two buffers and a latch stacked upwards from left, bottom, each turned with its well
    to the left and wired among themselves, with IOUT on a metal 2 pad under the pair and IOUTB on one
    over it for the caller's tracks. Returns what the caller joins, by net, and the stack's box."""
    pad, space, bar = _via_pad(), rule("implant.space"), rule("mcon.size") + 2 * rule("met1.mcon_enclosure")
    indexes = {}
    for sketch in (pair, buffer, latch):
        found = top.layout.cell(sketch.cell.name)
        indexes[sketch.cell.name] = found.cell_index() if found else _copy(top, sketch)
    iout_track = bottom + pad // 2
    placed_pair = _Placed(top, indexes[pair.cell.name], pair, _turned(left, bottom + pad, pair))
    ioutb_track = placed_pair.box.top + pad // 2
    rise = placed_pair.box.top + pad + space
    buffer_b = _Placed(top, indexes[buffer.cell.name], buffer, _turned(left, rise, buffer))
    buffer_a = _Placed(top, indexes[buffer.cell.name], buffer, _turned(left, buffer_b.box.top + space, buffer))
    placed_latch = _Placed(top, indexes[latch.cell.name], latch, _turned(left, buffer_a.box.top + space, latch))
    stack = [placed_pair, buffer_b, buffer_a, placed_latch]

    # IOUT AND IOUTB
    tracks = {}
    for name, track, pin in (("IOUT", iout_track, placed_pair["IOUT"]), ("IOUTB", ioutb_track, placed_pair["IOUTB"])):
        centre = db.Point(pin.center().x, track)
        top.box("met1", pin + grow(db.Box(centre, centre), pin.width() // 2, 0))
        via_at(top, centre)
        tracks[name] = track

    # SW AND SWB
    # Gated buffers: SW meets the upper buffer's Y along the top of its pad only, to keep clear of the via on
    # that buffer's A, and SWB rises right of the lower buffer's B to that buffer's Y and on to the upper
    # buffer's B.
    sw, swb = placed_pair["SW"], placed_pair["SWB"]
    gated = "B" in buffer_a.pins
    target = buffer_a["Y"]
    sw_wire = top.rect("met1", sw.left, sw.bottom, sw.right, target.top)
    swb_wire = top.rect("met1", swb.left, swb.bottom, swb.right, ioutb_track + bar // 2)
    if gated:
        top.rect("met1", sw.left, target.top - bar, target.right, target.top)
        target = buffer_b["B"]
        top.rect("met1", sw.left, target.bottom, target.right, target.top)
        column = buffer_b["B"].right + rule("met1.space")
        top.rect("met1", swb.left, ioutb_track - bar // 2, column + bar, ioutb_track + bar // 2)
        top.rect("met1", column, ioutb_track - bar // 2, column + bar, buffer_a["B"].top)
        for target in (buffer_b["Y"], buffer_a["B"]):
            top.rect("met1", target.left, target.bottom, column + bar, target.top)
    else:
        top.rect("met1", sw.left, target.bottom, target.right, target.top)
        target = buffer_b["Y"]
        top.rect("met1", swb.left, ioutb_track - bar // 2, target.right, ioutb_track + bar // 2)
        top.rect("met1", target.left, ioutb_track - bar // 2, target.right, target.top)
    top.shapes("met1_label").insert(db.Text("SW" + suffix, db.Trans(sw_wire.center())))
    top.shapes("met1_label").insert(db.Text("SWB" + suffix, db.Trans(swb_wire.center())))

    # Q AND QB
    # QB passes the upper buffer's input on the right, clear of its via and of its own.
    q, qb = placed_latch["Q"].center(), placed_latch["QB"].center()
    a, b = buffer_a["A"].center(), buffer_b["A"].center()
    _hop(top, [q, db.Point(q.x, a.y), a])
    clear = pad // 2 + rule("met2.space") + rule("met2.width") // 2
    past = qb.x if qb.x >= a.x + clear else max(a.x, qb.x) + clear
    _hop(top, [qb, db.Point(past, qb.y), db.Point(past, b.y), b])

    # SUPPLIES
    vdd = top.rect("met1", placed_pair["VDD"].left, placed_pair["VDD"].bottom, placed_pair["VDD"].right,
                   placed_latch["VDD"].top)
    # VSS runs up the rightmost VSS rail of the stack and the narrower cells reach across to it. A line
    # further left leaves no room for the via that the matrix places right of DIN.
    line = max((placed["VSS"] for placed in stack), key=lambda pin: pin.right)
    vss = top.rect("met1", line.left, bottom, line.right, placed_latch["VSS"].top)
    for placed in stack:
        pin = placed["VSS"]
        top.rect("met1", pin.left, pin.bottom, line.right, pin.top)

    # WELL
    # The turned cells keep their wells on the left. The gaps between them are filled as far as the
    # narrower neighbour reaches, which leaves no notch under the well spacing.
    for lower, upper in zip(stack, stack[1:]):
        top.rect("nwell", left, lower.box.top, min(lower.well.right, upper.well.right), upper.box.bottom)

    right = max(placed.box.right for placed in stack)
    ends = {"VDD": vdd, "VSS": vss, "CLK": placed_latch["CLK"], "DIN": placed_latch["DIN"],
            "stack": db.Box(left, placed_pair.box.bottom, right, placed_latch.box.top)}
    for name in ("D", "IOUT", "IOUTB"):
        ends[name] = placed_pair[name]
    for name, track in tracks.items():
        ends[name + " track"] = db.Box(left, track - pad // 2, right, track + pad // 2)
    return ends


# CURRENT CELL
def current_cell(unit_current: float) -> Sketch:
    """One matrix slot, the unary source on the left and the steering stacked beside it. IOUT and
    IOUTB cross the whole slot in metal 2 under and over the switch pair."""
    top = Sketch("current_cell")
    source = analog.unit_source(sizing.UNARY_WEIGHT, unit_current)
    placed_source = _Placed(top, _copy(top, source), source, db.Trans())
    well = db.Region(source.cell.begin_shapes_rec(source.layout.layer(*kit.LAYERS["nwell"]))).bbox()
    left = placed_source.box.right
    ends = _steering(top, left, well.bottom, analog.switch_pair(), switch_buffer(), local_latch())
    right = max(ends["IOUT track"].right, ends["VSS"].right)

    # TRACKS
    for name in ("IOUT track", "IOUTB track"):
        track = ends[name]
        top.rect("met2", placed_source.box.left, track.bottom, right, track.top)

    # D
    # The metal 2 runs low, just clear of the IOUT track, rather than over the VBC pad and along the cascode
    # gate, which keeps the switching node D off the VBC line.
    drain = placed_source["D"]
    run = ends["IOUT track"].top + rule("met2.space") + _via_pad() // 2
    start, turn = db.Point(drain.center().x, run), db.Point(ends["D"].center().x, run)
    via_at(top, start)
    via_at(top, ends["D"].center())
    wire(top, "met2", start, turn, rule("met2.width"))
    wire(top, "met2", turn, ends["D"].center(), rule("met2.width"))
    top.rect("met1", drain.left, drain.bottom, drain.right, run)

    # SUPPLIES
    vss = placed_source["VSS"]
    top.rect("met1", vss.left, vss.bottom, ends["VSS"].right, vss.top)
    top.rect("met1", ends["VSS"].left, vss.bottom, ends["VSS"].right, ends["VSS"].top)
    vdd = placed_source["VDD"]
    top.rect("met1", ends["VDD"].left, ends["VDD"].bottom, ends["VDD"].right, vdd.top)
    top.rect("met1", vdd.left, vdd.top - vdd.width(), ends["VDD"].right, vdd.top)

    # WELL BETWEEN SOURCE AND STEERING
    top.rect("nwell", well.right, ends["stack"].bottom, left, ends["stack"].top)

    # PORTS
    pads = {"VDD": vdd, "VSS": vss, "VBP": placed_source["VBP"], "VBC": placed_source["VBC"],
            "CLK": ends["CLK"], "DIN": ends["DIN"], "IOUT": ends["IOUT"], "IOUTB": ends["IOUTB"]}
    for name in ("VDD", "VSS", "VBP", "VBC", "CLK", "DIN", "IOUT", "IOUTB"):
        port(top, name, pads[name])
    boundary(top)
    return top


# LSB CELL
def lsb_cell(unit_current: float, binary_bits: int) -> Sketch:
    """The steering of the binary cells side by side, weight 1 on the left, sharing the IOUT and IOUTB
    tracks. CLK rises out of each latch to a metal 2 track over the latches, and the VDD and VSS lines
    of the stacks meet in metal 1 straps along the top and bottom."""
    sizing.check_unit_current(kit, unit_current)
    top = Sketch("lsb_cell")
    pair, buffer, latch = analog.switch_pair(), switch_buffer(), local_latch()
    pad, bar = _via_pad(), rule("mcon.size") + 2 * rule("met1.mcon_enclosure")
    bottom = bar + rule("met1.space")
    left, stacks = 0, {}
    for weight in (2 ** bit for bit in range(binary_bits)):
        ends = _steering(top, left, bottom, pair, buffer, latch, str(weight))
        stacks[weight] = ends
        left = ends["stack"].right + rule("implant.space")
    first, last = stacks[1], stacks[max(stacks)]
    right = last["stack"].right

    # TRACKS
    for name in ("IOUT track", "IOUTB track"):
        top.rect("met2", 0, first[name].bottom, right, first[name].top)

    # CLK
    clock = first["stack"].top + rule("met1.space") + pad // 2
    for ends in stacks.values():
        pin = ends["CLK"]
        top.rect("met1", pin.left, pin.bottom, pin.right, clock)
        via_at(top, db.Point(pin.center().x, clock))
    clock_track = top.rect("met2", 0, clock - pad // 2, right, clock + pad // 2)

    # SUPPLIES
    vdd_bottom = clock_track.top + rule("met1.space")
    vdd = top.rect("met1", 0, vdd_bottom, right, vdd_bottom + bar)
    vss = top.rect("met1", 0, 0, right, bar)
    for ends in stacks.values():
        top.rect("met1", ends["VDD"].left, ends["VDD"].bottom, ends["VDD"].right, vdd.top)
        top.rect("met1", ends["VSS"].left, vss.bottom, ends["VSS"].right, ends["VSS"].top)

    # PORTS
    pads = {"VDD": vdd, "VSS": vss, "CLK": first["CLK"], "IOUT": first["IOUT"], "IOUTB": first["IOUTB"]}
    for weight, ends in stacks.items():
        via_at(top, ends["D"].center())
        pads[f"DIN{weight}"], pads[f"D{weight}"] = ends["DIN"], ends["D"]
    for name, box in pads.items():
        port(top, name, box)
    boundary(top)
    return top


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketches = [switch_buffer(), local_latch(), current_cell(config.unit_current),
                lsb_cell(config.unit_current, config.binary_bits)]
    return {sketch.cell.name: (sketch.layout, sketch.cell) for sketch in sketches}
