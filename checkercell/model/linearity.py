import numpy as np


class ModelError(ValueError):
    pass


def _currents(currents) -> np.ndarray:
    values = np.asarray(currents, dtype=float)
    if values.ndim == 0 or values.shape[-1] == 0:
        raise ModelError("no unary cell to sum")
    if not np.all(np.isfinite(values)):
        raise ModelError("a cell current is not a finite number")
    if np.any(values.sum(axis=-1) <= 0):
        raise ModelError("the cells add up to no current")
    return values


def outputs(currents) -> np.ndarray:
    """Output current at every unary step, from no cell on to every cell on."""
    values = _currents(currents)
    start = np.zeros(values.shape[:-1] + (1,))
    return np.concatenate([start, np.cumsum(values, axis=-1)], axis=-1)


def lsb(currents, weight: int) -> np.ndarray:
    """One LSB from the end points, each cell worth weight LSB."""
    if weight < 1:
        raise ModelError(f"a unary cell of {weight} LSB")
    values = _currents(currents)
    return values.sum(axis=-1, keepdims=True) / (values.shape[-1] * weight)


def inl(currents, weight: int) -> np.ndarray:
    """INL in LSB at every unary step against the line through the end points."""
    steps = np.arange(np.shape(currents)[-1] + 1)
    return outputs(currents) / lsb(currents, weight) - steps * weight


def dnl(currents, weight: int) -> np.ndarray:
    """DNL in LSB of every unary step."""
    return _currents(currents) / lsb(currents, weight) - weight


def worst(values) -> np.ndarray:
    """The greatest magnitude along the last axis."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 0 or values.shape[-1] == 0:
        raise ModelError("no value to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ModelError("a value is not a finite number")
    return np.abs(values).max(axis=-1)


def worst_inl(currents, weight: int) -> np.ndarray:
    return worst(inl(currents, weight))
