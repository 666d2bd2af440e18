# ------------------------------------------------------------------
# test_trims.py   trim records and their sharing between benches
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from tdc import trims

RECORD = "trim_gain 8\ntrim_tref 9\nloop_offset_ps 0.31\ngain 8 2.0011\nreference 9 158.79 first_offset_ps 1.20\n"


def test_record_gives_both_codes():
    assert trims.parse_record(RECORD) == (8, 9)
    assert trims.parse_record(RECORD.replace("trim_tref 9", "trim_tref 12")) == (8, 12)


def test_garbled_or_incomplete_record_fails():
    with pytest.raises(ValueError):
        trims.parse_record(RECORD.replace("trim_tref 9\n", ""))
    with pytest.raises(ValueError):
        trims.parse_record(RECORD.replace("trim_gain 8", "trim_gain"))
    with pytest.raises(ValueError):
        trims.parse_record(RECORD.replace("trim_gain 8", "trim_gain 16"))
    with pytest.raises(ValueError):
        trims.parse_record(RECORD + "trim_gain 7\n")


def corner(tmp_path, bench, seed=1):
    header = tmp_path / f"header_{seed}.spice"
    header.write_text(f".option seed={seed}\n")
    netlist = tmp_path / f"cells_{bench}.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt comparator a b\n.ends\n")
    folder = tmp_path / "spec" / bench / "tt_1v80_25"
    folder.mkdir(parents=True)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder), "vdd": 1.8}


def test_one_search_per_corner_and_netlist(tmp_path):
    calls = []

    def finder(env):
        calls.append(env["SIGNOFF_DIR"])
        return RECORD.replace("trim_tref 9", f"trim_tref {9 + len(calls)}")

    assert trims.search(corner(tmp_path, "agree"), finder) == (8, 10)
    assert trims.search(corner(tmp_path, "transfer"), finder) == (8, 10)
    assert len(calls) == 1
    assert (tmp_path / "spec" / "transfer" / "tt_1v80_25" / "trims.txt").read_text().startswith(RECORD.replace("9", "10", 1))

    # another seed is another sample, so it searches again
    assert trims.search(corner(tmp_path, "power", seed=2), finder) == (8, 11)
    assert len(calls) == 2


def test_another_netlist_searches_again(tmp_path):
    calls = []

    def finder(env):
        calls.append(env["SIGNOFF_DIR"])
        return RECORD

    trims.search(corner(tmp_path, "agree"), finder)
    changed = corner(tmp_path, "transfer")
    Path(changed["SIGNOFF_NETLIST"]).write_text("* The cells of bench transfer\n.subckt comparator a c\n.ends\n")
    trims.search(changed, finder)
    assert len(calls) == 2


def test_failed_search_leaves_no_record(tmp_path):
    def finder(env):
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        trims.search(corner(tmp_path, "agree"), finder)
    assert trims.search(corner(tmp_path, "transfer"), lambda env: RECORD) == (8, 9)
