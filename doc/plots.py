#!/usr/bin/env python3
"""Writes the datasheet's curves (doc/*.png) from the run folder of `signoff run signoff/woosa.toml`."""

import argparse
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import read_wrdata  # noqa: E402
from model import dac, modulator, predict  # noqa: E402
from model.records import circuit_from, figures_of, runs  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot", "slow_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_hot": "tab:orange"}


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def plot_losses(x, results, curves, xlabel, name):
    """p99 losses of evaluated circuits against the swept value, one line for each (key, style, label)."""
    figure, axes = small_figure()
    for key, style, label in curves:
        axes.plot(x, [result[key] for result in results], style, label=label)
    axes.axhline(4, color="k", lw=0.8, ls="--")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("p99 SQNR loss (dB)")
    axes.legend(fontsize=7)
    save(figure, name)


def loss_against_sigma(circuit, draws):
    sigmas = np.array([0.02, 0.03, 0.045, 0.06, 0.08, 0.10])
    results = [predict.evaluate(dataclasses.replace(circuit, unit_sigma=sigma / 100), draws=draws)
               for sigma in sigmas]
    plot_losses(sigmas, results, [("sqnr_loss_p99_db", "o-", "selected, all errors"),
                                  ("sqnr_loss_static_p99_db", "s-", "selected, no thermal noise"),
                                  ("sqnr_loss_cells_p99_db", "d-", "selected, cell errors alone"),
                                  ("sqnr_loss_unselected_p99_db", "^-", "no selection, all errors")],
                "unit current sigma (%)", "loss_vs_sigma.png")


def loss_against_gain(circuit, draws):
    gains = np.array([2.0, 2.25, 2.5, 2.75, 3.0])
    results = [predict.evaluate(circuit, draws=draws, ntf=modulator.synthesize_ntf(gain=gain)) for gain in gains]
    plot_losses(gains, results, [("sqnr_loss_p99_db", "o-", "all errors"),
                                 ("sqnr_loss_static_p99_db", "s-", "no thermal noise"),
                                 ("sqnr_loss_cells_p99_db", "d-", "cell errors alone")],
                "out-of-band gain of the NTF", "loss_vs_gain.png")


def spectra(circuit):
    draws = 200
    array = dac.draw_array(draws, circuit.unit_sigma, seed=1)
    selected = predict.choose(array, circuit, seed=1)
    unselected = dac.unselected_cells(array)
    levels = np.concatenate([dac.loaded_levels(cells, circuit.conductance, circuit.load_ohm)
                             for cells in (selected, unselected)])
    codes = modulator.simulate(levels, modulator.input_signal())
    power = modulator.code_spectrum(codes)
    sqnr = modulator.in_band_sqnr(power)

    # cell errors alone: the draw at the 99th percentile of the loss without selection, and that chip selected
    draw = int(np.argsort(sqnr[draws:])[draws // 100])
    frequency = np.arange(power.shape[0]) * modulator.FS / modulator.POINTS / 1e6
    reference = power[modulator.tone_bin(), 0]
    figure, axes = small_figure()
    for column, label in ((draws + draw, "no selection"), (draw, "selected")):
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:, column] / reference), lw=0.7,
                      label=f"{label}, SQNR {sqnr[column]:.1f} dB")
    axes.axvline(modulator.FS / 2 / modulator.OSR / 1e6, color="k", lw=0.8, ls="--")
    axes.set_xlim(0.1, 125)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the tone (dB)")
    axes.legend(fontsize=7)
    save(figure, "spectrum.png")


def settling(spec):
    figure, axes = small_figure()
    for corner in CORNERS:
        folder = runs(spec, "settle", corner)[0]
        waves = read_wrdata(folder / "settle.txt")
        time = waves["time"] * 1e9
        inside = (time > 8) & (time < 16)
        axes.plot(time[inside], waves["idiff"][inside] * 1e6, lw=0.8, color=COLOURS[corner], label=corner)
    axes.axvline(10, color="k", lw=0.6, ls=":")
    axes.set_xlabel("time (ns), clk edge at 10 ns")
    axes.set_ylabel("differential output (uA)")
    axes.legend(fontsize=7)
    save(figure, "settling.png")


def full_scale(spec):
    figure, axes = small_figure()
    for corner in CORNERS:
        figures = figures_of(runs(spec, "cm", corner)[0])
        values = [figures[f"fs_{name}_ua"] for name in ("low", "nominal", "high")]
        axes.plot([0.8, 0.9, 1.0], values, "o-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("held output common mode (V)")
    axes.set_ylabel("full scale (uA)")
    axes.legend(fontsize=7)
    save(figure, "full_scale_vs_vcm.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's folder of the run, such as build/signoff/woosa")
    parser.add_argument("--draws", type=int, default=1000)
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    if not spec.is_dir():
        parser.error(f"{spec} is not a run folder")

    typical = circuit_from(figures_of(runs(spec, "model", "typical")[0]))
    settling(spec)
    full_scale(spec)
    spectra(typical)
    loss_against_gain(typical, args.draws)
    loss_against_sigma(typical, args.draws)
    return 0


if __name__ == "__main__":
    sys.exit(main())
