import sys

from checkercell.measure.tables import MeasureError, command, read_table

CYCLES = 4                  # measured cycles after the first rising CLK edge
COLUMNS = ("time", "v(clk)", "v(vdd)", "supply", "outputs", "reference", "returned")


def rising_edges(time: list[float], clock: list[float], high: float) -> list[float]:
    """Times where the clock crosses half of high upwards, interpolated between points."""
    half = high / 2
    edges = []
    for index in range(len(time) - 1):
        if clock[index] < half <= clock[index + 1]:
            share = (half - clock[index]) / (clock[index + 1] - clock[index])
            edges.append(time[index] + share * (time[index + 1] - time[index]))
    return edges


def falling_edges(time: list[float], clock: list[float], high: float) -> list[float]:
    """Times where the clock crosses half of high downwards."""
    return rising_edges(time, [high - value for value in clock], high)


def mean(time: list[float], values: list[float], start: float, stop: float) -> float:
    """Mean of a piecewise linear waveform from start to stop (trapezoids, cut at both ends)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} s to {stop:g} s is not inside the run, {time[0]:g} s to {time[-1]:g} s")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("the time column must rise")
    area = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right <= left:
            continue
        slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
        at_left = values[index] + slope * (left - time[index])
        at_right = values[index] + slope * (right - time[index])
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


def figures(table: dict[str, list[float]]) -> dict[str, float]:
    """Mean power in uW over CYCLES clock periods from the first rising CLK edge: the total drawn from
    VDD, and the parts that leave through the outputs, through IREF and through VSS. The VSS part is
    split into what flows at the start of the run, before anything switches, and the rest."""
    if tuple(table) != COLUMNS:
        raise MeasureError(f"power.txt must hold {', '.join(COLUMNS)}, got {', '.join(table)}")
    time, clock, vdd = table["time"], table["v(clk)"], table["v(vdd)"]
    supply_volts = vdd[0]
    if not supply_volts > 0 or any(abs(value - supply_volts) > 1e-6 * supply_volts for value in vdd):
        raise MeasureError("VDD must be a constant positive voltage")
    edges = rising_edges(time, clock, supply_volts)
    if len(edges) < CYCLES + 1:
        raise MeasureError(f"the run holds {len(edges)} rising CLK edges, {CYCLES + 1} are needed")
    start, stop = edges[0], edges[CYCLES]
    to_uw = supply_volts * 1e6
    parts = {name: mean(time, table[name], start, stop) * to_uw
             for name in ("supply", "outputs", "reference", "returned")}
    static = table["returned"][0] * to_uw
    return {
        "total_uw": parts["supply"],
        "array_uw": parts["outputs"],
        "reference_uw": parts["reference"],
        "returned_uw": parts["returned"],
        "returned_static_uw": static,
        "switching_uw": parts["returned"] - static,
    }


def _figures(args) -> dict[str, float]:
    return figures(read_table(args.folder / "power.txt"))


def main(argv=None) -> int:
    return command("python -m checkercell.measure.power", argv, _figures)


if __name__ == "__main__":
    sys.exit(main())
