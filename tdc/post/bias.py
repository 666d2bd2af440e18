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


def currents(path, what):
    """Time and the two currents of a trace, up to the end of the record."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3:
        raise ValueError(f"{path} does not hold time and {what}")
    keep = data[:, 0] <= RECORD_END
    return data[keep, 0], numpy.abs(data[keep, 1:3])


def settle_ns(time, current, start):
    return settle_time(time, current, start, final_from=FINAL_FROM) * 1e9


def startup(path):
    time, current = currents(path, "two currents")
    return settle_ns(time, current[:, 0], PD_RELEASE), settle_ns(time, current[:, 1], RAMP_END)


def tails(path):
    """Power-down release to both comparator tails within 2 % of their settled current."""
    time, current = currents(path, "two tail currents")
    return max(settle_ns(time, current[:, column], PD_RELEASE) for column in (0, 1))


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
