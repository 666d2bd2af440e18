# ------------------------------------------------------------------
# trims.py   trim searches on block runs at the corner
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from tdc import measure
from tdc.corners import ROOT

REFERENCE_PS = 160.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_block_deck(bench, env, folder_name):
    """One block bench with the corner's header and netlist, as signoff would run it."""
    source = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    folder = Path(env["SIGNOFF_DIR"]) / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    text = [source[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + source[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} block run failed in {folder}")
    return figures(result.stdout)


def effective_references(delays, offset_ps):
    """Loop reference at each trim code: cell delay less the zero-interval offset."""
    return {code: delay - offset_ps for code, delay in delays.items()}


def search(env):
    """Gain trim from time-amplifier runs, then the reference trim from the delay cell."""
    from tdc import amplifier

    gain_code, gains = amplifier.search(env)
    offset = amplifier.loop_offset(env, gain_code)

    delay = run_block_deck("tref_delay", env, "trim_tref_delay")
    delays = {code: delay[f"delay{code}_ps"] for code in range(16) if f"delay{code}_ps" in delay}
    if len(delays) != 16:
        raise RuntimeError(f"tref_delay bench printed {len(delays)} of 16 trim delays")
    tref_code = measure.nearest_code(effective_references(delays, offset), REFERENCE_PS)

    record = Path(env["SIGNOFF_DIR"]) / "trims.txt"
    record.write_text(f"trim_gain {gain_code} gains {gains}\n"
                      f"trim_tref {tref_code} offset_ps {offset:.2f}\n"
                      + "".join(f"code {code} delay_ps {value:.2f}\n" for code, value in delays.items()))
    return gain_code, tref_code
