#!/usr/bin/env python3
"""Write budrail_ctrl's gate-level Verilog netlist as a SPICE subcircuit on the kit's standard cells."""
import argparse
import os
import re
import sys
from pathlib import Path

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SPICE_CELLS = f"{CELLS}/spice/sg13g2_stdcell.spice"
LIBERTY = f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOP = "budrail_ctrl"
PORTS = ["CLK", "EN", "POR_N", "VOUT_OK", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]",
         "BIAS_EN", "AMP_EN", "DISCHARGE", "CODE[3]", "CODE[2]", "CODE[1]", "CODE[0]", "READY"]
SUPPLIES = ("VDD", "VSS")
RAILS = {"1'b1": "VDD", "1'b0": "VSS"}


class NetlistError(Exception):
    pass


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<number>\d*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<space>\s+)
  | (?P<symbol>[()\[\]{},;:.=#])
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("comment", "space"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Stream:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.items[index][1] if index < len(self.items) else None

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError(f"netlist ends early{f', expected {expected!r}' if expected else ''}")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def name(self):
        kind, value = self.items[self.index] if self.index < len(self.items) else (None, None)
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.index += 1
        return value


# modules

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


def constant_bits(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        value, width = int(text), 32
    else:
        digits = match.group(3).replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            raise NetlistError(f"constant {text} has an unknown or floating bit")
        value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
        width = int(match.group(1)) if match.group(1) else 32
    return [f"1'b{(value >> bit) & 1}" for bit in range(width - 1, -1, -1)]


def bit_range(msb, lsb):
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def expression(stream, module):
    """Bits of a connection, most significant first, as names "net" or "bus[3]" and constants "1'b0"."""
    if stream.peek() == "{":
        stream.take("{")
        if stream.peek(1) == "{":
            count = int(stream.take())
            inner = expression(stream, module)
            stream.take("}")
            return inner * count
        bits = expression(stream, module)
        while stream.peek() == ",":
            stream.take(",")
            bits += expression(stream, module)
        stream.take("}")
        return bits
    kind, value = stream.items[stream.index] if stream.index < len(stream.items) else (None, None)
    if kind == "number":
        stream.take()
        return constant_bits(value)
    name = stream.name()
    if stream.peek() == "[":
        stream.take("[")
        msb = int(stream.take())
        lsb = msb
        if stream.peek() == ":":
            stream.take(":")
            lsb = int(stream.take())
        stream.take("]")
        return [f"{name}[{index}]" for index in bit_range(msb, lsb)]
    if name in module.ranges:
        return [f"{name}[{index}]" for index in bit_range(*module.ranges[name])]
    return [name]


def declaration(stream, module, keyword):
    span = None
    if stream.peek() in ("wire", "reg", "logic", "signed"):
        stream.take()
    if stream.peek() == "[":
        stream.take("[")
        msb = int(stream.take())
        stream.take(":")
        lsb = int(stream.take())
        stream.take("]")
        span = (msb, lsb)
    while True:
        name = stream.name()
        if span:
            module.ranges[name] = span
        if keyword in ("input", "output", "inout"):
            module.directions[name] = keyword
        if stream.peek() == ",":
            stream.take(",")
            continue
        stream.take(";")
        return


def instance(stream, module, cell):
    if stream.peek() == "#":
        stream.take("#")
        stream.take("(")
        depth = 1
        while depth:
            symbol = stream.take()
            depth += {"(": 1, ")": -1}.get(symbol, 0)
    name = stream.name()
    stream.take("(")
    pins = {}
    while stream.peek() != ")":
        if stream.peek() != ".":
            raise NetlistError(f"instance {name} of {cell}: connections must be by pin name")
        stream.take(".")
        pin = stream.name()
        stream.take("(")
        bits = [] if stream.peek() == ")" else expression(stream, module)
        stream.take(")")
        if pin in pins:
            raise NetlistError(f"instance {name} of {cell}: pin {pin} is connected twice")
        if len(bits) > 1:
            raise NetlistError(f"instance {name} of {cell}: pin {pin} takes {len(bits)} bits")
        pins[pin] = bits[0] if bits else None
        if stream.peek() == ",":
            stream.take(",")
    stream.take(")")
    stream.take(";")
    module.instances.append((name, cell, pins))


def parse_module(stream):
    module = Module(stream.name())
    if stream.peek() == "#":
        raise NetlistError(f"module {module.name} has parameters, so it is not a gate-level netlist")
    if stream.peek() == "(":
        stream.take("(")
        while stream.peek() != ")":
            if stream.peek() in ("input", "output", "inout"):
                raise NetlistError(f"module {module.name}: ANSI port declarations are not read")
            module.ports.append(stream.name())
            if stream.peek() == ",":
                stream.take(",")
        stream.take(")")
    stream.take(";")
    while True:
        word = stream.take()
        if word == "endmodule":
            return module
        if word in ("input", "output", "inout", "wire", "reg", "supply0", "supply1"):
            declaration(stream, module, word)
        elif word == "assign":
            while True:
                left = expression(stream, module)
                stream.take("=")
                right = expression(stream, module)
                if len(left) != len(right):
                    right = (["1'b0"] * len(left) + right)[-len(left):]
                module.assigns.append((left, right))
                if stream.peek() == ",":
                    stream.take(",")
                    continue
                stream.take(";")
                break
        elif stream.items[stream.index - 1][0] == "name":
            instance(stream, module, word)
        else:
            raise NetlistError(f"module {module.name}: cannot read {word!r}")


def read_modules(text):
    stream = Stream(tokens(text))
    modules = {}
    while stream.peek() is not None:
        word = stream.take()
        if word in ("module", "macromodule"):
            module = parse_module(stream)
            modules[module.name] = module
        else:
            raise NetlistError(f"expected a module, found {word!r}")
    return modules


# kit views

def spice_cells(path):
    """Pin lists of every .subckt in a SPICE file, in their order."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: a .subckt line has no name")
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


def liberty_directions(path):
    """Direction of every pin of every cell in a Liberty file, as {cell: {pin: direction}}."""
    text = Path(path).read_text()
    cells = {}
    stack = []
    pending = []
    for token in LIBERTY_TOKEN.findall(text):
        if token.startswith("/*") or token == "\\\n":
            continue
        if token == "{":
            group = pending[0] if pending else ""
            argument = pending[2].strip('"') if len(pending) > 2 and pending[1] == "(" else ""
            stack.append((group, argument))
            if group == "cell" and len(stack) == 2:
                cells[argument] = {}
            pending = []
        elif token == "}":
            if not stack:
                raise NetlistError(f"{path}: unbalanced braces")
            stack.pop()
            pending = []
        elif token == ";":
            if (len(pending) == 3 and pending[0] == "direction" and pending[1] == ":"
                    and len(stack) == 3 and stack[1][0] == "cell" and stack[2][0] == "pin"):
                cells[stack[1][1]][stack[2][1]] = pending[2].strip('"')
            pending = []
        else:
            pending.append(token)
    if stack:
        raise NetlistError(f"{path}: unbalanced braces")
    if not cells:
        raise NetlistError(f"{path}: no cell")
    return cells


# nets

def port_name(bit):
    return re.sub(r"\[(\d+)\]$", r"\1", bit)


def legal(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name))
    return name if re.match(r"[A-Za-z_]", name) else f"n{name}"


class Names:
    """SPICE names, unique without regard to case, because ngspice folds case."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}
        self.given = {}

    def __call__(self, key, wanted):
        if key not in self.given:
            name = wanted
            suffix = 1
            while name.lower() in self.taken:
                suffix += 1
                name = f"{wanted}_{suffix}"
            self.taken.add(name.lower())
            self.given[key] = name
        return self.given[key]


def shared_nets(module, ports):
    """Resolve assigns into groups of bits that are one net, named by a port or rail where it has one."""
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        for a, b in zip(left, right):
            parent[root(a)] = root(b)
    fixed = {}
    for bit in parent:
        name = ports.get(bit) or RAILS.get(bit)
        if name:
            group = root(bit)
            other = ports.get(fixed.get(group)) or RAILS.get(fixed.get(group))
            if other and other != name:
                first, second = sorted((name, other))
                raise NetlistError(f"an assign joins {first} and {second}, which stay separate nodes "
                                   "of the subcircuit, so they cannot be one net")
            fixed[group] = bit
    return {bit: fixed.get(root(bit), root(bit)) for bit in parent}


def convert(netlist_text, cells, directions):
    """SPICE lines of the subcircuit and the names of physical-only cells left out."""
    modules = read_modules(netlist_text)
    if TOP not in modules:
        raise NetlistError(f"no module {TOP} (found {', '.join(modules) or 'none'})")
    module = modules[TOP]

    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        if port in module.ranges:
            bits += [f"{port}[{index}]" for index in bit_range(*module.ranges[port])]
        else:
            bits.append(port)
    missing = [port for port in PORTS if port not in bits]
    extra = [bit for bit in bits if bit not in PORTS]
    if missing or extra:
        raise NetlistError(f"{TOP} ports differ: missing {missing or 'none'}, unexpected {extra or 'none'}")
    ports = {bit: port_name(bit) for bit in PORTS}
    aliases = shared_nets(module, ports)
    names = Names([*ports.values(), *SUPPLIES, "0", "gnd"])

    def net(bit):
        bit = aliases.get(bit, bit)
        if bit in ports:
            return ports[bit]
        if bit in RAILS:
            return RAILS[bit]
        if bit in SUPPLIES:
            return bit
        return names(("net", bit), legal(bit))

    lines = []
    dropped = []
    instance_names = Names([])
    for name, cell, pins in module.instances:
        logic = {pin: bit for pin, bit in pins.items() if pin not in SUPPLIES}
        if cell not in cells:
            physical = (cell in directions and "output" not in directions[cell].values()) or \
                all(bit is None for bit in logic.values())
            if physical:
                dropped.append(name)
                continue
            defined = " (a module of the netlist, which must be flattened)" if cell in modules else ""
            raise NetlistError(f"instance {name}: cell {cell} is not in the SPICE file{defined}")
        order = cells[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"instance {name}: cell {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            bit = pins.get(pin)
            if pin in SUPPLIES:
                if bit is not None and net(bit) != pin:
                    raise NetlistError(f"instance {name}: supply pin {pin} is tied to {bit}")
                nodes.append(pin)
                continue
            if bit is None:
                direction = directions.get(cell, {}).get(pin)
                if direction is None:
                    raise NetlistError(f"instance {name}: pin {pin} of {cell} is open and its direction is unknown")
                if direction != "output":
                    raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
                nodes.append(names(("open", name, pin), legal(f"{name}_{pin}_open")))
                continue
            nodes.append(net(bit))
        lines.append(f"{instance_names(name, 'X' + legal(name))} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError(f"{TOP} has no instance")
    return lines, dropped


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def main(argv=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog holding module budrail_ctrl")
    parser.add_argument("--out", default="build/ctrl/budrail_ctrl.spice")
    parser.add_argument("--cells", default=str(pdk / SPICE_CELLS), help="the kit's standard cells in SPICE")
    parser.add_argument("--liberty", default=str(pdk / LIBERTY), help="for pin directions")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        lines, dropped = convert(text, spice_cells(args.cells), liberty_directions(args.liberty))
    except (OSError, NetlistError) as error:
        print(f"ctrl_netlist: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = [
        f"* {TOP} on the kit's standard cells",
        f"* Generated by tools/ctrl_netlist.py from {shown(args.netlist)}; do not edit.",
        f"* Cell pin order from {shown(args.cells)}",
        f".subckt {TOP} {' '.join(port_name(port) for port in PORTS)} {' '.join(SUPPLIES)}",
    ]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(header + lines + [f".ends {TOP}", ""]))
    print(f"ctrl_netlist: wrote {shown(out)} with {len(lines)} instances")
    if dropped:
        print(f"ctrl_netlist: left out {len(dropped)} physical-only cells that the SPICE file lacks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
