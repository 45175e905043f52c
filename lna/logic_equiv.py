"""Sequential equivalence of lna_test_ctrl netlists, with the kit's Liberty as cell models."""

import re
import subprocess
from collections import Counter
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
PROVEN = "Induction step proven: SUCCESS!"


class EquivalenceError(Exception):
    pass


def spice_text(path, seen=()):
    """The SPICE file at path with its .include files read in."""
    path = Path(path).resolve()
    if path in seen:
        raise EquivalenceError(f"{path} includes itself")
    if not path.is_file():
        raise EquivalenceError(f"netlist {path} is missing")
    parts = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if include:
            name = Path(include.group(1))
            parts.append(spice_text(name if name.is_absolute() else path.parent / name, (*seen, path)))
        else:
            parts.append(line)
    return "\n".join(parts)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def kit_pins(kit_spice):
    pins = {}
    for line in joined_lines(Path(kit_spice).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise EquivalenceError(f"no .subckt lines in {kit_spice}")
    return pins


def subckt(text, name):
    """Ports and instances (label, nodes, cell) of one subcircuit."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(starts) != 1:
        raise EquivalenceError(f"{len(starts)} subcircuits named {name}")
    ports = lines[starts[0]].split()[2:]
    instances = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return ports, instances
        if not words[0].lower().startswith("x"):
            raise EquivalenceError(f"{name} holds a line that is no cell instance: {line!r}")
        instances.append((words[0], words[1:-1], words[-1]))
    raise EquivalenceError(f"{name} has no .ends")


def verilog_ports(text):
    """(direction, name, bits) of each port; bits is None for a scalar."""
    ports = []
    for direction, msb, lsb, name in re.findall(
            r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)\s*;", text, re.M):
        bits = None if msb == "" else range(min(int(msb), int(lsb)), max(int(msb), int(lsb)) + 1)
        ports.append((direction, name, bits))
    if not ports:
        raise EquivalenceError("the Verilog netlist declares no ports")
    return ports


def spice_to_verilog(text, name, kit, ports):
    """A Verilog module of the SPICE subcircuit, with the ports of a Verilog netlist.

    flow/spice_netlist.py names bus bits without brackets (MODE[1] becomes MODE1).
    """
    spice_ports, instances = subckt(text, name)
    expected = []
    for _, port, bits in ports:
        expected += [port] if bits is None else [f"{port}{bit}" for bit in bits]
    if sorted(expected + list(SUPPLIES)) != sorted(spice_ports):
        raise EquivalenceError(f"{name} has ports {spice_ports}, the Verilog netlist {expected}")

    body = []
    for direction, port, bits in ports:
        width = "" if bits is None else f"[{bits[-1]}:{bits[0]}] "
        body.append(f"  {direction} {width}{port};")
        for bit in bits or ():
            body.append(f"  wire {port}{bit};")
            body.append(f"  assign {port}{bit} = {port}[{bit}];" if direction == "input"
                        else f"  assign {port}[{bit}] = {port}{bit};")
    nets = set()
    cells = []
    for label, nodes, cell in instances:
        if cell not in kit:
            raise EquivalenceError(f"{label}: {cell} is not a kit cell")
        if len(nodes) != len(kit[cell]):
            raise EquivalenceError(f"{label}: {len(nodes)} nodes for the {len(kit[cell])} pins of {cell}")
        pins = [(pin, node) for pin, node in zip(kit[cell], nodes) if pin not in SUPPLIES]
        for pin, node in zip(kit[cell], nodes):
            if (pin in SUPPLIES) != (node in SUPPLIES):
                raise EquivalenceError(f"{label}: pin {pin} of {cell} is on {node}")
        nets.update(node for _, node in pins)
        connections = ", ".join(f".{pin}({node})" for pin, node in pins)
        cells.append(f"  {cell} {label} ({connections});")
    declared = {port for _, port, bits in ports if bits is None}
    body += [f"  wire {net};" for net in sorted(nets - declared - set(expected))]
    header = ", ".join(port for _, port, _ in ports)
    return "\n".join([f"module {name} ({header});", *body, *cells, "endmodule", ""])


def proof_script(gold, gate, liberty, top, clock):
    lines = [f"read_liberty -ignore_miss_func {liberty}"]
    for label, path in (("gold", gold), ("gate", gate)):
        lines += [f"read_verilog {path}", f"rename {top} {label}"]
    # A top attribute would make hierarchy drop the other design
    lines += ["setattr -mod -unset top gold gate", "hierarchy -check", "flatten gold gate",
              "opt_clean -purge gold gate"]
    # The proof starts both from all zeros and takes one clock for all registers, so
    # each register must reset to 0 and take the clock port's rising edge directly.
    for label in ("gold", "gate"):
        lines += [
            f"select -assert-min 1 {label}/t:$_DFF_PP0_",
            f"select -assert-none {label}/t:$_DFF_* {label}/t:$_DFF_PP0_ %d",
            f"select -assert-none {label}/t:$_DFF_* %x:+[C] {label}/t:$_DFF_* %d {label}/w:{clock} %d",
        ]
    lines += [
        "async2sync",
        "miter -equiv -flatten -make_outputs gold gate miter",
        "hierarchy -top miter",
        "opt -fast",
        "sat -verify -tempinduct -prove trigger 0 -set-init-zero -maxsteps 20 miter",
    ]
    return "\n".join(lines) + "\n"


def prove(gold, gate, liberty, work, tag, top="lna_test_ctrl", clock="CLK"):
    """Prove gate equal to gold from reset, or raise EquivalenceError."""
    work = Path(work)
    script = work / f"equiv_{tag}.ys"
    log = work / f"equiv_{tag}.log"
    script.write_text(proof_script(Path(gold).resolve(), Path(gate).resolve(), liberty, top, clock))
    try:
        result = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EquivalenceError(f"yosys could not prove {tag}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or PROVEN not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise EquivalenceError(f"{Path(gate).name} is not shown equal to {Path(gold).name} "
                               f"(log in {log}):\n{tail}")


def cell_counts(verilog_text):
    return Counter(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog_text, re.M))
