#!/usr/bin/env python3
"""Junction area of the well-bias replica, as drawn in the GDS and as ngspice simulates it."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# layer/datatype of libs.tech/klayout/tech/sg13g2.lyp
ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]

MODEL = "sg13_lv_pmos"
TOLERANCE = 0.05
TIMEOUT = 300

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckError(Exception):
    pass


@dataclass
class Finger:
    """One gate beside the junction, with the share of each p+ region it borders (um2, um)."""
    width: float
    sides: list


@dataclass
class Device:
    name: str
    nodes: list
    params: dict

    def junction_terminals(self, net):
        """as for a source on the net and ad for a drain on it, none when the well is on the net too."""
        drain, _, source, bulk = (node.lower() for node in self.nodes)
        if bulk == net.lower():
            return []
        return [terminal for terminal, node in (("as", source), ("ad", drain)) if node == net.lower()]


# drawn junction

def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: cannot read GDS ({error})") from error
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if len(tops) == 1:
        return layout, tops[0]
    if len(named) == 1:
        return layout, named[0]
    raise CheckError(f"{path}: no single top cell")


def junction_regions(gds, net):
    """p+ source and drain regions on the net inside n-wells on another net, and the gates of the cell."""
    layout, top = load_top(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ, poly, psd, nwell, cont = (layer(spec, name) for spec, name in
                                     [(ACTIV, "activ"), (GATPOLY, "poly"), (PSD, "psd"), (NWELL, "nwell"), (CONT, "cont")])
    metals = [layer(spec, f"metal{index + 1}") for index, spec in enumerate(METALS)]
    vias = [layer(spec, f"via{index + 1}") for index, spec in enumerate(VIAS)]
    labels = [l2n.make_text_layer(layout.layer(*spec), f"label{index + 1}") for index, spec in enumerate(LABELS)]

    # Poly stays out of the connectivity, because it abuts the source and drain regions at every gate.
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    ntap = (diffusion & nwell) - psd
    l2n.register(ntap, "ntap")
    for region in [diffusion, ntap, nwell, cont] + metals + vias:
        l2n.connect(region)
    l2n.connect(diffusion, cont)
    l2n.connect(ntap, cont)
    l2n.connect(nwell, ntap)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = circuit.net_by_name(net) if circuit else None
    if found is None:
        raise CheckError(f"{gds}: no net labelled {net} in {top.name}")
    foreign_wells = nwell - l2n.shapes_of_net(found, nwell, True)
    junction = l2n.shapes_of_net(found, diffusion, True) & psd & foreign_wells
    gates = activ & poly

    # plain copies, because the deep regions go with l2n
    return top.name, db.Region(list(junction.each())).merged(), db.Region(list(gates.each())).merged(), layout.dbu


def drawn_fingers(junction, gates, dbu):
    """Each gate that borders the junction, with half of a p+ region shared by two gates, as Magic splits it."""
    regions = [db.Region(polygon) for polygon in junction.each()]
    neighbours = []
    for gate in gates.interacting(junction).each():
        touched = [index for index, region in enumerate(regions) if not region.interacting(db.Region(gate)).is_empty()]
        neighbours.append((gate, touched))
    shared = defaultdict(int)
    for _, touched in neighbours:
        for index in touched:
            shared[index] += 1

    edges = junction.edges()
    fingers = []
    for gate, touched in neighbours:
        width = max((db.Edges(edge) & edges).length() for edge in gate.each_edge()) * dbu
        sides = [(regions[index].area() * dbu * dbu / shared[index], regions[index].perimeter() * dbu / shared[index])
                 for index in touched]
        fingers.append(Finger(round(width, 3), sorted(sides, reverse=True)))
    return fingers


def drawn(gds, net):
    name, junction, gates, dbu = junction_regions(gds, net)
    if junction.is_empty():
        raise CheckError(f"{gds}: no p+ on {net} in a well of another net")
    return name, junction.area() * dbu * dbu, junction.perimeter() * dbu, drawn_fingers(junction, gates, dbu)


# extracted netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise CheckError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_subckt(path, name):
    """Ports and sg13_lv_pmos instances of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    ports, devices, inside = None, [], False
    for number, line in logical_lines(path.read_text()):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            if inside:
                ports = fields[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if not keyword.startswith(("x", "c", "r", "d", "m", "q")):
            raise CheckError(f"{path}:{number}: unparsed line: {line}")
        if keyword.startswith("x") and MODEL in (field.lower() for field in fields):
            model = [field.lower() for field in fields].index(MODEL)
            params = {}
            for field in fields[model + 1:]:
                key, equals, value = field.partition("=")
                if not equals:
                    raise CheckError(f"{path}:{number}: unparsed parameter {field}")
                params[key.lower()] = value
            if model != 5:
                raise CheckError(f"{path}:{number}: {MODEL} with {model - 1} nodes")
            devices.append((number, Device(fields[0], fields[1:5], params)))
    if ports is None:
        raise CheckError(f"{path}: no subcircuit {name}")
    return ports, devices


def replica_devices(devices, net):
    found = [(number, device) for number, device in devices if device.junction_terminals(net)]
    if not found:
        raise CheckError(f"no {MODEL} with a source or drain on {net} in a well of another net")
    return found


# declared netlist

def declare(gds, netlist, output, net):
    """Copies the netlist, with the replica's source and drain taken from the GDS."""
    name, _, _, fingers = drawn(gds, net)
    _, devices = read_subckt(netlist, name)
    replicas = replica_devices(devices, net)

    pool = defaultdict(list)
    for finger in fingers:
        pool[(finger.width, len(finger.sides))].append(finger)
    values = {}
    for number, device in replicas:
        terminals = device.junction_terminals(net)
        width = round(spice_number(device.params.get("w", "0")) * 1e6, 3)
        candidates = pool.get((width, len(terminals)))
        if not candidates:
            raise CheckError(f"{netlist}:{number}: {device.name} (w={width}u) has no drawn gate beside the junction")
        finger = candidates.pop()
        values[number] = {terminal: side for terminal, side in zip(terminals, finger.sides)}
    left = sum(len(candidates) for candidates in pool.values())
    if left:
        raise CheckError(f"{gds}: {left} drawn gates beside the junction have no device in {netlist}")

    lines = []
    text = Path(netlist).read_text().splitlines()
    for number, line in enumerate(text, 1):
        if number in values:
            if number < len(text) and text[number].lstrip().startswith("+"):
                raise CheckError(f"{netlist}:{number}: {MODEL} continued on the next line")
            declared = {}
            for terminal, (area, perimeter) in values[number].items():
                declared[terminal], declared["p" + terminal[1]] = f"{area:.6g}p", f"{perimeter:.6g}u"
            fields = []
            for field in line.split():
                key = field.split("=")[0].lower()
                fields.append(f"{key}={declared.pop(key)}" if key in declared else field)
            line = " ".join(fields + [f"{key}={value}" for key, value in declared.items()])
        lines.append(line)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* replica source and drain areas declared from {Path(gds).name}\n" + "\n".join(lines) + "\n")
    return len(values)


# simulated junction

def simulated(netlist, name, net, workdir):
    """Sum of the areas and perimeters ngspice gives the replica's source and drain on the net."""
    ports, devices = read_subckt(netlist, name)
    replicas = [device for _, device in replica_devices(devices, net)]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    osdi = MODELS / "osdi"
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / library}\n" for library in ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")))
    models = MODELS / "models"
    probes = [f"@n.xcheck.{device.name.lower()}.nsg13_lv_pmos[{key}]"
              for device in replicas for key in ("as", "ad", "ps", "pd", "mult")]
    deck = [f"* {name}: replica junction as simulated",
            f".lib {models / 'cornerMOSlv.lib'} mos_tt",
            f".lib {models / 'cornerMOShv.lib'} mos_tt",
            f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ",
            f".lib {models / 'cornerDIO.lib'} dio_tt",
            f".include {Path(netlist).resolve()}",
            f"XCHECK {' '.join('0' for _ in ports)} {name}",
            ".control", "op"] + [f"print {probe}" for probe in probes] + [".endc", ".end"]
    (workdir / "replica.sp").write_text("\n".join(deck) + "\n")

    try:
        run = subprocess.run(["ngspice", "-b", "replica.sp"], cwd=workdir, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise CheckError("ngspice not found") from error
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"ngspice took more than {TIMEOUT} s") from error
    (workdir / "replica.log").write_text(run.stdout + run.stderr)

    printed = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    missing = [probe for probe in probes if probe not in printed]
    if run.returncode != 0 or missing:
        raise CheckError(f"ngspice did not give {len(missing)} of {len(probes)} values "
                         f"(exit {run.returncode}), see {workdir / 'replica.log'}")

    area = perimeter = 0.0
    for device in replicas:
        base = f"@n.xcheck.{device.name.lower()}.nsg13_lv_pmos"
        for terminal in device.junction_terminals(net):
            area += printed[f"{base}[{terminal}]"] * printed[f"{base}[mult]"] * 1e12
            perimeter += printed[f"{base}[p{terminal[1]}]"] * printed[f"{base}[mult]"] * 1e6
    return len(replicas), area, perimeter


def check(gds, netlist, net, workdir, tolerance=TOLERANCE):
    name, drawn_area, drawn_perimeter, _ = drawn(gds, net)
    count, area, perimeter = simulated(netlist, name, net, workdir)
    lines = [f"{name} replica junction, p+ on {net} in a well of another net, {count} devices",
             f"  drawn      {drawn_area:9.3f} um2 {drawn_perimeter:9.3f} um   {gds}",
             f"  simulated  {area:9.3f} um2 {perimeter:9.3f} um   {netlist}"]
    failed = False
    for figure, value, reference in (("area", area, drawn_area), ("perimeter", perimeter, drawn_perimeter)):
        ratio = value / reference
        verdict = "pass" if abs(ratio - 1) <= tolerance else "FAIL"
        failed |= verdict == "FAIL"
        lines.append(f"  {figure:<10} simulated/drawn {ratio:.3f} (limit {tolerance:.0%})  {verdict}")
    return failed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica junction of the well-bias generator, drawn against simulated.",
                                     epilog="Exit status 0 when it agrees, 1 when it does not, 2 when it cannot be judged.")
    parser.add_argument("--net", default="VIN", help="net of the forward-biased p+ (default VIN)")
    commands = parser.add_subparsers(dest="command", required=True)
    declaring = commands.add_parser("declare", help="write the netlist with the replica's areas from the GDS")
    declaring.add_argument("gds")
    declaring.add_argument("netlist")
    declaring.add_argument("-o", "--output", required=True)
    checking = commands.add_parser("check", help="compare the drawn junction with the one ngspice simulates")
    checking.add_argument("gds")
    checking.add_argument("netlist")
    checking.add_argument("--out", default=str(ROOT / "build" / "replica_area"), help="folder of the ngspice run")
    checking.add_argument("--tolerance", type=float, default=TOLERANCE)
    args = parser.parse_args(argv)

    try:
        if args.command == "declare":
            count = declare(args.gds, args.netlist, args.output, args.net)
            print(f"{args.output}: {count} replica devices declared from {args.gds}")
            return 0
        failed, lines = check(args.gds, args.netlist, args.net, args.out, args.tolerance)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: check failed ({type(error).__name__}: {error})", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
