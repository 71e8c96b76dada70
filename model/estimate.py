import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import dac, modulator
from model.predict import DITHER, central_spread_pct


def ideal_sqnr(draws, seed, points):
    """In-band SQNR of the ideal DAC on as many modulator paths as there are draws."""
    array = dac.draw_array(draws, DITHER, seed)
    return modulator.sqnr_db(modulator.dac_levels(dac.unselected_cells(array)), points=points)


def estimate(sigma_pct, decisions, draws, seed, ideal_db, points=modulator.POINTS):
    """99th-percentile loss against ideal_db, without selection and with each (offset, noise) pair of
    decision errors in nA: offset is the sigma of one fixed offset a chip, noise that of each decision."""
    array = dac.draw_array(draws, sigma_pct / 100, seed)
    sets = [dac.unselected_cells(array)]
    for index, (offset_na, noise_na) in enumerate(decisions):
        rng = np.random.default_rng([seed, index + 1])
        offset = rng.normal(0.0, offset_na * 1e-9 / dac.UNIT_AMPS, draws)
        sets.append(dac.selected_cells(array, noise_na * 1e-9 / dac.UNIT_AMPS, rng, offset))

    # all variants share one modulator run
    levels = modulator.dac_levels(np.concatenate(sets))
    loss = (ideal_db - modulator.sqnr_db(levels, points=points)).reshape(len(sets), draws)
    p99 = np.percentile(loss, 99, axis=1)

    rows = []
    for index, (offset_na, noise_na) in enumerate(decisions):
        rows.append(
            {
                "sigma_pct": sigma_pct,
                "offset_na": offset_na,
                "noise_na": noise_na,
                "loss_unselected_db": p99[0],
                "loss_selected_db": p99[index + 1],
                "spread_before_pct": central_spread_pct(sets[0]),
                "spread_after_pct": central_spread_pct(sets[index + 1]),
            }
        )
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="99th-percentile SQNR loss against the ideal DAC's median")
    parser.add_argument("--sigma", type=float, nargs="+", default=[0.06, 0.08, 0.10, 0.13],
                        help="unit current sigma in percent")
    parser.add_argument("--offset", type=float, default=1.5, help="sigma of the comparison's offset, nA")
    parser.add_argument("--noise", type=float, default=1.2, help="sigma of each decision's noise, nA")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=modulator.POINTS)
    args = parser.parse_args(argv)
    if args.draws < 1 or min(args.sigma) < 0 or args.offset < 0 or args.noise < 0 or args.points < 1024:
        parser.error("draws must be positive, sigmas not negative and the record at least 1024 points")

    ideal = ideal_sqnr(args.draws, args.seed + 1000, args.points)
    ideal_db = float(np.median(ideal))
    spread = np.percentile(ideal, [1, 99])
    print(f"points = {args.points}")
    print(f"draws = {args.draws}")
    print(f"seed = {args.seed}")
    print(f"ideal_median_db = {ideal_db:.2f}")
    print(f"ideal_p1_db = {spread[0]:.2f}")
    print(f"ideal_p99_db = {spread[1]:.2f}")
    print()
    header = ("sigma %", "offset nA", "noise nA", "p99 loss unselected dB", "p99 loss selected dB",
              "central sigma before %", "central sigma after %")
    print("  ".join(header))
    decisions = [(0.0, 0.0), (args.offset, args.noise)]
    for sigma_pct in args.sigma:
        for row in estimate(sigma_pct, decisions, args.draws, args.seed, ideal_db, args.points):
            values = (
                f"{row['sigma_pct']:.3f}",
                f"{row['offset_na']:.1f}",
                f"{row['noise_na']:.1f}",
                f"{row['loss_unselected_db']:.2f}",
                f"{row['loss_selected_db']:.2f}",
                f"{row['spread_before_pct']:.4f}",
                f"{row['spread_after_pct']:.4f}",
            )
            print("  ".join(value.rjust(len(title)) for value, title in zip(values, header)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
