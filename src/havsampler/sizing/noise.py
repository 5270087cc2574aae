# ------------------------------------------------------------------------------
# noise.py    sampled noise budget and unit capacitor choice
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import pdk
from .gmid import BOLTZMANN, KELVIN

WINDOW = 2e-9               # s, one integration slot
UNIT_SIDE = 14.09           # um, square cap_cmim unit of the filter array
UNITS_MAX = 6               # more units per group hide a missing unit from the alias row

# The filter array mirrors every group through its centre, and with six groups no
# group can take the single centre place, so each group holds an even unit count.
UNITS_STEP = 2
LEAK_TIME = 4e-9            # s, the two slots Cs1 integrates before it shares
LEAK_MAX = 0.007            # fraction of the charge lost through the output resistance over LEAK_TIME
RECEIVER = 0.5e-12          # F, the receiver's sampling capacitance per side at its largest

# Integration may use only this part of the output swing; the rest is kept for the
# common-mode error, the pair offset and the charge that Cp carries into the next window.
SWING_USE = 0.8

# gm output node (the stage, three integration switches and their wiring) over one
# capacitor; Cp carries each window's last voltage into the next window
CP_MAX = 0.05

# capacitor corner: area capacitance scale of cap_cmim (the kit keeps the perimeter term)
CAPACITOR_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


class NoiseError(ValueError):
    pass


def _positive(label, value, zero=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{label} is missing or not a number")
    if value < 0 or (value == 0 and not zero):
        raise NoiseError(f"{label} = {value} must be above zero")
    return float(value)


def positive(label, value):
    return _positive(label, value)


def kelvin(celsius):
    if celsius is None or isinstance(celsius, bool) or not isinstance(celsius, (int, float)) \
            or not math.isfinite(celsius):
        raise NoiseError("temperature is missing or not a number")
    return _positive("absolute temperature", celsius + KELVIN)


def kt_over_c(capacitance, celsius):
    """rms voltage of kT/C."""
    return math.sqrt(BOLTZMANN * kelvin(celsius) / _positive("capacitance", capacitance))


# ------------------------------------------------------------------------------
# Terms, each the variance of one output in V2
# ------------------------------------------------------------------------------

def integration(gm, factor, capacitance, celsius, window=WINDOW):
    """Windows of weight 1/2, 1 and 1/2 of one side's noise current 4 k T factor gm on the shared 2 Cs.

    This is equation 3.8 of the thesis "Reduced Area Discrete-Time Down-Sampling Filter Embedded
    With Windowed Integration Samplers" (Section III.C), whose single-ended model has one noise
    current into one capacitor. Each side of the differential stage carries its own devices, so the
    differential output holds this term twice.
    """
    gm, factor = _positive("gm", gm), _positive("noise factor", factor)
    window, capacitance = _positive("window", window), _positive("capacitance", capacitance)
    return 0.75 * BOLTZMANN * kelvin(celsius) * factor * gm * window / capacitance ** 2


def reset(capacitance, celsius):
    """Resets of Cs1 and Cov and the two splits that follow them."""
    return BOLTZMANN * kelvin(celsius) / (2 * _positive("capacitance", capacitance))


def readout(readout_capacitance, load, capacitance, celsius):
    """Reset charge of the readout node and of the receiver's load, shared with 2 Cs."""
    readout_capacitance = _positive("readout capacitance", readout_capacitance, zero=True)
    load = _positive("receiver load", load, zero=True)
    capacitance = _positive("capacitance", capacitance)
    return BOLTZMANN * kelvin(celsius) * (readout_capacitance + load) / (2 * capacitance) ** 2


def receiver(load, celsius):
    """kT/C_L that the receiver takes with its sample when strobe falls."""
    return BOLTZMANN * kelvin(celsius) / _positive("receiver load", load)


def gain(gain):
    """Share gain, readout voltage over the voltage of Cs1 and Cov before the share."""
    gain = _positive("share gain", gain)
    if gain > 1:
        raise NoiseError(f"share gain {gain} is above one")
    return gain


@dataclass(frozen=True)
class Budget:
    """Terms in V2 differential at the shared capacitors, where charge balance leaves every term of the
    sampler in the same ratio to the signal as on the readout node; the receiver's own term is added
    on the readout node."""
    integration: float
    reset: float
    readout: float
    signal: float           # V peak differential
    capacitance: float
    receiver: float = None  # V2 differential on the readout node
    gain: float = None

    @property
    def total(self):
        return self.integration + self.reset + self.readout

    @property
    def rms(self):
        return math.sqrt(self.total)

    @property
    def snr_db(self):
        return 20 * math.log10(self.signal / math.sqrt(2) / self.rms)

    def _received(self):
        if self.gain is None or self.receiver is None:
            raise NoiseError("the budget holds no share gain or receiver load")
        return self.gain

    @property
    def snr_receiver_db(self):
        gain = self._received()
        return 20 * math.log10(gain * self.signal / math.sqrt(2) / math.sqrt(gain ** 2 * self.total + self.receiver))

    def record(self):
        """Figures on the readout node when the share gain is known, else at the shared capacitors."""
        scale = 1.0 if self.gain is None else self.gain
        figures = {"cs_ff": self.capacitance * 1e15, "integration_uv": scale * math.sqrt(self.integration) * 1e6,
                   "reset_uv": scale * math.sqrt(self.reset) * 1e6, "readout_uv": scale * math.sqrt(self.readout) * 1e6,
                   "total_uv": scale * self.rms * 1e6, "signal_mv": scale * self.signal * 1e3,
                   "snr_db": self.snr_db}
        if self.gain is not None:
            figures.update(share_gain=self.gain, receiver_uv=math.sqrt(self.receiver) * 1e6,
                           snr_receiver_db=self.snr_receiver_db)
        return figures


def budget(gm, factor, capacitance, celsius, amplitude, readout_capacitance, load=RECEIVER, share_gain=None,
           window=WINDOW):
    """Differential noise of one output sample: both sides' terms summed.

    CAPACITANCE is one capacitor as drawn with its switches, READOUT_CAPACITANCE the readout node's own
    and LOAD the receiver's; with SHARE_GAIN the receiver's kT/C_L is added on the readout node.
    """
    amplitude = _positive("amplitude", amplitude)
    capacitance = _positive("capacitance", capacitance)
    figures = {}
    if share_gain is not None:
        figures = {"gain": gain(share_gain), "receiver": 2 * receiver(load, celsius)}
    return Budget(integration=2 * integration(gm, factor, capacitance, celsius, window),
                  reset=2 * reset(capacitance, celsius),
                  readout=2 * readout(readout_capacitance, load, capacitance, celsius),
                  signal=gm * amplitude * window / capacitance,
                  capacitance=capacitance, **figures)


def worst_cp(ratios):
    """(corner, ratio) of the largest Cp over Cs."""
    if not ratios:
        raise NoiseError("no Cp ratios to pick the largest from")
    for corner, ratio in ratios.items():
        _positive(f"{corner}: Cp over Cs", ratio)
    corner = max(sorted(ratios), key=lambda name: ratios[name])
    return corner, ratios[corner]


def cp_missed(ratio, limit=CP_MAX):
    return _positive("Cp over Cs", ratio) > limit


# ------------------------------------------------------------------------------
# Unit capacitor
# ------------------------------------------------------------------------------

def unit_capacitance(side=UNIT_SIDE, corner="typ"):
    if corner not in CAPACITOR_SCALE:
        raise NoiseError(f"capacitor corner {corner!r} is not one of {', '.join(CAPACITOR_SCALE)}")
    side = _positive("unit side", side) * 1e-6
    return CAPACITOR_SCALE[corner] * pdk.CMIM_AREA_CAP * side * side + pdk.CMIM_PERIMETER_CAP * 4 * side


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise NoiseError(f"{units} units: a group needs a whole number of units, at least one")
    if units > UNITS_MAX:
        raise NoiseError(f"{units} units per group: above {UNITS_MAX}, one missing unit no longer fails "
                         f"the alias row clearly")
    if units % UNITS_STEP:
        raise NoiseError(f"{units} units per group: the common-centroid array of six groups needs an even count")
    return units


def swing(peak_current, capacitance, window=WINDOW):
    """Largest excursion of one output: half a window on 2 Cs, then a whole window on Cs alone."""
    return 1.5 * _positive("peak current", peak_current) * _positive("window", window) \
        / _positive("capacitance", capacitance)


def leak(rout, capacitance, time=LEAK_TIME):
    """Fraction of the integrated charge lost through one output's resistance."""
    return _positive("time", time) / (_positive("output resistance", rout) * _positive("capacitance", capacitance))


def choose_units(peak_current, rout, swing_max, side=UNIT_SIDE):
    """Fewest units (an even count) whose best-case capacitance keeps the swing (SWING_USE of it) and the leak within limits.

    Fewer units give a higher SNR: the integration term keeps its ratio to the signal as Cs changes,
    while the kT/C terms fall only as 1/Cs against a signal that falls as 1/Cs.
    """
    swing_max = _positive("swing limit", swing_max)
    for units in range(UNITS_STEP, UNITS_MAX + 1, UNITS_STEP):
        capacitance = units * unit_capacitance(side, "bcs")
        if swing(peak_current, capacitance) <= SWING_USE * swing_max and leak(rout, capacitance) <= LEAK_MAX:
            return check_units(units)
    capacitance = UNITS_MAX * unit_capacitance(side, "bcs")
    raise NoiseError(f"{UNITS_MAX} units of {side} um still swing {swing(peak_current, capacitance) * 1e3:.1f} mV "
                     f"or leak {100 * leak(rout, capacitance):.2f} %")
