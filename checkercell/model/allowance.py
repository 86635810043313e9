import json
import math
from pathlib import Path

import numpy as np

from checkercell.model.linearity import ModelError

ROOT = Path(__file__).resolve().parents[2]
CHARACTERISATION = ROOT / "doc" / "characterisation"
LIMIT = 0.5                 # LSB of DNL
PRINTED = 0.06125           # the allowance printed in Section II of the Wu paper


# CLOSED FORMS
def unit(weight: int, limit: float = LIMIT) -> float:
    """Largest relative error of one unary source, all others nominal, that keeps its step within
    limit, with the LSB taken as nominal."""
    return limit / weight


def unit_endpoint(weight: int, full_scale: int, limit: float = LIMIT) -> float:
    """The same with the LSB taken from the end points, which the error itself moves. A low source
    gives (1 - weight e) / (1 - weight e / full_scale) = 1 - limit at its step, and a high one the
    same with both signs turned, which allows slightly more."""
    if full_scale <= 1:
        raise ModelError(f"a full scale of {full_scale} LSB")
    return limit / (weight * (1 - (1 - limit) / full_scale))


def carry(weights: tuple[int, ...], unary_weight: int, limit: float = LIMIT) -> float:
    """Largest relative error, the same for every source and of the worst signs, that keeps the
    binary-to-unary carry within limit: the unary source high and every binary source low."""
    return limit / (unary_weight + sum(weights))


# MEASURED SIGMAS
def sigmas(kit: str, folder: Path = CHARACTERISATION) -> dict:
    """Relative sigma of one source of each weight at tt, and of the unary source at each corner."""
    path = folder / f"unit_source_{kit}.json"
    if not path.is_file():
        raise ModelError(f"characterisation {path} is missing")
    try:
        mismatch = json.loads(path.read_text())["mismatch"]
        weights = {int(weight): row["source_sigma_pct"] / 100 for weight, row in mismatch["weights"].items()}
        corners = {corner: row["source_sigma_pct"] / 100 for corner, row in mismatch["unary_by_corner"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"{path} does not hold the mismatch sigmas: {error!r}") from None
    for value in [*weights.values(), *corners.values()]:
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ModelError(f"{path} holds a sigma that is not a positive number")
    return {"weights": weights, "corners": corners}


def carry_sigma(source_sigmas: dict[int, float]) -> float:
    """Sigma in LSB of the step at a carry, where the unary source turns on and the binary sources off."""
    return math.sqrt(sum((weight * sigma) ** 2 for weight, sigma in source_sigmas.items()))


# MONTE CARLO
def codes(unary: np.ndarray, binary: dict[int, np.ndarray]) -> np.ndarray:
    """Output at every code of a segmented DAC, draws x codes, from the currents of its sources."""
    weights = sorted(binary)
    if [2 ** bit for bit in range(len(weights))] != weights:
        raise ModelError(f"binary weights {weights} are not 1, 2, 4 ...")
    unary_part = np.concatenate([np.zeros((unary.shape[0], 1)), np.cumsum(unary, axis=1)], axis=1)
    lower = 2 ** len(weights)
    out = []
    for code in range((unary.shape[1] + 1) * lower):
        value = unary_part[:, code // lower].copy()
        for weight in weights:
            if code & weight:
                value += binary[weight]
        out.append(value)
    return np.stack(out, axis=1)


def worst_dnl(outputs: np.ndarray) -> np.ndarray:
    """Worst |DNL| in LSB of each draw, against the end-point LSB."""
    steps = np.diff(outputs, axis=1)
    lsb = (outputs[:, -1] - outputs[:, 0]) / steps.shape[1]
    return np.abs(steps / lsb[:, None] - 1).max(axis=1)


def sample(source_sigmas: dict[int, float], unary_cells: int, unary_weight: int, draws: int, seed: int) -> np.ndarray:
    """Worst |DNL| of each draw with every source drawn from its sigma, the binary sources nominal otherwise."""
    generator = np.random.default_rng(seed)
    unary = unary_weight * (1 + source_sigmas[unary_weight] * generator.standard_normal((draws, unary_cells)))
    binary = {weight: weight * (1 + sigma * generator.standard_normal(draws))
              for weight, sigma in sorted(source_sigmas.items()) if weight != unary_weight}
    return worst_dnl(codes(unary, binary))
