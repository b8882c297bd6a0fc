#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def subckt_ports(text):
    """Port lists of every .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def subckt_texts(text, kinds):
    """The kit's .subckt blocks of the given cells, as the kit writes them; a missing cell is an error."""
    blocks, ended = {}, set()
    current = None
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            current = words[1] if words[1] in kinds else None
            if current:
                blocks[current] = []
        if current:
            blocks[current].append(line)
            if first == ".ends":
                ended.add(current)
                current = None
    missing = sorted(set(kinds) - set(blocks))
    if missing:
        raise NetlistError(f"no .subckt in the kit's cell netlist for {', '.join(missing)}")
    unended = sorted(set(blocks) - ended)
    if unended:
        raise NetlistError(f"no .ends for {', '.join(unended)}")
    return [blocks[kind] for kind in sorted(kinds)]


def rtl_port(spice_name):
    """RTL port and bit behind a pin of the d_cosim subcircuit."""
    name = spice_name.lower()
    match = re.fullmatch(r"c(\d)", name)
    if match:
        return "code_applied", int(match.group(1))
    match = re.fullmatch(r"(code_in|code_out|drift|core_en|sense_on|sel|site|site_out)(\d)", name)
    if match:
        return match.group(1), int(match.group(2))
    return name, 0


def node_name(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def build(design, top, kit_ports, pins):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the synthesis result")

    # ports
    node = {}
    seen = set()
    for pin in pins:
        if pin in ("VDD", "VSS"):
            continue
        port, index = rtl_port(pin)
        if port not in module["ports"]:
            raise NetlistError(f"pin {pin} has no port {port} in {top}")
        bits = module["ports"][port]["bits"]
        if index >= len(bits):
            raise NetlistError(f"pin {pin}: {port} has {len(bits)} bits")
        bit = bits[index]
        if isinstance(bit, str):
            raise NetlistError(f"pin {pin} is tied to the constant {bit}")
        if bit in node:
            raise NetlistError(f"pins {node[bit]} and {pin} are one net")
        node[bit] = pin
        seen.add((port, index))
    for port, info in module["ports"].items():
        for index in range(len(info["bits"])):
            if (port, index) not in seen:
                raise NetlistError(f"port {port}[{index}] is not a pin of the subcircuit")

    # internal nets, by their shortest public name
    names = {}
    for name, info in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0])):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in node and bit not in names:
                label = name if len(info["bits"]) == 1 else f"{name}_{index}"
                names[bit] = node_name(label)
    used = set()
    for bit, label in names.items():
        unique = label
        while unique.lower() in used:
            unique += "_"
        used.add(unique.lower())
        node[bit] = unique

    # cells
    lines = []
    for count, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's cell netlist does not hold")
        connections = cell["connections"]
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections or len(connections[pin]) != 1:
                raise NetlistError(f"cell {name} ({kind}) has no single connection on pin {pin}")
            bit = connections[pin][0]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    raise NetlistError(f"cell {name} ({kind}) pin {pin} is {bit}")
                nodes.append(CONSTANTS[bit])
            else:
                nodes.append(node[bit])
        extra = set(connections) - set(kit_ports[kind])
        if extra:
            raise NetlistError(f"cell {name} ({kind}) connects {sorted(extra)}, not pins of the kit's cell")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")
    return lines


def main(argv):
    top = "lesam_ctrl"
    if len(argv) > 2 and argv[1] == "--top":
        top, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) not in (5, 6):
        print("usage: gate_spice.py [--top MODULE] SYNTH.json KIT_CELLS.spice PINS.spice OUT.spice [OUT_CELLS.spice]",
              file=sys.stderr)
        return 2
    json_path, kit_path, pins_path, out_path = (Path(arg) for arg in argv[1:5])
    cells_path = Path(argv[5]) if len(argv) == 6 else None
    try:
        design = json.loads(json_path.read_text())
        kit_text = kit_path.read_text()
        kit_ports = subckt_ports(kit_text)
        pins = subckt_ports(pins_path.read_text()).get(top)
        if not pins:
            raise NetlistError(f"no subcircuit {top} in {pins_path}")
        lines = build(design, top, kit_ports, pins)
        kinds = {line.split()[-1] for line in lines}
        blocks = subckt_texts(kit_text, kinds) if cells_path else []
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1

    if cells_path:
        text = [f"* the kit's cells that {top} uses, copied by flow/gate_spice.py from {kit_path.name}", ""]
        for block in blocks:
            text += block + [""]
        cells_path.write_text("\n".join(text))

    text = [f"* {top} in sky130_fd_sc_hd cells, written by flow/gate_spice.py from {json_path.name}", ""]
    text.append(f".subckt {top} {' '.join(pins)}")
    text += lines
    text.append(f".ends {top}")
    out_path.write_text("\n".join(text) + "\n")
    print(f"{out_path}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
