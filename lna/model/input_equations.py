"""The input stage's NF and Zin at 6 GHz from the design equations, fed with its own operating point."""

from pathlib import Path

import numpy as np

from lna import paths
from lna.model import equations
from lna.noise import BOLTZMANN, T0
from lna.spice_data import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
CELL = "lna_input_stage"
SCHEMATIC = ROOT / "build" / "xschem" / f"{CELL}.spice"
SPOT = 6e9
KELVIN = 273.15

# schematic instances: the Q1 pair in parallel and the cascode
PAIR = ("Q1A", "Q1B")
CASCODE = "Q1C"
PASSIVES = ("RF1", "CF1", "RC1", "RE1", "CE1", "RB1", "CIN")

# ngspice names of the operating-point values and of the kit's model values of each npn13G2
OPERATING_POINT = ("ic", "ib", "gm", "gpi", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "p",
                   "temp")
MODEL = ("rbx", "re", "rbp", "xrbx", "xre", "xrbp", "tnom", "rth", "cbeo", "cbco")
MODEL_NAME = "npn13g2_nx_vbic"

# wire paths of the extraction that the equations carry, as lna.paths reads them
WIRES = {
    "rfin_cin": ("RFIN", "CIN.bottom"),
    "cin_base": ("CIN.top", "Q1A+Q1B.b"),
    "vb1_rb1": ("VB1", "RB1.p"),
    "rb1_base": ("RB1.m", "Q1A+Q1B.b"),
    "emitter_re1": ("Q1A+Q1B.e", "RE1.p"),
    "re1_vss": ("RE1.m", "VSS"),
    "emitter_ce1": ("Q1A+Q1B.e", "CE1.top"),
    "ce1_vss": ("CE1.bottom", "VSS"),
    "out_rf1": ("Q1C.c", "RF1.p"),
    "rf1_cf1": ("RF1.m", "CF1.bottom"),
    "cf1_fbo": ("CF1.top", "FBO"),
    "out_rc1": ("Q1C.c", "RC1.m"),
    "rc1_vcca": ("RC1.p", "VCCA"),
}

# nets that are AC ground for the stage; FBO is joined to FBI in the IP
GROUND_NETS = {"0", "vss", "vcca", "vcas1", "vb1", "isense"}
JOINED = {"fbo": "fbi"}

OP_FILE = "equation_op.dat"
PASSIVE_FILE = "equation_passives.dat"
OUTPUTS = (OP_FILE, PASSIVE_FILE)


# names

def _subcircuit(text, what):
    try:
        return paths.subcircuit(text, CELL)
    except DataError as error:
        raise DataError(f"{what}: {error}") from None


def device_names(extracted_text, schematic_text):
    """Extracted instance names of Q1A, Q1B and Q1C, matched by model, size and nets.

    Devices that share all their nets come back from the extraction under new names (X8, X9),
    so the names are looked up here and never assumed.
    """
    _, schematic = _subcircuit(schematic_text, "schematic netlist")
    _, extracted = _subcircuit(extracted_text, "extracted netlist")
    wanted = {}
    for name, nodes, model, params in paths.devices(schematic):
        if name.upper() in ("X" + key for key in PAIR + (CASCODE,)):
            wanted[name[1:].upper()] = paths.signature(model, params, nodes)
    missing = [key for key in PAIR + (CASCODE,) if key not in wanted]
    if missing:
        raise DataError(f"schematic netlist of {CELL} has no {', '.join(missing)}")

    candidates = {}
    for name, nodes, model, params in paths.devices(extracted):
        if model == "npn13g2":
            key = paths.signature(model, params, [paths.net_of(node) for node in nodes])
            candidates.setdefault(key, []).append(name.lower())
    found = {}
    for key, signature in wanted.items():
        names = candidates.get(signature, [])
        same = [other for other, value in wanted.items() if value == signature]
        if len(names) != len(same):
            raise DataError(f"{'+'.join(same)}: {len(same)} in the schematic, {len(names)} npn13g2 with "
                            f"nx={signature[1][0]} on {', '.join(signature[2])} in the extraction")
        # devices that share every net are interchangeable, so each takes one in turn
        found[key] = names[same.index(key)]
    return found


# deck lines

def _vector(key, name):
    return f"eq_{key.lower()}_{name}"


def passive_lines(schematic_text):
    """Each passive alone between its own probe node and ground, as the schematic sizes it."""
    _, body = _subcircuit(schematic_text, "schematic netlist")
    lines = ["* the input stage's passives alone, for the design equations"]
    for key in PASSIVES:
        words = next((words for words in body if words[0].upper() == "X" + key), None)
        if words is None:
            raise DataError(f"schematic netlist of {CELL} has no {key}")
        plain = [word for word in words[1:] if "=" not in word]
        sizes = [word for word in words[1:] if "=" in word]
        model = plain[-1].lower()
        if model not in paths.PINS:
            raise DataError(f"{key}: model {model} is not a passive the equations know")
        node = f"eq_{key.lower()}"
        # the resistor's bulk goes to ground, as VSS holds it in the stage
        ends = [node, "0"] + ["0"] * (len(paths.PINS[model]) - 2)
        lines += [f"v{node} {node} 0 dc 0 ac 1", f"x{node} {' '.join(ends)} {model} {' '.join(sizes)}"]
    return lines


def probe_lines(names, instance="xdut.xin"):
    """Control lines writing Q1's operating point and model values, after an AC run."""
    lines, vectors = [], []
    for key, name in names.items():
        device = f"@q.{instance}.{name}.qnpn13g2"
        model = f"@{instance}.{name}:{MODEL_NAME}"
        for parameter in OPERATING_POINT:
            lines.append(f"let {_vector(key, parameter)} = {device}[{parameter}]")
            vectors.append(_vector(key, parameter))
        for parameter in MODEL:
            lines.append(f"let {_vector(key, parameter)} = {model}[{parameter}]")
            vectors.append(_vector(key, parameter))
    currents = " ".join(f"i(veq_{key.lower()})" for key in PASSIVES)
    return lines + [f"wrdata {OP_FILE} {' '.join(vectors)}", f"wrdata {PASSIVE_FILE} {currents}"]


# readers

def read_operating_point(directory, keys, points=None):
    """{device: {value: number}} from the block run's probe file."""
    names = [_vector(key, parameter) for key in keys for parameter in OPERATING_POINT + MODEL]
    data = read_wrdata(Path(directory) / OP_FILE, names, points=points)
    values = {}
    for key in keys:
        values[key] = {}
        for parameter in OPERATING_POINT + MODEL:
            column = data[_vector(key, parameter)]
            if np.ptp(column) != 0 or not np.all(np.isfinite(column)):
                raise DataError(f"{OP_FILE}: {key} {parameter} changes along the file or is not finite")
            values[key][parameter] = float(column[0])
        if not values[key]["ic"] > 0 or not values[key]["gm"] > 0:
            raise DataError(f"{OP_FILE}: {key} carries no collector current")
    return values


def read_passives(directory, points=None):
    """Frequency and {passive: impedance array} from the probe currents."""
    data = read_wrdata(Path(directory) / PASSIVE_FILE, [f"i(veq_{key.lower()})" for key in PASSIVES],
                       complex_values=True, points=points)
    impedances = {}
    for key in PASSIVES:
        current = data[f"i(veq_{key.lower()})"]
        if np.any(current == 0):
            raise DataError(f"{PASSIVE_FILE}: no current in the probe of {key}")
        # ngspice's source current flows into its + node, so the element carries its negative
        impedances[key] = -1 / current
    return data.scale, impedances


def wire_resistances(extracted_text, schematic_text):
    """Ohm of each path in WIRES, beyond the resistors' own contact ends."""
    figures, _ = paths.measure(CELL, extracted_text, schematic_text, paths=WIRES)
    return {name: figures[f"path_{name}_ohm"] for name in WIRES}


def wire_capacitances(extracted_text):
    """Extracted wire capacitance between schematic nets, {(net, net): farad}, ground nets as '0'.

    Caps to the floating bodies of resistors (net_...) are left out: each reaches a signal
    net only in series with another one.
    """
    _, body = _subcircuit(extracted_text, "extracted netlist")
    lumped = {}
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise DataError(f"capacitor line not understood: {' '.join(words)}")
        nets = []
        for node in words[1:3]:
            net = paths.net_of(node)
            net = JOINED.get(net, net)
            nets.append("0" if net in GROUND_NETS else net)
        if any(net.startswith("net_") for net in nets) or nets[0] == nets[1]:
            continue
        key = tuple(sorted(nets))
        lumped[key] = lumped.get(key, 0.0) + paths.number(words[3])
    return lumped


# prediction

def _combine(values):
    """One transistor standing for several in parallel, with its resistances at its own temperature."""
    total = {name: sum(value[name] for value in values)
             for name in ("ic", "ib", "gm", "gpi", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp",
                          "cbeo", "cbco")}
    base, emitter, parasitic, temperature = [], [], [], []
    for value in values:
        if not value["gx"] > 0:
            raise DataError("a transistor of the input stage has no base conductance")
        # VBIC scales rbx and re with (T / Tnom)^x, T including the self-heating p rth
        kelvin = value["temp"] + KELVIN + value["p"] * value["rth"]
        ratio = kelvin / (value["tnom"] + KELVIN)
        base.append(value["rbx"] * ratio ** value["xrbx"] + 1 / value["gx"])
        emitter.append(value["re"] * ratio ** value["xre"])
        parasitic.append(value["rbp"] * ratio ** value["xrbp"])
        temperature.append(kelvin)
    total["rb"] = 1 / sum(1 / value for value in base)
    total["re"] = 1 / sum(1 / value for value in emitter)
    total["rbp"] = 1 / sum(1 / value for value in parasitic)
    total["kelvin"] = float(np.mean(temperature))
    return total


def _between(capacitances, first, second):
    return capacitances.get(tuple(sorted((first, second))), 0.0)


def predict(frequency, devices, passives, wires, capacitances, source=50.0, port_load=50.0):
    """Zin at RFIN and NF from a `source` ohm source at one frequency, OUT loaded by port_load.

    devices holds the operating points of Q1A, Q1B and Q1C ({name: {value: number}}), passives
    the impedance of each element of PASSIVES at `frequency`, wires the path resistances of
    WIRES and capacitances the lumped wire capacitances (wire_capacitances). The passives are
    at the devices' instance temperature, which is the corner's.
    """
    omega = 2 * np.pi * frequency
    admittance = lambda farad: 1j * omega * farad
    kelvin = devices[PAIR[0]]["temp"] + KELVIN
    pair = _combine([devices[key] for key in PAIR])
    cascode = _combine([devices[CASCODE]])
    cap = lambda first, second: _between(capacitances, first, second)

    # emitter: RE1 beside CE1, each with its wires, and the wire cap of E1
    emitter_network = 1 / (1 / (passives["RE1"] + wires["emitter_re1"] + wires["re1_vss"])
                           + 1 / (passives["CE1"] + wires["emitter_ce1"] + wires["ce1_vss"])
                           + admittance(cap("e1", "0")))
    emitter = pair["re"] + emitter_network

    # degenerated device behind rb
    pi = pair["gpi"] + admittance(pair["cbe"] + pair["cbex"])
    through = (pair["gm"] + pi) * emitter
    inner = pi / (1 + through)
    behind_rb = 1 / (1 + pair["rb"] * inner)
    degenerated = pair["gm"] / (1 + through) * behind_rb
    emitter_swing = (pair["gm"] + pi) * emitter_network / (1 + through) * behind_rb

    # the cascode's emitter, re and rb of Q1C included, takes Q1's current against the capacitance
    # of C1, and Cmu carries the base's own signal forward into C1
    mu = admittance(pair["cbc"] + pair["cbcx"] + pair["cbep"] + pair["cbco"])
    cascode_pi = cascode["gpi"] + admittance(cascode["cbe"] + cascode["cbex"])
    cascode_emitter = cascode["re"] + (1 + cascode_pi * cascode["rb"]) / (cascode["gm"] + cascode_pi)
    node = 1 / cascode_emitter + admittance(pair["cbcp"] + cap("c1", "0") + cap("c1", "e1")) + mu
    alpha = cascode["gm"] / (cascode["gm"] + cascode_pi)
    collector_swing = (mu - degenerated) / node
    stage_gm = -alpha * collector_swing / cascode_emitter

    # feedback: RF1, F1's wire cap to ground and CF1 as a T, turned into its series arm and end shunts
    arm = passives["RF1"] + wires["out_rf1"] + wires["rf1_cf1"]
    plate = 1 / (1 / passives["CF1"] + admittance(cap("f1", "fbi"))) + wires["cf1_fbo"]
    middle = admittance(cap("f1", "0") + cap("f1", "out"))
    feedback = arm + plate + arm * plate * middle
    feedback_at_out = plate * middle / feedback
    feedback_at_base = arm * middle / feedback

    # load: RC1 with its wires, the port through the DC block, Q1C's collector and OUT's wire caps
    collector_resistor = passives["RC1"] + wires["out_rc1"] + wires["rc1_vcca"]
    out_cap = (cascode["cbc"] + cascode["cbcx"] + cascode["cbep"] + cascode["cbco"] + cascode["cbcp"]
               + cap("out", "0") + cap("c1", "out"))
    load = 1 / (1 / collector_resistor + 1 / port_load + admittance(out_cap) + feedback_at_out)
    gain = equations.voltage_gain(stage_gm, feedback, load)

    # the transistor's own admittance at the base, Cmu with its Miller share
    device = (1 / (pair["rb"] + 1 / inner) + mu * (1 - collector_swing)
              + admittance(pair["cbeo"]) * (1 - emitter_swing))

    # everything else on the base node: RB1, wire caps, the feedback T's shunt
    bias = 1 / (passives["RB1"] + wires["rb1_base"] + wires["vb1_rb1"])
    wiring = (admittance(cap("fbi", "0")) + admittance(cap("fbi", "e1")) * (1 - emitter_swing)
              + admittance(cap("fbi", "c1")) * (1 - collector_swing)
              + admittance(cap("fbi", "out")) * (1 - gain))
    base_node = device + bias + wiring + feedback_at_base

    # input impedance at RFIN: CIN and its wires in series, RFIN's wire cap across
    coupling = 1 / (1 / passives["CIN"] + admittance(cap("fbi", "rfin"))) + wires["cin_base"] + wires["rfin_cin"]
    base_impedance = equations.input_impedance(stage_gm, feedback, load, base_node)
    zin = 1 / (1 / (base_impedance + coupling) + admittance(cap("rfin", "0")))

    # noise: the port EMF seen at the base through RFIN's cap and CIN
    thevenin = 1 / (1 / source + admittance(cap("rfin", "0"))) + coupling
    transfer = 1 / (1 + source * admittance(cap("rfin", "0")))
    # ngspice's VBIC puts rbp's thermal noise current across re instead of between BP and CX, so
    # we add it where the simulator does: 4kT re^2 / rbp in series with the emitter
    emitter_noise = np.real(emitter) + pair["re"] ** 2 / pair["rbp"]
    en2, in2, correlation = equations.hbt_noise(pair["ic"], pair["gm"], pair["rb"], emitter_noise,
                                                pair["ic"] / pair["ib"], device, temperature=pair["kelvin"])
    thermal = 4 * BOLTZMANN * kelvin
    in2 = in2 + thermal * np.real(bias)
    factor = equations.noise_factor(stage_gm, feedback, load, thevenin, en2, in2, correlation, base_node,
                                    temperature=kelvin,
                                    load_noise=thermal * np.real(1 / collector_resistor))
    added = (factor - 1) * 4 * BOLTZMANN * T0 * np.real(thevenin) / np.abs(transfer) ** 2
    nf_db = 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * source))

    return {
        "zin": complex(zin),
        "nf_db": float(nf_db),
        "gm": float(pair["gm"]),
        "stage_gm": complex(stage_gm),
        "rb": float(pair["rb"]),
        "re": float(pair["re"]),
        "beta": float(pair["ic"] / pair["ib"]),
        "device_admittance": complex(device),
        "feedback": complex(feedback),
        "load": complex(load),
        "gain": complex(gain),
        "collector_swing": complex(collector_swing),
        "emitter_swing": complex(emitter_swing),
    }


def zin_error_db(model, extracted):
    """20 log10(1 + |Zmodel - Zext| / |Zext|), so that a phase error counts too."""
    return float(20 * np.log10(1 + abs(model - extracted) / abs(extracted)))


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: {what} not found")
    return path.read_text()


def deck_parts(netlist, instance="xdut.xin"):
    """Element lines and control lines (after the first AC run) for the block deck."""
    extracted = _read(netlist, "netlist")
    schematic = _read(SCHEMATIC, "schematic netlist (make netlist)")
    names = device_names(extracted, schematic)
    return passive_lines(schematic), probe_lines(names, instance)


def figures(directory, netlist, frequency, s, noise, points=None):
    """Equation and extracted-stage figures at SPOT, and the prediction for the log.

    frequency and s are the input stage's block S-parameters (port 2 in 50 ohm) and noise its
    fitted noise parameters.
    """
    index = int(np.argmin(np.abs(np.asarray(frequency) - SPOT)))
    if abs(frequency[index] / SPOT - 1) > 1e-6:
        raise DataError(f"the block runs have no point at {SPOT / 1e9:g} GHz")
    extracted = _read(netlist, "netlist")
    schematic = _read(SCHEMATIC, "schematic netlist (make netlist)")

    devices = read_operating_point(directory, PAIR + (CASCODE,), points)
    scale, impedances = read_passives(directory, points)
    if len(scale) != len(frequency) or np.any(scale != frequency):
        raise DataError(f"{PASSIVE_FILE} has other frequencies than the block runs")
    prediction = predict(frequency[index], devices, {key: value[index] for key, value in impedances.items()},
                         wire_resistances(extracted, schematic), wire_capacitances(extracted))

    reflection = s[index, 0, 0]
    stage_zin = complex(50 * (1 + reflection) / (1 - reflection))
    stage_nf_db = float(10 * np.log10(noise.factor(np.full(len(frequency), 50.0))[index]))
    values = {
        "equation_nf_6ghz_db": prediction["nf_db"],
        "stage_nf_6ghz_db": stage_nf_db,
        "equation_nf_error_db": abs(prediction["nf_db"] - stage_nf_db),
        "equation_zin_re_ohm": prediction["zin"].real,
        "equation_zin_im_ohm": prediction["zin"].imag,
        "stage_zin_re_ohm": stage_zin.real,
        "stage_zin_im_ohm": stage_zin.imag,
        "equation_zin_error_db": zin_error_db(prediction["zin"], stage_zin),
    }
    return values, prediction
