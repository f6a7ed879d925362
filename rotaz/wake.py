"""ROTAZ wake-up time, gain 8 and gain 4."""

import os
import sys
from pathlib import Path

import numpy as np

from rotaz.measure import settling_time

VID4 = 0.18   # the wake deck's gain-4 input (V), its parameter vid4


def crossing(t, v, level):
    """Time of the first rise of v through level (a sample below it, the next at or above), linearly
    interpolated; ValueError if there is none. A record that starts above the level (VALID still high where the
    wake record's second conversion begins, as it falls after EN) is searched for its first rise after that."""
    rises = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0] + 1
    if rises.size == 0:
        raise ValueError(f"the signal never rises through {level} V inside the record")
    k = rises[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def wake_time(t, out, en, vddd, vid, gain=8):
    """Seconds from EN's first rise through vddd/2 to OUT's last exit from the band of 0.1% of its settled
    signal (0.1% x gain x vid: 0.72 mV at 90 mV in gain 8 and at 180 mV in gain 4) around its final value: OUT
    at the end of the record, 2 us after VALID, far beyond any settling."""
    t_en = crossing(t, en, vddd / 2)
    return settling_time(t, out, t_en, out[-1], 0.001 * gain * vid)


def conversions(t, en, vddd):
    """The record split where EN falls through vddd/2: a list of index slices, one a conversion, each from the
    record's start or an EN fall to the next fall or the record's end."""
    high = en >= vddd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    edges = [0, *falls.tolist(), len(t)]
    return [slice(a, b) for a, b in zip(edges[:-1], edges[1:])]


def main():
    """Post script of the wake bench: reads wake.txt (wrdata time-value pairs of v(out), v(en), v(valid)) in
    $SIGNOFF_DIR, two conversions split where EN falls (gain 8 at vid, gain 4 at 180 mV), and prints wake_us,
    wake4_us and OUT as each VALID rises."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = np.loadtxt(folder / "wake.txt", ndmin=2)
    if data.shape[1] != 6:
        raise SystemExit(f"wake.txt has {data.shape[1]} columns, not the 6 of time-value pairs of out, en, valid")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vid = float(os.environ.get("SIGNOFF_VID", "0.09"))
    t, out, en, valid = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    parts = conversions(t, en, vddd)
    if len(parts) != 2:
        raise SystemExit(f"wake.txt holds {len(parts)} conversions (EN falls {len(parts) - 1} times), not the deck's 2")
    for part, gain, v_in, suffix in ((parts[0], 8, vid, ""), (parts[1], 4, VID4, "4")):
        tp, op, ep, vp = t[part], out[part], en[part], valid[part]
        print(f"wake{suffix}_us = {wake_time(tp, op, ep, vddd, v_in, gain) * 1e6:.6f}")
        print(f"vout{suffix}_valid = {np.interp(crossing(tp, vp, vddd / 2), tp, op):.6f}")


if __name__ == "__main__":
    sys.exit(main())
