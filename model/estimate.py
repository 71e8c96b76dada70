import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import dac, modulator


def central_spread_pct(cells):
    central = cells[:, dac.FIRST_CENTRAL : dac.FIRST_CENTRAL + dac.POSITIONS]
    return 100 * float(np.sqrt(np.mean(np.var(central, axis=1, ddof=1))))


def ideal_spread(draws, seed):
    # a 20 pA dither adds no noise of its own but moves the modulator onto another path
    array = dac.draw_array(draws, 1e-6, seed)
    return modulator.sqnr_db(modulator.dac_levels(dac.unselected_cells(array)))


def estimate(sigma_pct, decisions_na, draws, seed, ideal_db):
    array = dac.draw_array(draws, sigma_pct / 100, seed)
    sets = [dac.unselected_cells(array)]
    for index, decision_na in enumerate(decisions_na):
        decision_sigma = decision_na * 1e-9 / dac.UNIT_AMPS
        rng = np.random.default_rng([seed, index + 1])
        sets.append(dac.selected_cells(array, decision_sigma, rng))

    # all variants share one modulator run
    levels = modulator.dac_levels(np.concatenate(sets))
    loss = (ideal_db - modulator.sqnr_db(levels)).reshape(len(sets), draws)
    p99 = np.percentile(loss, 99, axis=1)

    rows = []
    for index, decision_na in enumerate(decisions_na):
        rows.append(
            {
                "sigma_pct": sigma_pct,
                "decision_na": decision_na,
                "loss_unselected_db": p99[0],
                "loss_selected_db": p99[index + 1],
                "spread_before_pct": central_spread_pct(sets[0]),
                "spread_after_pct": central_spread_pct(sets[index + 1]),
            }
        )
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="99th-percentile SQNR loss against an ideal DAC")
    parser.add_argument("--sigma", type=float, nargs="+", default=[0.06, 0.08, 0.10, 0.15],
                        help="unit current sigma in percent")
    parser.add_argument("--decision", type=float, nargs="+", default=[0.0, 5.0, 20.0],
                        help="decision noise sigma in nA")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.draws < 1 or min(args.sigma) < 0 or min(args.decision) < 0:
        parser.error("draws must be positive and sigmas not negative")

    ideal_db = modulator.ideal_sqnr_db()
    spread = np.percentile(ideal_spread(args.draws, args.seed), [1, 50, 99])
    print(f"ideal_sqnr_db = {ideal_db:.2f}")
    print(f"ideal_dithered_p1_db = {spread[0]:.2f}")
    print(f"ideal_dithered_median_db = {spread[1]:.2f}")
    print(f"ideal_dithered_p99_db = {spread[2]:.2f}")
    print(f"draws = {args.draws}, seed = {args.seed}")
    print()
    header = ("sigma %", "decision nA", "p99 loss unselected dB", "p99 loss selected dB",
              "central sigma before %", "central sigma after %")
    print("  ".join(header))
    for sigma_pct in args.sigma:
        for row in estimate(sigma_pct, args.decision, args.draws, args.seed, ideal_db):
            values = (
                f"{row['sigma_pct']:.3f}",
                f"{row['decision_na']:.1f}",
                f"{row['loss_unselected_db']:.2f}",
                f"{row['loss_selected_db']:.2f}",
                f"{row['spread_before_pct']:.4f}",
                f"{row['spread_after_pct']:.4f}",
            )
            print("  ".join(value.rjust(len(title)) for value, title in zip(values, header)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
