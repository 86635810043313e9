import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


def read_table(path: Path) -> dict[str, list[float]]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} names a vector twice")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names) or not all(_is_number(field) for field in fields):
            raise MeasureError(f"{path} line {number} is not {len(names)} numbers: {' '.join(fields)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two points")
    return columns


def check_clocked(waveform: dict[str, list[float]], settled: dict[str, list[float]], bench: str) -> None:
    """The tables of a clocked bench: IOUT against CLK in <bench>.txt, and the settled IOUT of each
    rising edge, listed in order, in <bench>_dc.txt."""
    if tuple(waveform) != ("time", "v(clk)", "v(iout)"):
        raise MeasureError(f"{bench}.txt must hold time, v(clk) and v(iout), got {', '.join(waveform)}")
    if tuple(settled) != ("edge", "code", "iout"):
        raise MeasureError(f"{bench}_dc.txt must hold edge, code and iout, got {', '.join(settled)}")
    edges = settled["edge"]
    if edges != [float(index) for index in range(len(edges))]:
        raise MeasureError(f"{bench}_dc.txt must list the edges 0, 1, 2 ... in order")


def _is_number(text: str) -> bool:
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def command(prog: str, argv, measure, options=None) -> int:
    """The command line of a bench's post script: reads the run folder ($SIGNOFF_DIR or --folder), prints
    each figure as name = value and exits 1 when the measurement fails, 2 without a folder."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    if options:
        options(parser)
    args = parser.parse_args(argv)
    if args.folder is None:
        print("error: no run folder, set SIGNOFF_DIR or --folder", file=sys.stderr)
        return 2
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
