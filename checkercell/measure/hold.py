import sys

from checkercell.measure.power import falling_edges, rising_edges
from checkercell.measure.tables import MeasureError, check_clocked, command, read_table

FULL_SCALE_CODE = 255


def movement(time: list[float], output: list[float], start: float, stop: float, target: float) -> float:
    """Largest distance of the output from target at the points from start to stop, in V."""
    inside = [value for moment, value in zip(time, output) if start <= moment <= stop]
    if len(inside) < 2:
        raise MeasureError(f"the run holds fewer than two points between {start:g} s and {stop:g} s")
    return max(abs(value - target) for value in inside)


def figures(waveform: dict[str, list[float]], settled: dict[str, list[float]]) -> dict[str, float]:
    check_clocked(waveform, settled, "hold")
    codes, targets = settled["code"], settled["iout"]
    values = dict(zip(codes, targets))
    if 0.0 not in values or float(FULL_SCALE_CODE) not in values:
        raise MeasureError(f"hold_dc.txt must hold codes 0 and {FULL_SCALE_CODE}, which give the LSB")
    lsb = abs(values[float(FULL_SCALE_CODE)] - values[0.0]) / FULL_SCALE_CODE
    if not lsb > 0:
        raise MeasureError("codes 0 and 255 settle to the same output")

    time, clock, output = waveform["time"], waveform["v(clk)"], waveform["v(iout)"]
    high = max(clock)
    rises, falls = rising_edges(time, clock, high), falling_edges(time, clock, high)
    if len(rises) < len(codes) - 1:
        raise MeasureError(f"hold_dc.txt lists {len(codes) - 1} changes, the run holds {len(rises)} rising CLK edges")

    # CHANGE BY CHANGE
    result = {}
    worst = 0.0
    for step in range(1, len(codes)):
        stop = rises[step - 1]
        earlier = rises[step - 2] if step > 1 else time[0]
        held = [moment for moment in falls if earlier < moment < stop]
        if len(held) != 1:
            raise MeasureError(f"the period before edge {step} holds {len(held)} falling CLK edges, not one")
        lsbs = movement(time, output, held[0], stop, targets[step - 1]) / lsb
        old, new = round(codes[step - 1]), round(codes[step])
        key = f"hold_{old}_{new}_lsb"
        result[key] = max(result.get(key, 0.0), lsbs)
        worst = max(worst, lsbs)
    return {"hold_lsb": worst, **result}


def _figures(args) -> dict[str, float]:
    return figures(read_table(args.folder / "hold.txt"), read_table(args.folder / "hold_dc.txt"))


def main(argv=None) -> int:
    return command("python -m checkercell.measure.hold", argv, _figures)


if __name__ == "__main__":
    sys.exit(main())
