#!/usr/bin/env python3
"""Error budget of each recorded model bench run: the unit sigma before and after selection, then the SQNR
loss of the cells alone, with the glitch charge, and with the output noise."""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import predict  # noqa: E402
from model.records import circuit_from, figures_of, runs  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", type=Path, help="spec folder of a run with the model bench")
    parser.add_argument("--draws", type=int, default=1000)
    args = parser.parse_args(argv)

    print("| Run | Unit sigma | After selection | Glitch, direction-dependent | Cells alone | With glitch "
          "| Noise alone | All |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for folder in runs(args.model_runs, "model", corner):
            circuit = circuit_from(figures_of(folder))
            result = predict.evaluate(circuit, draws=args.draws)
            even = (circuit.glitch_up_coulombs + circuit.glitch_down_coulombs) / 2 * 1e15
            print(f"| {folder.name} | {100 * circuit.unit_sigma:.4f} % | {result['cell_sigma_after_pct']:.4f} % "
                  f"| {even:.2f} fC | {result['sqnr_loss_cells_p99_db']:.2f} dB "
                  f"| {result['sqnr_loss_static_p99_db']:.2f} dB | {result['noise_limited_loss_db']:.2f} dB "
                  f"| {result['sqnr_loss_p99_db']:.2f} dB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
