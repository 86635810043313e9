import sys

from checkercell.measure.power import falling_edges, rising_edges
from checkercell.measure.tables import MeasureError, command, read_table

WINDOW = 500e-9             # s after the 50 percent point of the rising CLK edge


def excursion(value: float, low: float, high: float) -> float:
    """How far a value lies above high (positive) or below low (negative), 0 inside the band."""
    if value > high:
        return value - high
    if value < low:
        return value - low
    return 0.0


def areas(time: list[float], output: list[float], start: float, stop: float,
          low: float, high: float) -> tuple[float, float]:
    """Areas in V s of the output above high and below low (the latter as a positive number) from start
    to stop. Each interval between two points is cut into pieces at the band's edges, so that a piece
    lies wholly above, inside or below the band and its area is a trapezoid."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} s to {stop:g} s is not inside the run, {time[0]:g} s to {time[-1]:g} s")
    if low > high:
        raise MeasureError("the band's lower edge lies above its upper edge")
    above = below = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right <= left:
            continue
        slope = (output[index + 1] - output[index]) / (time[index + 1] - time[index])
        value = lambda moment: output[index] + slope * (moment - time[index])
        cuts = [left, right]
        if slope != 0:
            for edge in (low, high):
                moment = time[index] + (edge - output[index]) / slope
                if left < moment < right:
                    cuts.append(moment)
        cuts.sort()
        for first, second in zip(cuts, cuts[1:]):
            piece = (excursion(value(first), low, high) + excursion(value(second), low, high)) / 2 * (second - first)
            if piece > 0:
                above += piece
            else:
                below -= piece
    return above, below


def figures(waveform: dict[str, list[float]], settled: dict[str, list[float]]) -> dict[str, float]:
    if tuple(waveform) != ("time", "v(clk)", "v(iout)"):
        raise MeasureError(f"glitch.txt must hold time, v(clk) and v(iout), got {', '.join(waveform)}")
    if tuple(settled) != ("edge", "code", "iout") or settled["edge"] != [0.0, 1.0]:
        raise MeasureError("glitch_dc.txt must hold edge, code and iout for edges 0 and 1")
    time, clock, output = waveform["time"], waveform["v(clk)"], waveform["v(iout)"]
    high = max(clock)
    rises = rising_edges(time, clock, high)
    if not rises:
        raise MeasureError("the run holds no rising CLK edge")
    start = rises[0]
    falls = [moment for moment in falling_edges(time, clock, high) if moment < start]
    if not falls:
        raise MeasureError("the run holds no falling CLK edge before the rising one")
    before, after = settled["iout"]
    low, top = min(before, after), max(before, after)
    above, below = areas(time, output, start, start + WINDOW, low, top)
    # While CLK is low the latches hold the old code, and the new one only reaches their inputs.
    held_above, held_below = areas(time, output, falls[-1], start, low, top)
    return {"impulse_pvs": (above + below) * 1e12, "above_pvs": above * 1e12, "below_pvs": below * 1e12,
            "hold_pvs": (held_above + held_below) * 1e12}


def _figures(args) -> dict[str, float]:
    return figures(read_table(args.folder / "glitch.txt"), read_table(args.folder / "glitch_dc.txt"))


def main(argv=None) -> int:
    return command("python -m checkercell.measure.glitch", argv, _figures)


if __name__ == "__main__":
    sys.exit(main())
