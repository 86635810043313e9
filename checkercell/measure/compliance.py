import os
import sys

from checkercell.measure.tables import MeasureError, command, read_table

FULL_SCALE_LSB = 255
REACH = 1e-6                # V, how close the sweep must come to the top of the output range


def drift_lsb(voltages: list[float], currents: list[float], top: float) -> float:
    """(largest - least current) over the LSB, with the LSB taken at 0 V on the output. The sweep must
    cover the output range up to top, or a short sweep would pass on the part it left out."""
    if voltages[0] != 0.0 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise MeasureError("the output sweep must rise from 0 V")
    if voltages[-1] < top - REACH:
        raise MeasureError(f"the output sweep ends at {voltages[-1]:g} V, short of {top:g} V")
    lsb = currents[0] / FULL_SCALE_LSB
    if not lsb > 0:
        raise MeasureError(f"the output carries {currents[0]:g} A at 0 V")
    return (max(currents) - min(currents)) / lsb


def _figures(args) -> dict[str, float]:
    if args.top is None:
        raise MeasureError("no top of the output range, set SIGNOFF_VOUT_MAX or --top")
    table = read_table(args.folder / "compliance.txt")
    if len(table) != 2:
        raise MeasureError(f"compliance.txt must hold the output voltage and one current, got {', '.join(table)}")
    return {"fs_drift_lsb": drift_lsb(*table.values(), args.top)}


def main(argv=None) -> int:
    top = lambda parser: parser.add_argument(
        "--top", type=float, default=os.environ.get("SIGNOFF_VOUT_MAX"), help="top of the output range in V")
    return command("python -m checkercell.measure.compliance", argv, _figures, top)


if __name__ == "__main__":
    sys.exit(main())
