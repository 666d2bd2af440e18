# ------------------------------------------------------------------
# tables.py   lookups in the gm/ID and inverter-delay tables
# ------------------------------------------------------------------
import json
from pathlib import Path

import numpy

from tdc.corners import ROOT

TABLE_FOLDER = ROOT / "build" / "tables"


class Tables:
    def __init__(self, record):
        self.corner = record["corner"]
        self.vdd = record["vdd"]
        self.gm_id_table = record["gm_id"]
        self.inverter = record["inverter"]
        self.res_high_po_sheet = record["res_high_po_sheet_ohm"]
        self.mim_density = record["mim_farad_per_um2"]

    @classmethod
    def load(cls, corner="tt_1v80_25", folder=None):
        path = Path(folder or TABLE_FOLDER) / f"{corner}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} missing: run make tables")
        return cls(json.loads(path.read_text()))

    def lengths(self, device):
        return sorted(float(key.split("@")[1]) for key in self.gm_id_table if key.split("@")[0] == device)

    def _entry(self, device, length):
        key = f"{device}@{float(length)}"
        if key not in self.gm_id_table:
            raise KeyError(f"no table for {device} at L = {length} um")
        entry = self.gm_id_table[key]
        vgs = numpy.array(entry["vgs"])
        current = numpy.array(entry["id"])
        gm = numpy.array(entry["gm"])
        usable = current > 1e-12
        return vgs[usable], current[usable], gm[usable] / current[usable], numpy.array(entry["vdsat"])[usable]

    def _at_gm_id(self, device, gm_id, length, column):
        vgs, current, ratio, vdsat = self._entry(device, length)
        # gm/ID falls monotonically above weak inversion; search that branch only
        peak = int(numpy.argmax(ratio))
        ratio, values = ratio[peak:], (vgs, current, None, vdsat)[column][peak:]
        if not ratio.min() <= gm_id <= ratio.max():
            raise ValueError(f"gm/ID {gm_id} outside {ratio.min():.1f} to {ratio.max():.1f} for {device}")
        return float(numpy.interp(gm_id, ratio[::-1], values[::-1]))

    def current_density(self, device, gm_id, length):
        """ID/W in A/um at VDS = VDD/2."""
        return self._at_gm_id(device, gm_id, length, 1)

    def vgs(self, device, gm_id, length):
        return self._at_gm_id(device, gm_id, length, 0)

    def vdsat(self, device, gm_id, length):
        return self._at_gm_id(device, gm_id, length, 3)

    def gm_id(self, device, vgs, length):
        table_vgs, _, ratio, _ = self._entry(device, length)
        return float(numpy.interp(vgs, table_vgs, ratio))

    def width_for(self, device, current, gm_id, length):
        """Width in um that carries current (A) at the given gm/ID."""
        return current / self.current_density(device, gm_id, length)

    def vgs_at_density(self, device, density, length):
        """VGS in V at ID/W = density (A/um)."""
        vgs, current, _, _ = self._entry(device, length)
        return float(numpy.interp(numpy.log(density), numpy.log(current), vgs))

    def inverter_delay(self, wn, load_ff):
        """Mean of rise and fall delay in ps, L = 0.15, wp = 2 wn."""
        widths = sorted({row["wn"] for row in self.inverter})
        loads = sorted({row["load_ff"] for row in self.inverter})
        grid = numpy.array([[next(row["delay_ps"] for row in self.inverter
                                  if row["wn"] == w and row["load_ff"] == c) for c in loads] for w in widths])
        by_width = [numpy.interp(load_ff, loads, grid[i]) for i in range(len(widths))]
        return float(numpy.interp(wn, widths, by_width))


def snap(value, grid=0.01):
    """Round a size to the netlist's grid."""
    return round(round(value / grid) * grid, 6)
