import math
import sys
from pathlib import Path

from checkercell.measure.tables import MeasureError, command, read_table

PASSED_FRACTION = 0.99      # of the current with both gates at 0 V


def crossings(time: list[float], first: list[float], second: list[float]) -> list[tuple[float, float, str]]:
    """Every point where the two waveforms cross, as (time, voltage, direction of the first)."""
    found = []
    for index in range(len(time) - 1):
        before = first[index] - second[index]
        after = first[index + 1] - second[index + 1]
        if before > 0 >= after or before < 0 <= after:
            share = before / (before - after)
            voltage = first[index] + share * (first[index + 1] - first[index])
            moment = time[index] + share * (time[index + 1] - time[index])
            found.append((moment, voltage, "fall" if before > 0 else "rise"))
    return found


def crossing_voltage(table: dict[str, list[float]]) -> float:
    """The higher crossing voltage of the two directions. Both must occur."""
    if len(table) != 3:
        raise MeasureError(f"expected time and two gate voltages, got {', '.join(table)}")
    time, first, second = table.values()
    found = crossings(time, first, second)
    worst = {}
    for _, voltage, direction in found:
        worst[direction] = max(voltage, worst.get(direction, -math.inf))
    for direction in ("fall", "rise"):
        if direction not in worst:
            raise MeasureError(f"the switch gates never cross with the first gate on its {direction}")
    return max(worst.values())


def gate_limit(table: dict[str, list[float]]) -> float:
    """Highest common gate voltage at which the pair still passes the given share of its current."""
    if len(table) < 2:
        raise MeasureError(f"expected the gate sweep and at least one current, got {', '.join(table)}")
    gate, *currents = table.values()
    if gate[0] != 0.0 or any(later <= earlier for earlier, later in zip(gate, gate[1:])):
        raise MeasureError("the gate sweep must rise from 0 V")
    total = [sum(values) for values in zip(*currents)]
    if not total[0] > 0:
        raise MeasureError(f"the pair passes {total[0]:g} A with both gates at 0 V")
    threshold = PASSED_FRACTION * total[0]
    last = max(index for index, value in enumerate(total) if value >= threshold)
    if last == len(total) - 1:
        raise MeasureError(f"the pair still passes {PASSED_FRACTION:.0%} at the end of the gate sweep, {gate[last]:g} V")
    share = (total[last] - threshold) / (total[last] - total[last + 1])
    return gate[last] + share * (gate[last + 1] - gate[last])


def margin_mv(limit: float, cross: float) -> float:
    return 1000.0 * (limit - cross)


def measure(folder: Path, suffix: str = "") -> dict[str, float]:
    cross = crossing_voltage(read_table(folder / f"crossing_tran{suffix}.txt"))
    limit = gate_limit(read_table(folder / f"crossing_dc{suffix}.txt"))
    return {"vcross_v": cross, "vlimit_v": limit, "margin_mv": margin_mv(limit, cross)}


def worst(figures: dict[str, dict[str, float]]) -> str:
    """The key whose margin is least."""
    if not figures:
        raise MeasureError("no cell was measured")
    return min(figures, key=lambda key: figures[key]["margin_mv"])


def _figures(args) -> dict[str, float]:
    if not args.weights:
        return measure(args.folder)
    by_weight = {weight: measure(args.folder, f"_{weight}") for weight in args.weights}
    figures = {name.replace("_", f"_{weight}_", 1): value
               for weight, values in by_weight.items() for name, value in values.items()}
    figures.update(by_weight[worst(by_weight)])
    return figures


def main(argv=None) -> int:
    weights = lambda parser: parser.add_argument(
        "--weights", nargs="+", type=int, help="binary cells, read from files with the weight as suffix")
    return command("python -m checkercell.measure.crossing", argv, _figures, weights)


if __name__ == "__main__":
    sys.exit(main())
