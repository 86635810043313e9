from dataclasses import dataclass

WEIGHTS = (8, 4, 2, 1)


@dataclass(frozen=True)
class Device:
    width: float             # um, one device
    length: float            # um, one device
    count: int = 1           # devices in series


@dataclass(frozen=True)
class SourceGeometry:
    weight: int
    source: Device
    cascode: Device

    @property
    def source_length(self) -> float:
        return self.source.length * self.source.count


def source_geometry(kit, weight: int) -> SourceGeometry:
    """Cascoded source of one cell, scaled from the kit's unary source.

    The binary sources keep the unary segment length and overdrive. Each runs at half the
    unary width and takes 8 / weight / 2 times the unary segment count, so W/L stays
    proportional to the weight with one width for all three binary cells.
    """
    if weight not in WEIGHTS:
        raise ValueError(f"weight {weight} is not one of {WEIGHTS}")
    unary = kit.UNARY_SOURCE
    if weight == 8:
        return SourceGeometry(8, unary, kit.CASCODE)

    width = unary.width / 2
    count = unary.count * 4 // weight
    if width < kit.MIN_SOURCE_WIDTH:
        raise ValueError(f"{kit.NAME}: binary source width {width} um is under {kit.MIN_SOURCE_WIDTH} um")
    cascode = Device(width, kit.CASCODE.length, kit.CASCODE.count)
    return SourceGeometry(weight, Device(width, unary.length, count), cascode)
