from dataclasses import dataclass

import numpy as np

from checkercell.model.linearity import ModelError

SHAPES = ("none", "right_down", "left_down", "bowl")
DIRECTIONS = ("rows", "columns", "diagonal")


@dataclass(frozen=True)
class Field:
    """Relative error of the unit current over the active grid: a graded part and a random part."""
    shape: str = "none"
    graded: float = 0.0         # graded error at the far end of a row, or of the bowl at the row ends
    white: float = 0.0          # sigma of the error of each slot on its own
    correlated: float = 0.0     # sigma of the smooth random part
    length: float = 0.125       # correlation length of the smooth part over the row length
    seed: int = 0

    def __post_init__(self):
        if self.shape not in SHAPES:
            raise ModelError(f"unknown graded shape {self.shape!r}, choose one of {', '.join(SHAPES)}")
        if min(self.white, self.correlated) < 0 or not self.length > 0:
            raise ModelError("a sigma below zero or a correlation length of zero")


# COORDINATES
def _grid(rows: int, columns: int) -> tuple[np.ndarray, np.ndarray]:
    if rows < 1 or columns < 2:
        raise ModelError(f"an active grid of {rows} x {columns} slots")
    return np.meshgrid(np.arange(rows, dtype=float), np.arange(columns, dtype=float), indexing="ij")


def graded(field: Field, rows: int, columns: int) -> np.ndarray:
    """The graded part over the grid. A row is taken to be fed from one end like a power line, so the
    drop is steepest at the feed and flattens towards the far end."""
    row, column = _grid(rows, columns)
    along = column / (columns - 1)
    if field.shape == "right_down":
        return -field.graded * (1 - (1 - along) ** 2)
    if field.shape == "left_down":
        return -field.graded * (1 - along ** 2)
    if field.shape == "bowl":
        half = (columns - 1) / 2
        return -field.graded * (((column - half) / half) ** 2 + ((row - (rows - 1) / 2) / half) ** 2)
    return np.zeros((rows, columns))


def linear(direction: str, span: float, rows: int, columns: int) -> np.ndarray:
    """A linear gradient of span end to end across the grid, zero at its centre."""
    row, column = _grid(rows, columns)
    if direction == "rows":
        along = column / (columns - 1)
    elif direction == "columns":
        if rows < 2:
            raise ModelError("a gradient along the columns needs two rows")
        along = row / (rows - 1)
    elif direction == "diagonal":
        along = (row + column) / (rows - 1 + columns - 1)
    else:
        raise ModelError(f"unknown direction {direction!r}, choose one of {', '.join(DIRECTIONS)}")
    return span * (along - 0.5)


# RANDOM PART
def _smooth(rows: int, columns: int, length: float, draws: int, generator) -> np.ndarray:
    """Draws of a random field of unit sigma with a Gaussian correlation, lengths in slot pitches."""
    row, column = _grid(rows, columns)
    points = np.stack([row.ravel(), column.ravel()], axis=1)
    distance = ((points[:, None, :] - points[None, :, :]) ** 2).sum(axis=-1)
    covariance = np.exp(-distance / (2 * length ** 2)) + 1e-6 * np.eye(len(points))
    factor = np.linalg.cholesky(covariance)
    return (generator.standard_normal((draws, len(points))) @ factor.T).reshape(draws, rows, columns)


def draw(field: Field, rows: int, columns: int, draws: int) -> np.ndarray:
    """Draws of the whole field over the grid, draws x rows x columns."""
    if draws < 1:
        raise ModelError(f"{draws} draws")
    generator = np.random.default_rng(field.seed)
    errors = np.broadcast_to(graded(field, rows, columns), (draws, rows, columns)).copy()
    if field.correlated:
        errors += field.correlated * _smooth(rows, columns, field.length * columns, draws, generator)
    if field.white:
        errors += field.white * generator.standard_normal((draws, rows, columns))
    return errors


# SLOTS
def slot_errors(errors: np.ndarray, positions) -> np.ndarray:
    """The error of each slot, in the order of positions given as (row, column) of the active grid."""
    places = np.asarray(positions, dtype=int)
    if places.ndim != 2 or places.shape[1] != 2 or not len(places):
        raise ModelError("positions must be a list of (row, column)")
    rows, columns = np.shape(errors)[-2:]
    if places.min() < 0 or places[:, 0].max() >= rows or places[:, 1].max() >= columns:
        raise ModelError(f"a position lies outside the {rows} x {columns} grid")
    return np.asarray(errors)[..., places[:, 0], places[:, 1]]
