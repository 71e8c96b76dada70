import numpy as np


def finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty row of finite numbers, got {values!r}")
    return array


def positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def settled(on_sum, on_cells, conductance, load):
    """I = on_sum + on_cells * g * (V - vcm) with V = vcm - load * I, solved for I."""
    return on_sum / (1 + on_cells * conductance * load)


def code_currents(cells, conductance_p, conductance_n, load_p, load_n):
    """I_p(n) and I_n(n) for n = 0 to N. Cells 1 to n are on outp and cells n + 1 to N on outn."""
    cells = finite("cell currents", cells)
    load_p = positive("outp load", load_p)
    load_n = positive("outn load", load_n)
    codes = np.arange(cells.size + 1)
    below = np.concatenate([[0.0], np.cumsum(cells)])
    above = np.concatenate([np.cumsum(cells[::-1])[::-1], [0.0]])
    return (settled(below, codes, conductance_p, load_p),
            settled(above, cells.size - codes, conductance_n, load_n))


def largest_error(model_p, model_n, measured_p, measured_n):
    """The largest |model - measured| over every code and both outputs, its code, and its output (0 outp,
    1 outn)."""
    rows = [finite(name, values) for name, values in
            (("model outp", model_p), ("model outn", model_n), ("outp", measured_p), ("outn", measured_n))]
    if len({row.size for row in rows}) != 1:
        raise ValueError(f"codes differ in number: {[row.size for row in rows]}")
    errors = np.abs(np.stack([rows[0] - rows[2], rows[1] - rows[3]]))
    output, code = np.unravel_index(np.argmax(errors), errors.shape)
    return float(errors[output, code]), int(code), int(output)
