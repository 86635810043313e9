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
    """Cascoded source of one cell, built from the unary source's own segment.

    Every weight keeps the unary width, segment length and cascode, and repeats the segment
    8 / weight times as often as the unary source does. A narrower binary source would need
    a width trim that does not hold over corners, since both kits show a strong narrow-width
    effect (the sizing note gives the figures).
    """
    if weight not in WEIGHTS:
        raise ValueError(f"weight {weight} is not one of {WEIGHTS}")
    unary = kit.UNARY_SOURCE
    segment = Device(unary.width, unary.length, unary.count * 8 // weight)
    return SourceGeometry(weight, segment, kit.CASCODE)
