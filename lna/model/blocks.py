"""Block runs of the model: the IP split at MID and RFOUT, and the whole IP beside it."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import noise as noise_data
from lna.model import cascade, input_equations
from lna.model.noise_parameters import fit
from lna.model.spice import run_deck
from lna.sparam import PortOrderError, incident_wave, s_matrix
from lna.spice_data import DataError, check_sweep, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "netlist" / "uwb_lna.spice"
BAND = (3.1e9, 10.6e9)
POINTS = 76
SWEEP = f"lin {POINTS} 3.1G 10.6G"

# noise sources (ohm, henry, farad in series); the first is the 50 ohm port
NEUTRAL_L = 1e-15
NEUTRAL_C = 1e-6
LEAK = 1e12
SOURCES = (
    (50.0, NEUTRAL_L, NEUTRAL_C),
    (20.0, NEUTRAL_L, NEUTRAL_C),
    (120.0, NEUTRAL_L, NEUTRAL_C),
    (50.0, 1.5e-9, NEUTRAL_C),
    (50.0, NEUTRAL_L, 0.4e-12),
)

# fixture ports, block by block; each 'p' node is a port and 'src' its EMF behind 50 ohm
PORTS = ("in_1", "in_2", "out_1", "out_2", "det_1")
BLOCK_PORTS = {"input": ("in_1", "in_2"), "output": ("out_1", "out_2")}

# Every operating point of the IP costs about 2 s, so the detector is driven
# with the input stage's port 1. Between the two the transfer is below -100 dB
# at tt (separate runs).
AC_RUNS = (("in_1", "det_1"), ("in_2",), ("out_1",), ("out_2",))

# core transistors whose bias is compared between the block fixture and the whole IP
BIAS_DEVICES = {"q1c": "xin.xq1c", "q2": "xout.xq2", "q3": "xout.xq3", "q4": "xout.xq4"}


def split_top(text):
    """uwb_lna_blocks: uwb_lna_probe with MID and RFOUT cut into their block sides.

    MID becomes STAGE1_OUT (lna_input_stage) and STAGE2_IN (lna_output_stage),
    and the output stage drives STAGE2_OUT while the detector stays on RFOUT.
    """
    match = re.search(r"^\.subckt\s+uwb_lna_probe\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise DataError(f"{TOP.name}: no uwb_lna_probe subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    if "+" in [line.strip()[:1] for line in body.splitlines()]:
        raise DataError(f"{TOP.name}: continuation lines in uwb_lna_probe are not handled")

    cuts = {"xin": {"MID": "STAGE1_OUT"}, "xout": {"MID": "STAGE2_IN", "RFOUT": "STAGE2_OUT"}}
    lines = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        name = words[0].lower()
        renames = cuts.pop(name, {})
        for net, new in renames.items():
            if words[1:-1].count(net) != 1:
                raise DataError(f"{TOP.name}: {name} does not hold {net} exactly once")
            words[words.index(net, 1)] = new
        if name not in ("xin", "xout") and "MID" in words[1:-1]:
            raise DataError(f"{TOP.name}: {name} also joins MID, which the split does not handle")
        lines.append(" ".join(words))
    if cuts:
        raise DataError(f"{TOP.name}: uwb_lna_probe has no {', '.join(cuts)}")
    header = " ".join(["uwb_lna_blocks"] + ports + ["STAGE1_OUT", "STAGE2_IN", "STAGE2_OUT"])
    return f".subckt {header}\n" + "\n".join(lines).strip("\n") + "\n.ends\n"


def _preamble(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/supplies.inc",
        f".include {ROOT}/benches/reset_pins.inc",
        "",
        "* Newton from zero never converges on the IP, so go straight to gmin stepping",
        ".option noopiter",
        "",
        "",
    ])


def port_source(port, node, resistance=50, series=True):
    """Port EMF, series L and C (neutral for S-parameter runs) and a noiseless resistor."""
    lines = [f"v{port} {port}_src 0 dc 0 ac 0"]
    if series:
        # the stage inputs are AC coupled, so the leak gives the port a DC path
        lines += [f"l{port} {port}_src {port}_l {NEUTRAL_L}",
                  f"c{port} {port}_l {port}_r {NEUTRAL_C}",
                  f"r{port} {port}_r {node} {resistance} noisy=0",
                  f"r{port}_leak {node} 0 {LEAK:g} noisy=0"]
    else:
        lines += [f"r{port} {port}_src {node} {resistance} noisy=0"]
    return lines


def noise_runs(block, first, second):
    """Control lines for one .noise run at each of SOURCES, the port source left neutral after."""
    lines = []
    for index, (resistance, inductance, capacitance) in enumerate(SOURCES):
        lines += [f"alter r{first} = {resistance}", f"alter l{first} = {inductance}",
                  f"alter c{first} = {capacitance}",
                  f"noise v({second}_p) v{first} {SWEEP}", "setplot previous",
                  f"wrdata noise_{block}_{index}.dat inoise_spectrum onoise_spectrum"]
    return lines + [f"alter r{first} = 50", f"alter l{first} = {NEUTRAL_L}", f"alter c{first} = {NEUTRAL_C}"]


def bias_probe(instance, name):
    """Control lines writing the core transistors' collector currents.

    Device values still hold the operating point after an AC run, which
    saves a DC run (about 2 s) in each deck.
    """
    lines = [f"let bias_{key} = @q.{instance}.{path}.qnpn13g2[ic]" for key, path in BIAS_DEVICES.items()]
    return lines + [f"wrdata {name} " + " ".join(f"bias_{key}" for key in BIAS_DEVICES)]


def _probe(*vectors):
    return " ".join(f"v({vector})" for vector in vectors)


def block_decks(header, netlist):
    """Decks of the split IP with a 50 ohm port on each block side, keyed by run name.

    The S-parameter runs and the input stage's noise go in one deck, and the output stage's and
    the idle detector's noise in another, so that the two can run side by side.
    """
    fixture = [
        "* the IP cut at MID and RFOUT; DC and bias as in the whole IP",
        split_top(TOP.read_text()),
        "xdut in_1_p det_1_p vcc vdd 0 iref test clk rst_n mode0 mode1 fb1 fb1 fb2 fb2 "
        "stage1_out out_1_p out_2_p uwb_lna_blocks",
        "",
        "* input stage, MID through a DC block",
        *port_source("in_1", "in_1_p", 50),
        f"cin_block stage1_out in_2_p {NEUTRAL_C}",
        *port_source("in_2", "in_2_p", 50, series=False),
        "",
        "* output stage, MID side AC coupled by CC12 and RFOUT side by COUT",
        *port_source("out_1", "out_1_p", 50),
        *port_source("out_2", "out_2_p", 50, series=False),
        "",
        "* idle detector on RFOUT",
        *port_source("det_1", "det_1_p", 50, series=False),
        "",
    ]
    start = [".control", "set wr_vecnames", "set wr_singlescale", ""]
    equation_elements, equation_probes = input_equations.deck_parts(netlist)

    probes = _probe(*[f"{port}_p" for port in PORTS], *[f"{port}_src" for port in PORTS])
    sparameters = start + ["* S-parameter runs, the first also giving the bias"]
    for ports in AC_RUNS:
        sparameters += [f"alter v{port} acmag=2" for port in ports]
        sparameters += [f"ac {SWEEP}", f"wrdata ac_{ports[0]}.dat {probes}"]
        if ports == AC_RUNS[0]:
            sparameters += bias_probe("xdut", "bias_blocks.dat") + equation_probes
        sparameters += [f"alter v{port} acmag=0" for port in ports]
    sparameters += ["", "* noise at each source, output into the block's own port 2",
                    *noise_runs("input", *BLOCK_PORTS["input"]), ".endc", ".end"]

    noise = start + ["* noise at each source, output into the block's own port 2",
                     *noise_runs("output", *BLOCK_PORTS["output"]),
                     "", "* noise of the idle detector into its 50 ohm port",
                     f"noise v(det_1_p) vdet_1 {SWEEP}", "setplot previous",
                     "wrdata noise_detector.dat inoise_spectrum onoise_spectrum", ".endc", ".end"]

    title = "* Model block runs: both stages and the idle detector, cut from the IP at MID and RFOUT"
    preamble = _preamble(title, header, netlist)
    return {"blocks": preamble + "\n".join(fixture + equation_elements + [""] + sparameters) + "\n",
            "blocks_noise": preamble + "\n".join(fixture + noise) + "\n"}


def ip_deck(header, netlist):
    """Deck of the whole IP, as the sparam and noise benches drive it."""
    lines = [
        f".include {TOP}",
        "",
        "* 50 ohm ports with 50 fF pads, noiseless port resistors",
        "vport1 src1 0 dc 0 ac 0",
        "rport1 src1 p1 50 noisy=0",
        f"cpad1 p1 0 {cascade.PAD_F}",
        "vport2 src2 0 dc 0 ac 0",
        "rport2 src2 p2 50 noisy=0",
        f"cpad2 p2 0 {cascade.PAD_F}",
        "",
        "xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna",
        "",
        ".control", "set wr_vecnames", "set wr_singlescale",
        "alter vport1 acmag=2",
        f"ac {SWEEP}",
        "wrdata ip_port1.dat v(p1) v(p2) v(src1) v(src2)",
        *bias_probe("xdut.xip", "bias_ip.dat"),
        f"noise v(p2) vport1 {SWEEP}",
        "setplot previous",
        "wrdata ip_noise.dat inoise_spectrum onoise_spectrum",
        ".endc", ".end",
    ]
    title = "* Model reference: the whole IP with its pads, S-parameters, noise and bias"
    return _preamble(title, header, netlist) + "\n".join(lines) + "\n"


def outputs():
    """Every file that the three decks write."""
    names = [f"ac_{ports[0]}.dat" for ports in AC_RUNS] + ["bias_blocks.dat", "noise_detector.dat"]
    names += [f"noise_{block}_{index}.dat" for block in BLOCK_PORTS for index in range(len(SOURCES))]
    return names + ["bias_ip.dat", "ip_port1.dat", "ip_noise.dat", *input_equations.OUTPUTS]


def run(directory, header, netlist):
    """Run the block decks and the whole-IP deck in `directory`, two ngspice runs at a time."""
    # a file left by an earlier run must not stand in for one that this run failed to write
    for name in outputs():
        (Path(directory) / name).unlink(missing_ok=True)
    decks = block_decks(header, netlist)
    ip = ip_deck(header, netlist)

    def sparameters_then_ip():
        run_deck(decks["blocks"], directory, "blocks")
        run_deck(ip, directory, "ip")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sparameters_then_ip), pool.submit(run_deck, decks["blocks_noise"], directory, "blocks_noise")]
        for future in runs:
            future.result()


# readers

class _Run:
    """One fixture run seen as a two-port run with p1, p2, src1 and src2."""

    def __init__(self, data, first, second):
        self.scale = data.scale
        self.vectors = {"v(p1)": data[f"v({first}_p)"], "v(p2)": data[f"v({second}_p)"],
                        "v(src1)": data[f"v({first}_src)"], "v(src2)": data[f"v({second}_src)"]}

    def __getitem__(self, name):
        return self.vectors[name]

    def __len__(self):
        return len(self.scale)


def _ac_runs(directory):
    """The fixture's AC runs, each checked for the ports that it drives, keyed by driven port."""
    names = [f"v({port}_p)" for port in PORTS] + [f"v({port}_src)" for port in PORTS]
    runs, frequency = {}, None
    for ports in AC_RUNS:
        label = f"ac_{ports[0]}.dat"
        data = read_wrdata(Path(directory) / label, names, complex_values=True, points=POINTS)
        check_sweep(data.scale, *BAND, what=label)
        if frequency is None:
            frequency = data.scale
        elif np.any(data.scale != frequency):
            raise DataError(f"{label} has other frequencies than ac_{AC_RUNS[0][0]}.dat")

        # the run's own ports are driven and every other EMF is off
        driven = [np.abs(data[f"v({port}_src)"]) for port in ports]
        for port, emf in zip(ports, driven):
            if np.any(emf == 0):
                raise PortOrderError(f"{label}: port {port} is not driven, so the port order is reversed")
        for other in PORTS:
            if other not in ports and np.any(np.abs(data[f"v({other}_src)"]) > 1e-6 * np.min(driven, axis=0)):
                raise PortOrderError(f"{label}: port {other} is driven too, so the port order is reversed")
        for port in ports:
            runs[port] = data
    return frequency, runs


def block_s(directory, block):
    """Frequency and S (points x 2 x 2) of one stage from the fixture's AC runs."""
    frequency, runs = _ac_runs(directory)
    first, second = BLOCK_PORTS[block]
    s = s_matrix(_Run(runs[first], first, second), _Run(runs[second], first, second),
                 names=(f"{block} stage port 1 run", f"{block} stage port 2 run"))
    return frequency, s


def leakage_db(directory):
    """Largest transfer from a driven port into a port of another block, in dB."""
    frequency, runs = _ac_runs(directory)
    owner = {port: port.split("_")[0] for port in PORTS}
    worst = -np.inf
    for ports in AC_RUNS:
        data = runs[ports[0]]
        incident = np.max([np.abs(data[f"v({port}_src)"]) / 2 for port in ports], axis=0)
        for port in PORTS:
            if all(owner[port] != owner[driven] for driven in ports):
                worst = max(worst, float(np.max(20 * np.log10(np.abs(data[f"v({port}_p)"]) / incident + 1e-30))))
    return worst


def detector_shunt(directory):
    """Admittance of the idle detector on RFOUT and the PSD of its noise current."""
    frequency, runs = _ac_runs(directory)
    data = runs["det_1"]
    incident = data["v(det_1_src)"] / 2
    gamma = (data["v(det_1_p)"] - incident) / incident
    admittance = (1 - gamma) / (1 + gamma) / cascade.Z0

    noise_frequency, onoise = _read_spectrum(Path(directory) / "noise_detector.dat", "onoise_spectrum")
    if np.any(noise_frequency != frequency):
        raise DataError("noise_detector.dat has other frequencies than the AC runs")
    # the detector's current flows into its admittance and the noiseless 50 ohm
    current = onoise ** 2 * np.abs(admittance + 1 / cascade.Z0) ** 2
    return frequency, admittance, current


def _read_spectrum(path, name):
    data = read_wrdata(path, noise_data.VECTORS, points=POINTS)
    check_sweep(data.scale, *BAND, what=Path(path).name)
    values = data[name]
    if np.any(values <= 0):
        raise DataError(f"{Path(path).name}: {name} is not positive")
    return data.scale, values


def source_impedance(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def noise_parameters(directory, block):
    """Fitted noise parameters of one stage from its runs at every source."""
    factors, impedances, frequency = [], [], None
    for index, (resistance, inductance, capacitance) in enumerate(SOURCES):
        path = Path(directory) / f"noise_{block}_{index}.dat"
        scale, inoise = noise_data.read_noise(path)
        if len(scale) != POINTS:
            raise DataError(f"{path.name}: {len(scale)} points, expected {POINTS}")
        if frequency is None:
            frequency = scale
        elif np.any(scale != frequency):
            raise DataError(f"{path.name} has other frequencies than noise_{block}_0.dat")

        # inoise is referred to the source EMF, so the source's own noise is 4kT0 Re(Zs)
        impedance = source_impedance(scale, resistance, inductance, capacitance)
        factors.append(noise_data.noise_factor(inoise, rsource=impedance.real))
        impedances.append(impedance)
    return fit(frequency, impedances, factors)


@dataclass
class Blocks:
    frequency: np.ndarray
    input_stage: object
    output_stage: object
    detector: object
    pad: object
    input_noise: object
    output_noise: object


def read_blocks(directory):
    networks = {}
    parameters = {}
    frequency = None
    for block in BLOCK_PORTS:
        scale, s = block_s(directory, block)
        parameters[block] = noise_parameters(directory, block)
        if np.any(parameters[block].frequency != scale):
            raise DataError(f"{block} stage: noise and AC runs are on different frequencies")
        networks[block] = cascade.two_port(scale, s, parameters[block].correlation())
        frequency = scale
    scale, admittance, current = detector_shunt(directory)
    return Blocks(frequency, networks["input"], networks["output"],
                  cascade.shunt(scale, admittance, current), cascade.pad(scale),
                  parameters["input"], parameters["output"])


def model_network(blocks):
    """Pad, input stage, output stage, idle detector and pad, between 50 ohm ports."""
    return cascade.chain([blocks.pad, blocks.input_stage, blocks.output_stage, blocks.detector, blocks.pad])


def ip_figures(directory):
    """S21 and NF of the whole IP, from its port 1 run and its noise run."""
    directory = Path(directory)
    run = read_wrdata(directory / "ip_port1.dat", ("v(p1)", "v(p2)", "v(src1)", "v(src2)"),
                      complex_values=True, points=POINTS)
    check_sweep(run.scale, *BAND, what="ip_port1.dat")
    s21_db = 20 * np.log10(np.abs(run["v(p2)"] / incident_wave(run, 1, "ip_port1.dat")))
    frequency, inoise = noise_data.read_noise(directory / "ip_noise.dat")
    return {
        "s21_min_db": float(np.min(s21_db)),
        "s21_6ghz_db": cascade.at(run.scale, s21_db, cascade.SPOT),
        "nf_6ghz_db": noise_data.nf_at_db(frequency, inoise, cascade.SPOT),
        "nf_max_db": noise_data.nf_max_db(frequency, inoise),
    }


def bias_difference_percent(directory):
    """Collector current of each core transistor, block fixture against the whole IP, in %."""
    directory = Path(directory)
    names = [f"bias_{key}" for key in BIAS_DEVICES]
    # wrdata repeats a one-point vector down the AC run's frequency column
    block = read_wrdata(directory / "bias_blocks.dat", names, points=POINTS)
    whole = read_wrdata(directory / "bias_ip.dat", names, points=POINTS)
    for data in (block, whole):
        if any(np.ptp(data[name]) != 0 for name in names):
            raise DataError(f"{data.path.name}: a collector current changes along the file")
    differences = {}
    for key, name in zip(BIAS_DEVICES, names):
        if not whole[name][0] > 0:
            raise DataError(f"bias_ip.dat: {key} carries no collector current")
        differences[key] = 100 * float(block[name][0] / whole[name][0] - 1)
    return differences
