"""Full-scale drift over the output range: python -m checkercell.measure.compliance [--folder DIR]."""
import argparse
import os
import sys
from pathlib import Path

from checkercell.measure.tables import MeasureError, read_table

FULL_SCALE_LSB = 255


def drift_lsb(voltages: list[float], currents: list[float]) -> float:
    """(largest - least current) over the LSB, with the LSB taken at 0 V on the output."""
    if voltages[0] != 0.0 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise MeasureError("the output sweep must rise from 0 V")
    lsb = currents[0] / FULL_SCALE_LSB
    if not lsb > 0:
        raise MeasureError(f"the output carries {currents[0]:g} A at 0 V")
    return (max(currents) - min(currents)) / lsb


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.measure.compliance")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    if args.folder is None:
        print("error: no run folder, set SIGNOFF_DIR or --folder", file=sys.stderr)
        return 2
    try:
        table = read_table(args.folder / "compliance.txt")
        if len(table) != 2:
            raise MeasureError(f"compliance.txt must hold the output voltage and one current, got {', '.join(table)}")
        value = drift_lsb(*table.values())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fs_drift_lsb = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
