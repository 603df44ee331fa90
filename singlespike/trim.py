"""Low-corner trim search."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from singlespike import spice
from singlespike.corners import (DEFAULT_CODE, NOMINAL_TEMP, NOMINAL_VDD, CornerError, build_header, cells_netlist,
                                 code_bits, resolve_corner, signoff_conditions)
from singlespike.measure import MeasurementError, low_corner, read_wrdata

CODES = tuple(range(16))
TRIM_TEMP = NOMINAL_TEMP
TRIM_VDD = NOMINAL_VDD
# The sweep starts at 0.1 Hz, because code 0 of a slow mismatch sample at 1.98 V put its
# f_L near 1 Hz, below a sweep that started at 1 Hz.
SWEEP = "ac dec 20 0.1 200k"
TEMPLATE = Path("benches/trim.sp")
RUN_TIMEOUT_S = 1800
PROBLEMS_SHOWN = 8

# The code is the one whose f_L at 27 C and 1.8 V lies nearest, in log frequency,
# to the geometric centre of the specification's 50 to 250 Hz window for the held
# f_L. On a tie the lower code wins, and distances within 1e-12 count as a tie so
# that rounding cannot decide one. A code with no measurement is skipped.
FL_MIN_HZ = 50.0
FL_MAX_HZ = 250.0
TARGET_HZ = math.sqrt(FL_MIN_HZ * FL_MAX_HZ)

FORBIDDEN_IN_TEMPLATE = (
    ".end", ".control", ".endc", ".lib", ".endl", ".model", ".temp",
    ".ac", ".dc", ".tran", ".op", ".noise", ".pz", ".tf", ".sens", ".disto", ".four", ".pss", ".sp",
)


class TrimError(RuntimeError):
    pass


def pick_code(fl_by_code, target=TARGET_HZ):
    items = fl_by_code.items() if isinstance(fl_by_code, dict) else enumerate(fl_by_code)
    best_code, best_distance = None, math.inf
    for code, fl_hz in sorted(items):
        fl_hz = float(fl_hz)
        if math.isnan(fl_hz):
            continue
        if not (math.isfinite(fl_hz) and fl_hz > 0):
            raise TrimError(f"code {code} has an f_L of {fl_hz} Hz")
        distance = abs(math.log(fl_hz / target))
        if distance < best_distance - 1e-12:
            best_code, best_distance = code, distance
    if best_code is None:
        raise TrimError("no code has a measured f_L")
    return best_code


# Search deck

def check_template(text, name="template"):
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword in FORBIDDEN_IN_TEMPLATE:
            raise TrimError(f"{name}:{number}: {words[0]} has no place in a trim template")
    for parameter in ("fl_b3", "fl_b2", "fl_b1", "fl_b0"):
        if not re.search(rf"\.param\b[^\n]*\b{parameter}\s*=", text, re.IGNORECASE):
            raise TrimError(f"{name}: no .param {parameter}")
    if not re.search(r"\bvdd\b", text):
        raise TrimError(f"{name}: never uses the supply parameter vdd")


def _phase_loop(phase, vdd, temp):
    return [
        f"foreach code {' '.join(str(code) for code in CODES)}",
        "  let bit3 = floor($code / 8)",
        "  let bit2 = floor($code / 4) - 2 * floor($code / 8)",
        "  let bit1 = floor($code / 2) - 2 * floor($code / 4)",
        "  let bit0 = $code - 2 * floor($code / 2)",
        "  alterparam fl_b3 = $&bit3",
        "  alterparam fl_b2 = $&bit2",
        "  alterparam fl_b1 = $&bit1",
        "  alterparam fl_b0 = $&bit0",
        f"  alterparam vdd = {vdd:g}",
        "  reset",
        f"  option temp = {temp:g}",
        f"  echo trim_point {phase} $code",
        f"  {SWEEP}",
        f"  wrdata {phase}_{{$code}}.txt v(out) v(trim_probe)",
        "  destroy",
        "end",
    ]


def search_deck(header, netlist, template, vdd, temp, held=True):
    lines = [
        "* fl_trim search",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* body, with every block from the cells netlist",
        spice.inline(template, spice.subcircuits(netlist, TrimError), error=TrimError),
        "* The AC magnitude of this isolated source reads back the supply parameter of every run.",
        "vtrim_probe trim_probe 0 dc 0 ac {vdd}",
        "rtrim_probe trim_probe 0 1meg",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Every reset restores the header's .temp, so the temperature is set again after it.",
    ]
    lines += _phase_loop("trim", TRIM_VDD, TRIM_TEMP)
    if held:
        lines += _phase_loop("held", vdd, temp)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _check_temperatures(log, expected):
    seen = {}
    current = None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["trim_point"] and len(words) == 3:
            current = (words[1], int(words[2]))
            seen[current] = None
        elif line.startswith("Doing analysis at TEMP") and current is not None and seen[current] is None:
            seen[current] = float(line.split("=")[1].split()[0])
    problems = []
    for point, temp in expected.items():
        if seen.get(point) is None:
            problems.append(f"{point[0]} code {point[1]} ran no analysis")
        elif abs(seen[point] - temp) > 1e-6:
            problems.append(f"{point[0]} code {point[1]} ran at {seen[point]:g} C, not {temp:g} C")
    return problems


@dataclass
class SearchResult:
    fl_trim: dict
    fl_held: dict
    problems: list


def run_search(header, netlist, template, folder, vdd, temp, timeout=RUN_TIMEOUT_S, held=True):
    folder = Path(folder)
    for path in (header, netlist, template):
        if not Path(path).is_file():
            raise TrimError(f"{path}: no such file")
    check_template(Path(template).read_text(), str(template))

    # Clear the last run's sweeps
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("trim_*.txt")) + list(folder.glob("held_*.txt")):
        stale.unlink()

    # Run ngspice once for every code and condition
    conditions = {"trim": (TRIM_VDD, TRIM_TEMP), "held": (vdd, temp)} if held else {"trim": (TRIM_VDD, TRIM_TEMP)}
    print(f"{len(conditions) * len(CODES)} AC sweeps in one ngspice run", flush=True)
    log, errors = spice.run(folder, "trim", search_deck(header, netlist, template, vdd, temp, held), timeout, TrimError)
    problems = [f"ngspice: {line}" for line in errors[:5]]
    expected = {(phase, code): condition[1] for phase, condition in conditions.items() for code in CODES}
    problems += _check_temperatures(log, expected)

    # Measure f_L of every code
    fl = {phase: {} for phase in conditions}
    for phase, (phase_vdd, _) in conditions.items():
        for code in CODES:
            fl[phase][code] = math.nan
            try:
                sweep = read_wrdata(folder / f"{phase}_{code}.txt")
                supply = abs(sweep.vector("v(trim_probe)")[0])
                if abs(supply - phase_vdd) > 1e-6 * phase_vdd:
                    problems.append(f"{phase} code {code} ran at {supply:.4g} V, not {phase_vdd:g} V")
                    continue
                fl[phase][code] = low_corner(sweep.scale, sweep.vector("v(out)"))
            except MeasurementError as error:
                problems.append(f"{phase} code {code}: {error}")
    return SearchResult(fl["trim"], fl.get("held", {}), problems)


def trimmed_code(header, netlist, template, folder, timeout=RUN_TIMEOUT_S):
    """The code that the production trim picks at 27 C and 1.8 V, with the search's own rule."""
    result = run_search(header, netlist, template, folder, TRIM_VDD, TRIM_TEMP, timeout, held=False)
    if result.problems:
        raise TrimError(f"trim search failed: {result.problems[0]}")
    return pick_code(result.fl_trim)


def report(result, corner_vdd, corner_temp):
    problems = list(result.problems)
    try:
        code = pick_code(result.fl_trim)
    except TrimError as error:
        problems.append(str(error))
        code = None

    # Print the code table
    trim_title = f"f_L at {TRIM_TEMP:g} C, {TRIM_VDD:g} V"
    held_title = f"f_L at {corner_temp:g} C, {corner_vdd:g} V"
    print(f"{'code':>4}  {'bits':>4}  {trim_title:>22}  {held_title:>22}")
    for entry in CODES:
        marks = " ".join(mark for mark, hit in (("picked", entry == code), ("default", entry == DEFAULT_CODE)) if hit)
        cells = [f"{result.fl_trim[entry]:.4g} Hz" if math.isfinite(result.fl_trim[entry]) else "failed",
                 f"{result.fl_held[entry]:.4g} Hz" if math.isfinite(result.fl_held[entry]) else "failed"]
        print(f"{entry:>4}  {code_bits(entry):>4}  {cells[0]:>22}  {cells[1]:>22}  {marks}".rstrip())
    print(f"target {TARGET_HZ:.1f} Hz, the geometric centre of {FL_MIN_HZ:g} to {FL_MAX_HZ:g} Hz")
    print()

    # Print the figures of a clean search only
    if not problems:
        print(f"fl_untrimmed_hz = {result.fl_held[DEFAULT_CODE]:.6g}")
        print(f"fl_hz = {result.fl_held[code]:.6g}")
        print(f"trim_code = {code}")
        return 0
    for problem in problems[:PROBLEMS_SHOWN]:
        print(f"trim: error: {problem}", file=sys.stderr)
    if len(problems) > PROBLEMS_SHOWN:
        print(f"trim: error: {len(problems) - PROBLEMS_SHOWN} more problems, see the run's trim.log", file=sys.stderr)
    return 1


def _signoff_mode(arguments):
    vdd, temp = signoff_conditions(TrimError)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"trim search at {corner}: {vdd:g} V, {temp:g} C" + (f", mismatch seed {seed}" if seed else ""), flush=True)
    folder = Path(os.environ["SIGNOFF_DIR"])
    result = run_search(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], arguments.template, folder,
                        vdd, temp, arguments.timeout)
    return report(result, vdd, temp)


def _corner_mode(arguments):
    corner = resolve_corner(arguments.corner, ".", arguments.vdd, arguments.temp, arguments.res, arguments.cap, arguments.seed)
    folder = Path(arguments.out or f"build/trim/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(build_header(corner))
    netlist = Path(arguments.netlist) if arguments.netlist else folder / "cells.spice"
    if not arguments.netlist:
        netlist.write_text(cells_netlist("."))
    print(f"trim search at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
          f"res {corner.res}, cap {corner.cap}" + (f", mismatch seed {corner.seed}" if corner.seed is not None else ""), flush=True)
    result = run_search(header, netlist, arguments.template, folder, corner.vdd, corner.temp, arguments.timeout)
    return report(result, corner.vdd, corner.temp)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m singlespike.trim",
        description="Step fl_trim at 27 C and 1.8 V, pick a code, and measure it held at the corner. "
                    "With no --corner the corner comes from signoff's SIGNOFF_* variables.")
    parser.add_argument("--template", default=str(TEMPLATE), help=f"deck template (default {TEMPLATE})")
    parser.add_argument("--timeout", type=float, default=RUN_TIMEOUT_S, help="ngspice time limit in s")
    parser.add_argument("--corner", help="corner of the limits file (ss_hot) or a process (tt ss ff sf fs)")
    parser.add_argument("--vdd", type=float, help="held supply in V")
    parser.add_argument("--temp", type=float, help="held temperature in C")
    parser.add_argument("--res", choices=("nom", "high", "low"), help="resistor corner")
    parser.add_argument("--cap", choices=("nom", "high", "low"), help="capacitor corner")
    parser.add_argument("--seed", type=int, help="mismatch seed (default: no mismatch)")
    parser.add_argument("--netlist", help="cells netlist (default: the cells of the configuration)")
    parser.add_argument("--out", help="run folder (default build/trim/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        return _corner_mode(arguments) if arguments.corner else _signoff_mode(arguments)
    except (TrimError, CornerError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
