# ------------------------------------------------------------------------------
# closed_form.py    ideal response, path weights and expected gain
# ------------------------------------------------------------------------------

import math

import numpy as np

WINDOW = 2e-9                   # s, one slot
FRAME = 4 * WINDOW              # s, one output of each path
WEIGHTS = (1.0, 2.0, 1.0)
PATHS = ("cs1", "cs2")

# Each output is read half a slot after the end of its last window, at the
# fall of strobe, so its first window starts 3.5 slots before the reading.
LATENCY = 3.5 * WINDOW

# sampling instant of each path from the start of slot 0
SAMPLE_TIME = {"cs1": 3.5 * WINDOW, "cs2": 5.5 * WINDOW}


class ModelError(ValueError):
    pass


def _frequencies(frequency):
    values = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError("a frequency is negative or not a number")
    return values


# ------------------------------------------------------------------------------
# Ideal closed form
# ------------------------------------------------------------------------------

def ideal_gain(frequency, window=WINDOW):
    """|H(f)| / H(0) of the window sinc cascaded with (1 + 2z^-1 + z^-2)/4 at the slot rate."""
    f = _frequencies(frequency)
    return np.abs(np.cos(np.pi * f * window) ** 2 * np.sinc(f * window))


def ideal_gain_db(frequency, window=WINDOW):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(ideal_gain(frequency, window))


def nulls(highest, window=WINDOW):
    """(frequency, order) of every zero of the ideal response up to HIGHEST, ascending.

    The cos^2 term of H(z) gives double zeros at odd multiples of half the
    slot rate, and the window sinc single zeros at multiples of the slot rate.
    """
    found = {}
    step = 0.5 / window
    index = 1
    while index * step <= highest * (1 + 1e-12):
        found[index] = 2 if index % 2 else 1
        index += 1
    return [(index * step, order) for index, order in sorted(found.items())]


# ------------------------------------------------------------------------------
# Weighted paths
# ------------------------------------------------------------------------------

def response(frequency, weights=WEIGHTS, window=WINDOW):
    """Complex response of one path with slot weights WEIGHTS, over its own DC gain.

    The phase is referred to the path's reading, LATENCY after its first
    window begins, so two paths with equal weights give equal values.
    """
    f = _frequencies(frequency)
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or not len(weights) or not np.all(np.isfinite(weights)) or weights.sum() <= 0:
        raise ModelError(f"weights {weights.tolist()} do not give a path with a positive DC gain")
    centres = (np.arange(len(weights)) + 0.5) * window
    phasors = np.exp(2j * np.pi * np.multiply.outer(f, centres - LATENCY))
    return np.sinc(f * window) * (phasors @ weights) / weights.sum()


def path_weights(cs1, cs2, cov):
    """Slot weights of each path for the given capacitances, charge conserved in ideal switches.

    Cs1 shares slot 0 with Cov and keeps its part, integrates slot 1 alone
    and meets Cov, which took its part of slot 2 beside Cs2. Cs2 and Cov
    give the mirror image one half frame later.
    """
    for name, value in (("cs1", cs1), ("cs2", cs2), ("cov", cov)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} must be a capacitance above zero")
    return {
        "cs1": (cs1 / (cs1 + cov), 1.0, cov / (cs2 + cov)),
        "cs2": (cs2 / (cs2 + cov), 1.0, cov / (cs1 + cov)),
    }


def path_response(frequency, cs1, cs2, cov, window=WINDOW):
    """Complex response of each path over its own DC gain, from the capacitances."""
    return {path: response(frequency, weights, window) for path, weights in path_weights(cs1, cs2, cov).items()}


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def expected_dc_gain(gm, cs1, cs2, cov, readout, load, window=WINDOW):
    """Differential DC gain of each path: Gm, the window and the capacitances that share.

    Each side carries Gm/2 of the differential current. The share joins
    the path's sampling capacitor, Cov, the readout node and C_L, the last
    two starting at vcm.
    """
    if gm is None or not isinstance(gm, (int, float)) or not math.isfinite(gm) or gm <= 0:
        raise ModelError(f"Gm = {gm!r} must be above zero")
    for name, value in (("readout", readout), ("load", load)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} capacitance = {value!r} must be zero or above")
    weights = path_weights(cs1, cs2, cov)
    sampling = {"cs1": cs1, "cs2": cs2}
    return {path: gm * window * sum(weights[path]) / (sampling[path] + cov + readout + load)
            for path in PATHS}


def load_memory_gain(frequency, shared, load, output_period=FRAME / 2):
    """|y/x| over DC of a receiver that keeps its last sample: y[n] = (C x[n] + C_L y[n-1]) / (C + C_L)."""
    f = _frequencies(frequency)
    if not shared > 0 or not load >= 0:
        raise ModelError("the shared capacitance must be above zero and the load zero or above")
    kept = load / (shared + load)
    return np.abs((1 - kept) / (1 - kept * np.exp(-2j * np.pi * f * output_period)))
