#!/usr/bin/env python3
import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


def fail(message):
    sys.exit(f"cells2spice: {message}")


def read_cell_ports(path):
    ports = {}
    for line in open(path):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        fail(f"no .subckt found in {path}")
    return ports


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ_]+", token):
        fail(f"constant {token} reached a cell pin, run hilomap before writing")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?", token):
        fail(f"cannot map net {token!r}")
    return re.sub(r"\[(\d+)\]", r"_\1", token).replace("$", "_")


def parse_verilog(path):
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements = [statement.strip() for statement in text.split(";")]

    modules = [s for s in statements if s.startswith("module ")]
    if len(modules) != 1:
        fail(f"expected one module in {path}, found {len(modules)}")
    header = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", modules[0], flags=re.S)
    if not header:
        fail(f"cannot read module header in {path}")
    name = header.group(1)
    ports = [net_name(port) for port in header.group(2).split(",")]

    instances = []
    for statement in statements:
        keyword = statement.split(None, 1)[0] if statement else ""
        if keyword in ("input", "output") and "[" in statement:
            fail(f"bus port left in netlist: {statement}")
        if keyword in ("", "module", "endmodule", "input", "output", "wire"):
            continue
        if keyword in ("assign", "inout", "reg", "always", "initial"):
            fail(f"unsupported statement: {statement.splitlines()[0]}")
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            fail(f"cannot parse statement: {statement.splitlines()[0]}")
        cell, instance, body = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            if not net.strip():
                fail(f"{instance}: pin {pin} left open")
            pins[pin] = net_name(net)
        instances.append((cell, net_name(instance), pins))
    return name, ports, instances


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(description="Write a Yosys netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--cells", default=kit, help="kit SPICE file with the cell .subckt lines")
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    cell_ports = read_cell_ports(args.cells)
    name, ports, instances = parse_verilog(args.verilog)
    rails = {"power": args.power, "ground": args.ground}
    if {args.power, args.ground} & set(ports):
        fail("a supply name is also a logic port")

    lines = [f"* Generated from {args.verilog} by {os.path.relpath(__file__)}",
             f".subckt {name} {args.power} {args.ground} {' '.join(ports)}"]
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            fail(f"{instance}: cell {cell} is not in {args.cells}")
        nodes = []
        for port in cell_ports[cell]:
            if port in POWER_PINS:
                nodes.append(rails[POWER_PINS[port]])
            elif port in pins:
                nodes.append(pins.pop(port))
            else:
                fail(f"{instance}: port {port} of {cell} is not connected")
        if pins:
            fail(f"{instance}: {cell} has no port {', '.join(sorted(pins))}")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
