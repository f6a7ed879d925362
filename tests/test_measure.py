"""Tests of rotaz.measure."""

# Signals with known answers, tight enough to catch a factor of 2 or a swapped edge or sign; unequal
# values in both orders where a worst is picked; missing or garbled input, which must fail.

import math
from pathlib import Path

import numpy as np
import pytest

from rotaz.measure import (gain_error_pct, gain_from_two, offset_input_referred, read_figures,
                           settling_time, worst)

CASES = Path(__file__).parent / "cases"


# ---- settling_time -----------------------------------------------------------------------

def _exponential(rising):
    """A first-order step of 0.72 V (tau = 50 ns) starting at t0 = 1 us, from below or above."""
    tau, step, final, t0 = 50e-9, 0.72, 1.12, 1e-6
    t = np.arange(0.0, 3e-6, 0.05e-9)
    sign = -1.0 if rising else 1.0
    v = np.where(t < t0, final + sign * step, final + sign * step * np.exp(-(t - t0) / tau))
    return t, v, t0, final, tau, step


@pytest.mark.parametrize("rising", [True, False])
def test_settling_exponential_known_answer(rising):
    t, v, t0, final, tau, step = _exponential(rising)
    band = 0.72e-3                      # 0.1 % of the step
    expected = tau * math.log(step / band)   # 345.4 ns
    got = settling_time(t, v, t0, final, band)
    assert got == pytest.approx(expected, rel=1e-4)


def test_settling_last_exit_not_first_entry():
    # enters the band at 90 ns, leaves at 205 ns, re-enters at 295 ns and stays
    t = np.array([0, 100, 200, 250, 300, 400]) * 1e-9
    v = np.array([1.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    assert settling_time(t, v, 0.0, 0.0, 0.1) == pytest.approx(295e-9, rel=1e-9)
    assert settling_time(t, -v, 0.0, 0.0, 0.1) == pytest.approx(295e-9, rel=1e-9)
    # measured from t0 = 50 ns, the answer is relative to t0
    assert settling_time(t, v, 50e-9, 0.0, 0.1) == pytest.approx(245e-9, rel=1e-9)


def test_settling_inside_from_start_is_zero():
    t = np.linspace(0, 1e-6, 11)
    assert settling_time(t, np.full(11, 0.5), 0.0, 0.5, 1e-3) == 0.0


@pytest.mark.parametrize("t, v, t0", [
    ([], [], 0.0),                                     # empty
    ([0, 1, 2], [0, 0], 0.0),                          # unequal lengths
    ([0, 2, 1, 3], [0, 0, 0, 0], 0.0),                 # non-monotonic time
    ([0, 1, 1, 2], [0, 0, 0, 0], 0.0),                 # repeated time
    ([0, 1, 2, 3], [0, math.nan, 0, 0], 0.0),          # NaN in the signal
    ([0, 1, math.nan, 3], [0, 0, 0, 0], 0.0),          # NaN in time
    ([0, 1, 2, 3], [0, 0, 0, 0], 5.0),                 # t0 after the record
    ([0, 1, 2, 3], [0, 0, 0, 0], -1.0),                # t0 before the record
    ([0, 1, 2, 3], [0, 0, 0, 1], 0.0),                 # never settles: ends outside the band
])
def test_settling_refuses(t, v, t0):
    with pytest.raises(ValueError):
        settling_time(t, v, t0, 0.0, 0.1)


def test_settling_refuses_bad_band():
    with pytest.raises(ValueError):
        settling_time([0, 1], [0, 0], 0.0, 0.0, 0.0)


# ---- gain, offset, gain error ------------------------------------------------------------

def test_gain_from_two_known_slopes():
    assert gain_from_two(0.010, 0.48, 0.090, 1.12) == pytest.approx(8.0, rel=1e-12)
    assert gain_from_two(0.090, 1.12, 0.010, 0.48) == pytest.approx(8.0, rel=1e-12)   # order of points
    assert gain_from_two(0.010, 0.32, 0.090, -0.32) == pytest.approx(-8.0, rel=1e-12)  # sign kept
    assert gain_from_two(0.0, 0.4, 0.1, 0.8) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("args", [(0.05, 0.8, 0.05, 0.9), (0.01, math.nan, 0.09, 1.1)])
def test_gain_from_two_refuses(args):
    with pytest.raises(ValueError):
        gain_from_two(*args)


def test_offset_input_referred_sign_and_scale():
    vos = 0.3e-3
    assert offset_input_referred(0.4 + 8 * (0.05 + vos), 0.05, 0.4) == pytest.approx(vos, rel=1e-9)
    assert offset_input_referred(0.4 + 8 * (0.05 - vos), 0.05, 0.4) == pytest.approx(-vos, rel=1e-9)
    assert offset_input_referred(0.4 + 4 * (0.05 + vos), 0.05, 0.4, gain=4) == pytest.approx(vos, rel=1e-9)


def test_gain_error_pct():
    assert gain_error_pct(8.016) == pytest.approx(0.2, rel=1e-9)
    assert gain_error_pct(7.984) == pytest.approx(-0.2, rel=1e-9)
    assert gain_error_pct(-8.0) == pytest.approx(-200.0, rel=1e-12)
    assert gain_error_pct(4.02, ideal=4.0) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError):
        gain_error_pct(math.nan)


# ---- worst -------------------------------------------------------------------------------

def test_worst_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert worst([0.25, 0.3]) == 0.3
    assert worst([0.3, 0.25]) == 0.3
    assert worst([7.99, 8.02], key=lambda g: abs(g - 8)) == 8.02
    assert worst([8.02, 7.99], key=lambda g: abs(g - 8)) == 8.02


def test_worst_tie_is_first():
    assert worst([0.3, -0.3]) == 0.3
    assert worst([-0.3, 0.3]) == -0.3


def test_worst_refuses():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, math.nan])


# ---- read_figures ------------------------------------------------------------------------

def test_read_figures_ngspice_formats():
    text = (CASES / "ngspice_meas.log").read_text()
    got = read_figures(text, expect=["vout_1", "vout_4", "tvalid_2", "mm_fp_cs0"])
    assert got["vout_1"] == 0.4830796
    assert got["vout_4"] == 1.093848
    assert got["tvalid_2"] == 3.55133e-06
    assert got["mm_fp_cs0"] == 3.4445e-14
    assert len(got) == 13       # 8 measures, 5 fingerprints; 'Total analysis time (seconds) = ...' is none


def test_read_figures_log_with_a_failed_measure():
    text = (CASES / "ngspice_meas.log").read_text().replace("vout_3              =  4.768893e-01", "vout_3 = failed")
    with pytest.raises(ValueError, match="vout_3"):
        read_figures(text)
    cut = (CASES / "ngspice_meas.log").read_text().replace("vout_3              =  4.768893e-01\n", "")
    with pytest.raises(ValueError, match="vout_3"):
        read_figures(cut, expect=["vout_1", "vout_2", "vout_3", "vout_4"])


def test_read_figures_plain_and_trailing_words():
    got = read_figures("gain = 8.0012\n t_x =  1.5e-06 targ=  1.5e-06 trig=  0.0e+00\nidd = -2.5e-07 from= 1e-06 to= 2e-06\n")
    assert got == {"gain": 8.0012, "t_x": 1.5e-06, "idd": -2.5e-07}


@pytest.mark.parametrize("text", [
    "vout_1 = 1.0\nvout_2 = failed\n",
    "vout_1 = 1.0\nmeas tran vout_2 find v(out) when v(valid)=0.9 rise=2 failed!\n",
    "Error: measure  vout_2  :  out of interval\nvout_1 = 1.0\n",
    "vout_1 = 1.0.2\n",
    "vout_1 = nan\n",
    "vout_1 = inf\n",
    "vout_1 = 1.0e\n",
])
def test_read_figures_refuses_garbled(text):
    with pytest.raises(ValueError):
        read_figures(text)


def test_read_figures_missing_measure():
    with pytest.raises(ValueError):
        read_figures("vout_1 = 0.48\n", expect=["vout_1", "vout_2"])
    with pytest.raises(ValueError):
        read_figures("", expect=["vout_1"])
