import sys

from checkercell.measure.power import rising_edges
from checkercell.measure.tables import MeasureError, check_clocked, command, read_table

BAND_LSB = 0.5
UNSETTLED_NS = 1000.0       # printed when the output is still outside the band at the next rising edge
# The steps measured, by the codes they join, each in both directions.
STEPS = {"settle": (64, 192), "binary_settle": (63, 191)}


def settle_time(time: list[float], output: list[float], start: float, stop: float,
                target: float, band: float) -> float:
    """Seconds from start to the last time the output is outside target +- band before stop, or
    UNSETTLED_NS when it is outside at stop."""
    if not band > 0:
        raise MeasureError(f"the band must be positive, got {band:g}")
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(inside) < 2:
        raise MeasureError(f"the run holds fewer than two points between {start:g} s and {stop:g} s")
    last = inside[-1]
    at_stop = output[last]
    if last + 1 < len(time) and time[last] < stop:
        share = (stop - time[last]) / (time[last + 1] - time[last])
        at_stop = output[last] + share * (output[last + 1] - output[last])
    if abs(at_stop - target) > band:
        return UNSETTLED_NS * 1e-9
    outside = [index for index in inside if abs(output[index] - target) > band]
    if not outside:
        return 0.0
    index = outside[-1]
    before, after = output[index] - target, output[index + 1] - target
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after)
    return time[index] + share * (time[index + 1] - time[index]) - start


def figures(waveform: dict[str, list[float]], settled: dict[str, list[float]]) -> dict[str, float]:
    check_clocked(waveform, settled, "settling")
    time, clock, output = waveform["time"], waveform["v(clk)"], waveform["v(iout)"]
    high = max(clock)
    rises = rising_edges(time, clock, high)
    codes, targets = settled["code"], settled["iout"]
    if len(rises) < len(codes) - 1:
        raise MeasureError(f"settling_dc.txt lists {len(codes) - 1} steps, the run holds {len(rises)} rising CLK edges")
    found = {}
    for step in range(1, len(codes)):
        pair = (codes[step - 1], codes[step])
        for name, (low, top) in STEPS.items():
            if pair not in ((low, top), (top, low)):
                continue
            if step + 1 >= len(codes) or codes[step + 1] != codes[step]:
                raise MeasureError(f"edge {step} is measured, so its code must be held at edge {step + 1}")
            start = rises[step - 1]
            later = [moment for moment in rises if moment > start]
            if not later:
                raise MeasureError(f"no rising CLK edge ends the window of edge {step}")
            band = BAND_LSB * abs(targets[step] - targets[step - 1]) / abs(top - low)
            seconds = settle_time(time, output, start, later[0], targets[step], band)
            direction = "up" if pair[1] > pair[0] else "down"
            key = f"{name}_{direction}_ns"
            found[key] = max(found.get(key, 0.0), seconds * 1e9)
    result = {}
    for name in STEPS:
        up, down = found.get(f"{name}_up_ns"), found.get(f"{name}_down_ns")
        if up is None or down is None:
            raise MeasureError(f"the run lacks a step {STEPS[name][0]} to {STEPS[name][1]} in both directions")
        result.update({f"{name}_ns": max(up, down), f"{name}_up_ns": up, f"{name}_down_ns": down})
    return result


def _figures(args) -> dict[str, float]:
    return figures(read_table(args.folder / "settling.txt"), read_table(args.folder / "settling_dc.txt"))


def main(argv=None) -> int:
    return command("python -m checkercell.measure.settling", argv, _figures)


if __name__ == "__main__":
    sys.exit(main())
