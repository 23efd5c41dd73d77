"""Top-level wiring of the extracted macro against the wire loads in spice/volpin.spice."""
import sys
from pathlib import Path


ROUTING_SHOWN = 0.1  # fF
ROUTING_KEPT = 0.3  # fF, and ROUTING_SHOWN onto the core's nodes
CORE_NETS = {"VREF", "VX"}


def subcircuit(path, name):
    """Ports and the capacitance between each pair of nets, in fF, of one extracted subcircuit."""
    ports, pairs, inside = None, {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            key = frozenset((words[1].upper(), words[2].upper()))
            pairs[key] = pairs.get(key, 0.0) + float(words[3]) * 1e15
    if ports is None:
        raise SystemExit(f"{path} holds no subcircuit {name}")
    return [port.upper() for port in ports], pairs


def macro_netlist(path):
    """Leaf instances of the macro (name, nets) and its wire loads (name, net, net, fF)."""
    instances, loads = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            instances.append((words[-1], [net.upper() for net in words[1:-1]]))
        elif words[0].startswith("Cwire"):
            value = words[3].lower().rstrip("f")
            loads.append((words[0], words[1].upper(), words[2].upper(), float(value)))
    return instances, loads


def load_lines(top, leaves, nets):
    """Wire loads for spice/volpin.spice: the routing part of every pair kept."""
    lines = []
    for key in sorted(top, key=lambda pair: sorted(pair)):
        routing = top[key] - leaves.get(key, 0.0)
        if len(key) != 2 or not key <= nets:
            continue
        if routing < ROUTING_KEPT and not (key & CORE_NETS and routing >= ROUTING_SHOWN):
            continue
        first, second = sorted(key, key=lambda net: (net == "VSS", net == "VDD", net))
        lines.append(f"Cwire_{first.lower()}_{second.lower()} {first} {second} {routing:.2g}f")
    return lines


def main(extracted, schematic, spice=False):
    _, top = subcircuit(extracted / "volpin.spice", "volpin")
    instances, loads = macro_netlist(schematic)

    # LEAF SHARE OF EACH PAIR
    leaves = {}
    for cell, nets in instances:
        ports, pairs = subcircuit(extracted / f"{cell}.spice", cell)
        mapping = dict(zip(ports, nets))
        for key, value in pairs.items():
            names = [mapping.get(net) for net in key] if len(key) == 2 else [mapping.get(next(iter(key)))] * 2
            if None in names:
                continue
            mapped = frozenset(names)
            leaves[mapped] = leaves.get(mapped, 0.0) + value

    if spice:
        nets = {net for _, names in instances for net in names}
        print("\n".join(load_lines(top, leaves, nets)))
        return

    print(f"{'load':18} {'nets':18} {'estimate fF':>12} {'macro fF':>10} {'leaves fF':>10} {'routing fF':>11}")
    for name, first, second, estimate in loads:
        key = frozenset((first, second))
        whole = top.get(key, 0.0)
        inner = leaves.get(key, 0.0)
        print(f"{name:18} {first + '-' + second:18} {estimate:12.2f} {whole:10.2f} {inner:10.2f} {whole - inner:11.2f}")

    # ROUTING WITH NO LOAD OF ITS OWN
    nets = {net for _, names in instances for net in names}
    listed = {frozenset((first, second)) for _, first, second, _ in loads}
    for key in sorted(top, key=lambda pair: -(top[pair] - leaves.get(pair, 0.0))):
        routing = top[key] - leaves.get(key, 0.0)
        if key in listed or not key <= nets or routing < ROUTING_SHOWN:
            continue
        first, second = sorted(key)
        print(f"{'(none)':18} {first + '-' + second:18} {'':12} {top[key]:10.2f} {leaves.get(key, 0.0):10.2f} {routing:11.2f}")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--spice"]
    main(Path(arguments[0] if arguments else "build/extracted"),
         Path(arguments[1] if len(arguments) > 1 else "spice/volpin.spice"), "--spice" in sys.argv)
