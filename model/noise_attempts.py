#!/usr/bin/env python3
"""SQNR loss of the unit source designs of the unit_noise bench, each in place of the built unit's noise in a
recorded model bench run, and of the quietest source that the headroom allows."""

import argparse
import dataclasses
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import predict  # noqa: E402
from model.records import circuit_from, figures_of, runs  # noqa: E402

CORNERS = {"typical": 27.0, "slow_cold": -40.0, "fast_hot": 85.0}
DESIGNS = {"built": "noise_1_pa", "narrow": "noise_2_pa", "degenerated": "noise_3_pa"}
BOLTZMANN = 1.380649e-23

# A source that spends all of its headroom on a resistor makes the least thermal noise for its current:
# 4kT I / V. The lowest output is 0.743 V, and the select switch and a cascode need about 0.15 V of it.
HEADROOM_V = 0.6


def bound_density(unit_amps, celsius):
    return (4 * BOLTZMANN * (celsius + 273.15) * unit_amps / HEADROOM_V) ** 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", type=Path, help="spec folder of a run with the model bench")
    parser.add_argument("noise_runs", type=Path, help="spec folder of the unit_noise runs")
    parser.add_argument("--draws", type=int, default=1000)
    args = parser.parse_args(argv)

    print("corner  design  unit noise pA/rtHz  p99 loss dB  noise-limited loss dB  p99 loss without glitch dB")
    for corner, celsius in CORNERS.items():
        # the first mismatch sample of the model bench stands for the corner
        circuit = circuit_from(figures_of(runs(args.model_runs, "model", corner)[0]))
        noise = figures_of(runs(args.noise_runs, "unit_noise", corner)[0])
        densities = {name: noise[key] * 1e-12 for name, key in DESIGNS.items()}
        densities["bound"] = bound_density(circuit.unit_amps, celsius)
        for name, density in densities.items():
            changed = dataclasses.replace(circuit, unit_noise_density=density)
            result = predict.evaluate(changed, draws=args.draws)
            quiet = predict.evaluate(dataclasses.replace(changed, glitch_up_coulombs=0.0, glitch_down_coulombs=0.0),
                                     draws=args.draws)
            print(f"{corner}  {name}  {density * 1e12:.3f}  {result['sqnr_loss_p99_db']:.2f}  "
                  f"{result['noise_limited_loss_db']:.2f}  {quiet['sqnr_loss_p99_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
