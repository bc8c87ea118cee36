# ----------------------------------------------------------------------------
# model.py   error-and-noise model of the column
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from felsa.search import BITS, CODES, search_table

KELVIN        = 273.15
TRIM_TEMP     = 27.0
BIAS_V        = 0.5
BOLOMETER_OHM = 290e3
TCR_PER_K     = -0.023
MAIN_RATIO    = 0.92
LEG_RATIOS    = tuple(0.01 * (1 << bit) for bit in range(BITS))


@dataclass
class Parameters:
    """One column's parameters, as its block benches measure them."""

    mirror_ratio:       float
    leg_weights:        tuple
    offset_active_v:    float
    drift_active_v_k:   float
    offset_blind_v:     float
    drift_blind_v_k:    float
    cint_f:             float = math.nan
    noise_a:            dict = field(default_factory=dict)

    def __post_init__(self):
        self.leg_weights = tuple(float(weight) for weight in self.leg_weights)
        if len(self.leg_weights) != BITS:
            raise ValueError("need %d leg weights, not %d" % (BITS, len(self.leg_weights)))
        numbers = [self.mirror_ratio, *self.leg_weights, self.offset_active_v, self.drift_active_v_k,
                   self.offset_blind_v, self.drift_blind_v_k]
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError("a model parameter is not finite: %r" % (numbers,))
        if not 0.5 < self.mirror_ratio < 1.5:
            raise ValueError("mirror ratio %g is not near %g" % (self.mirror_ratio, MAIN_RATIO))


# ----------------------------------------------------------------------------
# Bolometers and bias loops
# ----------------------------------------------------------------------------

def bolometer_resistance(temp, ratio=1.0):
    """R(T) of the bench bolometer, times Ra / Rb for the active one."""
    return ratio * BOLOMETER_OHM * math.exp(TCR_PER_K * (temp - TRIM_TEMP))


def loop_offset(offset_v, drift_v_k, temp):
    """Bias error of one loop, its offset at 27 C plus a linear drift."""
    return offset_v + drift_v_k * (temp - TRIM_TEMP)


def bolometer_current(offset_v, resistance):
    return (BIAS_V - offset_v) / resistance


# ----------------------------------------------------------------------------
# Mirror and trim DAC
# ----------------------------------------------------------------------------

def mismatch_scale(temp):
    """A threshold mismatch moves a weak-inversion current by dVt / (n UT),
    so its share of the ratio goes as 1/T from the trim temperature."""
    return (TRIM_TEMP + KELVIN) / (temp + KELVIN)


def scaled(nominal, measured, temp):
    """A ratio measured at 27 C, its departure from nominal taken to temp."""
    return nominal + (measured - nominal) * mismatch_scale(temp)


def mirror_ratio(parameters, temp):
    return scaled(MAIN_RATIO, parameters.mirror_ratio, temp)


def leg_weights(parameters, temp):
    return [scaled(nominal, weight, temp) for nominal, weight in zip(LEG_RATIOS, parameters.leg_weights)]


def skim_ratio(parameters, code, temp):
    """Skimmed current over the blind current: main output plus the legs on."""
    if not 0 <= code < CODES:
        raise ValueError("code %r is outside 0 to %d" % (code, CODES - 1))
    legs = leg_weights(parameters, temp)
    return mirror_ratio(parameters, temp) + sum(legs[bit] for bit in range(BITS) if code >> bit & 1)


# ----------------------------------------------------------------------------
# Residual and trim
# ----------------------------------------------------------------------------

def currents(parameters, ratio, temp):
    """Active and blind bolometer currents, for Ra = ratio Rb."""
    active = bolometer_current(loop_offset(parameters.offset_active_v, parameters.drift_active_v_k, temp),
                               bolometer_resistance(temp, ratio))
    blind = bolometer_current(loop_offset(parameters.offset_blind_v, parameters.drift_blind_v_k, temp),
                              bolometer_resistance(temp))
    return active, blind


def residual_pct(parameters, ratio, code, temp):
    """i_a - (main + code legs) i_b, in % of i_b. One LSB is 1 % of i_b, so
    the same number is the residual in LSB."""
    active, blind = currents(parameters, ratio, temp)
    return 100 * (active / blind - skim_ratio(parameters, code, temp))


def trim_code(parameters, ratio, temp=TRIM_TEMP):
    """The tester's search run on the model's own residuals."""
    return search_table([residual_pct(parameters, ratio, code, temp) for code in range(CODES)]).kept


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_rms(contributions):
    """Total of uncorrelated contributions, each an rms value."""
    values = list(contributions.values()) if isinstance(contributions, dict) else list(contributions)
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError("noise contributions must be finite and not negative: %r" % (values,))
    return math.sqrt(sum(value * value for value in values))


def noise_shares(contributions):
    """Each contribution's share of the total noise power."""
    total = noise_rms(contributions) ** 2
    if total == 0:
        raise ValueError("no noise to share")
    return {name: value * value / total for name, value in contributions.items()}
