"""ngspice batch runs."""

import re
import subprocess
from pathlib import Path

# The kit's models need ngspice's HSPICE compatibility, as signoff sets it.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def log_errors(log):
    return [line.strip() for line in log.splitlines()
            if line.lstrip().lower().startswith("error") or "aborted" in line.lower()]


def run(folder, name, text, timeout, error=RuntimeError):
    """Write name.sp in folder, run it in batch and keep name.log. Returns the log and its problems."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    print(f"running {name}.sp in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise error(f"{name}.sp ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = log_errors(log)
    problems += [f"ngspice read .subckt {name} twice and kept the first" for name in redefinitions(log)]
    if done.returncode != 0:
        problems.append(f"ngspice exited with {done.returncode}")
    return log, problems


def check_temperature(log, temperature_c, name, error=RuntimeError):
    """Raise error unless every analysis in an ngspice log ran at temperature_c."""
    seen = [float(found) for found in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)]
    if not seen:
        raise error(f"{name} ran no analysis")
    if any(abs(temp - temperature_c) > 1e-6 for temp in seen):
        raise error(f"{name} ran at {sorted(set(seen))} C, not at the corner's {temperature_c:g} C")


# Block definitions

def subcircuits(path, error=RuntimeError):
    """Lower-case names of the subcircuits that a netlist and the files it includes define."""
    names = set()
    _scan(Path(path), names, set(), error)
    return names


def _first_visit(path, seen, error):
    """The file's lines on its first visit, None once seen, and an error where it is missing."""
    path = path.resolve()
    if path in seen:
        return None
    seen.add(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


def _scan(path, names, seen, error):
    lines = _first_visit(path, seen, error)
    for line in lines or []:
        words = line.split()
        if len(words) < 2:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            names.add(words[1].lower())
        elif keyword == ".include":
            _scan(path.parent / words[1].strip("\"'"), names, seen, error)


def inline(path, leave_out, replacements=None, error=RuntimeError):
    """A deck file with its includes written out in place, less every subcircuit named in leave_out.

    Each included file is written once. An include named in replacements becomes an
    include of the file that it maps to, as it stands.
    """
    lines = []
    _inline(Path(path), {name.lower() for name in leave_out}, replacements or {}, lines, set(), error)
    return "\n".join(lines) + "\n"


def _inline(path, leave_out, replacements, lines, seen, error):
    text = _first_visit(path, seen, error)
    if text is None:
        return
    path = path.resolve()
    skipping = None
    for line in text:
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Drop a subcircuit that the netlist defines, down to its own .ends
        if skipping is not None:
            if keyword == ".ends":
                skipping -= 1
            elif keyword == ".subckt":
                skipping += 1
            if skipping == 0:
                skipping = None
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in leave_out:
            skipping = 1
            lines.append(f"* {words[1]} comes from the cells netlist")
            continue

        # Write out the included files
        if keyword == ".include" and len(words) > 1:
            name = words[1].strip("\"'")
            if name in replacements:
                lines.append(f".include {Path(replacements[name]).resolve()}")
            else:
                _inline(path.parent / name, leave_out, replacements, lines, seen, error)
            continue
        lines.append(line)
    if skipping is not None:
        raise error(f"{path}: a .subckt has no .ends")


def redefinitions(log):
    """Subcircuits that ngspice read twice, keeping the first definition."""
    return re.findall(r"(?mi)^\s*warning: redefinition of \.subckt (\S+), ignored", log)
