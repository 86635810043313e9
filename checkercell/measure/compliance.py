import sys

from checkercell.measure.tables import MeasureError, command, read_table

FULL_SCALE_LSB = 255


def drift_lsb(voltages: list[float], currents: list[float]) -> float:
    """(largest - least current) over the LSB, with the LSB taken at 0 V on the output."""
    if voltages[0] != 0.0 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise MeasureError("the output sweep must rise from 0 V")
    lsb = currents[0] / FULL_SCALE_LSB
    if not lsb > 0:
        raise MeasureError(f"the output carries {currents[0]:g} A at 0 V")
    return (max(currents) - min(currents)) / lsb


def _figures(args) -> dict[str, float]:
    table = read_table(args.folder / "compliance.txt")
    if len(table) != 2:
        raise MeasureError(f"compliance.txt must hold the output voltage and one current, got {', '.join(table)}")
    return {"fs_drift_lsb": drift_lsb(*table.values())}


def main(argv=None) -> int:
    return command("python -m checkercell.measure.compliance", argv, _figures)


if __name__ == "__main__":
    sys.exit(main())
