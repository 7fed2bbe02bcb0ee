#!/usr/bin/env python3

import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def fail(message):
    sys.exit(f"rotator_spice: {message}")


def read_kit_pins(path):
    pins = {}
    logical = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


# the slang front end numbers ports in an order of its own, so the subckt takes the RTL's declaration order
def declared_ports(path, top):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    header = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);", text, re.S)
    if not header:
        fail(f"no ANSI header of module {top} in {path}")
    ports = []
    for declaration in header.group(1).split(","):
        match = re.fullmatch(r"\s*(?:input|output)\s+(?:logic\s+|wire\s+)?(\w+)\s*", declaration)
        if not match:
            fail(f"unparsed port declaration '{declaration.strip()}' in {path}")
        ports.append(match.group(1))
    return ports


def top_module(netlist):
    modules = netlist["modules"]
    tops = [name for name, module in modules.items()
            if int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(tops) != 1:
        fail(f"expected one top module, found {tops}")
    return tops[0], modules[tops[0]]


def net_names(module):
    names = {}
    # SPICE node names ignore case, so a wire mode would join the port MODE
    taken = {supply.lower() for supply in SUPPLIES}

    # ports keep their own names
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            fail(f"port {port} is not a single bit")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            fail(f"port {port} is tied to a constant")
        if bit in names:
            fail(f"ports {names[bit]} and {port} share one net")
        if port.lower() in taken:
            fail(f"port {port} clashes with a supply or another port when case is ignored")
        names[bit] = port
        taken.add(port.lower())

    # then public wires, shortest name first
    candidates = []
    for wire, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        width = len(info["bits"])
        offset = info.get("offset", 0)
        for position, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                continue
            index = offset + (width - 1 - position if info.get("upto") else position)
            label = wire if width == 1 else f"{wire}_{index}"
            candidates.append((len(label), label, bit))
    for _, label, bit in sorted(candidates):
        if bit in names:
            continue
        base = spice_name(label)
        name = base
        suffix = 1
        while name.lower() in taken:
            name = f"{base}_{suffix}"
            suffix += 1
        names[bit] = name
        taken.add(name.lower())
    return names, taken


# pins follow the kit's own .subckt order, because the Liberty pin order differs from it
def instance_lines(module, kit_pins, names, taken):
    public_bits = set(names)
    lines = []
    used = set()
    counts = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit_pins:
            fail(f"cell {cell_name} of type {kind} is not a kit cell")
        order = kit_pins[kind]
        connections = cell["connections"]

        unknown = sorted(set(connections) - set(order))
        if unknown:
            fail(f"{cell_name} ({kind}) has pins {unknown} unknown to the kit")
        missing = [pin for pin in order
                   if pin not in connections and pin not in SUPPLIES]
        if missing:
            fail(f"{cell_name} ({kind}) leaves kit pins {missing} unconnected")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections[pin]
            if len(bits) != 1:
                fail(f"{cell_name}.{pin} is {len(bits)} bits wide")
            bit = bits[0]
            if not isinstance(bit, int):
                fail(f"{cell_name}.{pin} is tied to constant {bit}, map it to a tie cell")
            if bit not in names:
                name = f"n{bit}"
                while name.lower() in taken:
                    name += "_"
                names[bit] = name
                taken.add(name.lower())
            nodes.append(names[bit])

        # yosys-made names are long, so name a cell after the public net it drives
        driven = [connections[pin][0] for pin, way in cell.get("port_directions", {}).items()
                  if way == "output" and isinstance(connections[pin][0], int)]
        public = [names[bit] for bit in driven if bit in public_bits]
        if cell.get("hide_name") and public:
            instance = "X" + public[0]
        elif cell.get("hide_name"):
            short = kind.removeprefix("sg13g2_")
            counts[short] = counts.get(short, 0) + 1
            instance = f"X{short}_{counts[short]}"
        else:
            instance = "X" + spice_name(cell_name)
        while instance.lower() in used:
            instance += "_"
        used.add(instance.lower())
        lines.append(" ".join([instance] + nodes + [kind]))
    return lines


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: rotator_spice.py NETLIST.json RTL.sv KIT.spice OUT.spice")
    json_path, rtl_path, kit_path, out_path = sys.argv[1:]

    netlist = json.loads(Path(json_path).read_text())
    kit_pins = read_kit_pins(kit_path)
    top, module = top_module(netlist)
    names, taken = net_names(module)
    lines = instance_lines(module, kit_pins, names, taken)

    ports = declared_ports(rtl_path, top)
    if sorted(ports) != sorted(module["ports"]):
        fail(f"the RTL declares ports {ports}, the netlist has {list(module['ports'])}")
    text = [f"* generated by synth/rotator_spice.py from the Yosys netlist of {top}, do not edit",
            f".subckt {top} {' '.join(ports + list(SUPPLIES))}"]
    text += sorted(lines)
    text.append(f".ends {top}")
    Path(out_path).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
