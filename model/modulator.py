import numpy as np
from scipy import signal

ORDER = 5
OSR = 12.5
OUT_OF_BAND_GAIN = 2.5
LEVELS = 16
CELLS = LEVELS - 1

FS = 250e6
TONE_HZ = 4e6
AMPLITUDE_DBFS = -23.0
POINTS = 2**14
SETTLING = 512

# band-edge-normalised roots of the fifth legendre polynomial
LEGENDRE_ROOTS = np.array([-0.906180, -0.538469, 0.0, 0.538469, 0.906180])


def frequency_response(zeros, poles, omega):
    z = np.exp(1j * np.asarray(omega))[:, None]
    return np.prod(z - zeros, axis=1) / np.prod(z - poles, axis=1)


def infinity_norm(zeros, poles, points=8193):
    omega = np.linspace(0.0, np.pi, points)
    return np.abs(frequency_response(zeros, poles, omega)).max()


def synthesize_ntf(order=ORDER, osr=OSR, gain=OUT_OF_BAND_GAIN):
    if order != len(LEGENDRE_ROOTS):
        raise ValueError("only the fifth-order zeros are tabulated")
    if not (np.isfinite(osr) and osr > 1 and np.isfinite(gain) and gain > 1):
        raise ValueError(f"bad osr {osr} or gain {gain}")

    zeros = np.exp(1j * LEGENDRE_ROOTS * np.pi / osr)

    def poles_at(cutoff):
        return signal.butter(order, cutoff, "high", output="zpk")[1]

    # search above the band edge, where the norm rises monotonically with the cut-off
    low, high = 1 / osr, 0.9
    if not infinity_norm(zeros, poles_at(low)) < gain < infinity_norm(zeros, poles_at(high)):
        raise ValueError(f"no butterworth cut-off gives an out-of-band gain of {gain}")
    for _ in range(60):
        cutoff = np.sqrt(low * high)
        if infinity_norm(zeros, poles_at(cutoff)) > gain:
            high = cutoff
        else:
            low = cutoff
    poles = poles_at(np.sqrt(low * high))
    return zeros, poles


def loop_filter(zeros, poles):
    numerator_ntf = np.real(np.poly(zeros))
    denominator_ntf = np.real(np.poly(poles))

    # G = 1/NTF - 1 = (D - N) / N, strictly proper because both are monic
    numerator = (denominator_ntf - numerator_ntf)[1:]
    a, b, c, d = signal.tf2ss(numerator, numerator_ntf)
    if np.any(np.abs(d) > 1e-12):
        raise ValueError("loop filter is not strictly proper")
    return a, b[:, 0], c[0]


def ideal_levels():
    n = np.arange(LEVELS)
    return (2 * n - CELLS) / CELLS


def dac_levels(cells):
    cells = np.asarray(cells, dtype=float)
    if cells.ndim != 2 or cells.shape[1] != CELLS:
        raise ValueError(f"cells must have shape (draws, {CELLS}), got {cells.shape}")
    if not np.all(np.isfinite(cells)):
        raise ValueError("cell currents must be finite")

    # level n = (sum of cells 1..n - sum of cells n+1..15) / 15
    on = np.concatenate([np.zeros((len(cells), 1)), np.cumsum(cells, axis=1)], axis=1)
    total = on[:, -1:]
    return (on - (total - on)) / CELLS


def tone_bin(points=POINTS, fs=FS, tone_hz=TONE_HZ):
    nearest = tone_hz / fs * points
    return int(2 * np.floor(nearest / 2) + 1)


def input_signal(points=POINTS, settling=SETTLING, amplitude_dbfs=AMPLITUDE_DBFS):
    k = np.arange(points + settling)
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin(points) / points * k)


def simulate(levels, u, zeros=None, poles=None, dynamics=None):
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    if levels.ndim != 2 or levels.shape[1] != LEVELS:
        raise ValueError(f"levels must have shape (draws, {LEVELS}), got {levels.shape}")
    u = np.asarray(u, dtype=float)
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(u)):
        raise ValueError("levels and input must be finite")
    if zeros is None:
        zeros, poles = synthesize_ntf()
    a, b, c = loop_filter(zeros, poles)

    draws = len(levels)
    rows = np.arange(draws)
    x = np.zeros((draws, len(b)))
    codes = np.empty((len(u), draws), dtype=np.int8)
    previous = np.full(draws, CELLS // 2, dtype=np.intp)
    if dynamics is not None:
        dynamics.check(draws)
        rng = np.random.default_rng(dynamics.seed)

    # y[k] = C x[k], n[k] = Q(y[k]), x[k+1] = A x[k] + B (u[k] - dac(n[k]))
    for k, u_k in enumerate(u):
        y = x @ c
        n = np.clip(np.rint((y * CELLS + CELLS) / 2), 0, CELLS).astype(np.intp)
        feedback = levels[rows, n]
        if dynamics is not None:
            feedback = dynamics.feedback(feedback, n, previous, rng)
        x = x @ a.T + np.outer(u_k - feedback, b)
        codes[k] = n
        previous = n
    return codes


def spectrum(v, points=POINTS):
    v = np.asarray(v, dtype=float)
    if v.shape[0] < points:
        raise ValueError(f"record of {v.shape[0]} samples is shorter than {points}")
    tail = v[-points:]
    window = np.hanning(points + 1)[:-1]
    if tail.ndim == 1:
        return np.abs(np.fft.rfft(tail * window)) ** 2
    return np.abs(np.fft.rfft(tail * window[:, None], axis=0)) ** 2


def code_spectrum(codes, points=POINTS, chunk=250):
    """Power spectrum of the converter's output, the ideal level of each code, a few draws at a time."""
    ideal = ideal_levels()
    parts = [spectrum(ideal[codes[-points:, start:start + chunk]], points)
             for start in range(0, codes.shape[1], chunk)]
    return np.concatenate(parts, axis=1)


def in_band_sqnr(power, points=POINTS, osr=OSR, signal_bin=None, signal_half_width=2):
    power = np.asarray(power, dtype=float)
    if signal_bin is None:
        signal_bin = tone_bin(points)
    band_edge = int(np.floor(points / (2 * osr)))

    # hann leakage puts the tone in three bins and dc in the first two
    signal_bins = np.arange(signal_bin - signal_half_width, signal_bin + signal_half_width + 1)
    noise_bins = np.setdiff1d(np.arange(signal_half_width + 1, band_edge + 1), signal_bins)
    signal_power = power[signal_bins].sum(axis=0)
    noise_power = power[noise_bins].sum(axis=0)
    return 10 * np.log10(signal_power / noise_power)


def sqnr_db(levels, points=POINTS, settling=SETTLING, dynamics=None, u=None, ntf=None):
    if u is None:
        u = input_signal(points, settling)
    zeros, poles = ntf if ntf is not None else (None, None)
    codes = simulate(levels, u, zeros, poles, dynamics)

    # the converter's output is the code, so the dac's own errors show up in it
    return in_band_sqnr(code_spectrum(codes, points), points)


TWO_TONE_HZ = (3.5e6, 4.5e6)


def two_tone_bins(points=POINTS, fs=FS, tones_hz=TWO_TONE_HZ):
    return tuple(tone_bin(points, fs, tone) for tone in tones_hz)


def two_tone_signal(points=POINTS, settling=SETTLING, amplitude_dbfs=AMPLITUDE_DBFS):
    """Two equal tones whose peaks add up to the single tone's amplitude."""
    k = np.arange(points + settling)
    amplitude = 10 ** (amplitude_dbfs / 20) / 2
    return sum(amplitude * np.sin(2 * np.pi * bin_ / points * k) for bin_ in two_tone_bins(points))


def im3_dbc(power, points=POINTS, half_width=2):
    """Power of the two third-order products against that of one tone."""
    first, second = two_tone_bins(points)
    products = (2 * first - second, 2 * second - first)

    def around(bin_):
        return power[bin_ - half_width:bin_ + half_width + 1].sum(axis=0)

    tone = (around(first) + around(second)) / 2
    return 10 * np.log10((around(products[0]) + around(products[1])) / tone)


def ideal_sqnr_db(points=POINTS, settling=SETTLING):
    return float(sqnr_db(ideal_levels()[None, :], points, settling)[0])
