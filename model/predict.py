from dataclasses import dataclass, fields

import numpy as np

from model import dac, modulator

# a 20 pA dither adds no error of its own but moves the modulator onto another path
DITHER = 1e-6


@dataclass
class Circuit:
    """One corner's figures from the transistors, in SI units."""

    unit_amps: float
    unit_sigma: float            # relative, from the array's mismatch run
    conductance: float           # siemens a cell at the output
    load_ohm: float
    offset_sigma_amps: float     # the comparison's offset, one value a chip
    decision_noise_amps: float   # each decision's noise, .noise estimate
    glitch_up_coulombs: float    # error charge of one cell switched on, and off
    glitch_down_coulombs: float
    unit_noise_density: float    # A/rtHz of one unit, .noise estimate
    gain_noise_density: float    # 1/rtHz common to every unit, .noise estimate

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise ValueError(f"{field.name} is not a number: {value!r}")
            if not np.isfinite(value):
                raise ValueError(f"{field.name} is not finite")
        positive = ("unit_amps", "load_ohm")
        not_negative = ("unit_sigma", "conductance", "offset_sigma_amps", "decision_noise_amps",
                        "unit_noise_density", "gain_noise_density")
        if any(getattr(self, name) <= 0 for name in positive) or any(getattr(self, name) < 0 for name in not_negative):
            raise ValueError(f"figures out of range: {self}")


def central_spread_pct(cells):
    """Sigma of the nine central currents about their own mean, rms over the draws."""
    central = cells[:, dac.FIRST_CENTRAL:dac.FIRST_CENTRAL + dac.POSITIONS]
    return 100 * float(np.sqrt(np.mean(np.var(central, axis=1, ddof=1))))


def choose(array, circuit, seed):
    rng = np.random.default_rng([seed, 1])
    offset = rng.normal(0.0, circuit.offset_sigma_amps / circuit.unit_amps, len(array.reference))
    return dac.selected_cells(array, circuit.decision_noise_amps / circuit.unit_amps, rng, offset)


def evaluate(circuit, draws=1000, seed=1, points=modulator.POINTS, ntf=None):
    """Losses against the ideal DAC's median over as many dithered paths. Every variant shares one run of the
    loop for the tone and one for the two tones."""
    array = dac.draw_array(draws, circuit.unit_sigma, seed)
    ideal = dac.unselected_cells(dac.draw_array(draws, DITHER, seed + 1000))
    selected = choose(array, circuit, seed)
    unselected = dac.unselected_cells(array)

    def levels(cells):
        return dac.loaded_levels(cells, circuit.conductance, circuit.load_ohm)

    # the ideal DAC has no output conductance, so the loaded levels' error is charged to the DAC
    ideal_levels = dac.loaded_levels(ideal, 0.0, circuit.load_ohm)

    full = dac.dynamics_from_circuit(circuit.unit_amps, circuit.glitch_up_coulombs, circuit.glitch_down_coulombs,
                                     circuit.unit_noise_density, circuit.gain_noise_density, modulator.FS)
    zero = np.zeros(draws)

    def dynamics(*parts):
        """Concatenated per-draw dynamics: each part is (glitch, noise) switched on or off."""
        pick = {"up": [], "down": [], "level": [], "gain": []}
        for glitch, noise in parts:
            pick["up"].append(full.glitch_up + zero if glitch else zero)
            pick["down"].append(full.glitch_down + zero if glitch else zero)
            pick["level"].append(full.level_noise + zero if noise else zero)
            pick["gain"].append(full.gain_noise + zero if noise else zero)
        return dac.Dynamics(*(np.concatenate(pick[key]) for key in ("up", "down", "level", "gain")), seed=seed)

    # one tone: ideal, selected, selected without noise, unselected, ideal cells with noise, selected with
    # static errors alone
    tone_levels = np.concatenate([ideal_levels, levels(selected), levels(selected), levels(unselected),
                                  ideal_levels, levels(selected)])
    tone_dynamics = dynamics((False, False), (True, True), (True, False), (True, True), (False, True),
                             (False, False))
    sqnr = modulator.sqnr_db(tone_levels, points, dynamics=tone_dynamics, ntf=ntf).reshape(6, draws)
    reference = np.median(sqnr[0])
    loss = reference - sqnr

    # two tones, without noise, so that the products are not buried
    u = modulator.two_tone_signal(points)
    codes = modulator.simulate(np.concatenate([ideal_levels, levels(selected), levels(unselected)]), u,
                               *(ntf if ntf is not None else (None, None)),
                               dynamics=dynamics((False, False), (True, False), (True, False)))
    im3 = modulator.im3_dbc(modulator.code_spectrum(codes, points), points).reshape(3, draws)
    im3_reference = np.median(im3[0])

    def p99(values):
        return float(np.percentile(values, 99))

    return {
        "ideal_sqnr_db": float(reference),
        "sqnr_loss_p99_db": p99(loss[1]),
        "sqnr_loss_median_db": float(np.median(loss[1])),
        "sqnr_loss_static_p99_db": p99(loss[2]),
        "sqnr_loss_unselected_p99_db": p99(loss[3]),
        "noise_limited_loss_db": float(np.median(loss[4])),
        "sqnr_loss_cells_p99_db": p99(loss[5]),
        "im3_ideal_dbc": float(im3_reference),
        "im3_loss_db": p99(im3[1]) - im3_reference,
        "im3_loss_unselected_db": p99(im3[2]) - im3_reference,
        "cell_sigma_before_pct": 100 * circuit.unit_sigma,
        "cell_sigma_after_pct": central_spread_pct(selected),
        "cell_sigma_unselected_pct": central_spread_pct(unselected),
    }
