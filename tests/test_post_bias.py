# ------------------------------------------------------------------
# test_post_bias.py   start-up figures of the bias bench from written traces
# ------------------------------------------------------------------
import numpy
import pytest

from tdc.post import bias


def write_tails(path, settle_a, settle_b):
    """Two tail currents rising linearly from PD release to 10 uA at their own settle times."""
    time = numpy.arange(0.0, 700e-9, 0.5e-9)
    columns = [time]
    for settle in (settle_a, settle_b):
        rise = numpy.clip((time - bias.PD_RELEASE) / settle, 0.0, 1.0)
        columns.append(-10e-6 * rise)
    numpy.savetxt(path, numpy.column_stack(columns))


def test_tails_gives_the_slower_tail(tmp_path):
    trace = tmp_path / "comparator_tails.txt"
    write_tails(trace, 60e-9, 90e-9)
    # within 2 % once the ramp passes 98 % of its settle time
    assert bias.tails(trace) == pytest.approx(0.98 * 90.0, abs=0.6)


def test_tails_needs_two_currents(tmp_path):
    trace = tmp_path / "comparator_tails.txt"
    numpy.savetxt(trace, numpy.column_stack([numpy.arange(0.0, 700e-9, 1e-9)] * 2))
    with pytest.raises(ValueError):
        bias.tails(trace)
