"""Saturation margins from an operating point."""

import argparse
import re
import sys

MARGIN_V = 0.05
CURRENT_FLOOR_A = 1e-9

# Devices that work in triode by intent: switches, clamps, the settle gate line's drivers,
# trim shorts, logic inverters and pseudo-resistors, with their replicas.
TRIODE = re.compile(r"\.(xs[mp]|xsi[pn]|xup\d|xdn_\w+|xrsw|xsample|xj[np]|xin[pn]|xms\d|xmfs\d|xmsb|xmpre|xmhold|xn_short\d|xn_vref_short\d|xn_copy_short\d|xn_hold_\w+|xp_hold_\w+|"
                    r"xp_invert|xn_invert|x[pn]_record_invert|x[pn]_seen\d|x[pn]_unseen\d|x[pn]_precharge\d|xn_arm|xp_disarm|xn_inject|xp_follow_supply|"
                    r"xp_charge_gate|xp_charge_sink|xp_filter_\w+|xrp[mp]\d|xmr\d)\.")

# An extracted reference, pseudo_bias or switches has lost its device names. Every device
# there of 1 um or shorter is a switch, a clamp or logic, so those are left out by length.
EXTRACTED_SWITCH = re.compile(r"\.(xref|xps|xsw)\.x\d+\.")
SWITCH_LENGTH_M = 1.0e-6

DEVICE = re.compile(r"^(m\.\S+):\s*$")
VALUE = re.compile(r"^\s+(\w+)\s+(\S+)\s*$")


class HeadroomError(ValueError):
    pass


def read_show(text, keys=("id", "vds", "vdsat"), optional=()):
    """Devices of an ngspice 'show m : KEYS' listing with altshow set: {name: (values in the order of keys)}.

    Keys in optional follow, as None where a device lists none.
    """
    devices, name, values = {}, None, {}

    def close():
        if name is None:
            return
        missing = [key for key in keys if key not in values]
        if missing:
            raise HeadroomError(f"{name} has no {', '.join(missing)}")
        devices[name] = tuple(values[key] for key in keys) + tuple(values.get(key) for key in optional)

    for line in text.splitlines():
        device = DEVICE.match(line)
        if device:
            close()
            name, values = device.group(1).lower(), {}
            continue
        value = VALUE.match(line)
        if value and name is not None and value.group(1) in keys + tuple(optional):
            try:
                values[value.group(1)] = float(value.group(2))
            except ValueError:
                raise HeadroomError(f"{name}: {value.group(1)} reads {value.group(2)!r}") from None
    close()
    if not devices:
        raise HeadroomError("no MOS device in the listing")
    return devices


def margins(devices, scope=""):
    """(margin in V, name) of every biased device under scope, smallest first.

    ngspice reports vds and vdsat of a PMOS already turned to positive values. The margin
    takes the size of vds, because an extracted netlist names drain and source in no fixed
    order and a device listed the other way round reports a negative vds.
    """
    found = []
    for name, (current, vds, vdsat, *rest) in devices.items():
        if scope not in name or abs(current) < CURRENT_FLOOR_A or TRIODE.search(name):
            continue
        if EXTRACTED_SWITCH.search(name):
            length = rest[0] if rest else None
            if length is None:
                raise HeadroomError(f"{name} is extracted and the listing gives no length")
            if length <= SWITCH_LENGTH_M * (1 + 1e-9):
                continue
        found.append((abs(vds) - vdsat, name))
    if not found:
        raise HeadroomError(f"no biased device under {scope!r}")
    found.sort()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.headroom", description=__doc__)
    parser.add_argument("listing", help="output of 'show m : id vds vdsat l' with altshow set")
    parser.add_argument("--scope", default="xdut.", help="only devices whose name holds this (default xdut.)")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.listing) as stream:
            found = margins(read_show(stream.read(), optional=("l",)), arguments.scope)
    except (HeadroomError, OSError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    # Print the tight ones, then the figure
    print(f"read {arguments.listing}: {len(found)} biased devices")
    for margin, name in found[:3]:
        print(f"  {margin * 1e3:7.1f} mV beyond saturation at {name}")
    smallest, name = found[0]
    print(f"smallest saturation margin at {name}")
    print(f"sat_margin_mv = {smallest * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
