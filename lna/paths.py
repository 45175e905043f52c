"""Series resistance of the drawn core's connections, read from its RC extraction.

Magic's RC extraction leaves each net as pieces joined by wire resistors, with every device
terminal on a piece of its own. We find each schematic instance among the extracted devices by
model, size and nets, and take the effective resistance between two terminals from the
conductance matrix of the net's wire resistors.

A resistor's contact ends belong to the resistor: the kit's rppd and rsil models, with postsim=1
as the extraction writes them, leave out 4.5 ohm um over the width at each end and expect the
extraction to carry it, while the schematic's resistor (postsim=0) holds it. A path that ends on a
resistor is therefore printed twice: as extracted (_total_ohm), and beyond the resistor's own ends
(_ohm), which is what the drawing adds to the schematic. Resistor bodies' bulk terminals reach VSS
only through the substrate under them; they are printed apart (vss_bulk_max_ohm) from the drawn
VSS terminals (vss_max_ohm).
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lna.spice_data import DataError, decimal

ROOT = Path(__file__).resolve().parent.parent

PINS = {
    "npn13g2": ("c", "b", "e", "s"),
    "rppd": ("p", "m", "bulk"),
    "rsil": ("p", "m", "bulk"),
    "cap_cmim": ("top", "bottom"),
}

# path name: (from, to); INSTANCE.PIN or a port name, several instances joined by "+"
PATHS = {
    "lna_input_stage": {
        "cin_q1_base": ("CIN.top", "Q1A+Q1B.b"),
        "rfin_cin": ("RFIN", "CIN.bottom"),
        "q1_emitter_re1": ("Q1A+Q1B.e", "RE1.p"),
        "ce1_q1_emitter": ("CE1.top", "Q1A+Q1B.e"),
        "ce1_re1_foot": ("CE1.bottom", "RE1.m"),
        "cf1_rf1": ("CF1.bottom", "RF1.m"),
        "cf1_fbo": ("CF1.top", "FBO"),
        "rf1_out": ("RF1.p", "Q1C.c"),
    },
    "lna_output_stage": {
        "cc12_q2_base": ("CC12.top", "Q2.b"),
        "in_cc12": ("IN", "CC12.bottom"),
        "q3_emitter_re3": ("Q3.e", "RE3.p"),
        "cc2_q2_collector": ("CC2.top", "Q2.c"),
        "cc2_re3_foot": ("CC2.bottom", "RE3.m"),
        "cf2_rf2": ("CF2.bottom", "RF2.m"),
        "cf2_fbo": ("CF2.top", "FBO"),
        "cout_q4_collector": ("COUT.top", "Q4.c"),
        "cout_rfout": ("COUT.bottom", "RFOUT"),
    },
}

# the kit's end resistance of a resistor's contacts, ohm times metre of width (rqrc in its models)
END_OHM_M = 4.5e-6
RESISTORS = ("rppd", "rsil")

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+))([eE][-+]?\d+)?([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise DataError(f"not a number: {text!r}")
    suffix = match.group(3).lower()
    scale = SCALE.get("meg" if suffix.startswith("meg") else suffix[:1])
    if scale is None:
        raise DataError(f"unknown unit in {text!r}")
    return float(match.group(1) + (match.group(2) or "")) * scale


def subcircuit(text, cell):
    """Ports and body lines of one .subckt, continuation lines joined."""
    lines, body, ports, inside, closed = [], [], None, False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DataError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            closed = True
            break
        elif inside:
            body.append(words)
    if ports is None:
        raise DataError(f"no subcircuit {cell}")
    if not closed:
        raise DataError(f"subcircuit {cell} is not closed")
    return ports, body


def devices(body):
    """Device lines as (name, nodes, model, {param: value})."""
    found = []
    for words in body:
        if not words[0][:1].lower() == "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if len(plain) < 2:
            raise DataError(f"device {words[0]} has no model")
        model = plain[-1].lower()
        nodes = plain[:-1]
        if model in PINS and len(nodes) != len(PINS[model]):
            raise DataError(f"{words[0]}: {model} with {len(nodes)} nodes")
        found.append((words[0], nodes, model, params))
    return found


def net_of(node):
    """The schematic net of an extracted node (NET__piece)."""
    return node.split("__", 1)[0].lower()


def signature(model, params, nets):
    if model == "npn13g2":
        size = (int(number(params.get("nx", "1"))),)
    elif model in PINS:
        try:
            size = (round(number(params["w"]) * 1e9), round(number(params["l"]) * 1e9))
        except KeyError as missing:
            raise DataError(f"{model} without {missing}") from None
    else:
        size = ()
    return model, size, tuple(net.lower() for net in nets)


def match_devices(schematic_body, extracted_body):
    """Extracted devices of each schematic instance: {instance: [node lists]}."""
    groups = {}
    for name, nodes, model, params in devices(extracted_body):
        if model not in PINS:
            continue
        key = signature(model, params, [net_of(node) for node in nodes])
        groups.setdefault(key, []).append(nodes)
        # a resistor's ends may come back in either order
        if model in RESISTORS and net_of(nodes[0]) != net_of(nodes[1]):
            turned = [nodes[1], nodes[0], nodes[2]]
            groups.setdefault(signature(model, params, [net_of(node) for node in turned]), []).append(turned)
    wanted, ends = {}, {}
    for name, nodes, model, params in devices(schematic_body):
        if model not in PINS:
            continue
        wanted.setdefault(signature(model, params, nodes), []).append(name[1:].upper())
        if model in RESISTORS:
            ends[name[1:].upper()] = END_OHM_M / number(params["w"])
    matched = {}
    for key, names in wanted.items():
        found = groups.get(key, [])
        if len(found) != len(names):
            raise DataError(f"{'+'.join(names)}: {len(names)} in the schematic, {len(found)} extracted "
                            f"as {key[0]} {key[1]} on {', '.join(key[2])}")
        # devices that share every net are interchangeable, so each name takes one in turn
        for name, nodes in zip(names, found):
            matched[name] = nodes
    return matched, ends


def wires(body):
    """Wire resistors as (node, node, ohm); the tie-offs of resistor bodies to ground are left out."""
    found = []
    for words in body:
        if not words[0][:1].lower() == "r":
            continue
        if len(words) != 4:
            raise DataError(f"resistor line not understood: {' '.join(words)}")
        value = number(words[3])
        if not value > 0:
            raise DataError(f"{words[0]}: resistance {value}")
        if "0" in (words[1], words[2]):
            continue
        found.append((words[1], words[2], value))
    return found


def effective_resistance(resistors, start, end):
    """Resistance between two nodes of a resistor network."""
    if start == end:
        return 0.0
    everywhere = {node for a, b, _ in resistors for node in (a, b)}
    for node in (start, end):
        if node not in everywhere:
            raise DataError(f"node {node} has no wire resistor")
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b, _ in resistors:
            other = b if a == node else a if b == node else None
            if other is not None and other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        raise DataError(f"no wire path from {start} to {end}")
    nodes = sorted(reached)
    resistors = [resistor for resistor in resistors if resistor[0] in reached]
    index = {node: number_ for number_, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    keep = [i for i in range(len(nodes)) if i != index[end]]
    reduced = conductance[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index[start])] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise DataError(f"no wire path from {start} to {end}") from None
    result = float(voltage[keep.index(index[start])])
    if not np.isfinite(result) or result > 1e12:
        raise DataError(f"no wire path from {start} to {end}")
    return result


def terminals(spec, ports, matched):
    """Extracted nodes of INSTANCE.PIN (instances joined by +) or of a port."""
    if "." not in spec:
        names = {port.lower(): port for port in ports}
        if spec.lower() not in names:
            raise DataError(f"no port {spec}")
        return [names[spec.lower()]]
    instances, pin = spec.rsplit(".", 1)
    nodes = []
    for instance in instances.split("+"):
        if instance not in matched:
            raise DataError(f"no instance {instance} in the extraction")
        model_pins = [key for key, pins in PINS.items() if len(pins) == len(matched[instance])]
        pins = next((PINS[model] for model in model_pins if pin in PINS[model]), None)
        if pins is None:
            raise DataError(f"{instance} has no pin {pin}")
        nodes.append(matched[instance][pins.index(pin)])
    return nodes


def worst(resistors, starts, finishes, contact_ends=None):
    """Greatest resistance from any start to any end beyond resistor contact ends, as
    (beyond the ends, as extracted, start, end); contact_ends maps a resistor terminal's node to
    the kit's end resistance there."""
    contact_ends = contact_ends or {}
    found = []
    for a in starts:
        for b in finishes:
            total = effective_resistance(resistors, a, b)
            contacts = contact_ends.get(a, 0.0) + contact_ends.get(b, 0.0)
            if total < contacts:
                raise DataError(f"{a} to {b}: {total:.4g} ohm extracted, less than the "
                                f"{contacts:.4g} ohm of the resistor's own contact ends")
            found.append((total - contacts, total, a, b))
    return max(found)


def check_extracted(resistors, matched, nodes):
    """Fail on a net that Magic left whole: device terminals from several devices, no wire resistor."""
    wired = {node for a, b, _ in resistors for node in (a, b)}
    for node in nodes:
        if node in wired:
            continue
        users = [name for name, terminals in matched.items() if node in terminals]
        if len(users) > 1:
            raise DataError(f"net {net_of(node)} has no wire resistance between {', '.join(sorted(users))}; "
                            "the extraction left it whole (label it on metal)")


def measure(cell, extracted_text, schematic_text, paths=None):
    """Path resistances and the greatest from any VSS terminal to the VSS port, in ohm."""
    paths = PATHS[cell] if paths is None else paths
    ports, body = subcircuit(extracted_text, cell)
    _, schematic_body = subcircuit(schematic_text, cell)
    matched, ends = match_devices(schematic_body, body)
    contact_ends = {node: ends[name] for name, nodes in matched.items() if name in ends for node in nodes[:2]}
    resistors = wires(body)
    figures, pairs = {}, {}
    for name, (start, end) in paths.items():
        starts, finishes = terminals(start, ports, matched), terminals(end, ports, matched)
        check_extracted(resistors, matched, starts + finishes)
        figure = f"path_{name}_ohm"
        figures[figure], total, *pairs[figure] = worst(resistors, starts, finishes, contact_ends)
        if any(node in contact_ends for node in pairs[figure]):
            figures[f"path_{name}_total_ohm"] = total
    vss_port = terminals("VSS", ports, matched)
    drawn, bulk = [], []
    for name, nodes in matched.items():
        for pin, node in enumerate(nodes):
            if net_of(node) == "vss":
                (bulk if name in ends and pin == 2 else drawn).append(node)
    if not drawn:
        raise DataError("no device terminal on VSS")
    figures["vss_max_ohm"], _, *pairs["vss_max_ohm"] = worst(resistors, drawn, vss_port, contact_ends)
    if bulk:
        figures["vss_bulk_max_ohm"], _, *pairs["vss_bulk_max_ohm"] = worst(resistors, bulk, vss_port)
    return figures, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.paths", description=__doc__.splitlines()[0])
    parser.add_argument("cell", choices=sorted(PATHS))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--schematic", help="schematic netlist (default build/xschem/CELL.spice)")
    args = parser.parse_args(argv)
    schematic = Path(args.schematic or ROOT / "build" / "xschem" / f"{args.cell}.spice")
    try:
        if not args.netlist:
            raise DataError("no extracted netlist named (--netlist or $SIGNOFF_NETLIST)")
        for path in (Path(args.netlist), schematic):
            if not path.is_file():
                raise DataError(f"{path}: not found")
        figures, pairs = measure(args.cell, Path(args.netlist).read_text(), schematic.read_text())
        lines = [f"{name} = {decimal(value)}" for name, value in figures.items()]
    except DataError as error:
        print(f"lna.paths {args.cell}: error: {error}", file=sys.stderr)
        return 1
    for name, (start, end) in pairs.items():
        print(f"{name}: {start} to {end}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
