# ------------------------------------------------------------------
# test_runner.py   figure and case parsing of bench output
# ------------------------------------------------------------------
import pytest

from tdc import amplifier, runner


def test_figures_read_name_equals_number():
    text = "noise\nsupply_a = -7.07e-04\n  gain = 2.0\nnot = a number\n"
    assert runner.figures(text) == {"supply_a": -7.07e-04, "gain": 2.0}


LEVELS = "levels 0.6047 0.6012 0.6012\npedestal 0.05\n"


def test_cycles_in_order():
    text = LEVELS + "cycle 1 88.2 1210.0\ncycle 0 -0.12 1190.5\n"
    levels, pedestal, rows = amplifier.parse(text, 2)
    assert levels["vrst"] == pytest.approx(0.6047)
    assert pedestal == pytest.approx(0.05)
    assert rows[0] == pytest.approx((-0.12, 1190.5))
    assert rows[1] == pytest.approx((88.2, 1210.0))


def test_cycles_reject_missing_and_garbled_lines():
    with pytest.raises(ValueError):
        amplifier.parse(LEVELS + "cycle 0 -0.12 1190.5\n", 2)
    with pytest.raises(ValueError):
        amplifier.parse(LEVELS + "cycle 0 -0.12\n", 1)
    with pytest.raises(ValueError):
        amplifier.parse("cycle 0 -0.12 1190.5\n", 1)


def test_replica_crossing_outside_its_cycle_fails():
    # a crossing that never came leaves the previous cycle's time behind
    with pytest.raises(ValueError):
        amplifier.parse(LEVELS + "cycle 0 -0.12 -3210.0\n", 1)


SEARCH = ("cycle 7 0 -0.1 1760.9\ncycle 7 1 325.0 1680.8\ngain 7 2.03 0.6\n"
          "cycle 8 0 -0.1 1760.0\ncycle 8 1 321.1 1681.0\ngain 8 2.007 0.6\n"
          "bracket 7 8\n")


def test_search_reads_every_probe_and_the_bracket():
    gains, bracket = amplifier.parse_search(SEARCH, 2)
    assert bracket == (7, 8)
    assert gains[7] == pytest.approx((2.03, 0.6))
    assert gains[8] == pytest.approx((2.007, 0.6))


def test_search_rejects_garbled_and_incomplete_output():
    with pytest.raises(ValueError):
        amplifier.parse_search(SEARCH.replace("gain 8 2.007 0.6", "gain 8 2.007"), 2)
    with pytest.raises(ValueError):
        amplifier.parse_search(SEARCH.replace("bracket 7 8", "bracket 7 9"), 2)
    with pytest.raises(ValueError):
        amplifier.parse_search(SEARCH.replace("bracket 7 8\n", ""), 2)
    with pytest.raises(ValueError):
        amplifier.parse_search(SEARCH.replace("cycle 8 1 321.1 1681.0\n", ""), 2)


def test_search_replica_crossing_outside_its_cycle_fails():
    with pytest.raises(ValueError):
        amplifier.parse_search(SEARCH.replace("1681.0", "-3210.0"), 2)
