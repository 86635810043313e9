import hdl21 as h

from checkercell import kits
from checkercell.netlist.devices import pmos
from checkercell.sizing import source_geometry


@h.paramclass
class SourceParams:
    kit = h.Param(dtype=str, desc="kit name")
    weight = h.Param(dtype=int, desc="source weight in LSB (8, 4, 2 or 1)", default=8)


@h.paramclass
class SwitchParams:
    kit = h.Param(dtype=str, desc="kit name")


def source_name(weight: int) -> str:
    return "unit_source" if weight == 8 else f"unit_source_{weight}"


def _supplies(module: h.Module) -> None:
    module.VDD = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.POWER)
    module.VSS = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.GROUND)


def unit_source(params: SourceParams) -> h.Module:
    kit = kits.load(params.kit)
    geometry = source_geometry(kit, params.weight)
    module = h.Module(name=source_name(params.weight))
    _supplies(module)
    module.VBP = h.Input()
    module.VBC = h.Input()
    module.D = h.Output()

    # SOURCE STACK, VDD AT THE TOP
    segment = pmos(kit, geometry.source.width, geometry.source.length)
    upper = module.VDD
    for index in range(geometry.source.count):
        lower = module.add(h.Signal(name=f"s{index}"))
        module.add(segment(d=lower, g=module.VBP, s=upper, b=module.VDD), name=f"msrc{index}")
        upper = lower

    # CASCODE
    cascode = pmos(kit, geometry.cascode.width, geometry.cascode.length)
    module.mcas = cascode(d=module.D, g=module.VBC, s=upper, b=module.VDD)
    return module


def switch_pair(params: SwitchParams) -> h.Module:
    kit = kits.load(params.kit)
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


def build(kit_name: str) -> dict[str, h.Module]:
    """Every cell of this release that has a schematic, by cell name."""
    cells = {source_name(weight): unit_source(SourceParams(kit=kit_name, weight=weight)) for weight in (8, 4, 2, 1)}
    cells["switch_pair"] = switch_pair(SwitchParams(kit=kit_name))
    return cells
