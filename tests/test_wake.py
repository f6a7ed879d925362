"""rotaz.wake: the wake record split into its conversions, and the first rise of a signal."""

import numpy as np
import pytest

from rotaz.wake import conversions, crossing, wake_time


def test_conversions_split_where_en_falls():
    t = np.arange(10.0)
    en = np.array([0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 1.8])
    parts = conversions(t, en, 1.8)
    assert [(p.start, p.stop) for p in parts] == [(0, 4), (4, 8), (8, 10)]


def test_conversions_one_part_when_en_never_falls():
    t = np.arange(5.0)
    assert conversions(t, np.array([0, 1.8, 1.8, 1.8, 1.8]), 1.8) == [slice(0, 5)]


def test_crossing_skips_a_record_that_starts_high():
    t = np.arange(6.0)
    v = np.array([1.8, 0.0, 0.0, 0.9, 1.8, 1.8])     # high at the start (VALID before it falls), then a rise
    assert crossing(t, v, 0.9) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        crossing(t, np.full(6, 1.8), 0.9)


def test_wake_time_band_follows_the_gain():
    t = np.linspace(0, 4e-6, 4001)
    en = np.where(t >= 1e-6, 1.8, 0.0)
    tau = 0.1e-6
    out = 1.12 - 0.72 * np.exp(-np.clip(t - 1e-6, 0, None) / tau)
    # 0.1 % of 4 x 180 mV = 0.72 mV band: exits at tau x ln(0.72 V / 0.72 mV) after EN
    assert wake_time(t, out, en, 1.8, 0.18, gain=4) == pytest.approx(tau * np.log(1000), rel=2e-3)
