"""Noise steering of the OTA."""

import argparse
import math
import re
import sys

from singlespike.headroom import CURRENT_FLOOR_A, HeadroomError, read_show

PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
LOAD_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# One transistor's integrated input noise in Vrms: the name ends on its model, with no
# noise-source suffix.
PART = re.compile(r"^inoise_total\.(\S+\.m(sky130_fd_pr__\w+))\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$")


class SteeringError(ValueError):
    pass


def gm_ratio(devices, scope):
    """gm of one load over gm of one input device, from a 'show m : id gm l' listing.

    The devices are picked by model, because the drawn OTA's carry the extractor's names.
    The pair is every biased nfet_01v8_lvt under scope, split over two sides. The loads are
    the biased pfet_01v8_lvt of the longest gate, which leaves out the shorter cascodes.
    """
    pair = [gm for name, (current, gm, _) in devices.items()
            if scope in name and name.endswith("." + "m" + PAIR_MODEL) and abs(current) >= CURRENT_FLOOR_A]
    pmos = [(length, gm) for name, (current, gm, length) in devices.items()
            if scope in name and name.endswith("." + "m" + LOAD_MODEL) and abs(current) >= CURRENT_FLOOR_A]
    if not pair or not pmos:
        raise SteeringError(f"no biased input pair or load under {scope!r}")
    longest = max(length for length, _ in pmos)
    loads = [gm for length, gm in pmos if math.isclose(length, longest, rel_tol=1e-6)]
    return (sum(loads) / 2) / (sum(pair) / 2)


def read_parts(text):
    """Integrated input noise power of every transistor and the total power, from ngspice's 'print all'.

    ngspice prints each device's integrated noise, and the total, in Vrms. The transistors
    must carry at least half of the total power and no more than all of it, which catches a
    listing read in the wrong unit.
    """
    parts, total = {}, None
    for line in text.splitlines():
        found = TOTAL.match(line)
        if found:
            total = float(found.group(1))
            continue
        found = PART.match(line)
        if found:
            try:
                parts[found.group(1).lower()] = float(found.group(3)) ** 2
            except ValueError:
                raise SteeringError(f"{found.group(1)} reads {found.group(3)!r}") from None
    if total is None or not parts:
        raise SteeringError("no inoise_total with its device parts")
    covered = sum(parts.values()) / total ** 2
    if not 0.5 <= covered <= 1.001:
        raise SteeringError(f"the transistors carry {covered:.4g} of the total noise power")
    return parts, total ** 2


def share(parts, total, scope, model=LOAD_MODEL):
    """Fraction of the total noise power from the transistors of one model under scope."""
    found = [power for name, power in parts.items() if scope in name and name.endswith("." + "m" + model)]
    if not found:
        raise SteeringError(f"no {model} under {scope!r}")
    return sum(found) / total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.steering", description=__doc__)
    parser.add_argument("listing", help="'show m : id gm l' with altshow set")
    parser.add_argument("parts", help="'print all' of an integrated .noise run")
    parser.add_argument("--scope", default=".xota.", help="the OTA's instance path (default .xota.)")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.listing) as stream:
            ratio = gm_ratio(read_show(stream.read(), ("id", "gm", "l")), arguments.scope)
        with open(arguments.parts) as stream:
            parts, total = read_parts(stream.read())
        loads = share(parts, total, arguments.scope)
    except (SteeringError, HeadroomError, OSError) as error:
        print(f"steering: error: {error}", file=sys.stderr)
        return 1

    # Print the pair against its loads
    print(f"read {arguments.listing} and {arguments.parts}")
    print(f"gm_load_ratio = {ratio:.5g}")
    print(f"load_share_pct = {100 * loads:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
