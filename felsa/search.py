# ----------------------------------------------------------------------------
# search.py   tester's successive approximation on the trim code
# ----------------------------------------------------------------------------
import math

BITS     = 4
CODES    = 1 << BITS
LSB_PART = 0.01


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError("%s is not a number: %r" % (what, value)) from error
    if not math.isfinite(number):
        raise ValueError("%s is not finite: %r" % (what, value))
    return number


def residual_lsb(residual, blind):
    """Residual current in trim LSB, one LSB being 1 % of the blind current."""
    residual = _number(residual, "residual")
    blind = _number(blind, "blind current")
    if blind <= 0:
        raise ValueError("blind current must be positive, not %g" % blind)
    return residual / (LSB_PART * blind)


def worst(values):
    """The value of largest magnitude, sign kept; the first one on a tie."""
    numbers = [_number(value, "value") for value in values]
    if not numbers:
        raise ValueError("no values to compare")
    return max(numbers, key=abs)


class Search:
    """Successive approximation fed one measurement at a time. The residual
    may be in any unit that keeps its sign and scale, such as the fall of vout
    over a fixed integration.
    """

    def __init__(self):
        self.code = 0
        self.decisions = []
        self._bit = BITS - 1
        self._pair = []
        self.kept = None

    @property
    def trial(self):
        """Code to load and measure next, or None once the search is over."""
        if self.kept is not None:
            return None
        if self._bit >= 0:
            return self.code | 1 << self._bit
        return self.code + len(self._pair)

    def record(self, residual):
        trial = self.trial
        if trial is None:
            raise ValueError("the search is over, code %d was kept" % self.kept)
        residual = _number(residual, "residual at code %d" % trial)

        # one bit
        if self._bit >= 0:
            keep = residual > 0
            if keep:
                self.code = trial
            self.decisions.append((trial, residual, keep))
            self._bit -= 1
            if self._bit < 0 and self.code == CODES - 1:
                self.kept = self.code
            return

        # result against the next code up, a tie keeps the lower code
        self._pair.append(residual)
        if len(self._pair) == 2:
            upper = abs(self._pair[1]) < abs(self._pair[0])
            self.kept = self.code + upper
            self.decisions.append((self.code, self._pair[0], not upper))
            self.decisions.append((self.code + 1, self._pair[1], upper))


def search_table(residuals):
    """Search over a table of the residual at every code, lowest code first."""
    residuals = list(residuals)
    if len(residuals) != CODES:
        raise ValueError("need the residual at all %d codes, not %d" % (CODES, len(residuals)))
    residuals = [_number(value, "residual at code %d" % code) for code, value in enumerate(residuals)]
    tester = Search()
    while tester.trial is not None:
        tester.record(residuals[tester.trial])
    return tester
