"""Common-mode rejection at the default and the trimmed code."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from singlespike import spice, trim
from singlespike.corners import DEFAULT_CODE, CornerError, cells_netlist, code_bits, corner_files, signoff_conditions
from singlespike.trim import TrimError

TEMPLATE = Path("benches/cmrr.sp")
RUN_TIMEOUT_S = 1800
RESULT = re.compile(r"^cmrr_result\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class CmrrError(RuntimeError):
    pass


def cmrr_deck(header, netlist, template, codes):
    lines = [
        "* cmrr at fl_trim codes",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* body, with every block from the cells netlist",
        spice.inline(template, spice.subcircuits(netlist, CmrrError), error=CmrrError),
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        lines += [f"alterparam fl_b{bit} = {(code >> bit) & 1}" for bit in (3, 2, 1, 0)]
        lines += [
            "reset",
            "op",
            "alter vsn acmag=0",
            "ac lin 1 1k 1k",
            "let a_dm = mag(v(out))",
            'set a_dm = "$&a_dm"',
            "alter vsn acmag=1",
            "ac lin 1 1k 1k",
            "let a_cm = mag(v(out))",
            f'echo "cmrr_result {code} $a_dm $&a_cm"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_results(log, codes):
    """{code: (differential gain, common-mode gain)} from the run's log; every code must be there."""
    found = {}
    for code, differential, common in RESULT.findall(log):
        try:
            values = (float(differential), float(common))
        except ValueError:
            raise CmrrError(f"code {code}: unreadable gains {differential} and {common}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise CmrrError(f"code {code}: gains {differential} and {common} are not positive")
        found[int(code)] = values
    missing = [code for code in codes if code not in found]
    if missing:
        raise CmrrError(f"no result for code {', '.join(str(code) for code in missing)}")
    return found


def cmrr_db(gains):
    differential, common = gains
    return 20 * math.log10(differential / common)


def worst(figures):
    """The code with the lowest CMRR and that CMRR, from {code: dB}."""
    code = min(sorted(figures), key=lambda entry: figures[entry])
    return code, figures[code]


def run(header, netlist, template, trim_template, folder, timeout, fixed_code=None, temperature_c=None):
    folder = Path(folder)

    # Pick the trimmed code as the production trim does, unless one is given
    if fixed_code is None:
        code = trim.trimmed_code(header, netlist, trim_template, folder / "trim", timeout)
        print(f"trimmed code {code} ({code_bits(code)})", flush=True)
        codes = sorted({DEFAULT_CODE, code})
    else:
        code = fixed_code
        codes = [code]

    # Measure CMRR at every code in one run
    log, problems = spice.run(folder, "cmrr", cmrr_deck(header, netlist, template, codes), timeout, CmrrError)
    if problems:
        raise CmrrError(f"ngspice: {problems[0]}")
    if temperature_c is not None:
        spice.check_temperature(log, temperature_c, "cmrr.sp", CmrrError)
    gains = read_results(log, codes)
    figures = {entry: cmrr_db(gains[entry]) for entry in codes}
    for entry in codes:
        print(f"code {entry:2d} ({code_bits(entry)}): differential {20 * math.log10(gains[entry][0]):.2f} dB, "
              f"CMRR {figures[entry]:.2f} dB")

    # Print the figures, the worse code last
    if fixed_code is None:
        print(f"trim_code = {code}")
        print(f"cmrr_default_db = {figures[DEFAULT_CODE]:.6g}")
        print(f"cmrr_trimmed_db = {figures[code]:.6g}")
    shown = DEFAULT_CODE if fixed_code is None else fixed_code
    print(f"gain_dm_db = {20 * math.log10(gains[shown][0]):.6g}")
    worse_code, worse = worst(figures)
    print(f"worse code {worse_code}")
    print(f"cmrr_db = {worse:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m singlespike.cmrr",
        description="CMRR at 1 kHz at the default code and at the code the trim search picks. "
                    "With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--template", default=str(TEMPLATE), help=f"CMRR deck body (default {TEMPLATE})")
    parser.add_argument("--trim-template", default=str(trim.TEMPLATE), help=f"trim deck body (default {trim.TEMPLATE})")
    parser.add_argument("--corner", help="corner of the limits file, for runs outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch seed, for runs outside signoff (default: no mismatch)")
    parser.add_argument("--code", type=int, choices=trim.CODES, help="measure this code alone, with no trim search")
    parser.add_argument("--out", help="run folder (default build/cmrr/CORNER)")
    parser.add_argument("--timeout", type=float, default=RUN_TIMEOUT_S, help="ngspice time limit in s")
    arguments = parser.parse_args(argv)

    try:
        if arguments.corner:
            corner, folder, header, netlist = corner_files(
                arguments.corner, arguments.out or f"build/cmrr/{arguments.corner}", cells_netlist("."), arguments.seed)
            temperature_c = corner.temp
            print(f"cmrr at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
                  + (f", mismatch seed {corner.seed}" if corner.seed is not None else ""), flush=True)
        else:
            _, temperature_c = signoff_conditions(CmrrError)
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ["SIGNOFF_DIR"])
            seed = os.environ.get("SIGNOFF_SEED", "")
            print(f"cmrr at {os.environ.get('SIGNOFF_CORNER', '?')}" + (f", mismatch seed {seed}" if seed else ""), flush=True)
        for path in (header, netlist, arguments.template, arguments.trim_template):
            if not Path(path).is_file():
                raise CmrrError(f"{path}: no such file")
        run(header, netlist, arguments.template, arguments.trim_template, folder, arguments.timeout, arguments.code,
            temperature_c)
    except (CmrrError, TrimError, CornerError, OSError) as error:
        print(f"cmrr: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
