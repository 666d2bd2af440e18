# ------------------------------------------------------------------
# trims.py   trim searches on block runs at the corner
# ------------------------------------------------------------------
from tdc import amplifier, measure, runner

REFERENCE_PS = 160.0
INTERVAL_PS = 160.0
DECK = runner.BENCHES / "reference.sp"
MAX_STEP_PS = 5.0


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


def search(env):
    """Gain trim from time-amplifier runs, then the reference trim from the first cycle of the core."""
    gain_code, gains, offset = amplifier.search(env)
    references, first = {}, {}

    def reference(code):
        found, offsets = reference_run(env, gain_code, (code,), f"search_{code}")
        references.update(found)
        first.update(offsets)
        return found[code]

    tref_code, _ = measure.bisect_code(reference, REFERENCE_PS, rising=True)
    record = runner.folder(env, ".") / "trims.txt"
    record.write_text(f"trim_gain {gain_code} gains {gains} loop_offset_ps {offset:.2f}\n"
                      f"trim_tref {tref_code}\n"
                      + "".join(f"code {code} reference_ps {references[code]:.2f} first_offset_ps {first[code]:.2f}\n"
                                for code in sorted(references)))
    return gain_code, tref_code, references
