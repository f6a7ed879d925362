"""ROTAZ measurement functions."""

import math
import re

import numpy as np


# Units are SI (seconds, volts) unless a name says otherwise (_pct: percent). Every function
# refuses input that it cannot measure (ValueError) rather than returning a guess: a figure that
# is silently zero or NaN would pass a limit it never met.
def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a finite number")
    return value


def settling_time(t, v, t0, final, band):
    """Settling time in seconds: the time after t0 from which v stays within +-band of final
    to the end of the record.

    t: sample times (s), strictly increasing; v: the signal (V) at those times; t0: the start
    (s), inside the record; final: the settled value (V); band: the half-width (V), > 0.
    The answer is the LAST exit from the band at or after t0 (an early entry followed by an
    exit does not count), linearly interpolated to the band edge between the last sample
    outside and the first sample inside; 0.0 if v is inside from t0 on.
    Raises ValueError on empty or unequal-length arrays, times that do not increase, NaNs,
    t0 outside the record, a band that is not positive, or a record that ends outside the band.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size == 0:
        raise ValueError("settling_time needs two non-empty 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"settling_time: {t.size} times but {v.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("settling_time: the record holds NaN or infinite samples")
    if t.size > 1 and not np.all(np.diff(t) > 0):
        raise ValueError("settling_time: the time array does not increase monotonically")
    t0, final, band = _finite("t0", t0), _finite("final", final), _finite("band", band)
    if band <= 0:
        raise ValueError(f"settling_time: band {band} must be positive")
    if t0 < t[0] or t0 > t[-1]:
        raise ValueError(f"settling_time: t0 = {t0} lies outside the record [{t[0]}, {t[-1]}]")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise ValueError("settling_time: the signal never settles: the record ends outside the band")
    after = np.nonzero(t >= t0)[0]
    late = after[outside[after]]
    if late.size == 0:
        return 0.0
    i = int(late[-1])  # last sample outside the band; sample i + 1 is inside (the last one is)
    edge = final + band if v[i] > final else final - band
    crossing = t[i] + (t[i + 1] - t[i]) * (v[i] - edge) / (v[i] - v[i + 1])
    return float(crossing - t0)


def gain_from_two(vin1, vout1, vin2, vout2):
    """Slope (V/V) of the line through two conversions (vin1, vout1) and (vin2, vout2), inputs
    and outputs in volts. Raises ValueError for equal inputs or a non-finite value."""
    vin1, vout1 = _finite("vin1", vin1), _finite("vout1", vout1)
    vin2, vout2 = _finite("vin2", vin2), _finite("vout2", vout2)
    if vin2 == vin1:
        raise ValueError("gain_from_two: the two inputs are equal, so they give no slope")
    return (vout2 - vout1) / (vin2 - vin1)


def offset_input_referred(vout, vin, vref, gain=8.0):
    """Input-referred offset (V) of one conversion: (vout - vref) / gain - vin, with vout the
    output (V), vin the differential input (V), vref the output zero level (V)."""
    gain = _finite("gain", gain)
    if gain == 0:
        raise ValueError("offset_input_referred: gain is zero")
    return (_finite("vout", vout) - _finite("vref", vref)) / gain - _finite("vin", vin)


def gain_error_pct(slope, ideal=8.0):
    """Gain error in percent: 100 x (slope / ideal - 1). A slope of the wrong sign gives about
    -200 %, never a small number."""
    ideal = _finite("ideal", ideal)
    if ideal == 0:
        raise ValueError("gain_error_pct: the ideal gain is zero")
    return 100.0 * (_finite("slope", slope) / ideal - 1.0)


def worst(values, key=abs):
    """The value with the largest key(value) (by default the largest magnitude). On a tie the
    first such value in the input's order is returned, so the answer is deterministic.
    Raises ValueError on an empty input or a key that is NaN."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    best, best_key = None, None
    for value in values:
        k = key(value)
        if isinstance(k, float) and math.isnan(k):
            raise ValueError(f"worst: the key of {value!r} is NaN")
        if best_key is None or k > best_key:
            best, best_key = value, k
    return best


_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\b.*failed!", re.I)
_MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+([A-Za-z_]\w*)", re.I)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_figures(text, expect=()):
    """Figures of ngspice output: the lines `name = number` (as .meas and print write them,
    maybe followed by `at=`, `from=` ... words) as {name (lower case): float}. A line with
    other words after the number (ngspice's 'Stack = 0 bytes.') is no figure.

    A line `name = failed`, a `.meas ... name ... failed!` line, an `Error: measure name` line,
    or a value that is not a plain number (nan, inf, garbled text) raises ValueError for that
    name: a measure that failed is never read as zero. Each name in expect must be present
    (else ValueError). A name printed twice keeps its last value.
    """
    figures, bad = {}, []
    for line in text.splitlines():
        for pattern in (_FAILED, _MEAS_ERROR):
            match = pattern.match(line)
            if match:
                bad.append(f"{match[1].lower()} (measure failed)")
        match = _LINE.match(line)
        if not match:
            continue
        name, word, rest = match[1].lower(), match[2], match[3].strip()
        if rest and not re.match(r"[A-Za-z_]\w*\s*=", rest):
            continue  # a statistics line such as 'Stack = 0 bytes.': no figure
        if not _NUMBER.fullmatch(word):
            bad.append(f"{name} = {word}")
            continue
        value = float(word)
        if not math.isfinite(value):
            bad.append(f"{name} = {word}")
            continue
        figures[name] = value
    if bad:
        raise ValueError("read_figures: no number for " + ", ".join(bad))
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise ValueError("read_figures: missing " + ", ".join(missing))
    return figures
