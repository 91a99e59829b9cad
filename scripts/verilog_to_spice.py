# ==============================================================================
# verilog_to_spice.py - flat gate netlist to a SPICE subcircuit
# ==============================================================================

"""Usage: verilog_to_spice.py NETLIST.v CELLS.spice OUT.spice

NETLIST.v is a flat Yosys netlist of one module, CELLS.spice the kit's cell
netlist that gives each cell's pin order. Bus bit NAME[3] becomes NAME3, cell
supplies connect to VDD and VSS, and constants must come from tie cells.
"""

import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"\\\S+|\[\s*-?\d+\s*(?::\s*-?\d+\s*)?\]|[A-Za-z_][\w$]*|'[sS]?[bodhBODH]\w+|\d+|[(){};,.:=]")


# ------------------------------------------------------------------------------
# Parsing

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return TOKEN.findall(text)


def bit_range(token):
    numbers = [int(n) for n in re.findall(r"-?\d+", token)]
    if len(numbers) == 1:
        return numbers
    first, last = numbers
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def parse_module(text):
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        word = words[position]
        position += 1
        if expected is not None and word != expected:
            raise SystemExit(f"expected '{expected}', found '{word}'")
        return word

    take("module")
    name = take()
    header = []
    take("(")
    while words[position] != ")":
        word = take()
        if word != ",":
            header.append(word)
    take(")")
    take(";")

    widths = {}
    instances = []
    while words[position] != "endmodule":
        keyword = take()
        if keyword in ("input", "output", "inout", "wire"):
            bits = [None]
            if words[position].startswith("["):
                bits = bit_range(take())
            while True:
                signal = take()
                if keyword != "wire":
                    widths[signal] = bits
                if take() == ";":
                    break
        elif keyword == "assign":
            raise SystemExit("assign statement found: buffer or merge it in synthesis")
        else:
            instance = take()
            take("(")
            connections = {}
            while words[position] != ")":
                take(".")
                pin = take()
                take("(")
                net = []
                while words[position] != ")":
                    net.append(take())
                take(")")
                connections[pin] = "".join(net)
                if words[position] == ",":
                    take()
            take(")")
            take(";")
            instances.append((keyword, instance, connections))

    ports = []
    for signal in header:
        for bit in widths[signal]:
            ports.append(signal if bit is None else f"{signal}[{bit}]")
    return name, ports, instances


# ------------------------------------------------------------------------------
# Naming

def spice_name(net):
    if re.match(r"\d+'", net):
        raise SystemExit(f"constant {net} found: map constants to tie cells")
    net = net.lstrip("\\").replace("[", "").replace("]", "")
    return re.sub(r"\W", "_", net)


# ------------------------------------------------------------------------------
# Writing

def convert(netlist_path, cells_path, out_path):
    with open(netlist_path) as handle:
        name, ports, instances = parse_module(handle.read())
    cell_pins = read_cell_pins(cells_path)

    lines = [f"* {name} - generated from {netlist_path} by verilog_to_spice.py",
             f".subckt {name} {' '.join(spice_name(p) for p in ports)} {' '.join(SUPPLIES)}"]

    for cell, instance, connections in instances:
        if cell not in cell_pins:
            raise SystemExit(f"cell {cell} not in {cells_path}")
        nets = []
        for pin in cell_pins[cell]:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in connections and connections[pin]:
                nets.append(spice_name(connections[pin]))
            else:
                raise SystemExit(f"{instance}: pin {pin} of {cell} unconnected")
        lines.append(f"X{spice_name(instance)} {' '.join(nets)} {cell}")

    names = {}
    for net in ports + [n for _, _, c in instances for n in c.values()]:
        if names.setdefault(spice_name(net), net) != net:
            raise SystemExit(f"nets {net} and {names[spice_name(net)]} share one SPICE name")

    lines.append(f".ends {name}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    convert(*sys.argv[1:])
