#!/usr/bin/env python3
"""Writes the dc bench's supply probes: the MOSFETs on the modulator's VDD, summed by block."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")
OUTPUTS = ("dc_power_save.inc", "dc_power_sum.inc")

TOP = "stage1"
INSTANCE = "xdut"
SUPPLY = "VDD"

# BLOCKS OF THE BREAKDOWN
# Against an ammeter on each block at tt, device currents matched OTA1, OTA2 and bias
# within 0.01 % and read 6 to 24 % high on the switching blocks. The clock generator is
# therefore taken as the rest of the supply current. The comparator and SR latch fall
# into that rest too, because their extracted netlists renumber the devices.
GROUPS = {
    "ota1": ["xint1"],
    "ota2": ["xint2"],
    "bias": ["xbias"],
    "logic": ["xdac", "xsum"],
}
REST = ["xclk", "xcmp", "xlat", "xcap"]

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def read_cells(folder):
    """Subcircuits of every .spice file in the folder: name -> (ports, element lines)."""
    cells = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        current = None
        with open(os.path.join(folder, name)) as handle:
            text = handle.read().replace("\n+", " ")
        for number, raw in enumerate(text.split("\n"), 1):
            line = re.sub(r"\s(;|\$\s).*$", "", raw).strip()
            if not line or line[0] == "*":
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise ValueError(f"{name}:{number}: unexpected .subckt")
                current = words[1].lower()
                cells[current] = ([port.upper() for port in words[2:] if "=" not in port], [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{name}:{number}: .ends without .subckt")
                current = None
            elif current is not None:
                cells[current][1].append((f"{name}:{number}", words))
        if current is not None:
            raise ValueError(f"{name}: subcircuit {current} is not closed")
    return cells


def instance_nodes(words):
    """Nodes and cell of an x line, with parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ValueError(f"'{' '.join(words)}' has no nodes")
    return [node.upper() for node in plain[:-1]], plain[-1]


def supply_devices(cells, cell, path, supply_nets):
    """(device path, sign) of every MOSFET below cell whose drain or source is on the supply."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    ports, lines = cells[cell]
    found = []
    for where, words in lines:
        if words[0][0].lower() != "x":
            continue
        nodes, model = instance_nodes(words)
        name = f"{path}.{words[0].lower()}"
        if MOSFET.match(model):
            if len(nodes) != 4:
                raise ValueError(f"{where}: {words[0]} needs four nodes, has {len(nodes)}")
            drain, source = nodes[0] in supply_nets, nodes[2] in supply_nets
            if drain != source:
                # ngspice gives id > 0 for normal conduction of either type, drain to source in an
                # NMOS and source to drain in a PMOS, so a PMOS source draws +id from the supply.
                pmos = "__pfet" in model.lower()
                found.append((f"@m.{name}.m{model.lower()}[id]", 1 if drain != pmos else -1))
        elif model.lower() in cells:
            child_ports = cells[model.lower()][0]
            if len(child_ports) != len(nodes):
                raise ValueError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} has {len(child_ports)} ports")
            inner = {port for port, node in zip(child_ports, nodes) if node in supply_nets}
            found += supply_devices(cells, model.lower(), name, inner)
        elif not model.lower().startswith("sky130_fd_pr__"):
            raise ValueError(f"{where}: no subcircuit {model}")
    return found


def instances(cells, cell):
    """Instances of a cell: name -> (nodes, model)."""
    found = {}
    for where, words in cells[cell][1]:
        if words[0][0].lower() == "x":
            nodes, model = instance_nodes(words)
            found[words[0].lower()] = (nodes, model.lower(), where)
    return found


def check_covered(cells, cell, prefix, named):
    """Every instance below cell is named, left to the rest, or above a named one."""
    for block, (nodes, model, where) in instances(cells, cell).items():
        path = prefix + block
        if path in named:
            continue
        if any(name.startswith(path + ".") for name in named):
            if model not in cells:
                raise ValueError(f"{where}: no subcircuit {model}")
            check_covered(cells, model, path + ".", named)
            continue
        raise ValueError(f"{cell} instance {path} is in no group and not left to the rest")


def block_devices(cells, top, instance, supply, path):
    """Supply devices of one block, named by its instance path below the top cell (a.b.c)."""
    cell, nets, spice = top, {supply}, instance
    for block in path.split("."):
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell}")
        found = instances(cells, cell)
        if block not in found:
            raise ValueError(f"{cell} has no instance {block}")
        nodes, model, where = found[block]
        if model not in cells:
            raise ValueError(f"no subcircuit {model}")
        child_ports = cells[model][0]
        if len(child_ports) != len(nodes):
            raise ValueError(f"{cell} instance {block} has {len(nodes)} nodes, {model} has {len(child_ports)} ports")
        nets = {port for port, node in zip(child_ports, nodes) if node in nets}
        cell, spice = model, f"{spice}.{block}"
    return supply_devices(cells, cell, spice, nets)


def grouped(cells, top=TOP, instance=INSTANCE, supply=SUPPLY, groups=GROUPS, rest=REST):
    """Supply devices of each group, checked against the top cell's instances."""
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    if supply not in cells[top][0]:
        raise ValueError(f"{top} has no port {supply}")
    named = [block for members in groups.values() for block in members] + list(rest)
    check_covered(cells, top, "", set(named))
    result = {}
    for group, members in groups.items():
        devices = []
        for block in members:
            devices += block_devices(cells, top, instance, supply, block)
        if not devices:
            raise ValueError(f"group {group} has no device on {supply}")
        result[group] = devices
    return result


def include_texts(groups):
    """The save lines, for before the run, and the sums by block, for after it."""
    header = ["* Generated by benches/dc_power.py from cells/. Run it again after a change",
              "* to any block's devices on VDD."]
    saves, sums = list(header), list(header)
    for group, devices in groups.items():
        saves += ["", f"* {group.upper()}"]
        sums += ["", f"* {group.upper()}"]
        for start in range(0, len(devices), 4):
            chunk = devices[start:start + 4]
            saves.append("save " + " ".join(name for name, _ in chunk))
            terms = " ".join(f"{'+' if sign > 0 else '-'} {name}" for name, sign in chunk)
            base = "0" if start == 0 else f"supply_{group}"
            sums.append(f"let supply_{group} = {base} {terms}")
    return "\n".join(saves) + "\n", "\n".join(sums) + "\n"


def main(argv):
    folder = argv[1] if len(argv) > 1 else HERE
    texts = include_texts(grouped(read_cells(CELLS)))
    for name, text in zip(OUTPUTS, texts):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"dc_power: {error}")
