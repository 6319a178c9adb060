"""Figures of merit of a converter from its power, SNDR and sample rate."""

import math


class MeritError(ValueError):
    pass


def _checked(power_w, sndr_db, rate_hz):
    for name, value in (("power", power_w), ("SNDR", sndr_db), ("sample rate", rate_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeritError(f"{name} is {value!r}, not a finite number")
    if power_w <= 0:
        raise MeritError(f"power of {power_w} W")
    if rate_hz <= 0:
        raise MeritError(f"sample rate of {rate_hz} Hz")


def enob(sndr_db):
    """Effective number of bits, (SNDR - 1.76) / 6.02."""
    return (sndr_db - 1.76) / 6.02


def walden_j(power_w, sndr_db, rate_hz):
    """Walden figure of merit P / (2^ENOB f_s): energy per conversion step in J."""
    _checked(power_w, sndr_db, rate_hz)
    return power_w / (2 ** enob(sndr_db) * rate_hz)


def schreier_db(power_w, sndr_db, rate_hz):
    """Schreier figure of merit SNDR + 10 log10((f_s / 2) / P) in dB, over the Nyquist band."""
    _checked(power_w, sndr_db, rate_hz)
    return sndr_db + 10 * math.log10(rate_hz / 2 / power_w)
