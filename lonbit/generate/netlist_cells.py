# ============================================================================
# netlist_cells.py   Yosys JSON netlist to a SPICE subcircuit of kit cells
# ============================================================================

import argparse
import collections
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FLOP = re.compile(r"__s?e?df")


class NetlistError(Exception):
    pass


def kit_pins(text):
    """Pin order of every .subckt in a kit SPICE file, by lower-case cell name."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("the kit SPICE file holds no .subckt")
    return pins


def sanitise(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def port_names(module, renames):
    """SPICE node of every port bit, in port order and bus index order."""
    nodes = []
    for port, entry in module["ports"].items():
        if entry.get("upto"):
            raise NetlistError(f"port {port} is declared [low:high], which is not handled")
        bits, offset = entry["bits"], entry.get("offset", 0)
        base = renames.get(port, port)
        for index, bit in enumerate(bits):
            node = base if len(bits) == 1 and port not in renames else f"{base}{offset + index}"
            nodes.append((port, entry["direction"], bit, node))
    return nodes


def write_subckt(design, top, subckt, pins, renames, source):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    ports = port_names(module, renames)
    if len({node for *_, node in ports}) != len(ports):
        raise NetlistError("two ports map to the same SPICE node")

    # Node of every bit
    node_of, outputs = {}, []
    for port, direction, bit, node in ports:
        if direction == "input":
            node_of[bit] = node
        elif direction == "output":
            outputs.append((bit, node))
        else:
            raise NetlistError(f"port {port} is {direction}, which is not handled")
    taken = {node for *_, node in ports} | {"vdd", "vss"}
    for bit, node in outputs:
        if not isinstance(bit, int):
            continue
        if bit not in node_of:
            node_of[bit] = f"core_{node}"
            taken.add(node_of[bit])
    for name, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in node_of or entry.get("hide_name", 0):
                continue
            node = sanitise(name) + (f"_{entry.get('offset', 0) + index}" if len(bits) > 1 else "")
            node_of[bit] = node if node not in taken else f"{node}_{bit}"
            taken.add(node_of[bit])

    ties = {}

    def node(bit, where):
        if bit in ("0", "1"):
            ties[bit] = "tie_lo" if bit == "0" else "tie_hi"
            return ties[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to {bit!r}")
        if bit not in node_of:
            node_of[bit] = f"n{bit}"
            taken.add(node_of[bit])
        return node_of[bit]

    def card(instance, cell, connections):
        order = pins.get(cell.lower())
        if order is None:
            raise NetlistError(f"{cell} is not in the kit SPICE file")
        library_ports = modules.get(cell, {}).get("ports", {})
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                nodes.append(connections[pin])
            elif library_ports.get(pin, {}).get("direction") == "output":
                nodes.append(f"{instance[1:]}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{instance} ({cell}) leaves pin {pin} open")
        if extra := set(connections) - set(order):
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(extra)} that the kit cell lacks")
        return f"{instance} {' '.join(nodes)} {cell}"

    # Cell instances
    cards, count, used = [], collections.Counter(), set()
    for name, entry in module.get("cells", {}).items():
        cell = entry["type"]
        if cell.startswith("$"):
            raise NetlistError(f"cell {name} is the generic {cell}, not a kit cell")
        directions = entry.get("port_directions", {})
        connections = {}
        for pin, bits in entry["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {name} has {len(bits)} bits")
            connections[pin] = node(bits[0], f"pin {pin} of {name}")
        driven = [connections[pin] for pin, direction in directions.items() if direction == "output" and pin in connections]
        if not driven:
            raise NetlistError(f"cell {name} ({cell}) drives nothing")
        instance = "X" + driven[0]
        if instance.lower() in used:
            raise NetlistError(f"two cells drive {driven[0]}")
        used.add(instance.lower())
        cards.append(card(instance, cell, connections))
        count[cell] += 1

    # Output buffers
    buffers = []
    for bit, port_node in outputs:
        buffers.append(card(f"Xbuffer_{port_node}", OUTPUT_BUFFER, {"A": node(bit, f"output {port_node}"), "X": port_node}))
        count[OUTPUT_BUFFER] += 1

    # Tie cells, once every constant is known
    for bit, tie in sorted(ties.items()):
        pin = "LO" if bit == "0" else "HI"
        cards.append(card(f"X{tie}", TIE_CELL, {pin: tie, "HI" if pin == "LO" else "LO": f"{tie}_spare"}))
        count[TIE_CELL] += 1

    flops = sum(number for cell, number in count.items() if FLOP.search(cell))
    lines = [
        f"* Generated by lonbit.generate.netlist_cells from {source} (Yosys JSON). Do not edit.",
        f"* cells {sum(count.values())}, flip-flops {flops}",
        *(f"*   {number:4d}  {cell}" for cell, number in sorted(count.items())),
        "",
        f".subckt {subckt} {' '.join(node for *_, node in ports)} vdd vss",
        "",
        "* Logic",
        *cards,
        "",
        "* Output buffers",
        *buffers,
        "",
        f".ends {subckt}",
    ]
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("json", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--rename", nargs="*", default=[], metavar="PORT=PREFIX")
    parser.add_argument("--kit-spice", type=Path)
    arguments = parser.parse_args(argv)

    kit = arguments.kit_spice
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is not set and no --kit-spice is given")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    renames = dict(item.split("=", 1) for item in arguments.rename)
    try:
        design = json.loads(arguments.json.read_text())
        text, count = write_subckt(design, arguments.top, arguments.subckt, kit_pins(kit.read_text()), renames, arguments.json.name)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_cells: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"cells = {sum(count.values())}")
    print(f"flops = {sum(number for cell, number in count.items() if FLOP.search(cell))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
