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
