def pwl(points: list[tuple[float, float]], moment: float) -> float:
    """Linear interpolation between (time, value) points, held flat past both ends."""
    if moment <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]
