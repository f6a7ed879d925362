"""Wake-up time of ROTAZ from a transient record (post script of the wake bench).

The wake bench writes wake.txt (ngspice wrdata: time and value pairs of v(out), v(en), v(valid)) into
$SIGNOFF_DIR. Wake-up time (the ROTAZ specification, section 5) is the time from EN's mid-swing until OUT stays
within 0.1% of its settled signal: 0.1% x 8 x 90 mV = 0.72 mV around the settled value, which is OUT at the end
of the record (2 us after VALID, far beyond any settling).
"""

import os
import sys
from pathlib import Path

import numpy as np

from rotaz.measure import settling_time

BAND_V = 0.001 * 8 * 0.090


def wake_time(t, out, en, vddd):
    """Seconds from EN's first rise through vddd/2 to OUT's last exit from the band around its final value."""
    above = np.nonzero(en >= vddd / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("EN never rises through half the digital supply inside the record")
    k = above[0]
    t_en = t[k - 1] + (vddd / 2 - en[k - 1]) * (t[k] - t[k - 1]) / (en[k] - en[k - 1])
    return settling_time(t, out, t_en, out[-1], BAND_V)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = np.loadtxt(folder / "wake.txt", ndmin=2)
    if data.shape[1] != 6:
        raise SystemExit(f"wake.txt has {data.shape[1]} columns, not the 6 of time-value pairs of out, en, valid")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"wake_us = {wake_time(data[:, 0], data[:, 1], data[:, 3], vddd) * 1e6:.6f}")


if __name__ == "__main__":
    sys.exit(main())
