"""DNL, INL and missing codes from the code histogram of a slow ramp."""

from dataclasses import dataclass

import numpy as np

BITS = 10
# hits per judged code on average, so that one hit is a sixteenth of an LSB
FEWEST_HITS = 16


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: int

    @property
    def peak_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_dnl_code(self):
        return int(self.codes[np.argmax(np.abs(self.dnl))])

    @property
    def peak_inl(self):
        return float(np.max(np.abs(self.inl)))


def checked_codes(record, bits=BITS):
    """The record as integers from 0 to 2^bits - 1; text, NaN, fractions and codes out of range raise."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"the record is not numeric: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise LinearityError(f"the record holds {values.size} codes in {values.ndim} dimensions, not a list of codes")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a code is not finite")
    fractional = values != np.round(values)
    if np.any(fractional):
        raise LinearityError(f"code {values[fractional][0]} is not an integer")
    outside = (values < 0) | (values > 2**bits - 1)
    if np.any(outside):
        raise LinearityError(f"code {values[outside][0]:.0f} lies outside 0 to {2**bits - 1}")
    return values.astype(int)


def histogram_linearity(record, top, bits=BITS):
    """Linearity of codes 1 to top from a ramp that runs past both ends of that range.

    DNL is each code's hit count over the average of codes 1 to top, less one, so it is
    in LSB of the average code width. INL is the running sum of DNL, the error of each
    code's upper transition from the line through the first and last transitions.
    Codes above top lie outside the converter's range and are not counted as missing.
    """
    found = checked_codes(record, bits)
    if not 1 < top < 2**bits - 1:
        raise LinearityError(f"the last judged code {top} leaves no code above it below {2**bits - 1}")
    judged = top
    if len(found) < FEWEST_HITS * judged:
        raise LinearityError(f"{len(found)} codes are too few for {judged} judged codes, "
                             f"{FEWEST_HITS * judged} are needed")
    hits = np.bincount(found, minlength=2**bits)
    if hits[0] == 0 or hits[top + 1 :].sum() == 0:
        raise LinearityError(f"the ramp does not run past both ends of codes 1 to {top}")
    inside = hits[1 : top + 1].astype(float)
    dnl = inside / inside.mean() - 1
    return Linearity(np.arange(1, top + 1), dnl, np.cumsum(dnl), int(np.count_nonzero(inside == 0)))
