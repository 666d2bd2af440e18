# ------------------------------------------------------------------
# runner.py   signoff environment and ngspice runs of the benches
# ------------------------------------------------------------------
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def environment():
    """The variables that signoff sets for a command bench."""
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name: os.environ[name] for name in NEEDED}
    env["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    return env


def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.exists():
        raise FileNotFoundError(path)
    return path


def top_level():
    """The kit's standard cells and the analog top level, for decks that run the whole macro."""
    return [kit_cells(), ROOT / "circuits" / "gasket_tof.spice"]


def figures(text):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def folder(env, name):
    path = Path(env["SIGNOFF_DIR"]) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_models(path, env, extra=()):
    """signoff.inc: the corner header, the cells as signoff netlists them, and extra files."""
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {item}" for item in extra]
    (path / "signoff.inc").write_text("\n".join(lines) + "\n")


def link(path, source, name):
    target = path / name
    if target.is_symlink() or target.exists():
        target.unlink()
    if not Path(source).exists():
        raise FileNotFoundError(source)
    target.symlink_to(Path(source).resolve())


def run(deck, path, log_name="run.log"):
    """One ngspice run of a committed deck in its run folder; returns (output, cpu seconds)."""
    start = time.time()
    with open(path / log_name, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=path, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (path / log_name).read_text()
    cpu = usage.ru_utime + usage.ru_stime
    with open(Path(path).parent / "cpu.txt", "a") as record:
        record.write(f"{path.name} cpu_s {cpu:.1f} wall_s {time.time() - start:.1f}\n")
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"ngspice failed in {path}")
    return output, cpu
