# ------------------------------------------------------------------
# make_tables.py   gm/ID and inverter-delay tables from ngspice
# ------------------------------------------------------------------
"""Writes build/tables/<corner>.json, one file per locked corner."""
import json
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from tdc.corners import ROOT, corners, header

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
WIDTH = 5.0
INVERTER_WIDTHS = (0.42, 0.65, 1.0, 2.0, 4.0)
INVERTER_LOADS = (2.0, 5.0, 10.0, 20.0, 50.0)
VGS_STEP = 0.01


def minimum_length(device):
    return 0.35 if device == "pfet_01v8_lvt" else 0.15


def junction(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


# ---------------------------------------------------------------- gm/ID sweep

def gm_id_deck(corner, folder):
    vdd = corners()[corner]["vdd"]
    lines = [f"gm/ID sweep at {corner}", header(corner)]
    lines.append(f"VG g 0 0\nVDN dn 0 {vdd / 2}\nVDP dp 0 {-vdd / 2}")
    saves = []
    for device in DEVICES:
        polarity = "n" if device.startswith("n") else "p"
        drain = "dn" if polarity == "n" else "dp"
        gate = "g" if polarity == "n" else "gp"
        for index, length in enumerate(LENGTHS):
            if length < minimum_length(device):
                continue
            name = f"x{device}_{index}"
            lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} {junction(WIDTH)}")
            inner = f"@m.{name}.msky130_fd_pr__{device}"
            saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[vdsat]"]
    lines.append("EGP gp 0 g 0 -1")
    output = folder / "gm_id.txt"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"dc VG 0 {vdd} {VGS_STEP}",
        f"wrdata {output} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", output, saves


def parse_gm_id(path, saves, corner):
    data = numpy.loadtxt(path)
    vgs = data[:, 0]
    table = {}
    for column, name in enumerate(saves):
        instance, quantity = name.split("[")
        device_index = instance.split(".")[1][1:]
        device, index = device_index.rsplit("_", 1)
        key = f"{device}@{LENGTHS[int(index)]}"
        entry = table.setdefault(key, {"vgs": vgs.tolist()})
        values = numpy.abs(data[:, column + 1]) / (WIDTH if quantity in ("id]", "gm]", "gds]") else 1.0)
        entry[quantity.rstrip("]")] = values.tolist()
    return table


# ---------------------------------------------------------------- inverter delay

def inverter_deck(corner, folder):
    vdd = corners()[corner]["vdd"]
    lines = [f"inverter delay at {corner}", header(corner)]
    lines.append(f"VDD vdd 0 {vdd}")
    lines.append(f"VIN in 0 pulse(0 {vdd} 0.2n 60p 60p 1.5n 3n)")
    measures = []
    for i, width in enumerate(INVERTER_WIDTHS):
        for j, load in enumerate(INVERTER_LOADS):
            tag = f"{i}_{j}"
            pwidth = 2 * width
            for stage, (source, sink) in enumerate((("in", f"a{tag}"), (f"a{tag}", f"y{tag}"))):
                lines.append(f"XN{stage}_{tag} {sink} {source} 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15 {junction(width)}")
                lines.append(f"XP{stage}_{tag} {sink} {source} vdd vdd sky130_fd_pr__pfet_01v8 W={pwidth} L=0.15 {junction(pwidth)}")
            lines.append(f"CL{tag} y{tag} 0 {load}f")
            half = vdd / 2
            lines.append(f".meas tran tf{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1")
            lines.append(f".meas tran tr{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1")
            measures.append(tag)
    lines += [".control", "set num_threads=1", "tran 0.5p 3n", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def parse_inverter(log, measures):
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0][:2] in ("tf", "tr"):
            values[parts[0]] = float(parts[2])
    table = []
    for tag in measures:
        if f"tf{tag}" not in values or f"tr{tag}" not in values:
            raise RuntimeError(f"inverter measure {tag} missing")
        i, j = (int(part) for part in tag.split("_"))
        table.append({
            "wn": INVERTER_WIDTHS[i],
            "load_ff": INVERTER_LOADS[j],
            "delay_ps": 0.5e12 * (values[f"tf{tag}"] + values[f"tr{tag}"]),
        })
    return table


# ---------------------------------------------------------------- passives

def kit_parameter(corner, kind, name):
    """A kit parameter of the form {nominal+corner_factor*delta}, with corner_factor = 1."""
    import os
    import re
    setting = corners()[corner].get("res" if kind == "res" else "cap")
    level = {"high": "high", "low": "low"}.get(setting, "nom")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous" / f"parameters_{kind}_{level}.spice"
    match = re.search(rf"param {name} = {{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)}}", path.read_text())
    if not match:
        raise RuntimeError(f"{name} not found in {path}")
    return float(match.group(1)) + float(match.group(2))


# ---------------------------------------------------------------- driver

def run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower() and "warning" not in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {deck}")
    return result.stdout


def build(corner, output_folder):
    folder = Path(tempfile.mkdtemp(prefix=f"tables_{corner}_", dir=output_folder))
    text, path, saves = gm_id_deck(corner, folder)
    run(text, folder, "gm_id")
    gm_id = parse_gm_id(path, saves, corner)
    text, measures = inverter_deck(corner, folder)
    inverter = parse_inverter(run(text, folder, "inverter"), measures)
    record = {"corner": corner, "vdd": corners()[corner]["vdd"], "width_um": WIDTH,
              "gm_id": gm_id, "inverter": inverter,
              "res_high_po_sheet_ohm": kit_parameter(corner, "res", "sw_sky130_fd_pr__res_high_po_rs"),
              "mim_farad_per_um2": kit_parameter(corner, "cap", "sw_cap_mim_ca"),
              "generator": "tdc/make_tables.py"}
    (output_folder / f"{corner}.json").write_text(json.dumps(record))
    return corner


def main():
    output_folder = ROOT / "build" / "tables"
    output_folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        for corner in pool.map(lambda name: build(name, output_folder), corners()):
            print(f"tables {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
