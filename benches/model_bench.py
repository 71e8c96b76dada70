#!/usr/bin/env python3
"""Model bench: simulates the blocks at signoff's corner and sample, then runs the loop model on them."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice_deck  # noqa: E402
from model import dac, predict  # noqa: E402

BENCHES = ROOT / "benches"
POSITION_CELLS = range(4, 13)
OUTER_CELLS = (1, 2, 3, 13, 14, 15)


def array_currents(figures):
    """The 61 sources of one draw, in amps: 54 candidates, the reference and the six outer cells."""
    names = [f"unit_c{cell}_{candidate}_ua" for cell in POSITION_CELLS for candidate in range(dac.CANDIDATES)]
    names += ["unit_reference_0_ua"] + [f"unit_c{cell}_0_ua" for cell in OUTER_CELLS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice_deck.SimulationError(f"array: no {', '.join(missing[:4])}")
    currents = np.array([figures[name] for name in names]) * 1e-6
    if np.any(currents <= 0):
        raise spice_deck.SimulationError("array: a source carries no current")
    return currents


def measure():
    """Every figure the model takes, each from a deck simulated here."""
    array = spice_deck.run(BENCHES / "array.sp", "array", ["rout_meg"])
    load = spice_deck.run(BENCHES / "load.sp", "load", ["load_ohm"])
    noise = spice_deck.run(BENCHES / "dac_noise.sp", "dac_noise", ["unit_noise_pa", "bias_noise_ppm"])
    # With mismatch the integrating phase's operating point has a net current into the capacitors and sits
    # against a rail, which no comparison reaches in its 4 us, so its .noise estimate is taken on the nominal
    # models.
    calibration = spice_deck.run(BENCHES / "cal_noise.sp", "cal_noise", ["mv_per_na", "noise_estimate_3sigma_na"],
                                 mismatch=False)
    comparator = spice_deck.run(BENCHES / "comparator_offset.sp", "comparator_offset",
                                ["offset_mean_mv", "offset_sigma_mv"])
    glitch = spice_deck.run(BENCHES / "glitch.sp", "glitch", ["glitch_up_fc", "glitch_down_fc"])

    currents = array_currents(array)
    unit = float(np.mean(currents))

    # The offset of one chip is drawn from the copies' spread, with their mean added in power, because the
    # sixteen copies see one process and one layout.
    offset_mv = float(np.hypot(comparator["offset_mean_mv"], comparator["offset_sigma_mv"]))
    circuit = predict.Circuit(
        unit_amps=unit,
        unit_sigma=float(np.std(currents, ddof=1) / unit),
        conductance=1 / (array["rout_meg"] * 1e6),
        load_ohm=load["load_ohm"],
        offset_sigma_amps=offset_mv / calibration["mv_per_na"] * 1e-9,
        decision_noise_amps=calibration["noise_estimate_3sigma_na"] / 3 * 1e-9,
        glitch_up_coulombs=glitch["glitch_up_fc"] * 1e-15,
        glitch_down_coulombs=glitch["glitch_down_fc"] * 1e-15,
        unit_noise_density=noise["unit_noise_pa"] * 1e-12,
        gain_noise_density=noise["bias_noise_ppm"] * 1e-6,
    )
    return circuit, currents


def measured_selection(currents, circuit):
    """The search rule on this draw's own sources, with exact decisions: sigma of the nine kept about their
    mean, in percent of the unit."""
    candidates = currents[:54].reshape(1, dac.POSITIONS, dac.CANDIDATES)
    choice = dac.select(candidates, currents[54:55])
    kept = np.take_along_axis(candidates, choice[:, :, None], axis=2)[0, :, 0]
    return 100 * float(np.std(kept, ddof=1) / circuit.unit_amps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.draws < 10:
        parser.error("at least 10 draws")

    try:
        circuit, currents = measure()
    except spice_deck.SimulationError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"unit_ua = {circuit.unit_amps * 1e6:.4f}")
    print(f"unit_sigma_pct = {100 * circuit.unit_sigma:.4f}")
    print(f"rout_meg = {1e-6 / circuit.conductance:.2f}")
    print(f"load_ohm = {circuit.load_ohm:.2f}")
    print(f"offset_sigma_na = {circuit.offset_sigma_amps * 1e9:.3f}")
    print(f"decision_noise_na = {circuit.decision_noise_amps * 1e9:.3f}")
    print(f"glitch_up_fc = {circuit.glitch_up_coulombs * 1e15:.4f}")
    print(f"glitch_down_fc = {circuit.glitch_down_coulombs * 1e15:.4f}")
    print(f"unit_noise_estimate_pa = {circuit.unit_noise_density * 1e12:.4f}")
    print(f"bias_noise_estimate_ppm = {circuit.gain_noise_density * 1e6:.4f}")
    print(f"measured_sigma_after_pct = {measured_selection(currents, circuit):.4f}")

    figures = predict.evaluate(circuit, draws=args.draws, seed=args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
