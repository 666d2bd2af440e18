# ------------------------------------------------------------------
# netlist.py   device sizes read from a hand-written subcircuit
# ------------------------------------------------------------------
import re
from pathlib import Path

PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s$]+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def devices(path, subckt):
    """{instance: {parameter: value}} of the instances in one subcircuit."""
    found, inside, seen = {}, False, False
    for line in logical_lines(path):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == subckt
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head[0] in "xmcr":
            code = line.split("$", 1)[0]
            params = {key.upper(): number(value) for key, value in PARAMETER.findall(code)}
            found[words[0]] = params
    if not seen:
        raise KeyError(f"subcircuit {subckt} not in {path}")
    return found
