import sys
from pathlib import Path

from checkercell.measure.tables import MeasureError, command, read_table

CODES = 256


def figures(currents: list[float]) -> dict[str, float]:
    """DNL and INL in LSB against the line through the end codes, full scale in uA, monotonicity."""
    if len(currents) != CODES:
        raise MeasureError(f"expected {CODES} codes, got {len(currents)}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {currents[-1]:g} A is not above code 0 at {currents[0]:g} A")
    steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    return {
        "dnl_max_lsb": max(dnl),
        "dnl_min_lsb": min(dnl),
        "inl_max_lsb": max(inl),
        "inl_min_lsb": min(inl),
        "full_scale_ua": currents[-1] * 1e6,
        "monotonic": 1.0 if all(step > 0 for step in steps) else 0.0,
    }


def sweep(path: Path) -> list[float]:
    """The currents of codes 0 to 255 from a table of sweep step, code and current, in any order of codes."""
    table = read_table(path)
    if len(table) != 3:
        raise MeasureError(f"{path} must hold the sweep step, the code and one current, got {', '.join(table)}")
    _, codes, currents = table.values()
    if any(abs(code - round(code)) > 1e-6 for code in codes):
        raise MeasureError(f"{path} holds a code that is not a whole number")
    by_code = {}
    for code, current in zip(codes, currents):
        if round(code) in by_code:
            raise MeasureError(f"{path} holds code {round(code)} twice")
        by_code[round(code)] = current
    if sorted(by_code) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(by_code))
        raise MeasureError(f"{path} does not hold each of the codes 0 to {CODES - 1} once"
                           + (f"; missing {missing[:5]}" if missing else ""))
    return [by_code[code] for code in range(CODES)]


def main(argv=None) -> int:
    return command("python -m checkercell.measure.linearity", argv,
                   lambda args: figures(sweep(args.folder / "linearity.txt")))


if __name__ == "__main__":
    sys.exit(main())
