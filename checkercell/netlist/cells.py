from typing import Literal

import hdl21 as h

from checkercell import kits, sizing
from checkercell.config import SEQUENCES
from checkercell.netlist.devices import nmos, pmos

KitName = Literal[kits.KITS]
Weight = Literal[sizing.WEIGHTS]


@h.paramclass
class SourceParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    weight = h.Param(dtype=Weight, desc="source weight in LSB", default=sizing.UNARY_WEIGHT)


@h.paramclass
class CellParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")


@h.paramclass
class LsbParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    binary_bits = h.Param(dtype=Literal[1, 2, 3], desc="binary bits below the unary cells", default=3)


def source_name(weight: int) -> str:
    return "unit_source" if weight == sizing.UNARY_WEIGHT else f"unit_source_{weight}"


def _supplies(module: h.Module) -> None:
    module.VDD = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.POWER)
    module.VSS = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.GROUND)


@h.generator
def unit_source(params: SourceParams) -> h.Module:
    kit = kits.load(params.kit)
    geometry = sizing.source_geometry(kit, params.weight, params.unit_current)
    module = h.Module(name=source_name(params.weight))
    _supplies(module)
    module.VBP = h.Input()
    module.VBC = h.Input()
    module.D = h.Output()

    # SOURCE STACK, VDD AT THE TOP, THE FIRST SEGMENT TRIMMED ON BINARY SOURCES
    segment = pmos(kit, geometry.source.width, geometry.source.length)
    first = pmos(kit, geometry.source.width, geometry.first_length)
    upper = module.VDD
    for index in range(geometry.source.count):
        lower = module.add(h.Signal(name=f"s{index}"))
        device = first if index == 0 else segment
        module.add(device(d=lower, g=module.VBP, s=upper, b=module.VDD), name=f"msrc{index}")
        upper = lower

    # CASCODE
    cascode = pmos(kit, geometry.cascode.width, geometry.cascode.length)
    module.mcas = cascode(d=module.D, g=module.VBC, s=upper, b=module.VDD)
    return module


@h.generator
def switch_pair(params: CellParams) -> h.Module:
    kit = kits.load(params.kit)
    sizing.check_unit_current(kit, params.unit_current)
    module = h.Module(name="switch_pair")
    _supplies(module)
    module.D = h.Input()
    module.SW = h.Input()
    module.SWB = h.Input()
    module.IOUT = h.Output()
    module.IOUTB = h.Output()

    switch = pmos(kit, kit.SWITCH.width, kit.SWITCH.length)
    module.mout = switch(d=module.IOUT, g=module.SW, s=module.D, b=module.VDD)
    module.moutb = switch(d=module.IOUTB, g=module.SWB, s=module.D, b=module.VDD)
    return module


def _stack(module: h.Module, device, prefix: str, top, bottom, gate, bulk, count: int) -> None:
    """Equal devices in series from top to bottom, all on one gate."""
    upper = top
    for index in range(count):
        lower = bottom if index == count - 1 else module.add(h.Signal(name=f"{prefix}{index}"))
        module.add(device(d=lower, g=gate, s=upper, b=bulk), name=f"m{prefix}{index}")
        upper = lower


@h.generator
def switch_buffer(params: CellParams) -> h.Module:
    """Inverter whose switch gate falls fast and rises late, so the new switch is on before the old one
    is off. Where the kit gives BUFFER_GATE, the pull-up runs through a PMOS whose gate B is the other
    switch gate, and Y can only rise once the other switch is on; elsewhere the pull-up is weak by its
    length."""
    kit = kits.load(params.kit)
    module = h.Module(name="switch_buffer")
    _supplies(module)
    module.A = h.Input()
    up, down = kit.BUFFER_PULL_UP, kit.BUFFER_PULL_DOWN
    source = module.VDD
    gate = getattr(kit, "BUFFER_GATE", None)
    if gate is not None:
        module.B = h.Input()
        source = module.add(h.Signal(name="u"))
        module.mgate = pmos(kit, gate.width, gate.length)(d=source, g=module.B, s=module.VDD, b=module.VDD)
    module.Y = h.Output()
    module.mup = pmos(kit, up.width, up.length)(d=module.Y, g=module.A, s=source, b=module.VDD)
    module.mdown = nmos(kit, down.width, down.length)(d=module.Y, g=module.A, s=module.VSS, b=module.VSS)
    return module


def gated_buffer(kit_name: str) -> bool:
    return getattr(kits.load(kit_name), "BUFFER_GATE", None) is not None


@h.generator
def local_latch(params: CellParams) -> h.Module:
    """Static latch of clocked inverters, transparent while CLK is high. QB is the storage node."""
    kit = kits.load(params.kit)
    module = h.Module(name="local_latch")
    _supplies(module)
    module.CLK = h.Input()
    module.DIN = h.Input()
    module.Q = h.Output()
    module.QB = h.Output()
    module.CLKB = h.Signal()
    p = pmos(kit, kit.LOGIC_PMOS.width, kit.LOGIC_PMOS.length)
    n = nmos(kit, kit.LOGIC_NMOS.width, kit.LOGIC_NMOS.length)
    vdd, vss = module.VDD, module.VSS

    # CLOCK INVERTER
    module.mpclk = p(d=module.CLKB, g=module.CLK, s=vdd, b=vdd)
    module.mnclk = n(d=module.CLKB, g=module.CLK, s=vss, b=vss)

    # INPUT STAGE, ON WHILE CLK IS HIGH
    module.pin = module.add(h.Signal(name="pin"))
    module.nin = module.add(h.Signal(name="nin"))
    module.mpin = p(d=module.pin, g=module.DIN, s=vdd, b=vdd)
    module.mpinclk = p(d=module.QB, g=module.CLKB, s=module.pin, b=vdd)
    module.mninclk = n(d=module.QB, g=module.CLK, s=module.nin, b=vss)
    module.mnin = n(d=module.nin, g=module.DIN, s=vss, b=vss)

    # OUTPUT INVERTER
    module.mpout = p(d=module.Q, g=module.QB, s=vdd, b=vdd)
    module.mnout = n(d=module.Q, g=module.QB, s=vss, b=vss)

    # FEEDBACK STAGE, ON WHILE CLK IS LOW
    module.pfb = module.add(h.Signal(name="pfb"))
    module.nfb = module.add(h.Signal(name="nfb"))
    module.mpfb = p(d=module.pfb, g=module.Q, s=vdd, b=vdd)
    module.mpfbclk = p(d=module.QB, g=module.CLK, s=module.pfb, b=vdd)
    module.mnfbclk = n(d=module.QB, g=module.CLKB, s=module.nfb, b=vss)
    module.mnfb = n(d=module.nfb, g=module.Q, s=vss, b=vss)
    return module


def _steering(module: h.Module, params: CellParams, suffix: str, data, node_d) -> None:
    """Latch, both buffers and the switch pair of one cell. A set bit steers the current to IOUT."""
    latch, buffer, pair = local_latch(params), switch_buffer(params), switch_pair(params)
    q = module.add(h.Signal(name=f"Q{suffix}"))
    qb = module.add(h.Signal(name=f"QB{suffix}"))
    sw = module.add(h.Signal(name=f"SW{suffix}"))
    swb = module.add(h.Signal(name=f"SWB{suffix}"))
    supplies = dict(VDD=module.VDD, VSS=module.VSS)
    module.add(latch(CLK=module.CLK, DIN=data, Q=q, QB=qb, **supplies), name=f"latch{suffix}")
    if gated_buffer(params.kit):
        module.add(buffer(A=q, B=swb, Y=sw, **supplies), name=f"buf{suffix}")
        module.add(buffer(A=qb, B=sw, Y=swb, **supplies), name=f"bufb{suffix}")
    else:
        module.add(buffer(A=q, Y=sw, **supplies), name=f"buf{suffix}")
        module.add(buffer(A=qb, Y=swb, **supplies), name=f"bufb{suffix}")
    module.add(pair(D=node_d, SW=sw, SWB=swb, IOUT=module.IOUT, IOUTB=module.IOUTB, **supplies),
               name=f"pair{suffix}")


@h.generator
def current_cell(params: CellParams) -> h.Module:
    """One unary slot: the 8-LSB source, its switch pair, two buffers and the local latch."""
    module = h.Module(name="current_cell")
    _supplies(module)
    module.VBP = h.Input()
    module.VBC = h.Input()
    module.CLK = h.Input()
    module.DIN = h.Input()
    module.IOUT = h.Output()
    module.IOUTB = h.Output()
    module.D = h.Signal()

    source = unit_source(SourceParams(kit=params.kit, unit_current=params.unit_current))
    module.src = source(VDD=module.VDD, VSS=module.VSS, VBP=module.VBP, VBC=module.VBC, D=module.D)
    _steering(module, params, "", module.DIN, module.D)
    return module


@h.generator
def lsb_cell(params: LsbParams) -> h.Module:
    """Steering of the binary cells. Their sources are pieces in the matrix, so node D of each comes
    in through a port (D1, D2, D4) and its data bit through DIN1, DIN2, DIN4."""
    module = h.Module(name="lsb_cell")
    _supplies(module)
    module.CLK = h.Input()
    weights = [2 ** bit for bit in range(params.binary_bits)]
    for weight in weights:
        module.add(h.Input(name=f"DIN{weight}"))
    for weight in weights:
        module.add(h.Inout(name=f"D{weight}"))
    module.IOUT = h.Output()
    module.IOUTB = h.Output()

    cell = CellParams(kit=params.kit, unit_current=params.unit_current)
    for weight in weights:
        _steering(module, cell, str(weight), module.get(f"DIN{weight}"), module.get(f"D{weight}"))
    return module


@h.generator
def bias_mirror(params: CellParams) -> h.Module:
    """I_REF into a diode-connected unary source, whose gate line is IREF itself, and a copy of I_REF
    through an NMOS mirror into the diode that sets VBC.

    The copy branch has no cascode, so it conducts whatever VBC is: a VBC stuck high turns the
    reference cascode off, IREF falls, the copy turns on harder and pulls VBC down. No state with
    zero current remains while the user sinks I_REF.
    """
    kit = kits.load(params.kit)
    module = h.Module(name="bias_mirror")
    _supplies(module)
    module.IREF = h.Inout()
    module.VBC = h.Output()
    module.VBN = h.Signal()
    vdd, vss = module.VDD, module.VSS
    unary = sizing.source_geometry(kit, sizing.UNARY_WEIGHT, params.unit_current)
    segment = pmos(kit, unary.source.width, unary.source.length)

    # REFERENCE, A UNARY SOURCE WITH ITS DRAIN ON ITS GATE
    source = unit_source(SourceParams(kit=params.kit, unit_current=params.unit_current))
    module.ref = source(VDD=vdd, VSS=vss, VBP=module.IREF, VBC=module.VBC, D=module.IREF)

    # DUMMIES BESIDE THE REFERENCE
    # Signoff's LVS drops a dummy only when every terminal of every device is on one net. Where the
    # kit's source stack has inner nodes that no contact reaches, the dummies stay in the schematic.
    if not kit.DUMMIES_SHORTED:
        for side in ("left", "right"):
            module.add(source(VDD=vdd, VSS=vss, VBP=vdd, VBC=vdd, D=vdd), name=f"dummy{side}")

    # COPY INTO THE NMOS DIODE
    # The copy is BIAS_COPY_STACKS unary stacks in series, so it runs on I_REF divided by that, and
    # CASCODE_BIAS is sized for the same current.
    sink = nmos(kit, kit.BIAS_SINK.width, kit.BIAS_SINK.length)
    _stack(module, segment, "copy", vdd, module.VBN, module.IREF, vdd, unary.source.count * kit.BIAS_COPY_STACKS)
    module.mndiode = sink(d=module.VBN, g=module.VBN, s=vss, b=vss)

    # VBC DIODE ON THE MIRRORED CURRENT
    diode = pmos(kit, kit.CASCODE_BIAS.width, kit.CASCODE_BIAS.length)
    _stack(module, diode, "vbc", vdd, module.VBC, module.VBC, vdd, kit.CASCODE_BIAS.count)
    module.mnsink = sink(d=module.VBC, g=module.VBN, s=vss, b=vss)

    # DECOUPLING, PMOS CAPACITORS TO VDD
    capacitor = pmos(kit, kit.DECOUPLING.width, kit.DECOUPLING.length)
    module.mcapbp = capacitor(d=vdd, g=module.IREF, s=vdd, b=vdd)
    module.mcapbc = capacitor(d=vdd, g=module.VBC, s=vdd, b=vdd)
    return module


# LOGIC GATES OF THE DECODER
GATES = {
    "inv": ("A",),
    "nand2": ("A", "B"),
    "nor2": ("A", "B"),
    "nand3": ("A", "B", "C"),
    "nor3": ("A", "B", "C"),
    "aoi21": ("A1", "A2", "B"),     # Y = not (A1 A2 + B)
    "oai21": ("A1", "A2", "B"),     # Y = not ((A1 + A2) B)
}


@h.paramclass
class GateParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    function = h.Param(dtype=Literal[tuple(GATES)], desc="gate function")


def _series(module: h.Module, device, prefix: str, top, bottom, gates: list, bulk) -> None:
    """Devices in series from top to bottom, one gate each."""
    upper = top
    for index, gate in enumerate(gates):
        lower = bottom if index == len(gates) - 1 else module.add(h.Signal(name=f"{prefix}{index}"))
        module.add(device(d=lower, g=gate, s=upper, b=bulk), name=f"m{prefix}{gate.name.lower()}")
        upper = lower


@h.generator
def logic_gate(params: GateParams) -> h.Module:
    """A static CMOS gate of minimum devices."""
    kit = kits.load(params.kit)
    module = h.Module(name=params.function)
    _supplies(module)
    inputs = [module.add(h.Input(name=name)) for name in GATES[params.function]]
    module.Y = h.Output()
    p = pmos(kit, kit.LOGIC_PMOS.width, kit.LOGIC_PMOS.length)
    n = nmos(kit, kit.LOGIC_NMOS.width, kit.LOGIC_NMOS.length)
    vdd, vss, y = module.VDD, module.VSS, module.Y
    function = params.function

    if function == "inv" or function.startswith("nand"):
        _series(module, n, "n", y, vss, inputs, vss)
        for gate in inputs:
            module.add(p(d=y, g=gate, s=vdd, b=vdd), name=f"mp{gate.name.lower()}")
    elif function.startswith("nor"):
        _series(module, p, "p", vdd, y, inputs, vdd)
        for gate in inputs:
            module.add(n(d=y, g=gate, s=vss, b=vss), name=f"mn{gate.name.lower()}")
    else:
        a1, a2, b = inputs
        middle = module.add(h.Signal(name="x"))
        if function == "aoi21":
            # pull-down: A1 A2 in series, beside B; pull-up: A1 or A2, then B
            _series(module, n, "n", y, vss, [a1, a2], vss)
            module.add(n(d=y, g=b, s=vss, b=vss), name="mnb")
            module.add(p(d=middle, g=a1, s=vdd, b=vdd), name="mpa1")
            module.add(p(d=middle, g=a2, s=vdd, b=vdd), name="mpa2")
            module.add(p(d=y, g=b, s=middle, b=vdd), name="mpb")
        else:
            # pull-up: A1 A2 in series, beside B; pull-down: A1 or A2, then B
            _series(module, p, "p", vdd, y, [a1, a2], vdd)
            module.add(p(d=y, g=b, s=vdd, b=vdd), name="mpb")
            module.add(n(d=middle, g=a1, s=vss, b=vss), name="mna1")
            module.add(n(d=middle, g=a2, s=vss, b=vss), name="mna2")
            module.add(n(d=y, g=b, s=middle, b=vss), name="mnb")
    return module


@h.generator
def thermometer_decoder(params: CellParams) -> h.Module:
    """D[7:3] to the 31 thermometer lines, T[k] high when the upper code exceeds k.

    The upper two bits give U[j] (upper bits above j) and the lower three L[m] (lower bits above m),
    both made inverted. Then T[8j + m] = U[j] or (U[j-1] and L[m]) is one inverting gate on the
    inverted lines: a NAND for the first row, an OAI21 for the middle rows and a NOR for the last,
    and T[8j + 7] = U[j] is an inverter.
    """
    module = h.Module(name="thermometer_decoder")
    _supplies(module)
    bits = [module.add(h.Input(name=f"D{bit}")) for bit in range(3, 8)]
    lines = [module.add(h.Output(name=f"T{index}")) for index in range(31)]
    b0, b1, b2, b3, b4 = bits
    supplies = dict(VDD=module.VDD, VSS=module.VSS)

    def gate(function: str, name: str, output, *inputs) -> None:
        cell = logic_gate(GateParams(kit=params.kit, unit_current=params.unit_current, function=function))
        ports = dict(zip(GATES[function], inputs), Y=output, **supplies)
        module.add(cell(**ports), name=name)

    # INVERTED LOWER LINES
    lower = [module.add(h.Signal(name=f"LB{index}")) for index in range(7)]
    gate("nor3", "lb0", lower[0], b2, b1, b0)
    gate("nor2", "lb1", lower[1], b2, b1)
    gate("aoi21", "lb2", lower[2], b1, b0, b2)
    gate("inv", "lb3", lower[3], b2)
    gate("oai21", "lb4", lower[4], b1, b0, b2)
    gate("nand2", "lb5", lower[5], b2, b1)
    gate("nand3", "lb6", lower[6], b2, b1, b0)

    # INVERTED UPPER LINES
    upper = [module.add(h.Signal(name=f"UB{index}")) for index in range(3)]
    gate("nor2", "ub0", upper[0], b4, b3)
    gate("inv", "ub1", upper[1], b4)
    gate("nand2", "ub2", upper[2], b4, b3)

    # THERMOMETER LINES
    for row in range(4):
        for column in range(7):
            line, name = lines[8 * row + column], f"t{8 * row + column}"
            if row == 0:
                gate("nand2", name, line, upper[0], lower[column])
            elif row == 3:
                gate("nor2", name, line, upper[2], lower[column])
            else:
                gate("oai21", name, line, upper[row - 1], lower[column], upper[row])
        if row < 3:
            gate("inv", f"t{8 * row + 7}", lines[8 * row + 7], upper[row])
    return module


# MATRIX
@h.generator
def dummy_source(params: CellParams) -> h.Module:
    """A unary source and cascode with every terminal on VDD, for the ring and spare slots. Its inner
    nodes float, so LVS keeps its devices and the schematic holds them."""
    module = h.Module(name="dummy_source")
    _supplies(module)
    source = unit_source(SourceParams(kit=params.kit, unit_current=params.unit_current))
    vdd = module.VDD
    module.src = source(VDD=vdd, VSS=module.VSS, VBP=vdd, VBC=vdd, D=vdd)
    return module


@h.generator
def guard_ring(params: CellParams) -> h.Module:
    """Substrate taps in a closed loop around the matrix: no devices, only VSS."""
    module = h.Module(name="guard_ring")
    module.VSS = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.GROUND)
    return module


@h.paramclass
class MatrixParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    unary_bits = h.Param(dtype=int, desc="unary bits, 2 ** unary_bits - 1 unary cells")
    binary_bits = h.Param(dtype=Literal[1, 2, 3], desc="binary bits")
    sequence = h.Param(dtype=Literal[SEQUENCES], desc="switching sequence")


@h.generator
def unary_matrix(params: MatrixParams) -> h.Module:
    """The placed grid: unary cells, the pieces of the binary sources (one stack each in the schematic),
    the binary steering, and dummies on the ring and the spare slots, inside the guard ring."""
    from checkercell.sequence import place

    weights = tuple(2 ** bit for bit in range(params.binary_bits))
    placement = place(2 ** params.unary_bits - 1, weights, params.sequence)
    module = h.Module(name="unary_matrix")
    _supplies(module)
    module.VBP = h.Input()
    module.VBC = h.Input()
    module.CLK = h.Input()
    lines = [module.add(h.Input(name=f"T{index}")) for index in range(2 ** params.unary_bits - 1)]
    data = [module.add(h.Input(name=f"DIN{weight}")) for weight in weights]
    module.IOUT = h.Output()
    module.IOUTB = h.Output()
    cell = CellParams(kit=params.kit, unit_current=params.unit_current)
    supplies = dict(VDD=module.VDD, VSS=module.VSS)
    bias = dict(VBP=module.VBP, VBC=module.VBC)

    # SLOTS
    unary, dummy = current_cell(cell), dummy_source(cell)
    for slot in placement.slots:
        name = f"r{slot.row}c{slot.column}"
        if slot.kind == "unary":
            module.add(unary(CLK=module.CLK, DIN=lines[slot.index], IOUT=module.IOUT, IOUTB=module.IOUTB,
                             **bias, **supplies), name=f"cell_{name}")
        elif slot.kind == "dummy":
            module.add(dummy(**supplies), name=f"dummy_{name}")

    # BINARY SOURCES, DRAWN AS PIECES IN THEIR SLOTS
    nodes = {}
    for weight in weights:
        nodes[weight] = module.add(h.Signal(name=f"D{weight}"))
        source = unit_source(SourceParams(kit=params.kit, unit_current=params.unit_current, weight=weight))
        module.add(source(D=nodes[weight], **bias, **supplies), name=f"source{weight}")
    steering = lsb_cell(LsbParams(kit=params.kit, unit_current=params.unit_current,
                                  binary_bits=params.binary_bits))
    ports = {f"DIN{weight}": pin for weight, pin in zip(weights, data)}
    ports.update({f"D{weight}": nodes[weight] for weight in weights})
    module.steering = steering(CLK=module.CLK, IOUT=module.IOUT, IOUTB=module.IOUTB, **ports, **supplies)
    return module


# BLOCK
@h.paramclass
class BlockParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    unary_bits = h.Param(dtype=Literal[5], desc="unary bits, decoded by the 5-bit thermometer decoder")
    binary_bits = h.Param(dtype=Literal[3], desc="binary bits")
    sequence = h.Param(dtype=Literal[SEQUENCES], desc="switching sequence")


@h.generator
def trimdac8(params: BlockParams) -> h.Module:
    """The bias mirror, the thermometer decoder, the binary data buffers and the unary matrix. IREF is
    the gate line VBP of every source. D[2:0] pass two inverters each, as many gate levels as the
    decoder has, so all latches see their data settle at about the same time."""
    bits = params.unary_bits + params.binary_bits
    module = h.Module(name="trimdac8")
    _supplies(module)
    module.IREF = h.Inout()
    module.CLK = h.Input()
    data = [module.add(h.Input(name=f"D{bit}")) for bit in range(bits)]
    module.IOUT = h.Output()
    module.IOUTB = h.Output()
    module.VBC = h.Signal()
    cell = CellParams(kit=params.kit, unit_current=params.unit_current)
    supplies = dict(VDD=module.VDD, VSS=module.VSS)

    # BIAS
    module.bias = bias_mirror(cell)(IREF=module.IREF, VBC=module.VBC, **supplies)

    # DECODER
    lines = [module.add(h.Signal(name=f"T{index}")) for index in range(2 ** params.unary_bits - 1)]
    decoder = thermometer_decoder(cell)
    ports = {f"D{bit}": data[bit] for bit in range(params.binary_bits, bits)}
    ports.update({f"T{index}": line for index, line in enumerate(lines)})
    module.decoder = decoder(**ports, **supplies)

    # BINARY DATA BUFFERS
    inverter = logic_gate(GateParams(kit=params.kit, unit_current=params.unit_current, function="inv"))
    binary = {}
    for bit in range(params.binary_bits):
        middle = module.add(h.Signal(name=f"DB{bit}"))
        binary[2 ** bit] = module.add(h.Signal(name=f"DIN{2 ** bit}"))
        module.add(inverter(A=data[bit], Y=middle, **supplies), name=f"bufa{bit}")
        module.add(inverter(A=middle, Y=binary[2 ** bit], **supplies), name=f"bufb{bit}")

    # MATRIX
    matrix = unary_matrix(MatrixParams(kit=params.kit, unit_current=params.unit_current,
                                       unary_bits=params.unary_bits, binary_bits=params.binary_bits,
                                       sequence=params.sequence))
    ports = {f"T{index}": line for index, line in enumerate(lines)}
    ports.update({f"DIN{weight}": node for weight, node in binary.items()})
    module.matrix = matrix(VBP=module.IREF, VBC=module.VBC, CLK=module.CLK, IOUT=module.IOUT,
                           IOUTB=module.IOUTB, **ports, **supplies)
    return module


def build(config) -> dict[str, h.Module]:
    """Every cell of the configuration that has a schematic, by cell name."""
    sizing.check(config, kits.load(config.kit))
    cells = {}
    for weight in sizing.weights(config):
        params = SourceParams(kit=config.kit, unit_current=config.unit_current, weight=weight)
        cells[source_name(weight)] = unit_source(params)
    cell = CellParams(kit=config.kit, unit_current=config.unit_current)
    cells["switch_pair"] = switch_pair(cell)
    cells["switch_buffer"] = switch_buffer(cell)
    cells["local_latch"] = local_latch(cell)
    cells["current_cell"] = current_cell(cell)
    cells["lsb_cell"] = lsb_cell(LsbParams(kit=config.kit, unit_current=config.unit_current,
                                           binary_bits=config.binary_bits))
    cells["bias_mirror"] = bias_mirror(cell)
    for function in GATES:
        cells[function] = logic_gate(GateParams(kit=config.kit, unit_current=config.unit_current, function=function))
    cells["thermometer_decoder"] = thermometer_decoder(cell)
    cells["dummy_source"] = dummy_source(cell)
    cells["guard_ring"] = guard_ring(cell)
    cells["unary_matrix"] = unary_matrix(MatrixParams(
        kit=config.kit, unit_current=config.unit_current, unary_bits=config.unary_bits,
        binary_bits=config.binary_bits, sequence=config.sequence))
    cells["trimdac8"] = trimdac8(BlockParams(
        kit=config.kit, unit_current=config.unit_current, unary_bits=config.unary_bits,
        binary_bits=config.binary_bits, sequence=config.sequence))

    # Hdl21 suffixes every generated module with a hash of its parameters. A build holds one kit and
    # one unit current, so the cell name alone is unique, and the layout and signoff use it.
    for name, module in cells.items():
        module.name = name
    return cells
