#!/usr/bin/env python3
# Yosys JSON to SPICE subcircuit

import argparse
import json
import re
import sys
from pathlib import Path

CONSTANT_BITS = {"0", "1", "x", "z"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field]
            pins[fields[1]] = names
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def clean_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


class NetNames:
    def __init__(self, reserved):
        self.by_bit = {}
        self.used = set(name.lower() for name in reserved)

    def claim(self, bit, name):
        base = clean_name(name)
        candidate = base
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        self.by_bit[bit] = candidate
        return candidate

    def name(self, bit):
        if bit not in self.by_bit:
            self.claim(bit, f"n{bit}")
        return self.by_bit[bit]


def port_bit_names(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}_{index}" for index in range(len(bits))]


def convert(design, top, cell_pins, port_order, power, ground):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"top module {top} not in the JSON netlist")
    module = modules[top]
    ports = module.get("ports", {})

    # check the port list
    if port_order:
        missing = [name for name in port_order if name not in ports]
        extra = [name for name in ports if name not in port_order]
        if missing:
            raise NetlistError(f"ports not in {top}: {' '.join(missing)}")
        if extra:
            raise NetlistError(f"unknown ports of {top}: {' '.join(extra)}")
    else:
        port_order = list(ports)
    if power in ports or ground in ports:
        raise NetlistError(f"{top} already has a port named {power} or {ground}")

    # name the port nets
    nets = NetNames([power, ground])
    drivers = {}
    loads = {}
    pin_names = []
    for port in port_order:
        bits = ports[port]["bits"]
        direction = ports[port]["direction"]
        for pin, bit in zip(port_bit_names(port, bits), bits):
            if bit in CONSTANT_BITS or isinstance(bit, str):
                raise NetlistError(f"port {pin} is tied to constant {bit}; a tie cell is needed")
            if bit in nets.by_bit:
                raise NetlistError(f"port {pin} shares its net with port {nets.by_bit[bit]}; a buffer is needed")
            node = nets.claim(bit, pin)
            if node != pin:
                raise NetlistError(f"port {pin} is not a usable SPICE node name")
            pin_names.append(node)
            if direction == "input":
                drivers.setdefault(bit, []).append(f"port {pin}")
            elif direction == "output":
                loads.setdefault(bit, []).append(f"port {pin}")
            else:
                raise NetlistError(f"port {pin} has direction {direction}, which this converter does not handle")

    # name the remaining public nets
    for netname, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for pin, bit in zip(port_bit_names(netname, bits), bits):
            if isinstance(bit, int) and bit not in nets.by_bit:
                nets.claim(bit, pin)

    # map the cells
    instances = []
    cell_count = {}
    dangling = 0
    for index, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {cell_type} is not a kit cell")
        kit_pins = cell_pins[cell_type]
        directions = cell.get("port_directions", {})
        connections = cell.get("connections", {})

        for pin in connections:
            if pin not in kit_pins:
                raise NetlistError(f"cell {cell_name} ({cell_type}) has pin {pin}, unknown to the kit subcircuit")
            if pin in ("VDD", "VSS"):
                raise NetlistError(f"cell {cell_name} ({cell_type}) connects supply pin {pin} in the logic netlist")

        nodes = []
        for pin in kit_pins:
            if pin == "VDD":
                nodes.append(power)
                continue
            if pin == "VSS":
                nodes.append(ground)
                continue
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {cell_name} ({cell_type}) leaves input pin {pin} open")
                dangling += 1
                nodes.append(nets.claim(f"open{dangling}", f"open_{cell_type}_{pin}_{index}"))
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} is tied to constant {bit}")
            direction = directions.get(pin)
            if direction == "output":
                drivers.setdefault(bit, []).append(f"{cell_type} {pin}")
            elif direction == "input":
                loads.setdefault(bit, []).append(f"{cell_type} {pin}")
            else:
                raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} has no direction in the JSON netlist")
            nodes.append(nets.name(bit))

        instances.append((f"Xu{index}", nodes, cell_type))
        cell_count[cell_type] = cell_count.get(cell_type, 0) + 1

    # check that each net has exactly one driver
    for bit in sorted(set(drivers) | set(loads), key=str):
        count = len(drivers.get(bit, []))
        if count != 1:
            sources = ", ".join(drivers.get(bit, [])) or "nothing"
            raise NetlistError(f"net {nets.name(bit)} is driven by {count} sources ({sources})")

    return pin_names, instances, cell_count


def write_spice(path, top, power, ground, pin_names, instances, cell_count):
    lines = [f"* {top} mapped to sg13g2 standard cells", ""]
    header = f".subckt {top} {power} {ground} " + " ".join(pin_names)
    lines.append(header)
    for name, nodes, cell_type in instances:
        lines.append(f"{name} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top}")
    lines.append("")
    lines.append("* cells: " + ", ".join(f"{cell_type} {count}" for cell_type, count in sorted(cell_count.items())))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Convert a mapped Yosys JSON netlist to a SPICE subcircuit of kit cells.")
    parser.add_argument("json_netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE file")
    parser.add_argument("--ports", help="port order after the supplies, separated by spaces")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        print(f"yosys_spice: reading kit cells from {args.cells}", file=sys.stderr)
        cell_pins = read_cell_pins(args.cells)
        print(f"yosys_spice: reading {args.json_netlist}", file=sys.stderr)
        with open(args.json_netlist) as handle:
            design = json.load(handle)
        port_order = args.ports.split() if args.ports else None
        pin_names, instances, cell_count = convert(design, args.top, cell_pins, port_order, args.power, args.ground)
        write_spice(args.output, args.top, args.power, args.ground, pin_names, instances, cell_count)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"yosys_spice: error: {error}", file=sys.stderr)
        return 1

    print(f"yosys_spice: wrote {args.output} with {len(instances)} cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
