from dataclasses import dataclass

import numpy as np

from model import static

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


def x_above_y(x, y, offset, decision_sigma, rng):
    """The comparator's answer, high when source X sank more than Y: the true difference plus the chip's own
    offset and each decision's noise."""
    noise = rng.normal(0.0, decision_sigma, np.shape(x)) if decision_sigma > 0 else 0.0
    return (x - y + offset + noise) > 0


def select(candidates, reference, decision_sigma=0.0, rng=None, offset=None):
    candidates = np.asarray(candidates, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if candidates.ndim != 3 or candidates.shape[0] != reference.shape[0] or reference.ndim != 1:
        raise ValueError(f"candidates {candidates.shape} and reference {reference.shape} disagree")
    if not (np.all(np.isfinite(candidates)) and np.all(np.isfinite(reference))):
        raise ValueError("currents are not finite")
    if not np.isfinite(decision_sigma) or decision_sigma < 0:
        raise ValueError(f"bad decision sigma {decision_sigma}")
    offset = np.zeros(len(reference)) if offset is None else np.asarray(offset, dtype=float)
    if offset.shape != reference.shape or not np.all(np.isfinite(offset)):
        raise ValueError(f"offset {offset.shape} does not give one finite value a draw")
    if rng is None:
        rng = np.random.default_rng(2)
    offset = offset[:, None]

    # classify against the reference, candidate as x
    is_above = x_above_y(candidates, reference[:, None, None], offset[:, :, None], decision_sigma, rng)
    any_above = is_above.any(axis=2)
    pool = np.where(any_above[:, :, None], is_above, True)

    # smallest of those above, or largest when none is above; the new candidate is x, the best so far y
    best = np.full(candidates.shape[:2], -1)
    for c in range(candidates.shape[2]):
        current = candidates[:, :, c]
        best_current = np.take_along_axis(candidates, np.maximum(best, 0)[:, :, None], axis=2)[:, :, 0]
        larger = x_above_y(current, best_current, offset, decision_sigma, rng)
        take = pool[:, :, c] & ((best < 0) | np.where(any_above, ~larger, larger))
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


def selected_cells(array, decision_sigma=0.0, rng=None, offset=None):
    return cells(array, select(array.candidates, array.reference, decision_sigma, rng, offset))


def unselected_cells(array):
    return cells(array, np.zeros((len(array.reference), POSITIONS), dtype=int))


def loaded_levels(cells, conductance, load_ohm):
    """Levels of the loaded DAC. Each on cell sinks its current at vcm plus conductance times the output's
    move, and the output moves by load_ohm times its own current, so I_p(n) = S_p(n) / (1 + n g R)."""
    cells = np.atleast_2d(np.asarray(cells, dtype=float))
    conductance = np.broadcast_to(np.asarray(conductance, dtype=float), (len(cells),))
    if cells.ndim != 2 or cells.shape[1] != CELLS or not np.all(np.isfinite(cells)):
        raise ValueError(f"cells must be finite with shape (draws, {CELLS}), got {cells.shape}")
    if not (np.all(np.isfinite(conductance)) and np.all(conductance >= 0) and np.isfinite(load_ohm)
            and load_ohm >= 0):
        raise ValueError(f"bad conductance {conductance} or load {load_ohm}")

    n = np.arange(CELLS + 1)
    on = np.concatenate([np.zeros((len(cells), 1)), np.cumsum(cells, axis=1)], axis=1)
    off = on[:, -1:] - on
    # cells are in units, the conductance in siemens a cell
    g = conductance[:, None]
    positive = static.settled(on, n, g, load_ohm)
    negative = static.settled(off, CELLS - n, g, load_ohm)
    return (positive - negative) / CELLS


@dataclass
class Dynamics:
    """What the loop sees each clock period beside the settled level, in level units and one value a draw:
    the error charge that a switching cell leaves (up and down), the units' own current noise, and the bias
    line's noise, which scales every unit alike. Noise is white at its in-band density, one sample a period."""

    glitch_up: np.ndarray
    glitch_down: np.ndarray
    level_noise: np.ndarray
    gain_noise: np.ndarray
    seed: int = 11

    def check(self, draws):
        for name in ("glitch_up", "glitch_down", "level_noise", "gain_noise"):
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), (draws,))
            if not np.all(np.isfinite(value)) or (name.endswith("noise") and np.any(value < 0)):
                raise ValueError(f"bad {name}: {value}")
            setattr(self, name, value)

    def feedback(self, settled, n, previous, rng):
        step = n - previous
        value = settled + self.glitch_up * np.maximum(step, 0) + self.glitch_down * np.maximum(-step, 0)
        value = value * (1 + self.gain_noise * rng.standard_normal(len(value)))
        return value + self.level_noise * rng.standard_normal(len(value))


def dynamics_from_circuit(unit_amps, glitch_up_c, glitch_down_c, unit_noise_density, gain_noise_density,
                          fs, seed=11):
    """Level units from the circuit's figures: charge in coulombs a switched cell, one unit's current noise in
    A/rtHz and the bias line's gain noise in 1/rtHz. A level of 1 is a differential current of 15 units."""
    period = 1 / fs
    full = CELLS * unit_amps
    return Dynamics(
        glitch_up=np.asarray(glitch_up_c / period / full),
        glitch_down=np.asarray(glitch_down_c / period / full),
        # 15 independent units, each white with a one-sided density, averaged over one period
        level_noise=np.asarray(np.sqrt(CELLS * unit_noise_density**2 * fs / 2) / full),
        gain_noise=np.asarray(np.sqrt(gain_noise_density**2 * fs / 2)),
        seed=seed,
    )
