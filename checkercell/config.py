from dataclasses import dataclass

from checkercell import kits

SEQUENCES = ("raster", "symmetric", "hierarchical_symmetric", "segmented_antisymmetric")


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class DacConfig:
    kit: str
    bits: int = 8
    unary_bits: int = 5
    binary_bits: int = 3
    unit_current: float = 10e-9     # A, one LSB
    sequence: str = "segmented_antisymmetric"

    def __post_init__(self):
        if self.kit not in kits.installed():
            raise ConfigError(
                f"kit {self.kit!r} is not on this machine, installed kits: {', '.join(kits.installed()) or 'none'}")
        if self.bits < 1 or self.unary_bits < 0 or self.binary_bits < 0:
            raise ConfigError(f"bit counts must be positive, got {self.bits} split {self.unary_bits}:{self.binary_bits}")
        if self.unary_bits + self.binary_bits != self.bits:
            raise ConfigError(
                f"split {self.unary_bits}:{self.binary_bits} does not add up to {self.bits} bits")
        if not self.unit_current > 0:
            raise ConfigError(f"unit current must be above zero, got {self.unit_current} A")
        if self.sequence not in SEQUENCES:
            raise ConfigError(f"unknown sequence {self.sequence!r}, choose one of {', '.join(SEQUENCES)}")

    @property
    def unary_cells(self) -> int:
        return 2 ** self.unary_bits - 1

    @property
    def unary_weight(self) -> int:
        return 2 ** self.binary_bits

    @property
    def binary_weights(self) -> tuple[int, ...]:
        return tuple(2 ** bit for bit in range(self.binary_bits))

    @property
    def full_scale_lsb(self) -> int:
        return 2 ** self.bits - 1


TRIMDAC8 = {"bits": 8, "unary_bits": 5, "binary_bits": 3, "unit_current": 10e-9,
            "sequence": "segmented_antisymmetric"}
