from decimal import Decimal

import hdl21 as h


def _size(kit, value_um: float) -> h.Prefixed:
    """A size in um as the kit's model takes it, written without float noise."""
    number = Decimal(f"{value_um:.6g}")
    if kit.NETLIST_UNIT == 1.0:
        return h.Prefixed(number=number)
    return h.Prefixed(number=number, prefix=h.Prefix.MICRO)


def _primitive(kit, polarity: str):
    if kit.NAME == "sky130":
        import sky130_hdl21

        return getattr(sky130_hdl21.primitives, f"{polarity}MOS_1p8V_STD")
    if kit.NAME == "sg13g2":
        import ihp_hdl21

        return getattr(ihp_hdl21.primitives, f"LV_{polarity}MOS")
    raise ValueError(f"no devices for kit {kit.NAME!r}")


def pmos(kit, width: float, length: float) -> h.Instantiable:
    return _primitive(kit, "P")(w=_size(kit, width), l=_size(kit, length))


def nmos(kit, width: float, length: float) -> h.Instantiable:
    return _primitive(kit, "N")(w=_size(kit, width), l=_size(kit, length))
