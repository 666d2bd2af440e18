# ------------------------------------------------------------------
# bias.py   start-up figures of the bias bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy

from tdc.measure import settle_time

PD_RELEASE = 50e-9
RAMP_END = 200e-9
FINAL_FROM = 500e-9
RECORD_END = 590e-9


def startup(path):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3:
        raise ValueError(f"{path} does not hold time and two currents")
    time = data[:, 0]
    keep = time <= RECORD_END
    released = settle_time(time[keep], numpy.abs(data[keep, 1]), PD_RELEASE, final_from=FINAL_FROM)
    ramped = settle_time(time[keep], numpy.abs(data[keep, 2]), RAMP_END, final_from=FINAL_FROM)
    return released * 1e9, ramped * 1e9


def tails(path):
    """Power-down release to both comparator tails within 2 % of their settled current."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3:
        raise ValueError(f"{path} does not hold time and two tail currents")
    time = data[:, 0]
    keep = time <= RECORD_END
    return max(settle_time(time[keep], numpy.abs(data[keep, column]), PD_RELEASE, final_from=FINAL_FROM)
               for column in (1, 2)) * 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    released, ramped = startup(folder / "bias_startup.txt")
    print(f"startup_pd_ns = {released:.3f}")
    print(f"startup_ramp_ns = {ramped:.3f}")
    print(f"startup_ns = {max(released, ramped):.3f}")
    print(f"tail_pd_ns = {tails(folder / 'comparator_tails.txt'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
