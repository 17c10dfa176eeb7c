#!/usr/bin/env python3
# =============================================================================
# verilog_to_spice.py                   Gate-level Verilog to SPICE subcircuit
# =============================================================================

import os
import re
import sys

SUPPLIES = {"VDD": "vddl", "VSS": "vss"}
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+ | \d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[()\[\]{},;.=:\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit views
# -----------------------------------------------------------------------------

def read_cell_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def read_cell_outputs(path):
    """Output pins of every module in the kit's Verilog file."""
    outputs = {}
    module = None
    with open(path) as handle:
        for line in handle:
            line = line.split("//")[0].strip()
            found = re.match(r"module\s+(\w+)", line)
            if found:
                module = found.group(1)
                outputs[module] = set()
            elif module and line.startswith("output"):
                names = line[len("output"):].rstrip(";")
                outputs[module].update(name.strip() for name in names.split(","))
            elif line.startswith("endmodule"):
                module = None
    return outputs


# -----------------------------------------------------------------------------
# Verilog reader
# -----------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].splitlines()[0]
            raise NetlistError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of file")
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected '{expected}', found '{value}'")
        self.index += 1
        return kind, value, line

    def name(self):
        kind, value, line = self.take()
        if kind != "name":
            raise NetlistError(f"line {line}: expected a name, found '{value}'")
        return value

    def at_end(self):
        return self.index >= len(self.tokens)

    def range(self):
        """Optional [msb:lsb]; returns the list of bit indices."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take()[1])
        self.take(":")
        lsb = int(self.take()[1])
        self.take("]")
        step = 1 if lsb <= msb else -1
        return list(range(msb, lsb - step, -step))

    def net(self):
        """A net reference: name, name[bit]; a constant or concatenation fails."""
        kind, value, line = self.peek()
        if kind == "number":
            raise NetlistError(f"line {line}: constant {value} on a net; map it to tie cells")
        if value == "{":
            raise NetlistError(f"line {line}: concatenation is not supported; split the nets")
        base = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            if not bit.isdigit():
                raise NetlistError(f"line {line}: bit select {base}[{bit}] is not a constant")
            self.take("]")
            return f"{base}[{bit}]"
        return base


def parse_module(text):
    parser = Parser(tokenize(text))
    module = {"ports": [], "directions": {}, "vectors": {}, "assigns": [], "instances": []}

    parser.take("module")
    module["name"] = parser.name()
    parser.take("(")
    while parser.peek()[1] != ")":
        module["ports"].append(parser.name())
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        kind, keyword, line = parser.peek()
        if keyword == "endmodule":
            parser.take()
            break

        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range()
            while True:
                name = parser.name()
                if bits is not None:
                    module["vectors"][name] = bits
                if keyword != "wire":
                    module["directions"][name] = keyword
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")

        elif keyword == "assign":
            parser.take()
            target = parser.net()
            parser.take("=")
            source = parser.net()
            parser.take(";")
            module["assigns"].append((target, source, line))

        elif kind == "name":
            cell = parser.name()
            if parser.peek()[1] == "#":
                raise NetlistError(f"line {line}: parameters on {cell} are not supported")
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = None if parser.peek()[1] == ")" else parser.net()
                parser.take(")")
                if parser.peek()[1] == ",":
                    parser.take(",")
                elif parser.peek()[1] != ")":
                    raise NetlistError(f"line {line}: bad connection list on {instance}")
            parser.take(")")
            parser.take(";")
            module["instances"].append((cell, instance, pins, line))

        else:
            raise NetlistError(f"line {line}: cannot parse statement at '{keyword}'")

    if not parser.at_end():
        raise NetlistError(f"line {parser.peek()[2]}: more than one module in the netlist")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        if port in module["vectors"]:
            raise NetlistError(f"port {port} is a bus; run splitnets -ports")
    return module


# -----------------------------------------------------------------------------
# Net naming
# -----------------------------------------------------------------------------

def resolve_assigns(module):
    """Merge nets joined by assign; a port names its group."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(module["ports"])
    for target, source, line in module["assigns"]:
        first, second = find(target), find(source)
        if first == second:
            continue
        if first in ports and second in ports:
            raise NetlistError(f"line {line}: assign joins ports {first} and {second}; "
                               "insert a buffer cell")
        if second in ports:
            first, second = second, first
        parent[second] = first
    return find


def spice_names(nets, reserved):
    """SPICE-safe, unique node names for Verilog net names."""
    names = {}
    used = set(reserved)
    for net in nets:
        if net in reserved:
            names[net] = net
            continue
        name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))
        if name.lower() in ("0", "gnd") or name.lower() in SUPPLIES.values():
            name = "n_" + name
        candidate = name
        suffix = 1
        while candidate in used:
            candidate = f"{name}_{suffix}"
            suffix += 1
        used.add(candidate)
        names[net] = candidate
    return names


# -----------------------------------------------------------------------------
# SPICE writer
# -----------------------------------------------------------------------------

def convert(module, cell_ports, cell_outputs, source_path):
    find = resolve_assigns(module)
    ports = module["ports"]

    lines = []
    nets = []
    for cell, instance, pins, line in module["instances"]:
        if cell not in cell_ports:
            raise NetlistError(f"line {line}: cell {cell} is not in the kit's SPICE library")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"line {line}: {instance} has pin {pin}, "
                                   f"which {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(("supply", SUPPLIES[pin]))
            elif pins.get(pin) is not None:
                net = find(pins[pin])
                nets.append(net)
                nodes.append(("net", net))
            elif pin in cell_outputs.get(cell, ()):
                nodes.append(("net", f"{instance}.{pin}.open"))
                nets.append(f"{instance}.{pin}.open")
            else:
                raise NetlistError(f"line {line}: input {pin} of {instance} ({cell}) "
                                   "is not connected")
        lines.append((instance, nodes, cell))

    for net in nets:
        base = net.split("[")[0]
        if "[" in net and base in module["vectors"]:
            bit = int(net.split("[")[1].rstrip("]"))
            if bit not in module["vectors"][base]:
                raise NetlistError(f"{net} is outside the declared range of {base}")

    node_names = spice_names(dict.fromkeys(nets), set(ports) | set(SUPPLIES.values()))
    instance_names = spice_names([instance for instance, _, _ in lines], set())

    script = os.path.relpath(os.path.abspath(__file__), os.getcwd())
    out = [
        f"* Generated by {script} from {source_path}; do not edit",
        "",
        f".subckt {module['name']} {' '.join(SUPPLIES.values())} {' '.join(ports)}",
    ]
    for instance, nodes, cell in lines:
        named = [value if kind == "supply" else node_names[value] for kind, value in nodes]
        out.append(f"X{instance_names[instance]} {' '.join(named)} {cell}")
    out.append(f".ends {module['name']}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} NETLIST.v OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]

    root = os.environ.get("PDK_ROOT")
    if not root:
        print("verilog_to_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        cell_ports = read_cell_ports(os.path.join(root, STDCELL, "spice", "sg13g2_stdcell.spice"))
        cell_outputs = read_cell_outputs(os.path.join(root, STDCELL, "verilog", "sg13g2_stdcell.v"))
        with open(source) as handle:
            module = parse_module(handle.read())
        text = convert(module, cell_ports, cell_outputs, source)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {source}: {error}", file=sys.stderr)
        return 1

    with open(target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
