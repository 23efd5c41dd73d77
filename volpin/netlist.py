import os
import re
import sys
from pathlib import Path

POWER = "VDD"
GROUND = "VSS"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}


class NetlistError(ValueError):
    """A netlist that cannot be read as kit cells."""


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


# SPICE READING

def spice_lines(text):
    """Statements of a SPICE text, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, name=None):
    """Ports and instances (name, nodes, cell) of one subcircuit of kit cells."""
    ports = None
    instances = []
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is None and (name is None or words[1] == name):
                name, ports = words[1], words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        if keyword[0] != "x" or len(words) < 3:
            raise NetlistError(f"not a cell instance: {line}")
        if any("=" in word for word in words):
            raise NetlistError(f"parameters on a cell instance: {line}")
        instances.append((words[0], words[1:-1], words[-1]))
    if ports is None:
        raise NetlistError(f"no subcircuit {name} found" if name else "no subcircuit found")
    if not instances:
        raise NetlistError(f"subcircuit {name} holds no cells")
    return name, ports, instances


def read_cell_pins(text, cells):
    """Pin order of each named cell from the kit's SPICE library."""
    pins = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] in cells:
            pins[words[1]] = words[2:]
    missing = sorted(set(cells) - set(pins))
    if missing:
        raise NetlistError("cells not in the kit's SPICE library: " + ", ".join(missing))
    return pins


def read_cell_outputs(text, cells):
    """Output pins of each named cell from the kit's blackbox Verilog."""
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S):
        if match.group(1) in cells:
            outputs[match.group(1)] = set(re.findall(r"\boutput\s+(\w+)\s*;", match.group(2)))
    missing = sorted(set(cells) - set(outputs))
    if missing:
        raise NetlistError("cells not in the kit's Verilog: " + ", ".join(missing))
    return outputs


# VERILOG WRITING

def port_bit(port):
    """Verilog name and bit of a SPICE port: TRIM3 is trim[3], ON_N is on_n."""
    match = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", port)
    if match:
        return match.group(1).lower(), int(match.group(2))
    if not re.fullmatch(r"[A-Za-z_]\w*", port):
        raise NetlistError(f"port name {port} has no Verilog form")
    return port.lower(), None


def identifier(net):
    return net if re.fullmatch(r"[A-Za-z_]\w*", net) else f"\\{net} "


def to_verilog(ports, instances, cell_pins, cell_outputs, module):
    """Structural Verilog of kit cells, supplies checked and dropped, ports as buses."""
    signals = {}
    connections = []
    for name, nodes, cell in instances:
        pins = cell_pins[cell]
        if len(nodes) != len(pins):
            raise NetlistError(f"{name}: {len(nodes)} nodes for the {len(pins)} pins of {cell}")
        pairs = []
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS:
                if node != SUPPLY_PINS[pin]:
                    raise NetlistError(f"{name}: {pin} is on {node}, not {SUPPLY_PINS[pin]}")
                continue
            if node in (POWER, GROUND):
                raise NetlistError(f"{name}: signal pin {pin} is tied to {node}")
            pairs.append((pin, node))
            if pin in cell_outputs[cell]:
                if node in signals:
                    raise NetlistError(f"{node} is driven by {signals[node]} and {name}")
                signals[node] = name
        connections.append((name, cell, pairs))

    buses = {}
    for port in ports:
        if port in (POWER, GROUND):
            continue
        base, bit = port_bit(port)
        direction = "output" if port in signals else "input"
        entry = buses.setdefault(base, {"direction": direction, "bits": {}})
        if entry["direction"] != direction:
            raise NetlistError(f"bus {base} mixes inputs and outputs")
        if bit in entry["bits"]:
            raise NetlistError(f"port {port} repeats bit {bit} of {base}")
        entry["bits"][bit] = port
    names = {}
    for base, entry in buses.items():
        bits = entry["bits"]
        if None in bits and len(bits) > 1:
            raise NetlistError(f"{base} is both a bus and a single port")
        if None not in bits and sorted(bits) != list(range(len(bits))):
            raise NetlistError(f"bus {base} has gaps: bits {sorted(bits)}")
        for bit, port in bits.items():
            names[port] = base if bit is None else f"{base}[{bit}]"

    lines = [f"module {module} ({', '.join(buses)});"]
    for base, entry in buses.items():
        width = len(entry["bits"])
        span = f"[{width - 1}:0] " if None not in entry["bits"] else ""
        lines.append(f"  {entry['direction']} {span}{base};")
    internal = sorted({node for _, _, pairs in connections for _, node in pairs} - set(names))
    for net in internal:
        lines.append(f"  wire {identifier(net)};")
    for name, cell, pairs in connections:
        pins = ", ".join(f".{pin}({names.get(node, identifier(node))})" for pin, node in pairs)
        lines.append(f"  {cell} {identifier(name)} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice_to_verilog(spice_text, module=None):
    """The named (or first) subcircuit of kit cells as structural Verilog."""
    name, ports, instances = read_subckt(spice_text, module)
    cells = {cell for _, _, cell in instances}
    kit = kit_folder()
    cell_pins = read_cell_pins((kit / "spice" / "sky130_fd_sc_hd.spice").read_text(), cells)
    cell_outputs = read_cell_outputs(
        (kit / "verilog" / "sky130_fd_sc_hd__blackbox.v").read_text(), cells)
    return to_verilog(ports, instances, cell_pins, cell_outputs, name)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m volpin.netlist NETLIST.spice > NETLIST.v")
    try:
        sys.stdout.write(spice_to_verilog(Path(sys.argv[1]).read_text()))
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist: {error}")


if __name__ == "__main__":
    main()
