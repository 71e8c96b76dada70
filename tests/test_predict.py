import sys
from pathlib import Path

import numpy as np
import pytest

from model import dac, modulator, predict

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402
import spice_deck  # noqa: E402


def ideal_cells(draws=1):
    return np.ones((draws, dac.CELLS))


def no_dynamics(draws):
    zero = np.zeros(draws)
    return dac.Dynamics(zero, zero, zero, zero)


def circuit(**changes):
    values = dict(unit_amps=20e-6, unit_sigma=0.0, conductance=0.0, load_ohm=100.0, offset_sigma_amps=0.0,
                  decision_noise_amps=0.0, glitch_up_coulombs=0.0, glitch_down_coulombs=0.0,
                  unit_noise_density=0.0, gain_noise_density=0.0)
    values.update(changes)
    return predict.Circuit(**values)


# loop with dac dynamics

def test_silent_dynamics_change_nothing():
    levels = modulator.ideal_levels()[None, :]
    u = modulator.input_signal()
    plain = modulator.simulate(levels, u)
    silent = modulator.simulate(levels, u, dynamics=no_dynamics(1))
    assert np.array_equal(plain, silent)


def test_always_on_cell_error_shifts_the_output():
    # cell 1 is on at every code that a -23 dBFS tone reaches, so its error is a dc term of error / 15
    error = 0.03
    cells = ideal_cells()
    cells[0, 0] += error
    codes = modulator.simulate(modulator.dac_levels(cells), modulator.input_signal())
    output = modulator.ideal_levels()[codes[:, 0]]
    assert output.mean() == pytest.approx(-error / 15, rel=0.02)


@pytest.mark.parametrize("up, down", [(0.004, 0.001), (0.001, 0.004)])
def test_glitch_charge_gives_its_dc_error(up, down):
    zero = np.zeros(1)
    dynamics = dac.Dynamics(zero + up, zero + down, zero, zero)
    codes = modulator.simulate(modulator.ideal_levels()[None, :], modulator.input_signal(), dynamics=dynamics)
    steps = np.diff(codes[:, 0].astype(int))
    expected = up * np.maximum(steps, 0).mean() + down * np.maximum(-steps, 0).mean()
    output = modulator.ideal_levels()[codes[:, 0]]
    assert output.mean() == pytest.approx(-expected, rel=0.05)


def test_white_level_noise_sets_the_in_band_floor():
    sigma = 0.003
    zero = np.zeros(1)
    dynamics = dac.Dynamics(zero, zero, zero + sigma, zero)
    sqnr = modulator.sqnr_db(modulator.ideal_levels()[None, :], dynamics=dynamics)[0]

    # the tone's power against the in-band share of the noise, which the quantization noise barely adds to
    signal = (10 ** (modulator.AMPLITUDE_DBFS / 20)) ** 2 / 2
    expected = 10 * np.log10(signal / (sigma**2 / modulator.OSR))
    assert sqnr == pytest.approx(expected, abs=0.7)


def test_noise_conversion():
    dynamics = dac.dynamics_from_circuit(20e-6, 1e-15, -2e-15, 2e-12, 1e-6, 250e6)
    assert dynamics.glitch_up == pytest.approx(1e-15 * 250e6 / 300e-6)
    assert dynamics.glitch_down == pytest.approx(-2e-15 * 250e6 / 300e-6)
    assert dynamics.level_noise == pytest.approx(np.sqrt(15 * 4e-24 * 125e6) / 300e-6)
    assert dynamics.gain_noise == pytest.approx(1e-6 * np.sqrt(125e6))


def test_bad_dynamics_raise():
    zero = np.zeros(2)
    with pytest.raises(ValueError):
        modulator.simulate(np.tile(modulator.ideal_levels(), (2, 1)), modulator.input_signal(),
                           dynamics=dac.Dynamics(zero, zero, zero - 1, zero))


# loaded levels

def test_loaded_levels_known_answer():
    g, load = 1e-7, 100.0
    levels = dac.loaded_levels(ideal_cells(), g, load)[0]
    for n in (0, 5, 15):
        expected = (n / (1 + n * g * load) - (15 - n) / (1 + (15 - n) * g * load)) / 15
        assert levels[n] == pytest.approx(expected, rel=1e-12)
    assert np.array_equal(dac.loaded_levels(ideal_cells(), 0.0, load), modulator.dac_levels(ideal_cells()))


@pytest.mark.parametrize("conductance, load", [(-1e-9, 100.0), (1e-9, float("nan")), (float("inf"), 100.0)])
def test_loaded_levels_bad_input_raises(conductance, load):
    with pytest.raises(ValueError):
        dac.loaded_levels(ideal_cells(), conductance, load)


# search rule in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_search_rule_both_orders(order):
    values = np.array([1.002, 0.999, 1.0005, 1.003, 0.998, 1.001])[::order]
    above = values > 1.0
    expected = int(np.flatnonzero(values == values[above].min())[0])
    assert dac.select(values[None, None, :], np.array([1.0]))[0, 0] == expected

    below = 2.0 - values - 0.01
    expected = int(np.argmax(below))
    assert dac.select(below[None, None, :], np.array([1.0]))[0, 0] == expected


# corner figures

def test_ideal_circuit_loses_only_the_loops_own_spread():
    figures = predict.evaluate(circuit(), draws=40, seed=3, points=4096)
    assert abs(figures["sqnr_loss_median_db"]) < 1.0
    assert figures["noise_limited_loss_db"] == pytest.approx(0.0, abs=1.0)
    assert figures["cell_sigma_after_pct"] == 0.0


def test_ideal_dac_has_no_output_conductance():
    plain = predict.evaluate(circuit(), draws=10, seed=3, points=4096)
    conductive = predict.evaluate(circuit(conductance=1e-5), draws=10, seed=3, points=4096)
    assert conductive["ideal_sqnr_db"] == plain["ideal_sqnr_db"]
    assert conductive["im3_ideal_dbc"] == plain["im3_ideal_dbc"]
    assert conductive["sqnr_loss_cells_p99_db"] != plain["sqnr_loss_cells_p99_db"]


def test_unit_noise_dominates_when_large():
    quiet = predict.evaluate(circuit(unit_sigma=0.0005), draws=40, seed=3, points=4096)
    noisy = predict.evaluate(circuit(unit_sigma=0.0005, unit_noise_density=2e-12), draws=40, seed=3, points=4096)
    assert noisy["sqnr_loss_p99_db"] > quiet["sqnr_loss_p99_db"] + 6
    assert noisy["sqnr_loss_static_p99_db"] == pytest.approx(quiet["sqnr_loss_static_p99_db"], abs=1e-9)


@pytest.mark.parametrize("field, value", [("unit_sigma", -0.001), ("load_ohm", 0.0), ("unit_amps", float("nan")),
                                          ("glitch_up_coulombs", "1e-15"), ("conductance", True)])
def test_garbled_circuit_figure_fails(field, value):
    with pytest.raises(ValueError):
        circuit(**{field: value})


def test_missing_array_figure_fails():
    figures = {f"unit_c{cell}_{k}_ua": 20.0 for cell in range(1, 16) for k in range(6)}
    figures["unit_reference_0_ua"] = 20.0
    assert len(model_bench.array_currents(figures)) == 61
    del figures["unit_c7_3_ua"]
    with pytest.raises(spice_deck.SimulationError):
        model_bench.array_currents(figures)


def test_deck_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice_deck.SimulationError):
        spice_deck.run("benches/load.sp", "load", ["load_ohm"])


def test_ngspice_error_lines_fail():
    with pytest.raises(spice_deck.SimulationError):
        spice_deck.check_log("Error: no such vector foo\n", "deck")
    spice_deck.check_log("Note: Starting dynamic gmin stepping\nload_ohm = 100\n", "deck")


def test_deck_keeps_cells_that_the_netlist_lacks(tmp_path):
    deck = tmp_path / "benches" / "a.sp"
    deck.parent.mkdir()
    (tmp_path / "cells").mkdir()
    deck.write_text("title\n.include ../cells/woosa_unit.spice\n.include ../cells/woosa_core.spice\n"
                    ".include stimulus.inc\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt woosa_unit d vb vc vss\n.ends\n")
    text = spice_deck.compose(deck, "header.spice", netlist)
    assert "woosa_unit.spice" not in text
    assert f".include {tmp_path / 'cells' / 'woosa_core.spice'}" in text
    assert f".include {deck.parent / 'stimulus.inc'}" in text


def test_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    text = spice_deck.nominal_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    assert ".param MC_PR_SWITCH=0" in text

    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(spice_deck.SimulationError):
        spice_deck.nominal_header(header, tmp_path)


# recorded runs

def model_figures():
    return {"unit_ua": 20.0, "unit_sigma_pct": 0.045, "rout_meg": 70.0, "load_ohm": 100.0, "offset_sigma_na": 1.5,
            "decision_noise_na": 1.1, "glitch_up_fc": -2.0, "glitch_down_fc": 3.0, "unit_noise_estimate_pa": 1.9,
            "bias_noise_estimate_ppm": 0.08}


def test_recorded_model_figures_make_the_circuit(tmp_path):
    from model import records
    folder = tmp_path / "spec" / "model" / "typical_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in model_figures().items()))
    (tmp_path / "spec" / "model" / "typical_hot").mkdir()
    found = records.runs(tmp_path / "spec", "model", "typical")
    assert [path.name for path in found] == ["typical_sample_1"]
    circuit = records.circuit_from(records.figures_of(found[0]))
    assert circuit.unit_sigma == pytest.approx(0.00045)
    assert circuit.conductance == pytest.approx(1 / 70e6)
    assert circuit.glitch_down_coulombs == pytest.approx(3e-15)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "no run"])
def test_recorded_model_figures_must_be_whole(tmp_path, case):
    from model import records
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    figures = model_figures()
    lines = [f"{k} = {v}" for k, v in figures.items()]
    if case == "missing":
        lines = lines[1:]
    elif case == "garbled":
        lines[0] = "unit_ua = 20.0.1"
    elif case == "empty":
        lines = ["model bench: array: no unit_c4_0_ua"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        if case == "no run":
            records.runs(tmp_path / "spec", "model", "slow_cold")
        records.circuit_from(records.figures_of(folder))
