def pwl(points: list[tuple[float, float]], moment: float) -> float:
    """Linear interpolation between (time, value) points, held flat past both ends."""
    if moment <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


def write_table(path, columns: dict[str, list[float]]) -> None:
    """A table in the form ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
