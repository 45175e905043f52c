"""Flat list of the npn13G2 devices under one instance of a SPICE deck."""

import re
from dataclasses import dataclass

from lna.spice_data import DataError

GROUND = {"0", "gnd"}
NPN = "npn13g2"


@dataclass(frozen=True)
class Device:
    path: str
    collector: str
    base: str
    emitter: str


def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped, lower case."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise DataError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """Subcircuits as {name: (ports, instance lines)} and the top-level instance lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise DataError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)
    if current is not None:
        raise DataError(f"subcircuit {current} is not closed")
    return subckts, top


def split_instance(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise DataError(f"instance {words[0]} has no subcircuit name")
    return nodes[:-1], nodes[-1]


def npn_devices(text, instance):
    """Every npn13G2 below the top-level instance `instance`, with ngspice's node names."""
    subckts, top = parse(text)
    matches = [words for words in top if words[0] == instance.lower()]
    if len(matches) != 1:
        raise DataError(f"instance {instance} found {len(matches)} times at the top level")
    devices = []

    def expand(words, mapping, prefix):
        nodes, name = split_instance(words)
        nodes = [mapping(node) for node in nodes]
        path = f"{prefix}{words[0]}"
        if name == NPN:
            if len(nodes) != 4:
                raise DataError(f"{path}: npn13G2 with {len(nodes)} nodes")
            devices.append(Device(path, *nodes[:3]))
            return
        if name not in subckts:
            return
        ports, body = subckts[name]
        if len(ports) != len(nodes):
            raise DataError(f"{path}: {len(nodes)} nodes for {name}, which has {len(ports)} ports")
        local = dict(zip(ports, nodes))

        def inner(node):
            if node in GROUND:
                return "0"
            return local.get(node, f"{path}.{node}")

        for child in body:
            expand(child, inner, path + ".")

    expand(matches[0], lambda node: "0" if node in GROUND else node, "")
    if not devices:
        raise DataError(f"no npn13G2 below {instance}")
    return devices


PROBE = re.compile(r"^\s*let\s+(vce_\w+)\s*=\s*v\(([^)]+)\)(?:\s*-\s*v\(([^)]+)\))?\s*$", re.I | re.M)


def probes(deck_text):
    """The deck's VCE probes, `let vce_NAME = v(C) - v(E)` (or `= v(C)` for a grounded emitter)."""
    found = {}
    for name, collector, emitter in PROBE.findall(deck_text):
        pair = (collector.lower(), (emitter or "0").lower())
        found[name.lower()] = pair
    return found


def unprobed(devices, probe_pairs):
    """Devices whose collector-emitter pair no probe covers."""
    covered = set(probe_pairs.values())
    return [device for device in devices if (device.collector, device.emitter) not in covered]
