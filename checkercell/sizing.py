import math
from dataclasses import dataclass

WEIGHTS = (8, 4, 2, 1)
UNARY_WEIGHT = 8


class SizingError(ValueError):
    pass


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
    first_length: float         # um, the segment at VDD, trimmed on the binary sources

    @property
    def source_length(self) -> float:
        return self.source.length * (self.source.count - 1) + self.first_length


def check_unit_current(kit, unit_current: float) -> None:
    if not math.isclose(unit_current, kit.UNIT_CURRENT, rel_tol=1e-6):
        raise SizingError(
            f"unit current {unit_current * 1e9:g} nA has not been characterised on {kit.NAME}, "
            f"the sources are sized for {kit.UNIT_CURRENT * 1e9:g} nA only")


def check(config, kit) -> None:
    """Refuse a configuration that the kit's sizing does not cover, before anything is built."""
    check_unit_current(kit, config.unit_current)
    if config.unary_weight != UNARY_WEIGHT:
        raise SizingError(
            f"split {config.unary_bits}:{config.binary_bits} needs unary sources of {config.unary_weight} LSB, "
            f"but only the {UNARY_WEIGHT}-LSB unary source is sized, so the split must have 3 binary bits")


def weights(config) -> tuple[int, ...]:
    """Source weights of the configuration, unary first."""
    return (config.unary_weight, *sorted(config.binary_weights, reverse=True))


def source_geometry(kit, weight: int, unit_current: float) -> SourceGeometry:
    """Cascoded source of one cell, built from the unary source's own segment.

    Every weight keeps the unary width, segment length and cascode, and repeats the segment
    8 / weight times as often as the unary source does. A narrower binary source would need
    a width trim that does not hold over corners, since both kits show a strong narrow-width
    effect (the sizing note gives the figures). The segment at VDD of each binary source takes
    the kit's trimmed length, which sets the binary sum against a unary source at tt.
    """
    if weight not in WEIGHTS:
        raise SizingError(f"weight {weight} is not one of {WEIGHTS}")
    check_unit_current(kit, unit_current)
    unary = kit.UNARY_SOURCE
    segment = Device(unary.width, unary.length, unary.count * UNARY_WEIGHT // weight)
    first = kit.BINARY_TRIM[weight] if weight != UNARY_WEIGHT else unary.length
    return SourceGeometry(weight, segment, kit.CASCODE, first)
