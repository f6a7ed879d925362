"""ROTAZ wake-up time."""

import os
import sys
from pathlib import Path

import numpy as np

from rotaz.measure import settling_time


def crossing(t, v, level):
    """Time of the first rise of v through level, linearly interpolated; ValueError if there is none."""
    above = np.nonzero(v >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the signal never rises through {level} V inside the record")
    k = above[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def wake_time(t, out, en, vddd, vid):
    """Seconds from EN's first rise through vddd/2 to OUT's last exit from the band of 0.1% of its settled
    signal (0.1% x 8 x vid, 0.72 mV at 90 mV) around its final value: OUT at the end of the record, 2 us after
    VALID, far beyond any settling."""
    t_en = crossing(t, en, vddd / 2)
    return settling_time(t, out, t_en, out[-1], 0.001 * 8 * vid)


def main():
    """Post script of the wake bench: reads wake.txt (wrdata time-value pairs of v(out), v(en), v(valid)) in
    $SIGNOFF_DIR, prints wake_us and OUT as VALID rises."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = np.loadtxt(folder / "wake.txt", ndmin=2)
    if data.shape[1] != 6:
        raise SystemExit(f"wake.txt has {data.shape[1]} columns, not the 6 of time-value pairs of out, en, valid")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vid = float(os.environ.get("SIGNOFF_VID", "0.09"))
    t, out, en, valid = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    print(f"wake_us = {wake_time(t, out, en, vddd, vid) * 1e6:.6f}")
    print(f"vout_valid = {np.interp(crossing(t, valid, vddd / 2), t, out):.6f}")


if __name__ == "__main__":
    sys.exit(main())
