from typing import Literal

import hdl21 as h

from checkercell import kits, sizing
from checkercell.netlist.devices import pmos

KitName = Literal[kits.KITS]
Weight = Literal[sizing.WEIGHTS]


@h.paramclass
class SourceParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")
    weight = h.Param(dtype=Weight, desc="source weight in LSB", default=sizing.UNARY_WEIGHT)


@h.paramclass
class SwitchParams:
    kit = h.Param(dtype=KitName, desc="kit name")
    unit_current = h.Param(dtype=float, desc="one LSB in A")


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


@h.generator
def switch_pair(params: SwitchParams) -> h.Module:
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


def build(config) -> dict[str, h.Module]:
    """Every cell of the configuration that has a schematic, by cell name."""
    sizing.check(config, kits.load(config.kit))
    cells = {}
    for weight in sizing.weights(config):
        params = SourceParams(kit=config.kit, unit_current=config.unit_current, weight=weight)
        cells[source_name(weight)] = unit_source(params)
    cells["switch_pair"] = switch_pair(SwitchParams(kit=config.kit, unit_current=config.unit_current))

    # Hdl21 suffixes every generated module with a hash of its parameters. A build holds one kit and
    # one unit current, so the cell name alone is unique, and the layout and signoff use it.
    for name, module in cells.items():
        module.name = name
    return cells
