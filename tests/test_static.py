import numpy as np
import pytest

import fit
from model import static

UNIT = 20e-6
VCM = 0.9
ASCENDING = UNIT * (1 + 0.01 * np.linspace(-1, 1, 15))


# model

def test_equal_cells_without_conductance_give_n_units():
    outp, outn = static.code_currents(np.full(15, UNIT), 0.0, 0.0, 100.0, 100.0)
    codes = np.arange(16)
    assert outp == pytest.approx(codes * UNIT, rel=1e-12, abs=1e-18)
    assert outn == pytest.approx((15 - codes) * UNIT, rel=1e-12, abs=1e-18)


def test_known_conductance_and_load():
    conductance, load = 1e-5, 100.0
    outp, outn = static.code_currents(np.full(15, UNIT), conductance, conductance, load, load)
    assert outp[15] == pytest.approx(300e-6 / 1.015, rel=1e-12)
    assert outn[0] == pytest.approx(300e-6 / 1.015, rel=1e-12)
    assert outp[5] == pytest.approx(100e-6 / 1.005, rel=1e-12)

    # every code solves I = sum + n g (V - vcm) with V = vcm - R I
    codes = np.arange(16)
    voltage = VCM - load * outp
    assert outp == pytest.approx(codes * UNIT + codes * conductance * (voltage - VCM), rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("cells", [ASCENDING, ASCENDING[::-1]])
@pytest.mark.parametrize("worst", [(4, 0, 90e-9), (11, 1, -120e-9)])
def test_largest_error_finds_the_worst_code_and_output(cells, worst):
    model_p, model_n = static.code_currents(cells, 50e-9, 60e-9, 110.0, 120.0)
    measured = [model_p.copy(), model_n.copy()]
    measured[0][2] += 30e-9
    measured[1][13] -= 40e-9
    code, output, offset = worst
    measured[output][code] += offset
    error, found_code, found_output = static.largest_error(model_p, model_n, *measured)
    assert error == pytest.approx(abs(offset), rel=1e-6)
    assert (found_code, found_output) == (code, output)


def test_model_refuses_bad_input():
    with pytest.raises(ValueError):
        static.code_currents([UNIT, np.inf], 0.0, 0.0, 100.0, 100.0)
    with pytest.raises(ValueError):
        static.code_currents([UNIT, UNIT], 0.0, 0.0, 0.0, 100.0)
    with pytest.raises(ValueError):
        static.largest_error(np.zeros(16), np.zeros(16), np.zeros(16), np.zeros(15))


# bench

def deck_figures(cells=ASCENDING, rout=50e6, load_p=110.0, load_n=120.0, offsets=()):
    """What the deck prints for a circuit that follows the model exactly, with offsets added to chosen
    (code, output) currents of the sweep."""
    figures = {f"cell{k + 1}_ua": cell * 1e6 for k, cell in enumerate(cells)}
    figures["cell_sum_ua"] = cells.sum() * 1e6
    figures["rout_meg"] = rout / 1e6
    figures["wrong_gates"] = 0.0
    outp, outn = static.code_currents(cells, 1 / rout, 1 / rout, load_p, load_n)
    for code in range(16):
        for output, (currents, load) in enumerate(((outp, load_p), (outn, load_n))):
            current = currents[code] + dict(offsets).get((code, output), 0.0)
            name = ("p", "n")[output]
            figures[f"code{code}_out{name}_ua"] = current * 1e6
            figures[f"code{code}_drop_{name}_v"] = currents[code] * load
    return figures


def results(figures):
    return fit.evaluate(*fit.read_figures(figures))


@pytest.mark.parametrize("cells", [ASCENDING, ASCENDING[::-1]])
def test_bench_recovers_the_model(cells):
    found = results(deck_figures(cells))
    assert found["code_error_na"] < 1e-6
    assert found["conductance_ns"] == pytest.approx(20.0, rel=1e-9)
    assert found["load_p_ohm"] == pytest.approx(110.0, rel=1e-9)
    assert found["load_n_ohm"] == pytest.approx(120.0, rel=1e-9)
    assert found["cell_max_ua"] == pytest.approx(cells.max() * 1e6, rel=1e-9)
    assert found["cell_min_ua"] == pytest.approx(cells.min() * 1e6, rel=1e-9)


@pytest.mark.parametrize("offsets, worst", [({(9, 1): 200e-9, (3, 0): -50e-9}, (9, 1, 200.0)),
                                            ({(9, 1): 50e-9, (3, 0): -200e-9}, (3, 0, 200.0))])
def test_bench_names_the_worst_code(offsets, worst):
    found = results(deck_figures(offsets=offsets))
    assert found["code_error_na"] == pytest.approx(worst[2], rel=1e-6)
    assert (found["worst_code"], found["worst_output"]) == worst[:2]


def test_bench_sees_a_factor_of_two_in_a_cell():
    measured = deck_figures()
    doubled = deck_figures(ASCENDING * np.where(np.arange(15) == 6, 2.0, 1.0))
    for name in measured:
        if name.startswith("code"):
            measured[name] = doubled[name]
    assert results(measured)["code_error_na"] == pytest.approx(ASCENDING[6] * 1e9, rel=1e-3)


@pytest.mark.parametrize("name", ["cell7_ua", "rout_meg", "code12_outn_ua", "code15_drop_p_v", "wrong_gates"])
def test_bench_fails_on_a_missing_figure(name):
    figures = deck_figures()
    del figures[name]
    with pytest.raises(ValueError, match=name):
        results(figures)


@pytest.mark.parametrize("value", [float("nan"), "garbled", float("inf")])
def test_bench_fails_on_a_garbled_figure(value):
    figures = deck_figures()
    figures["code4_outp_ua"] = value
    with pytest.raises(ValueError):
        results(figures)


def test_bench_fails_when_the_deck_sum_disagrees():
    figures = deck_figures()
    figures["cell_sum_ua"] += 0.01
    with pytest.raises(ValueError, match="cell_sum_ua"):
        results(figures)


def test_bench_fails_on_a_latch_in_the_wrong_state():
    figures = deck_figures()
    figures["wrong_gates"] = 2.0
    with pytest.raises(ValueError, match="steering gates"):
        results(figures)


def test_bench_fails_on_a_dead_cell():
    figures = deck_figures()
    figures["cell3_ua"] = 0.0
    figures["cell_sum_ua"] = sum(figures[f"cell{k}_ua"] for k in range(1, 16))
    with pytest.raises(ValueError, match="no current"):
        results(figures)
