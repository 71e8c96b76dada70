from dataclasses import dataclass

import numpy as np

UNIT_AMPS = 20e-6
POSITIONS = 9
CANDIDATES = 6
OUTER = 6
CELLS = 15
FIRST_CENTRAL = 3


@dataclass
class Array:
    candidates: np.ndarray
    reference: np.ndarray
    outer: np.ndarray

    def __post_init__(self):
        draws = len(self.reference)
        shapes = {
            "candidates": (self.candidates, (draws, POSITIONS, CANDIDATES)),
            "reference": (self.reference, (draws,)),
            "outer": (self.outer, (draws, OUTER)),
        }
        for name, (value, shape) in shapes.items():
            if value.shape != shape:
                raise ValueError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{name} is not finite")


def draw_array(draws, sigma, seed=1):
    if draws < 1 or not np.isfinite(sigma) or sigma < 0:
        raise ValueError(f"bad draws {draws} or sigma {sigma}")
    rng = np.random.default_rng(seed)
    return Array(
        candidates=rng.normal(1.0, sigma, (draws, POSITIONS, CANDIDATES)),
        reference=rng.normal(1.0, sigma, draws),
        outer=rng.normal(1.0, sigma, (draws, OUTER)),
    )


def above(a, b, decision_sigma, rng):
    noise = rng.normal(0.0, decision_sigma, np.shape(a)) if decision_sigma > 0 else 0.0
    return (a - b + noise) > 0


def select(candidates, reference, decision_sigma=0.0, rng=None):
    candidates = np.asarray(candidates, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if candidates.ndim != 3 or candidates.shape[0] != reference.shape[0] or reference.ndim != 1:
        raise ValueError(f"candidates {candidates.shape} and reference {reference.shape} disagree")
    if not (np.all(np.isfinite(candidates)) and np.all(np.isfinite(reference))):
        raise ValueError("currents are not finite")
    if not np.isfinite(decision_sigma) or decision_sigma < 0:
        raise ValueError(f"bad decision sigma {decision_sigma}")
    if rng is None:
        rng = np.random.default_rng(2)

    # classify against the reference
    is_above = above(candidates, reference[:, None, None], decision_sigma, rng)
    any_above = is_above.any(axis=2)
    pool = np.where(any_above[:, :, None], is_above, True)

    # smallest of those above, or largest when none is above
    best = np.full(candidates.shape[:2], -1)
    for c in range(candidates.shape[2]):
        current = candidates[:, :, c]
        best_current = np.take_along_axis(candidates, np.maximum(best, 0)[:, :, None], axis=2)[:, :, 0]
        better = np.where(
            any_above,
            above(best_current, current, decision_sigma, rng),
            above(current, best_current, decision_sigma, rng),
        )
        take = pool[:, :, c] & ((best < 0) | better)
        best = np.where(take, c, best)
    return best


def cells(array, choice):
    choice = np.asarray(choice)
    draws = len(array.reference)
    if choice.shape != (draws, POSITIONS) or choice.min() < 0 or choice.max() >= CANDIDATES:
        raise ValueError(f"bad choice of shape {choice.shape}")
    central = np.take_along_axis(array.candidates, choice[:, :, None], axis=2)[:, :, 0]
    return np.concatenate(
        [array.outer[:, :FIRST_CENTRAL], central, array.outer[:, FIRST_CENTRAL:]], axis=1
    )


def selected_cells(array, decision_sigma=0.0, rng=None):
    return cells(array, select(array.candidates, array.reference, decision_sigma, rng))


def unselected_cells(array):
    return cells(array, np.zeros((len(array.reference), POSITIONS), dtype=int))
