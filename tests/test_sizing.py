# ------------------------------------------------------------------
# test_sizing.py   netlist sizes against the sizing scripts
# ------------------------------------------------------------------
import importlib

import pytest

from tdc.corners import ROOT
from tdc.netlist import devices
from tdc.tables import Tables

BLOCKS = ("bias_ref", "time_amp", "comparator", "arbiter", "tref_delay")


@pytest.fixture(scope="module")
def tables():
    return Tables.load("tt_1v80_25")


@pytest.mark.parametrize("block", BLOCKS)
def test_netlist_matches_sizing(block, tables):
    sizing = importlib.import_module(f"tdc.sizing.{block}")
    expected = sizing.sizes(tables)
    netlist = devices(ROOT / "circuits" / f"{block}.spice", block)
    assert expected, "sizing script gives no device"
    for instance, values in expected.items():
        assert instance in netlist, f"{instance} computed but not in the netlist"
        for key, value in values.items():
            drawn = netlist[instance].get(key.upper())
            assert drawn is not None, f"{instance} has no {key}"
            assert drawn == pytest.approx(value, rel=1e-6, abs=1e-9), f"{instance} {key}: netlist {drawn}, sizing {value}"


def test_parser_reads_continuation(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=2\n+ L=0.5 $ note W=9\n.ends\n")
    assert devices(path, "block") == {"XM1": {"W": 2.0, "L": 0.5}}


def test_parser_rejects_missing_subcircuit(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt other a\n.ends\n")
    with pytest.raises(KeyError):
        devices(path, "block")
