"""Sequencer as kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/results/sky130hd/sequencer/base/6_final.v"
OUTPUT = ROOT / "build/rtl/sequencer_cells.spice"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"

SUBCIRCUIT = "sequencer_cells"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = (["vdd", "vss", "clk", "rst_n", "wake"]
         + [f"sc{bit}" for bit in range(7, -1, -1)]
         + ["bias_en", "settle", "ready"])
SIGNALS = set(PORTS[2:])
OUTPUTS = ("bias_en", "settle", "ready")
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(tap|fill|decap)")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?")
INSTANCE = re.compile(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(([^()]*)\)")


class NetlistError(ValueError):
    pass


def net_name(text):
    match = NET.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"unsupported net expression '{text.strip()}'")
    name = match.group(1).lstrip("\\")
    if match.group(2) is not None:
        name = f"{name}[{match.group(2)}]"
    return re.sub(r"^settle_cycles\[(\d)\]$", r"sc\1", name)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_netlist(path):
    """Return the cell instances and the assignments of a flat gate netlist."""
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    instances = []
    aliases = []
    modules = 0
    for statement in (part.strip() for part in text.split(";")):
        keyword = statement.split(None, 1)[0] if statement else ""
        if keyword == "module":
            modules += 1
        elif keyword in ("", "endmodule", "input", "output", "inout", "wire"):
            continue
        elif keyword == "assign":
            left, right = statement[len("assign"):].split("=", 1)
            aliases.append((net_name(left), net_name(right)))
        else:
            match = INSTANCE.fullmatch(statement)
            if not match:
                raise NetlistError(f"unreadable statement '{statement[:60]}'")
            cell, name, body = match.groups()
            pins = {pin: net_name(net) if net.strip() else None
                    for pin, net in CONNECTION.findall(body)}
            instances.append((cell, name.lstrip("\\"), pins))
    if modules != 1:
        raise NetlistError(f"{path} holds {modules} modules, expected one")
    return instances, aliases


def read_kit_pins(spice, cells):
    """Return each cell's .subckt port order."""
    order = {}
    lines = spice.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] not in cells:
            continue
        pins = words[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            pins += following[1:].split()
        order[words[1]] = pins
    missing = sorted(set(cells) - set(order))
    if missing:
        raise NetlistError(f"no kit subcircuit for {', '.join(missing)}")
    return order


def read_kit_outputs(liberty, cells):
    """Return each cell's output pins."""
    outputs = {cell: set() for cell in cells}
    cell = pin = None
    for line in liberty.read_text().splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell = found.group(1) if found.group(1) in outputs else None
            pin = None
            continue
        if cell is None:
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'\s*direction\s*:\s*"?(\w+)', line)
        if found and pin is not None:
            if found.group(1) == "output":
                outputs[cell].add(pin)
            pin = None
    return outputs


def build(netlist, kit):
    """Return the subcircuit's instance lines."""
    instances, aliases = read_netlist(netlist)
    instances = [item for item in instances if not PHYSICAL.match(item[0])]
    if not instances:
        raise NetlistError(f"no cells in {netlist}")

    # Join assigned nets under the port's name
    parent = {}

    def root(net):
        while net in parent:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in SIGNALS and right in SIGNALS:
            raise NetlistError(f"ports {left} and {right} are joined")
        if right in SIGNALS:
            left, right = right, left
        parent[right] = left

    # Read the kit's pin order and directions
    cells = sorted({cell for cell, _, _ in instances})
    kit_pins = read_kit_pins(kit / "spice/sky130_fd_sc_hd.spice", cells)
    outputs = read_kit_outputs(kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib", cells)

    # Give every net one SPICE name
    nodes = {}
    taken = set(PORTS)

    def node(net):
        net = root(net)
        if net in SIGNALS:
            return net
        if net not in nodes:
            candidate = spice_name(net)
            suffix = 1
            while candidate in taken:
                suffix += 1
                candidate = f"{spice_name(net)}_{suffix}"
            taken.add(candidate)
            nodes[net] = candidate
        return nodes[net]

    # Write one instance a cell in kit pin order
    lines = []
    names = set()
    driven = set()
    for cell, name, pins in instances:
        instance = "x" + spice_name(name)
        if instance in names:
            raise NetlistError(f"instance name {instance} is used twice")
        names.add(instance)
        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(unknown)} that the kit cell lacks")
        connections = []
        for pin in kit_pins[cell]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
                if pin in outputs[cell]:
                    driven.add(connections[-1])
            elif pin in outputs[cell]:
                connections.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
        lines.append(f"{instance} {' '.join(connections)} {cell}")

    undriven = [port for port in OUTPUTS if port not in driven]
    if undriven:
        raise NetlistError(f"no cell drives {', '.join(undriven)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                        help="flat gate netlist from the flow (default: the routed design's)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("cells_netlist: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / KIT

    print(f"cells_netlist: reading {args.netlist}")
    try:
        lines = build(args.netlist, kit)
    except (OSError, NetlistError) as error:
        print(f"cells_netlist: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    try:
        source = args.netlist.resolve().relative_to(ROOT)
    except ValueError:
        source = args.netlist
    text = [f"* Generated by singlespike.cells_netlist from {source}",
            "",
            f".subckt {SUBCIRCUIT} {' '.join(PORTS)}",
            *lines,
            f".ends {SUBCIRCUIT}",
            ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))
    print(f"cells_netlist: wrote {len(lines)} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
