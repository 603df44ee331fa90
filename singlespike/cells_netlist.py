"""Sequencer as kit cells."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/sequencer_routed.v"
OUTPUT = ROOT / "build/rtl/sequencer_cells.spice"
CONFIGURATION = ROOT / "signoff/singlespike.toml"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"

SUBCIRCUIT = "sequencer_cells"
RECORDING_SUBCIRCUIT = "sequencer_cells_recording"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = (["vdd", "vss", "clk", "rst_n", "wake"]
         + [f"sc{bit}" for bit in range(7, -1, -1)]
         + ["bias_en", "settle", "ready"])
SIGNALS = set(PORTS[2:])
OUTPUTS = ("bias_en", "settle", "ready")

# Register values in the recording state, with the wake synchronizer high.
# They follow the RECORDING encoding of rtl/sequencer.sv. The supply bench
# checks the outputs that these values give, so a stale entry fails there.
RECORDING = {"state": 0b1010, "count": 0, "wake_meta": 1, "wake_sync": 1}
REGISTER = re.compile(r"(\w+?)(?:\[(\d+)\])?\$_")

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
            if CONNECTION.sub("", body).strip(", \t\n"):
                raise NetlistError(f"unreadable connections in '{statement[:60]}'")
            connections = CONNECTION.findall(body)
            pins = {pin: net_name(net) if net.strip() else None for pin, net in connections}
            if len(pins) != len(connections):
                raise NetlistError(f"a pin is connected twice in '{statement[:60]}'")
            instances.append((cell, name.lstrip("\\"), pins))
    if modules != 1:
        raise NetlistError(f"{path} holds {modules} modules, expected one")
    return instances, aliases


class KitCell:
    def __init__(self, pins):
        self.pins = pins
        self.devices = []


def read_kit_cells(spice, cells):
    """Return each cell's .subckt port order and its devices."""
    found = {}
    current = None
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = None
            if len(words) >= 2 and words[1] in cells:
                current = found[words[1]] = KitCell(words[2:])
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif line.startswith("+"):
            if current.devices:
                current.devices[-1] += line[1:].split()
            else:
                current.pins += line[1:].split()
        elif keyword[0] in "xm":
            current.devices.append(words)
    missing = sorted(set(cells) - set(found))
    if missing:
        raise NetlistError(f"no kit subcircuit for {', '.join(missing)}")
    return found


def inverted_output(cell, name):
    """Return the node whose inverter drives pin Q of a flip-flop cell."""
    gates = {device[2] for device in cell.devices
             if len(device) > 4 and "Q" in (device[1], device[3])}
    if len(gates) != 1:
        raise NetlistError(f"no single inverter drives Q of {name}")
    return gates.pop()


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
    """Return the subcircuit's instance lines and its flip-flops."""
    instances, aliases = read_netlist(netlist)
    if not instances:
        raise NetlistError(f"no cells in {netlist}")

    # Drop cells without devices
    # Fill and tap cells hold no devices. Decap cells do, and they leak, so
    # they stay in the supply figure.
    kit_cells = read_kit_cells(kit / "spice/sky130_fd_sc_hd.spice",
                               {cell for cell, _, _ in instances})
    instances = [item for item in instances if kit_cells[item[0]].devices]
    if not instances:
        raise NetlistError(f"no cell with devices in {netlist}")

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

    # Read the kit's pin directions
    cells = sorted({cell for cell, _, _ in instances})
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
    flops = []
    for cell, name, pins in instances:
        instance = "x" + spice_name(name)
        if instance in names:
            raise NetlistError(f"instance name {instance} is used twice")
        names.add(instance)
        kit_pins = kit_cells[cell].pins
        unknown = set(pins) - set(kit_pins)
        if unknown:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(unknown)} that the kit cell lacks")
        if "Q" in kit_pins and "CLK" in kit_pins:
            flops.append((name, instance, inverted_output(kit_cells[cell], cell)))
        connections = []
        for pin in kit_pins:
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
    return lines, flops


def extracted_node(node):
    """A kit cell's inner node as signoff's extraction of the kit layout names it.

    The supply bench simulates every kit cell extracted, and the extraction drops the
    trailing '#' of Magic's generated names (a_1283_21# becomes a_1283_21).
    """
    return node[:-1] if node.endswith("#") else node


def unextracted(lines, configuration):
    """Kit cells of the instance lines that the configuration does not extract from the kit's layout."""
    try:
        with Path(configuration).open("rb") as stream:
            entries = tomllib.load(stream).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{configuration}: {error}") from None
    extracted = {entry.get("name") for entry in entries if entry.get("parasitics") == "c"}
    return sorted({line.split()[-1] for line in lines} - extracted)


def initial_conditions(flops, values, instance="xcells"):
    """Return .ic lines that start every flip-flop at its register value."""
    lines = []
    for name, spice_instance, inverted in flops:
        match = REGISTER.match(name)
        if not match or match.group(1) not in values:
            raise NetlistError(f"flip-flop {name} belongs to no register with a starting value")
        bit = int(match.group(2) or 0)
        level = (values[match.group(1)] >> bit) & 1
        lines.append(f".ic v({instance}.{spice_instance}.{extracted_node(inverted)})={0 if level else '{vdd}'}")
    if not lines:
        raise NetlistError("no flip-flop to start")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                        help="flat gate netlist from the flow (default: the routed design's)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--configuration", type=Path, default=CONFIGURATION,
                        help="signoff configuration that must extract every kit cell written")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("cells_netlist: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / KIT

    print(f"cells_netlist: reading {args.netlist}")
    try:
        lines, flops = build(args.netlist, kit)
        starts = initial_conditions(flops, RECORDING)
        missing = unextracted(lines, args.configuration)
    except (OSError, NetlistError) as error:
        print(f"cells_netlist: {error}", file=sys.stderr)
        return 1

    # Refuse cells that signoff would simulate from the kit's SPICE netlist
    # The flip-flops' starting values name the extracted layout's nodes, and the
    # records say that every kit cell is extracted.
    if missing:
        print(f"cells_netlist: {args.configuration} has no [[cell]] entry with parasitics = \"c\" for "
              f"{', '.join(missing)}", file=sys.stderr)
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
            "",
            "* The same cells, whose operating point starts in the recording state",
            f".subckt {RECORDING_SUBCIRCUIT} {' '.join(PORTS)}",
            f"xcells {' '.join(PORTS)} {SUBCIRCUIT}",
            *starts,
            f".ends {RECORDING_SUBCIRCUIT}",
            ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))
    print(f"cells_netlist: wrote {len(lines)} cells with {len(flops)} flip-flops to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
