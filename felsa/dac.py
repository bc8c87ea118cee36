# ----------------------------------------------------------------------------
# dac.py   trim DAC figures from operating points at every code
# ----------------------------------------------------------------------------
import numpy as np

BITS = 4
CODES = 2 ** BITS
UNIT = 0.01  # one mirror unit, share of the blind current


def applied_codes(levels, supply):
    """Code on the pins at each step, from pin voltages given MSB first.

    Every pin must sit within 10 % of a rail.
    """
    levels = np.asarray(levels, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != BITS or supply.shape != levels.shape[:1]:
        raise ValueError("need %d pin levels and a supply at every step" % BITS)
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(supply)) and np.all(supply > 0)):
        raise ValueError("pin levels and supply must be finite, the supply positive")
    share = levels / supply[:, None]
    if np.any((share > 0.1) & (share < 0.9)):
        raise ValueError("a code pin sits between the rails")
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (share > 0.5).astype(int) @ weights


def dac_figures(codes, skim, blind):
    """LSB (% of the blind current), largest |DNL| (LSB), monotonicity and
    the weight of each leg in mirror units, from the skimmed and blind
    currents at each applied code. Every code must appear exactly once.
    """
    codes = np.asarray(codes)
    skim = np.asarray(skim, dtype=float)
    blind = np.asarray(blind, dtype=float)
    if not (codes.shape == skim.shape == blind.shape) or codes.ndim != 1:
        raise ValueError("codes and currents must be vectors of equal length")
    if sorted(codes.tolist()) != list(range(CODES)):
        raise ValueError("need every code from 0 to %d exactly once" % (CODES - 1))
    if not (np.all(np.isfinite(skim)) and np.all(np.isfinite(blind))) or np.any(blind <= 0):
        raise ValueError("currents must be finite and the blind current positive")

    order = np.argsort(codes)
    share = skim[order] / blind[order]
    lsb = (share[-1] - share[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the skim does not rise from code 0 to code %d" % (CODES - 1))

    steps = np.diff(share)
    dnl = steps / lsb - 1
    legs = (share[2 ** np.arange(BITS)] - share[0]) / UNIT
    return {
        "lsb_pct": 100 * lsb,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "monotonic": int(np.all(steps > 0)),
        "dnl_lsb": dnl,
        "leg_units": legs,
    }
