import klayout.db as db

from checkercell.kits import sky130 as kit
from checkercell.layout.sky130_devices import (
    Sketch, boundary, contact_length, diffusion_contact, end_contact, grow, li_over, nitride_cut, nm,
    on_grid, poly_contact, port, rule, tap, tap_width, via_pad,
)
from checkercell.netlist.cells import source_name
from checkercell import sizing
from checkercell.sizing import source_geometry


def _well(sketch: Sketch, pdiff: db.Box, ntap: db.Box) -> None:
    well = grow(pdiff, rule("nwell.pdiff_enclosure"), rule("nwell.pdiff_enclosure"))
    sketch.box("nwell", well + grow(ntap, rule("nwell.ntap_enclosure"), rule("nwell.ntap_enclosure")))


def source_rows(segment: int, cascode: int, count: int) -> tuple[int, int, int, int, int, list[tuple[int, int]]]:
    """Heights in a source column from the bottom: the substrate tap, the drain contact, the cascode and
    count gate bands of length segment. Returns the tap's bottom and top, the drain's bottom, the
    cascode's bottom and top, and each band's bottom and top."""
    ptap_bottom = rule("implant.enclosure")
    ptap_top = ptap_bottom + tap_width()
    drain_bottom = ptap_top + rule("nwell.ptap_space") + rule("nwell.pdiff_enclosure")
    cascode_bottom = drain_bottom + contact_length()
    cascode_top = cascode_bottom + cascode
    bands = []
    bottom = cascode_top + rule("poly.space")
    for _ in range(count):
        bands.append((bottom, bottom + segment))
        bottom += segment + rule("poly.space")
    return ptap_bottom, ptap_top, drain_bottom, cascode_bottom, cascode_top, bands


def unit_source(weight: int, unit_current: float) -> Sketch:
    """The source segments in a serpentine of diffusion columns under shared gate bands, each column
    as long as the unary source. The last column runs on into the cascode and ends in D at the bottom.
    The segment at VDD in column 0 takes the trimmed length of its weight."""
    geometry = source_geometry(kit, weight, unit_current)
    if geometry.cascode.width != geometry.source.width:
        raise ValueError(f"the cascode of weight {weight} is not as wide as its source")
    per_column = kit.UNARY_SOURCE.count
    columns, rest = divmod(geometry.source.count, per_column)
    if rest:
        raise ValueError(f"{geometry.source.count} segments do not fill columns of {per_column}")
    sketch = Sketch(source_name(weight))
    width, segment, cascode = nm(geometry.source.width), nm(geometry.source.length), nm(geometry.cascode.length)
    size, endcap, extension = rule("licon.size"), rule("poly.endcap"), rule("diff.gate_extension")
    enclosure = rule("implant.enclosure")

    # COLUMNS
    ntap_left = rule("nwell.ntap_enclosure")
    ntap_right = ntap_left + tap_width()
    lefts = [ntap_right + rule("difftap.space") + index * (width + rule("difftap.space")) for index in range(columns)]
    last_left, last_right = lefts[-1], lefts[-1] + width
    gate_contact = last_right + rule("licon.poly_pdiff_space")
    poly_right = gate_contact + size + rule("licon.poly_enclosure_end")

    # ROWS
    ptap_bottom, ptap_top, drain_bottom, cascode_bottom, cascode_top, bands = source_rows(segment, cascode, per_column)
    lowest, highest = bands[0][0], bands[-1][1]

    # DIFFUSION
    # Columns alternate in direction back from the last one, so column 0 may start at either end.
    # Neighbours join by a bar kept clear of the gate band by the poly to diffusion spacing.
    downward = [(columns - 1 - index) % 2 == 0 for index in range(columns)]
    tops = [highest + extension] * columns
    bottoms = [lowest - extension] * columns
    if downward[0]:
        tops[0] = highest + contact_length()
    else:
        bottoms[0] = lowest - contact_length()
    bottoms[-1] = drain_bottom
    diffusion = db.Region()
    for index, left in enumerate(lefts):
        diffusion.insert(db.Box(left, bottoms[index], left + width, tops[index]))
        if index < columns - 1:
            bar_right = lefts[index + 1] + width
            if downward[index]:
                diffusion.insert(db.Box(left, lowest - extension, bar_right, lowest - rule("poly.diff_space")))
            else:
                diffusion.insert(db.Box(left, highest + rule("poly.diff_space"), bar_right, highest + extension))
    sketch.region("diff", diffusion)

    # GATES
    # A trimmed first segment keeps its band's end at VDD and its own shorter gate over column 0. The
    # band steps back to full length one endcap past the column, so it still reaches the VBP contact.
    first = nm(geometry.first_length)
    at_vdd = len(bands) - 1 if downward[0] else 0
    for index, (bottom, top) in enumerate(bands):
        if index == at_vdd and first != segment:
            short = (top - first, top) if downward[0] else (bottom, bottom + first)
            step = lefts[0] + width + endcap
            sketch.rect("poly", lefts[0] - endcap, short[0], step, short[1])
            sketch.rect("poly", step, bottom, poly_right, top)
        else:
            sketch.rect("poly", lefts[0] - endcap, bottom, poly_right, top)
    sketch.rect("poly", last_left - endcap, cascode_bottom, poly_right, cascode_top)

    # VBP, ONE CONTACT A BAND
    middle = (lowest + highest) // 2
    cuts = db.Box()
    for bottom, top in bands:
        inset = rule("licon.poly_enclosure_end")
        cuts += poly_contact(sketch, gate_contact, top - inset - size if top < middle else bottom + inset, "y")
    nitride_cut(sketch, cuts)
    vbp = via_pad(sketch, li_over(sketch, cuts, "y"), "y")

    # VBC
    cut = poly_contact(sketch, gate_contact, on_grid((cascode_bottom + cascode_top - size) // 2), "y")
    nitride_cut(sketch, cut)
    vbc = via_pad(sketch, li_over(sketch, cut, "y"), "y")

    # DRAIN
    drain = end_contact(sketch, db.Box(last_left, drain_bottom, last_right, cascode_bottom), "bottom")
    d = via_pad(sketch, drain, "x")

    # TAPS, SOURCE TO VDD
    ntap = db.Box(ntap_left, drain_bottom, ntap_right, max(tops))
    ntap_li, vdd = tap(sketch, ntap)
    if downward[0]:
        source = end_contact(sketch, db.Box(lefts[0], highest, lefts[0] + width, tops[0]), "top")
    else:
        source = end_contact(sketch, db.Box(lefts[0], bottoms[0], lefts[0] + width, lowest), "bottom")
    sketch.rect("li1", ntap_li.left, source.bottom, source.right, source.top)
    ptap = db.Box(ntap_left, ptap_bottom, poly_right, ptap_top)
    vss = tap(sketch, ptap)[1]

    # WELL AND IMPLANTS
    # NSDM and PSDM meet halfway between the well tap and column 0, and the substrate tap's PSDM
    # reaches up to the NSDM so that no PSDM gap under the implant spacing is left.
    pdiff = db.Box(lefts[0], drain_bottom, last_right, max(tops))
    _well(sketch, pdiff, ntap)
    split = on_grid((ntap_right + lefts[0]) // 2)
    nsdm = sketch.rect("nsdm", ntap.left - enclosure, ntap.bottom - enclosure, split, ntap.top + enclosure)
    psdm = db.Region(db.Box(split, pdiff.bottom - enclosure, pdiff.right + enclosure, pdiff.top + enclosure))
    psdm.insert(db.Box(ptap.left - enclosure, ptap.bottom - enclosure, ptap.right + enclosure, nsdm.bottom))
    sketch.region("psdm", psdm)

    # PORTS
    for name, pad in (("VDD", vdd), ("VSS", vss), ("VBP", vbp), ("VBC", vbc), ("D", d)):
        port(sketch, name, pad)
    boundary(sketch)
    return sketch


def switch_pair() -> Sketch:
    """Both switches on one horizontal strip, IOUT, D and IOUTB from left to right, SW contacted above
    and SWB below."""
    sketch = Sketch("switch_pair")
    width, length = nm(kit.SWITCH.width), nm(kit.SWITCH.length)
    size, endcap = rule("licon.size"), rule("poly.endcap")
    gate_space, side = rule("licon.gate_space"), rule("licon.diff_enclosure")
    enclosure = rule("implant.enclosure")

    # ALONG THE STRIP
    left = rule("nwell.pdiff_enclosure")
    sw_gate = left + contact_length()
    shared = sw_gate + length
    swb_gate = shared + 2 * gate_space + size
    right = swb_gate + length + contact_length()

    # ROWS
    # SWB's licon keeps as far from the substrate tap, whose PSDM counts under licon.9, as from p diffusion.
    ptap_bottom = enclosure
    ptap_top = ptap_bottom + tap_width()
    swb_cut = ptap_top + rule("licon.poly_pdiff_space")
    diffusion_bottom = max(swb_cut + size + rule("licon.poly_pdiff_space"),
                           ptap_top + 2 * enclosure + rule("implant.space"))
    diffusion_top = diffusion_bottom + width
    sw_cut = diffusion_top + rule("licon.poly_pdiff_space")
    ntap_bottom = max(sw_cut + size + rule("licon.poly_diff_space"),
                      sw_cut + size + rule("npc.licon_enclosure") + rule("licon.npc_space") - side,
                      sw_cut + size + rule("li.space") - side,
                      sw_cut + size + 2 * rule("met1.mcon_enclosure") + rule("met1.space") - side)
    ntap_top = ntap_bottom + tap_width()

    # DIFFUSION AND GATES
    strip = sketch.rect("diff", left, diffusion_bottom, right, diffusion_top)
    sketch.rect("poly", sw_gate, diffusion_bottom - endcap, sw_gate + length, sw_cut)
    sketch.rect("poly", swb_gate, swb_cut + size, swb_gate + length, diffusion_top + endcap)

    # SW AND SWB
    pads = {}
    for name, gate, bottom in (("SW", sw_gate, sw_cut), ("SWB", swb_gate, swb_cut)):
        cut = poly_contact(sketch, on_grid(gate + (length - size) // 2), bottom, "x")
        nitride_cut(sketch, cut)
        pads[name] = via_pad(sketch, li_over(sketch, cut, "x"), "x")

    # IOUT, D AND IOUTB
    iout = end_contact(sketch, db.Box(left, diffusion_bottom, sw_gate, diffusion_top), "left")
    opening = db.Box(shared + gate_space, strip.bottom + side, shared + gate_space + size, strip.top - side)
    d = diffusion_contact(sketch, opening, "y")
    ioutb = end_contact(sketch, db.Box(swb_gate + length, diffusion_bottom, right, diffusion_top), "right")
    for name, li in (("IOUT", iout), ("D", d), ("IOUTB", ioutb)):
        pads[name] = via_pad(sketch, li, "y")

    # TAPS, WELL AND IMPLANTS
    ntap = db.Box(left, ntap_bottom, right, ntap_top)
    ptap = db.Box(left, ptap_bottom, right, ptap_top)
    pads["VDD"] = tap(sketch, ntap)[1]
    pads["VSS"] = tap(sketch, ptap)[1]
    _well(sketch, strip, ntap)
    sketch.box("nsdm", grow(ntap, enclosure, enclosure))
    sketch.box("psdm", grow(strip, enclosure, enclosure))
    sketch.box("psdm", grow(ptap, enclosure, enclosure))

    # PORTS
    for name in ("VDD", "VSS", "D", "SW", "SWB", "IOUT", "IOUTB"):
        port(sketch, name, pads[name])
    boundary(sketch)
    return sketch


def draw_all(config) -> dict[str, tuple[db.Layout, db.Cell]]:
    sketches = [unit_source(weight, config.unit_current) for weight in sizing.weights(config)] + [switch_pair()]
    return {sketch.cell.name: (sketch.layout, sketch.cell) for sketch in sketches}
