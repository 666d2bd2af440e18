# ------------------------------------------------------------------
# test_whole.py   timing of the whole-circuit runs' START trains
# ------------------------------------------------------------------
import pytest

from tdc import whole


def test_run_spacing_by_default():
    run = whole.Run("r", [whole.Event(12.5), whole.Event(22.5), whole.Event(32.5)], 8, 9)
    assert run.starts_ns == [175.0, 235.0, 295.0]
    assert run.stop_ns == 355.0


def test_event_after_sets_its_own_gap():
    events = [whole.Event(12.5), whole.Event(1000.0, after_ns=90.0), whole.Event(-150.0, after_ns=90.0)]
    run = whole.Run("r", events, 8, 9)
    assert run.starts_ns == [175.0, 235.0, 325.0]
    assert run.stop_ns == 415.0


def test_run_gaps_win_over_events():
    run = whole.Run("r", [whole.Event(162.5, after_ns=90.0), whole.Event(162.5)], 8, 9,
                    first_ns=130.0, gaps_ns=(80.0,))
    assert run.starts_ns == [130.0, 210.0]


def test_gaps_must_match_events():
    run = whole.Run("r", [whole.Event(1.0), whole.Event(2.0)], 8, 9, gaps_ns=(50.0, 50.0))
    with pytest.raises(ValueError):
        run.starts_ns
