"""ROTAZ production gain trim."""

import dataclasses
import math

from rotaz.measure import gain_from_two

GAIN_TARGET = 8.0          # nominal gain (V/V): the procedure trims this one, GAIN low
# The GAIN pin's two gains (V/V), GAIN low and high. One code serves both: gain 4 samples on Cs_a, half of Cs's
# units interleaved with the other half, with the same Cf and trim bank, so it takes the code that trims gain 8 and
# errs by gain 8's residual plus the mismatch of the ratio Cs_a : Cs (and what the OTA's finite gain and the
# held-bias coupling do differently at the same C_X). No second trim, no second code.
GAIN_TARGETS = {8: GAIN_TARGET, 4: 4.0}
CODE_MIN, CODE_MAX = 0, 31  # 5-bit trim
STEP_PCT = 0.25            # the bank's step in percent of gain; the quantisation is half of it either way
# Input-referred rms noise of one conversion (uV): the model's noise at its worst corner, ff_hot (model.noise_uv,
# `signoff sim signoff/rotaz.toml model --corner tt,ss_cold,ff_hot`, 2026-12-26, commit 028fcd7, OTA and bias
# extracted; an estimate from .noise and kT/C). Each conversion on silicon carries it; a simulated one has none.
NOISE_UV_MODEL = 118.5
# Conversions averaged per measured point on silicon: the least power of two for which three sigma of the
# slope's noise stays within half a trim step (n_avg_for_noise). Over 400 dice of the model with this noise
# (make model-trim, 2026-12-26, the step 3 of commit 2dbfdf5) the worst trimmed gain error was 0.51 % at N = 1,
# 0.22 % at N = 16 and 0.16 % at N = 32, where 99.7 % of the dice were within 0.104 %, the quantisation's alone
# (the noiseless procedure's worst); doc/model.md.
N_DEFAULT = 32


@dataclasses.dataclass
class TrimResult:
    """What the procedure found.

    code: the chosen trim code; slope: its measured slope (V/V); slopes: {code: measured
    slope} of every code measured (the two ends and the checked codes); code_interp: the
    interpolated (fractional) code where 1/G = 1/8; conversions: the number of conversions
    made; step_pct: the expected gain step per code in percent of gain, from the two ends
    (the quantisation is +-step_pct / 2); n_avg: conversions averaged per point."""

    code: int
    slope: float
    slopes: dict
    code_interp: float
    conversions: int
    step_pct: float
    n_avg: int


def n_avg_for_noise(noise_uv, vlo=0.010, vhi=0.090, step_pct=STEP_PCT, k_sigma=3.0):
    """The least power of two N of conversions averaged per point for which k_sigma times the rms noise of the
    slope, sqrt(2) noise / (sqrt(N) (vhi - vlo)) in percent of the gain, stays within half a trim step: the
    noise then moves the chosen code by no more than the quantisation does. noise_uv: input-referred rms noise
    of one conversion (uV); vlo, vhi: the two inputs (V)."""
    noise = float(noise_uv)
    if not (math.isfinite(noise) and noise >= 0) or not vhi > vlo or not step_pct > 0 or not k_sigma > 0:
        raise ValueError(f"n_avg_for_noise: noise {noise_uv!r} uV, inputs {vlo}..{vhi} V, step {step_pct} %")
    sigma_one_pct = 100 * math.sqrt(2) * noise * 1e-6 / (vhi - vlo)   # slope noise over the slope, one conversion
    n = 1
    while k_sigma * sigma_one_pct / math.sqrt(n) > step_pct / 2:
        n *= 2
    return n


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is not an integer in {CODE_MIN}..{CODE_MAX}")
    return code


def _slopes(convert_many, codes, n_avg, vlo, vhi):
    """Measure each code at vlo and vhi, n_avg conversions a point, in ONE call of
    convert_many (so a bench can put them in one transient). Returns {code: slope}."""
    pairs = [(code, vin) for code in codes for vin in (vlo, vhi) for _ in range(n_avg)]
    outs = list(convert_many(pairs))
    if len(outs) != len(pairs):
        raise ValueError(f"convert_many returned {len(outs)} outputs for {len(pairs)} conversions")
    slopes = {}
    for i, code in enumerate(codes):
        block = outs[2 * i * n_avg: 2 * (i + 1) * n_avg]
        values = [float(v) for v in block]
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"a conversion at code {code} returned a non-finite output")
        lo = sum(values[:n_avg]) / n_avg
        hi = sum(values[n_avg:]) / n_avg
        slope = gain_from_two(vlo, lo, vhi, hi)
        if not slope > 0:
            raise ValueError(f"slope {slope:.6g} at code {code} has the wrong sign (the amplifier is non-inverting)")
        slopes[code] = slope
    return slopes


def trim_batched(convert_many, n_avg=N_DEFAULT, vlo=0.010, vhi=0.090, codes=(CODE_MIN, CODE_MAX)):
    """Run the trim procedure with a batch converter. A die is trimmed at 27 C and 1.8 V in gain 8 (GAIN low)
    and the code is then held over supply and temperature, and for gain 4 too (GAIN high: one code serves both
    gains, see GAIN_TARGETS), as a tester does:
      1. at codes 0 and 31 measure vlo and vhi, each point the mean of n_avg conversions;
      2. interpolate the code at which 1/G = 1/8 (1/G is linear in the feedback capacitance, so in the code;
         a higher code adds feedback capacitance through the bridge and lowers the gain), take the nearest;
      3. measure that code and its neighbour on the side of the interpolated code (clipped to 0..31) the same
         way; while every slope measured in this step lies on one side of 8, measure the next code towards 8
         (up while all are above 8, down while all are below), until two slopes straddle 8 or the range ends;
         keep the slope nearest 8.
    Since the gain falls with the code, the code whose slope is nearest 8 lies at the crossing that step 3
    brackets: the result is the nearest of all codes, as with the earlier check of both neighbours whenever the
    best code lay next to the interpolated one, and in 2 codes rather than 3.

    convert_many(list of (code, vin_volts)) -> list of vout_volts, one per pair, in order.
    n_avg: conversions averaged per point; vlo, vhi: the two inputs (V); codes: the two codes
    measured first (default 0 and 31). At least two calls are made: the two end codes, then the
    chosen code with its neighbour, then one call per further code. Returns a TrimResult.
    Raises ValueError on bad arguments, a slope of the wrong sign, or 1/G that does not
    rise with the code.
    """
    if isinstance(n_avg, bool) or not isinstance(n_avg, int) or n_avg < 1:
        raise ValueError(f"n_avg {n_avg!r} must be a positive integer")
    if not (math.isfinite(vlo) and math.isfinite(vhi) and vhi > vlo):
        raise ValueError(f"inputs vlo = {vlo}, vhi = {vhi}: need finite vlo < vhi")
    if len(codes) != 2:
        raise ValueError(f"codes {codes!r}: need two codes")
    c_a, c_b = (_check_code(c) for c in codes)
    if c_a >= c_b:
        raise ValueError(f"codes {codes!r}: need the lower first, and two different codes")

    ends = _slopes(convert_many, (c_a, c_b), n_avg, vlo, vhi)
    inv_a, inv_b = 1.0 / ends[c_a], 1.0 / ends[c_b]
    if not inv_b > inv_a:
        raise ValueError(f"1/G does not rise with the code: 1/G({c_a}) = {inv_a:.6g}, 1/G({c_b}) = {inv_b:.6g} "
                         "(a higher code adds feedback capacitance and must lower the gain)")
    per_code = (inv_b - inv_a) / (c_b - c_a)
    code_interp = c_a + (1.0 / GAIN_TARGET - inv_a) / per_code
    nearest = min(CODE_MAX, max(CODE_MIN, math.floor(code_interp + 0.5)))
    step_pct = 100.0 * GAIN_TARGET * per_code  # d(ln G)/d(code) at G = 8, in percent

    side = 1 if code_interp >= nearest else -1
    first = sorted({nearest, min(CODE_MAX, max(CODE_MIN, nearest + side))})
    near = _slopes(convert_many, first, n_avg, vlo, vhi)
    while True:
        low, high = min(near), max(near)
        if all(g > GAIN_TARGET for g in near.values()) and high < CODE_MAX:
            near.update(_slopes(convert_many, (high + 1,), n_avg, vlo, vhi))   # all too high: a higher code
        elif all(g < GAIN_TARGET for g in near.values()) and low > CODE_MIN:
            near.update(_slopes(convert_many, (low - 1,), n_avg, vlo, vhi))    # all too low: a lower code
        else:
            break
    checked = sorted(near)
    # Nearest slope to 8; on a tie the interpolated pick, then the lower code.
    code = min(checked, key=lambda c: (abs(near[c] - GAIN_TARGET), c != nearest, c))
    slopes = dict(ends)
    slopes.update(near)
    conversions = 2 * n_avg * (2 + len(checked))
    return TrimResult(code=code, slope=near[code], slopes=slopes, code_interp=code_interp,
                      conversions=conversions, step_pct=step_pct, n_avg=n_avg)


def trim(convert, n_avg=N_DEFAULT, vlo=0.010, vhi=0.090, codes=(CODE_MIN, CODE_MAX)):
    """Run the trim procedure with a one-conversion function convert(code, vin_volts) ->
    vout_volts (on silicon: the tester sets TRIM and the input and reads the ADC).
    Arguments and result as trim_batched."""
    return trim_batched(lambda pairs: [convert(code, vin) for code, vin in pairs],
                        n_avg=n_avg, vlo=vlo, vhi=vhi, codes=codes)
