"""Tests of the production trim procedure."""

# On synthetic dice whose gain is G(code) = Cs / (Cf0 + units(code) x step).

import math

import numpy as np
import pytest

from rotaz.trim import N_DEFAULT, NOISE_UV_MODEL, n_avg_for_noise, trim, trim_batched

VREF = 0.4
CF0 = 0.425e-12       # feedback capacitance at code 0 (F)
STEP = 1.07e-15       # feedback capacitance per code (F): 0.25 % of Cf at code 16


def linear_die(best, frac=0.3):
    """A die whose exact gain 8 lies at code best + frac: best is the nearest code, whatever
    side the gain error is on (frac < 0.5). best may lie outside 0..31 for the edge cases."""
    cs = 8.0 * (CF0 + (best + frac) * STEP)
    return lambda code: cs / (CF0 + code * STEP)


def convert_of(gain, offset=0.2e-3):
    """One noiseless conversion: OUT = VREF + G (vin + input offset)."""
    return lambda code, vin: VREF + gain(code) * (vin + offset)


def true_best(gain):
    return min(range(32), key=lambda c: abs(gain(c) - 8.0))


@pytest.mark.parametrize("best", [9, 16, 23])
def test_known_best_code_both_directions(best):
    # best 9: gain low at code 16 (fewer Cf units needed); best 23: gain high at code 16
    gain = linear_die(best)
    r = trim(convert_of(gain), n_avg=1)
    assert r.code == best == true_best(gain)
    assert r.code_interp == pytest.approx(best + 0.3, abs=1e-6)
    assert r.slope == pytest.approx(gain(best), rel=1e-9)
    assert r.slopes[0] > r.slopes[31]          # higher code lowers the gain
    assert r.conversions == 2 * (2 + 2)        # the ends, then the nearest code and one neighbour
    assert set(r.slopes) == {0, 31, best, best + 1}   # frac 0.3: the neighbour above
    assert r.step_pct == pytest.approx(100 * STEP / (CF0 + (best + 0.3) * STEP), rel=0.02)


@pytest.mark.parametrize("best, expected, measured, codes_in_step_3", [
    (-3, 0, {0, 31}, 1),       # interpolated -2.8: code 0 again, already below 8, nothing lower to try
    (0, 0, {0, 1, 31}, 2),     # interpolated 0.2: 0 and 1 straddle 8
    (31, 31, {0, 31}, 1),      # interpolated 31.2: code 31 again, still above 8, nothing higher
    (34, 31, {0, 31}, 1),
])
def test_edges(best, expected, measured, codes_in_step_3):
    gain = linear_die(best, frac=0.2)
    r = trim(convert_of(gain), n_avg=1)
    assert r.code == expected == true_best(gain)
    assert set(r.slopes) == measured
    assert r.conversions == 2 * (2 + codes_in_step_3)


def test_neighbour_check_moves_wrong_interpolation():
    # The 16-unit group is 10 % large (unit mismatch), so 1/G is not linear in code and the
    # interpolation lands on 18; code 17 is the best, and the neighbour check must find it.
    cs, cf0, s, e = 3.4e-12, 0.405e-12, 0.425e-12 * 0.0025, 0.10

    def gain(code):
        units = sum(((code >> b) & 1) * (1 << b) * (1 + (e if b == 4 else 0)) for b in range(5))
        return cs / (cf0 + units * s)

    r = trim(convert_of(gain), n_avg=1)
    assert math.floor(r.code_interp + 0.5) == 18
    assert r.code == 17 == true_best(gain)


def _table_converter(slopes):
    """A fake die given by a table of slopes per code (not necessarily monotonic)."""
    return lambda pairs: [VREF + slopes[code] * vin for code, vin in pairs]


def _ends_for(code_interp, g0=8.35):
    """Slopes at codes 0 and 31 whose 1/G interpolates to code_interp."""
    inv0 = 1 / g0
    inv31 = inv0 + 31 * (1 / 8.0 - inv0) / code_interp
    return {0: g0, 31: 1 / inv31}


@pytest.mark.parametrize("code_interp, table, expected", [
    (16.3, {16: 8.030, 17: 7.995}, 17),          # side above: 16 and 17 straddle 8, 17 is nearer
    (15.7, {15: 8.005, 16: 7.970}, 15),          # side below: 15 and 16 straddle 8, 15 is nearer
])
def test_neighbour_on_the_interpolated_side(code_interp, table, expected):
    slopes = {c: 8.0 for c in range(32)} | _ends_for(code_interp) | table
    calls = []

    def convert_many(pairs):
        calls.append(sorted({c for c, _ in pairs}))
        return _table_converter(slopes)(pairs)

    r = trim_batched(convert_many, n_avg=1)
    assert r.code_interp == pytest.approx(code_interp, abs=1e-9)
    assert calls == [[0, 31], sorted(table)]
    assert r.code == expected


def test_search_goes_on_until_8_is_straddled():
    # The interpolation says 12.2, but this die's gain crosses 8 between codes 14 and 15 (a bank far from
    # linear): 12 and 13 are both above 8, so 14 and then 15 are measured, one call each, and 14 is kept.
    # The check of both neighbours (11, 12, 13) would have kept 13.
    table = {11: 8.07, 12: 8.05, 13: 8.03, 14: 8.01, 15: 7.985, 16: 7.96}
    slopes = {c: 8.0 for c in range(32)} | _ends_for(12.2) | table
    calls = []

    def convert_many(pairs):
        calls.append(sorted({c for c, _ in pairs}))
        return _table_converter(slopes)(pairs)

    r = trim_batched(convert_many, n_avg=2)
    assert calls == [[0, 31], [12, 13], [14], [15]]
    assert r.code == 14 and r.slope == pytest.approx(8.01)
    assert r.conversions == 2 * 2 * (2 + 4)
    down = {c: 8.0 for c in range(32)} | _ends_for(20.2) | {17: 8.02, 18: 7.995, 19: 7.99, 20: 7.98, 21: 7.97}
    r = trim_batched(_table_converter(down), n_avg=1)
    assert r.code == 18 and set(r.slopes) == {0, 31, 17, 18, 19, 20, 21}   # 21, 20, 19, 18 below 8; 17 above


def test_search_stops_at_the_range_end():
    # A die whose ends interpolate to 29.6, but whose codes 29 to 31 all measure above 8 in step 3 (a die
    # that drifted, or noise): the search climbs to 31, finds nothing higher and keeps the nearest measured.
    ends = _ends_for(29.6)
    later = {29: 8.04, 30: 8.03, 31: 8.02}

    def convert_many(pairs):
        table = ends if {c for c, _ in pairs} == {0, 31} and len(pairs) == 4 else later
        return _table_converter(table)(pairs)

    r = trim_batched(convert_many, n_avg=1)
    assert set(r.slopes) == {0, 29, 30, 31}
    assert r.code == 31 and r.slope == pytest.approx(8.02)


def test_refuses_nan_in_a_further_code():
    table = {11: 8.07, 12: 8.05, 13: 8.03, 14: math.nan, 15: 7.985}
    slopes = {c: 8.0 for c in range(32)} | _ends_for(12.2) | table
    with pytest.raises(ValueError, match="non-finite"):
        trim_batched(_table_converter(slopes), n_avg=1)


def test_batched_call_shape_and_averaging():
    calls = []
    gain = linear_die(12)

    def convert_many(pairs):
        calls.append(list(pairs))
        return [VREF + gain(c) * v for c, v in pairs]

    r = trim_batched(convert_many, n_avg=3)
    assert [len(c) for c in calls] == [2 * 3 * 2, 2 * 3 * 2]     # ends, then the nearest code and its neighbour
    assert {c for c, _ in calls[0]} == {0, 31}
    assert {c for c, _ in calls[1]} == {12, 13}
    assert r.code == 12 and r.conversions == 24 and r.n_avg == 3


def test_refuses_wrong_sign():
    with pytest.raises(ValueError, match="wrong sign"):
        trim(lambda code, vin: VREF - 8.0 * vin, n_avg=1)


def test_refuses_non_monotonic_inverse_gain():
    # gain rising with code: the bank wired the wrong way round
    with pytest.raises(ValueError, match="does not rise"):
        trim(lambda code, vin: VREF + (7.8 + 0.02 * code) * vin, n_avg=1)


@pytest.mark.parametrize("kwargs", [
    {"codes": (0, 32)}, {"codes": (-1, 31)}, {"codes": (31, 0)}, {"codes": (5, 5)},
    {"codes": (0.0, 31)}, {"n_avg": 0}, {"n_avg": 1.5}, {"vlo": 0.09, "vhi": 0.01},
])
def test_refuses_bad_arguments(kwargs):
    with pytest.raises(ValueError):
        trim(convert_of(linear_die(16)), **({"n_avg": 1} | kwargs))


def test_refuses_missing_or_nan_outputs():
    with pytest.raises(ValueError):
        trim_batched(lambda pairs: [1.0] * (len(pairs) - 1), n_avg=1)
    with pytest.raises(ValueError):
        trim(lambda code, vin: math.nan, n_avg=1)


def test_r8_noise_spread_over_dice():
    """200 dice (fixed seed), the model's noise per conversion (input-referred Gaussian); the spread
    of the TRUE gain error of the trimmed code, at n_avg = 1 and at N_DEFAULT. Bar (self-made):
    sigma at N_DEFAULT under 0.1 %."""
    rng = np.random.default_rng(20261225)
    sigma_in = NOISE_UV_MODEL * 1e-6
    dice = []
    for _ in range(200):
        g16 = 8.0 * (1 + rng.uniform(-0.02, 0.02))          # untrimmed gain at code 16, +-2 %
        step = STEP * (1 + rng.normal(0, 0.05))             # step spread of 5 %
        cs = g16 * (CF0 + 16 * STEP)
        offset = rng.normal(0, 0.2e-3)
        dice.append((cs, step, offset))

    def spread(n_avg):
        errors = []
        for cs, step, offset in dice:
            gain = lambda code, cs=cs, step=step: cs / (CF0 + code * step)
            noisy = lambda pairs, gain=gain, offset=offset: [
                VREF + gain(c) * (v + offset + rng.normal(0, sigma_in)) for c, v in pairs]
            r = trim_batched(noisy, n_avg=n_avg)
            errors.append(100 * (gain(r.code) / 8.0 - 1))
        errors = np.array(errors)
        return float(np.std(errors)), float(np.max(np.abs(errors)))

    s1, w1 = spread(1)
    sn, wn = spread(N_DEFAULT)
    print(f"\ntrimmed gain error over 200 dice, {NOISE_UV_MODEL} uV rms per conversion: "
          f"n_avg = 1: sigma {s1:.3f} %, worst {w1:.3f} %; "
          f"n_avg = {N_DEFAULT}: sigma {sn:.3f} %, worst {wn:.3f} %")
    assert sn < 0.1
    assert sn < s1


@pytest.mark.parametrize("noise_uv, expected", [(0.0, 1), (20.0, 1), (30.0, 2), (100.0, 32), (121.5, 32), (200.0, 128)])
def test_n_avg_for_noise_known(noise_uv, expected):
    # one conversion's slope noise: sqrt(2) noise / 80 mV; three sigma of it over sqrt(N) within 0.125 %
    assert n_avg_for_noise(noise_uv) == expected
    n = n_avg_for_noise(noise_uv)
    sigma = 100 * math.sqrt(2) * noise_uv * 1e-6 / 0.08
    assert 3 * sigma / math.sqrt(n) <= 0.125
    if n > 1:
        assert 3 * sigma / math.sqrt(n / 2) > 0.125


def test_n_default_follows_the_models_noise():
    assert N_DEFAULT == n_avg_for_noise(NOISE_UV_MODEL)


@pytest.mark.parametrize("bad", [math.nan, -1.0])
def test_n_avg_for_noise_refuses_nonsense(bad):
    with pytest.raises(ValueError):
        n_avg_for_noise(bad)


def test_one_code_serves_both_gains():
    # the procedure trims gain 8 (GAIN low); gain 4 (GAIN high) takes the same code and is judged against 4
    from rotaz import trim
    assert trim.GAIN_TARGET == 8.0 and trim.GAIN_TARGETS == {8: 8.0, 4: 4.0}
