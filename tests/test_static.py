import numpy as np
import pytest

import fit
from model import static

UNIT = 20e-6
VCM = 0.9
VDD = 1.8
PERIOD = 4e-9
FIRST_EDGE = 2e-9
DELAY = 0.2e-9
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
def test_cell_currents_from_a_held_sweep(cells):
    below = np.concatenate([[0.0], np.cumsum(cells)])
    leak_p, leak_n = 3e-9, 5e-9
    found = static.cell_currents(below + leak_p, below[-1] - below + leak_n)
    assert found == pytest.approx(cells, rel=1e-9)


def test_cell_currents_average_both_outputs():
    held_p = np.array([0.0, 20e-6, 41e-6])
    held_n = np.array([41e-6, 21e-6, 0.0])
    assert static.cell_currents(held_p, held_n) == pytest.approx([20e-6, 21e-6])


def test_cell_currents_need_equal_sweeps():
    with pytest.raises(ValueError):
        static.cell_currents([0.0, 1.0, 2.0], [2.0, 1.0])
    with pytest.raises(ValueError):
        static.cell_currents([0.0, np.nan], [1.0, 0.0])


def test_conductance_per_cell():
    assert static.conductance_per_cell(300e-6, 300e-6 - 45e-9, 0.9, 0.87, 15) == pytest.approx(100e-9)
    with pytest.raises(ValueError):
        static.conductance_per_cell(300e-6, 299e-6, 0.9, 0.9, 15)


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

def code_sweep(cells, conductance, load, low):
    """Both outputs at each code, with the outputs held where low is not None, loaded otherwise."""
    codes = np.arange(16)
    if low is not None:
        below = np.concatenate([[0.0], np.cumsum(cells)])
        return below + codes * conductance * low, below[-1] - below + (15 - codes) * conductance * low
    return static.code_currents(cells, conductance, conductance, load, load)


def record(folder, name, holds, periods, cells, conductance, load, offsets=()):
    """A wrdata record of one run of the deck. Each hold is (code, held level or None), and every vector steps
    DELAY after the hold's clock edge and is flat until the next step."""
    span = periods * PERIOD
    t = np.arange(0.0, FIRST_EDGE + len(holds) * span + 0.2e-9, 10e-12)
    clk = np.where(((t - FIRST_EDGE) % PERIOD < PERIOD / 2) & (t >= FIRST_EDGE), VDD, 0.0)
    clk[t < FIRST_EDGE] = 0.0
    vectors = {"time": t, "clk": clk, **{name: np.zeros_like(t) for name in fit.VECTORS[1:]}}
    for hold, (code, low) in enumerate(holds):
        inside = t >= FIRST_EDGE + hold * span + DELAY if hold else t >= 0
        ipos, ineg = code_sweep(cells, conductance, load, low)
        ipos, ineg = ipos[code] + dict(offsets).get((hold, 0), 0.0), ineg[code] + dict(offsets).get((hold, 1), 0.0)
        if low is None:
            outp, outn, iloadp, iloadn = VCM - load * ipos, VCM - load * ineg, ipos, ineg
        else:
            outp = outn = VCM + low
            iloadp = iloadn = -low / load
        values = {"outp": outp, "outn": outn, "hp": VCM, "hn": VCM, "ipos": ipos, "ineg": ineg,
                  "iloadp": iloadp, "iloadn": iloadn}
        for key, value in values.items():
            vectors[key][inside] = value
    names = list(vectors)
    np.savetxt(folder / name, np.column_stack([vectors[key] for key in names]), header=" ".join(names),
               comments="")


HELD_HOLDS = [(0, -0.03), *[(code, 0.0) for code in range(16)], (15, -0.03)]
LOADED_HOLDS = [(code, None) for code in range(16)]


def bench_run(folder, conductance=80e-9, load=110.0, offsets=()):
    record(folder, "fit_held.txt", HELD_HOLDS, 2, ASCENDING, conductance, load)
    record(folder, "fit_loaded.txt", LOADED_HOLDS, 3, ASCENDING, conductance, load, offsets)
    loaded_p, _ = static.code_currents(ASCENDING, conductance, conductance, load, load)
    return {"held_full_scale_ua": ASCENDING.sum() * 1e6, "loaded_full_scale_ua": loaded_p[15] * 1e6}


def results(folder, figures):
    held, _ = fit.read_run(folder, fit.HELD, figures, VDD / 2)
    loaded, drift = fit.read_run(folder, fit.LOADED, figures, VDD / 2)
    return fit.evaluate(held, loaded), drift


def test_bench_recovers_the_model(tmp_path):
    found, drift = results(tmp_path, bench_run(tmp_path))
    assert found["code_error_na"] < 1e-3
    assert drift == pytest.approx(0.0, abs=1e-15)
    assert found["conductance_p_ns"] == pytest.approx(80.0, rel=1e-6)
    assert found["conductance_n_ns"] == pytest.approx(80.0, rel=1e-6)
    assert found["load_p_ohm"] == pytest.approx(110.0, rel=1e-9)
    assert found["cell_max_ua"] == pytest.approx(ASCENDING.max() * 1e6, rel=1e-9)


def test_bench_names_the_worst_code(tmp_path):
    found, _ = results(tmp_path, bench_run(tmp_path, offsets={(9, 1): 200e-9, (3, 0): -50e-9}))
    assert found["code_error_na"] == pytest.approx(200.0, rel=1e-4)
    assert (found["worst_code"], found["worst_output"]) == (9, 1)


def test_bench_fails_on_a_missing_figure(tmp_path):
    figures = bench_run(tmp_path)
    del figures["loaded_full_scale_ua"]
    with pytest.raises(ValueError, match="loaded_full_scale_ua"):
        results(tmp_path, figures)


def test_bench_fails_on_a_figure_that_disagrees(tmp_path):
    figures = bench_run(tmp_path)
    figures["held_full_scale_ua"] += 0.5
    with pytest.raises(ValueError, match="held_full_scale_ua"):
        results(tmp_path, figures)


def test_bench_fails_on_a_garbled_figure(tmp_path):
    figures = bench_run(tmp_path)
    figures["held_full_scale_ua"] = float("nan")
    with pytest.raises(ValueError):
        results(tmp_path, figures)


def test_bench_fails_on_a_garbled_record(tmp_path):
    figures = bench_run(tmp_path)
    path = tmp_path / "fit_loaded.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        results(tmp_path, figures)


def test_bench_fails_on_a_short_record(tmp_path):
    figures = bench_run(tmp_path)
    record(tmp_path, "fit_loaded.txt", LOADED_HOLDS[:-1], 3, ASCENDING, 80e-9, 110.0)
    with pytest.raises(ValueError, match="clock edges"):
        results(tmp_path, figures)
