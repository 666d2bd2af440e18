# ------------------------------------------------------------------
# trims.py   trim searches on block runs at the corner
# ------------------------------------------------------------------
import fcntl
import hashlib
from pathlib import Path

from tdc import amplifier, measure, runner

REFERENCE_PS = 160.0
INTERVAL_PS = 160.0
DECK = runner.BENCHES / "reference.sp"
MAX_STEP_PS = 5.0
# what a search depends on besides the corner header and the cells' netlist
SOURCES = (DECK, amplifier.SEARCH_DECK, runner.BENCHES / "time_amp_fixture.inc", runner.ROOT / "circuits" / "gasket_tof.spice",
           Path(__file__), Path(amplifier.__file__), Path(measure.__file__))


def parse_codes(text, codes):
    """Effective reference at each trim code: the interval less the first residue."""
    references, first = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        if len(words) != 5:
            raise ValueError(f"garbled code line: {line!r}")
        code, interval, first_cycle, residue = int(float(words[1])), *(float(word) for word in words[2:])
        references[code] = interval - residue
        first[code] = first_cycle - interval
    if sorted(references) != sorted(codes):
        raise ValueError(f"expected trim codes {sorted(codes)}, read {sorted(references)}")
    return references, first


def reference_run(env, gain_code, codes=tuple(range(16)), tag="all"):
    """Effective reference and first-cycle offset at each listed code, from one run of the core."""
    path = runner.folder(env, f"reference_{tag}")
    runner.write_models(path, env, runner.top_level())
    (path / "cases.inc").write_text(".control\n"
                                    f"set codes = ( {' '.join(str(code) for code in codes)} )\n"
                                    f"set gain = {gain_code}\n"
                                    f"set tint = {INTERVAL_PS}p\n"
                                    f"set tmax = {MAX_STEP_PS}p\n"
                                    ".endc\n")
    output, _ = runner.run(DECK, path)
    return parse_codes(output, codes)


def find(env):
    """Gain trim from time-amplifier runs, then the reference trim from the first cycle of the core."""
    gain_code, gains, offset = amplifier.search(env)
    references, first = {}, {}

    def reference(code):
        found, offsets = reference_run(env, gain_code, (code,), f"search_{code}")
        references.update(found)
        first.update(offsets)
        return found[code]

    tref_code, _ = measure.bisect_code(reference, REFERENCE_PS, rising=True)
    return (f"trim_gain {gain_code}\n"
            f"trim_tref {tref_code}\n"
            f"loop_offset_ps {offset:.2f}\n"
            + "".join(f"gain {code} {gains[code]:.4f}\n" for code in sorted(gains))
            + "".join(f"reference {code} {references[code]:.2f} first_offset_ps {first[code]:.2f}\n"
                      for code in sorted(references)))


def parse_record(text):
    """Gain and reference trim codes of a search record."""
    codes = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("trim_gain", "trim_tref"):
            if len(words) != 2 or words[0] in codes:
                raise ValueError(f"garbled trim line: {line!r}")
            code = int(words[1])
            if not 0 <= code <= 15:
                raise ValueError(f"trim code out of range: {line!r}")
            codes[words[0]] = code
    if sorted(codes) != ["trim_gain", "trim_tref"]:
        raise ValueError("a trim record needs one trim_gain and one trim_tref line")
    return codes["trim_gain"], codes["trim_tref"]


def corner_key(env):
    """Hash of the header, the netlist and the search's own decks and code. Comment lines are left
    out, because signoff heads each bench's netlist with the bench's name."""
    digest = hashlib.sha256(f"{env['vdd']}\n".encode())
    for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], *SOURCES):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode())
    return digest.hexdigest()[:20]


def search(env, finder=find):
    """Trim codes for the bench's corner. The first whole-circuit bench of a sign-off run to reach a
    corner searches; the others wait on its lock and take its record, because the same header and
    netlist give the same codes and each search costs minutes of CPU."""
    store = Path(env["SIGNOFF_DIR"]).parent.parent / "trims"
    store.mkdir(parents=True, exist_ok=True)
    key = corner_key(env)
    record = store / f"{key}.txt"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            text = record.read_text()
        else:
            text = finder(env) + f"searched_in {env['SIGNOFF_DIR']}\n"
            partial = record.with_suffix(".part")
            partial.write_text(text)
            partial.rename(record)
    (runner.folder(env, ".") / "trims.txt").write_text(text)
    return parse_record(text)
