#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import spice_deck  # noqa: E402
from measure import finite_number  # noqa: E402
from model import static  # noqa: E402

DECK = ROOT / "benches" / "fit.sp"
CELLS = 15
CODES = range(CELLS + 1)

# the deck's own sum of the cells must agree with the script's far inside the row's limit
AGREEMENT_UA = 0.001


def figure(figures, name):
    if name not in figures:
        raise ValueError(f"the deck printed no {name}")
    return finite_number(name, figures[name])


def read_figures(figures):
    """The model's inputs and the loaded sweep, in SI units."""
    cells = np.array([figure(figures, f"cell{cell}_ua") for cell in range(1, CELLS + 1)]) * 1e-6
    printed_sum = figure(figures, "cell_sum_ua")
    if abs(printed_sum - cells.sum() * 1e6) > AGREEMENT_UA:
        raise ValueError(f"cell_sum_ua is {printed_sum} uA in the deck and {cells.sum() * 1e6} uA here")
    if np.any(cells <= 0):
        raise ValueError("a cell carries no current")
    rout = figure(figures, "rout_meg") * 1e6
    if rout <= 0:
        raise ValueError(f"output resistance {rout} ohm")
    sweep = {}
    for output in ("outp", "outn"):
        sweep[output] = np.array([figure(figures, f"code{code}_{output}_ua") for code in CODES]) * 1e-6
        sweep[f"drop_{output[-1]}"] = np.array([figure(figures, f"code{code}_drop_{output[-1]}_v") for code in CODES])
    wrong_gates = figure(figures, "wrong_gates")
    if wrong_gates != 0:
        raise ValueError(f"{wrong_gates:.0f} steering gates were not at the code's rails in the sweep")
    return cells, rout, sweep


def evaluate(cells, rout, sweep):
    """The model's code currents from its own inputs against the loaded sweep. Each load is taken where its
    output carries full scale, as the load testbench takes it."""
    load_p = sweep["drop_p"][CELLS] / sweep["outp"][CELLS]
    load_n = sweep["drop_n"][0] / sweep["outn"][0]
    conductance = 1 / rout
    model_p, model_n = static.code_currents(cells, conductance, conductance, load_p, load_n)
    error, code, output = static.largest_error(model_p, model_n, sweep["outp"], sweep["outn"])
    return {
        "code_error_na": error * 1e9,
        "worst_code": code,
        "worst_output": output,
        "full_scale_ua": sweep["outp"][CELLS] * 1e6,
        "cell_min_ua": cells.min() * 1e6,
        "cell_max_ua": cells.max() * 1e6,
        "conductance_ns": conductance * 1e9,
        "load_p_ohm": load_p,
        "load_n_ohm": load_n,
    }


def main():
    try:
        figures = spice_deck.run(DECK, "fit", ("cell_sum_ua", "rout_meg", "wrong_gates"))
        results = evaluate(*read_figures(figures))
    except (spice_deck.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"rout_meg = {figures['rout_meg']:.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
