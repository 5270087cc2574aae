# ------------------------------------------------------------------------------
# passband.py    model agreement and output memory figures
# ------------------------------------------------------------------------------

import math

import numpy as np

from ..model.closed_form import ideal_gain

AGREEMENT_BAND = 80e6       # Hz, the top of the model_agreement row
STEP_OUTPUT = 2             # the output after a step that the memory row reads


class PassbandError(ValueError):
    pass


def model_error_db(frequencies, gains):
    """Largest |measured - ideal| in dB from DC to 80 MHz, both over their own DC gain.

    GAINS are the measured magnitudes over the measured DC gain at
    FREQUENCIES. The reference is the ideal closed form alone, so no reset
    residue, leak, Cp or asymmetry of the circuit can enter it.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or not len(frequencies):
        raise PassbandError("model agreement needs one measured gain for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise PassbandError("a frequency or a measured gain is not a number")
    if np.any(frequencies < 0) or np.any(frequencies > AGREEMENT_BAND):
        raise PassbandError(f"a frequency lies outside DC to {AGREEMENT_BAND / 1e6:g} MHz")
    if np.any(gains <= 0):
        raise PassbandError("a measured gain is not above zero")
    gaps = 20 * np.log10(gains) - 20 * np.log10(ideal_gain(frequencies))
    return float(np.max(np.abs(gaps)))


def memory_pct(outputs, settled):
    """Shortfall in % of the second output after a differential step from its settled value.

    OUTPUTS are the outputs that follow the step, in order, the first
    holding part of the step; SETTLED is the value they settle to.
    """
    if len(outputs) < STEP_OUTPUT:
        raise PassbandError(f"{len(outputs)} outputs after the step, the memory row reads output {STEP_OUTPUT}")
    values = [float(value) for value in outputs[:STEP_OUTPUT]] + [float(settled)]
    if not all(math.isfinite(value) for value in values):
        raise PassbandError("an output of the step is not a number")
    if settled == 0:
        raise PassbandError("the step settles at zero")
    return 100.0 * (1.0 - outputs[STEP_OUTPUT - 1] / settled)
