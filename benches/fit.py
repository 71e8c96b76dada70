#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import spice_deck  # noqa: E402
from measure import finite_number, read_wrdata, rising_edges, window_mean  # noqa: E402
from model import static  # noqa: E402

DECK = ROOT / "benches" / "fit.sp"
CELLS = 15
VECTORS = ("clk", "outp", "outn", "hp", "hn", "ipos", "ineg", "iloadp", "iloadn")

# the deck's two runs: holds, clock periods a hold, and the hold whose outp current the deck reads itself
HELD = {"file": "fit_held.txt", "holds": CELLS + 3, "periods": 2, "check": ("held_full_scale_ua", 16)}
LOADED = {"file": "fit_loaded.txt", "holds": CELLS + 1, "periods": 3, "check": ("loaded_full_scale_ua", 15)}

# the deck's window means and these must agree far inside the row's limit
AGREEMENT_UA = 0.01


def hold_means(vectors, holds, periods, level):
    """Every vector's mean over the last clock period of each hold, and how far ipos and ineg moved from the
    period before it."""
    missing = [name for name in ("time", *VECTORS) if name not in vectors]
    if missing:
        raise ValueError(f"record lacks {missing}")
    t = vectors["time"]
    edges = rising_edges(t, vectors["clk"], level)
    if edges.size < holds * periods + 1:
        raise ValueError(f"{edges.size} clock edges, {holds * periods + 1} needed for {holds} holds")
    means = {name: np.zeros(holds) for name in VECTORS[1:]}
    drift = 0.0
    for hold in range(holds):
        last = (hold + 1) * periods
        for name in means:
            means[name][hold] = window_mean(t, vectors[name], edges[last - 1], edges[last])

        # the first hold follows the operating point's latch states, so it is not judged
        if hold and periods > 1:
            for name in ("ipos", "ineg"):
                before = window_mean(t, vectors[name], edges[last - 2], edges[last - 1])
                drift = max(drift, abs(means[name][hold] - before))
    return means, drift


def read_run(folder, run, figures, level):
    means, drift = hold_means(read_wrdata(Path(folder) / run["file"]), run["holds"], run["periods"], level)
    name, hold = run["check"]
    if name not in figures:
        raise ValueError(f"the deck printed no {name}")
    printed = finite_number(name, figures[name])
    if abs(printed - means["ipos"][hold] * 1e6) > AGREEMENT_UA:
        raise ValueError(f"{name} is {printed} uA in the deck and {means['ipos'][hold] * 1e6} uA here")
    return means, drift


def evaluate(held, loaded):
    """Holds of the held run: code 0 at vcm - 30 mV, codes 0 to 15 at vcm, code 15 at vcm - 30 mV."""
    at_vcm = slice(1, CELLS + 2)
    cells = static.cell_currents(held["ipos"][at_vcm], held["ineg"][at_vcm])
    full, low_p, low_n, first = CELLS + 1, CELLS + 2, 0, 1
    conductance_p = static.conductance_per_cell(held["ipos"][full], held["ipos"][low_p], held["outp"][full],
                                                held["outp"][low_p], CELLS)
    conductance_n = static.conductance_per_cell(held["ineg"][first], held["ineg"][low_n], held["outn"][first],
                                                held["outn"][low_n], CELLS)
    load_p = (held["hp"][low_p] - held["outp"][low_p]) / held["iloadp"][low_p]
    load_n = (held["hn"][low_n] - held["outn"][low_n]) / held["iloadn"][low_n]

    model_p, model_n = static.code_currents(cells, conductance_p, conductance_n, load_p, load_n)
    error, code, output = static.largest_error(model_p, model_n, loaded["ipos"], loaded["ineg"])
    return {
        "code_error_na": error * 1e9,
        "worst_code": code,
        "worst_output": output,
        "full_scale_ua": loaded["ipos"][CELLS] * 1e6,
        "cell_min_ua": cells.min() * 1e6,
        "cell_max_ua": cells.max() * 1e6,
        "conductance_p_ns": conductance_p * 1e9,
        "conductance_n_ns": conductance_n * 1e9,
        "load_p_ohm": load_p,
        "load_n_ohm": load_n,
    }


def main():
    try:
        level = finite_number("SIGNOFF_VDD", os.environ.get("SIGNOFF_VDD")) / 2
        figures = spice_deck.run(DECK, "fit", (HELD["check"][0], LOADED["check"][0]))
        folder = spice_deck.environment()["folder"]
        held, _ = read_run(folder, HELD, figures, level)
        loaded, drift = read_run(folder, LOADED, figures, level)
        results = evaluate(held, loaded)
    except (spice_deck.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in (HELD["check"][0], LOADED["check"][0]):
        print(f"{name} = {figures[name]:.5f}")
    print(f"settle_drift_na = {drift * 1e9:.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
