"""The model bench: block runs at one corner, their cascade, and the whole IP beside it."""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lna import noise as noise_data
from lna.model import blocks, cascade, input_equations, nonlinear
from lna.model.spice import corner_files
from lna.sparam import s_db
from lna.spice_data import DataError, decimal

CURVES = "model_curves.json"


def log(text):
    print(text, file=sys.stderr)


def write_curves(path, network, directory):
    """The cascade's curves beside the whole IP's noise figure, for the datasheet's plots."""
    magnitude_db = s_db(network)
    frequency, inoise = noise_data.read_noise(Path(directory) / "ip_noise.dat")
    curves = {
        "frequency_hz": network.f.tolist(),
        "s21_db": magnitude_db[:, 1, 0].tolist(),
        "s11_db": magnitude_db[:, 0, 0].tolist(),
        "s22_db": magnitude_db[:, 1, 1].tolist(),
        "nf_db": (10 * np.log10(cascade.noise_factor(network))).tolist(),
        "nfmin_db": network.nfmin_db.tolist(),
        "rn_ohm": network.rn.tolist(),
        "z_opt_ohm": [[value.real, value.imag] for value in network.z_opt],
        "ip_frequency_hz": np.asarray(frequency).tolist(),
        "ip_nf_db": noise_data.noise_figure_db(inoise).tolist(),
    }
    Path(path).write_text(json.dumps(curves) + "\n")


def measure(directory, header, netlist):
    start = time.process_time()
    (Path(directory) / CURVES).unlink(missing_ok=True)

    # the tone runs need nothing from the block runs, so they go beside them
    with ThreadPoolExecutor(max_workers=2) as pool:
        linear = pool.submit(blocks.run, directory, header, netlist)
        nonlinear_runs = pool.submit(nonlinear.iip3_figures, directory, header, netlist)
        linear.result()
        tones = nonlinear_runs.result()

    parts = blocks.read_blocks(directory)
    network = blocks.model_network(parts)
    model = cascade.figures(network)
    write_curves(Path(directory) / CURVES, network, directory)
    whole = blocks.ip_figures(directory)

    # stage noise parameters at 6 GHz, for the log
    index = int(abs(parts.frequency - cascade.SPOT).argmin())
    for name, parameters in (("input", parts.input_noise), ("output", parts.output_noise)):
        log(f"{name} stage at {parts.frequency[index] / 1e9:g} GHz: "
            f"NFmin {10 * np.log10(parameters.fmin[index]):.3f} dB, Rn {parameters.rn[index]:.2f} ohm, "
            f"Zopt {parameters.z_opt[index]:.2f} ohm, fit residual {parameters.residual:.2g}")
    bias = blocks.bias_difference_percent(directory)
    log("collector currents, block fixture against the whole IP: "
        + ", ".join(f"{name} {value:+.4f} %" for name, value in bias.items()))

    # the input stage from the design equations, beside the extracted stage
    frequency, s = blocks.block_s(directory, "input")
    equation, prediction = input_equations.figures(directory, netlist, frequency, s, parts.input_noise,
                                                   points=blocks.POINTS)
    log(f"input stage equations at {input_equations.SPOT / 1e9:g} GHz: gm {prediction['gm'] * 1e3:.1f} mS, "
        f"rb {prediction['rb']:.2f} ohm, re {prediction['re']:.2f} ohm, beta {prediction['beta']:.0f}, "
        f"Yb {prediction['device_admittance'] * 1e3:.3f} mS, ZF {prediction['feedback']:.1f} ohm, "
        f"ZL {prediction['load']:.1f} ohm, Zin {prediction['zin']:.2f} ohm")

    figures = dict(model)
    figures.update({
        "s21_ip_6ghz_db": whole["s21_6ghz_db"],
        "s21_error_db": abs(model["s21_6ghz_db"] - whole["s21_6ghz_db"]),
        "nf_ip_6ghz_db": whole["nf_6ghz_db"],
        "nf_error_db": abs(model["nf_6ghz_db"] - whole["nf_6ghz_db"]),
        "s21_ip_min_db": whole["s21_min_db"],
        "nf_ip_max_db": whole["nf_max_db"],
        "bias_error_pct": max(abs(value) for value in bias.values()),
        "block_leakage_db": blocks.leakage_db(directory),
    })
    figures.update(equation)

    # polynomial nonlinearity from the block transients
    if set(tones) & set(figures):
        raise DataError(f"figures printed twice: {', '.join(sorted(set(tones) & set(figures)))}")
    figures.update(tones)
    children = os.times()
    log(f"CPU time {time.process_time() - start:.1f} s here and "
        f"{children.children_user + children.children_system:.1f} s in ngspice")
    return figures


def main():
    try:
        header, netlist = corner_files()
        if not os.environ.get("SIGNOFF_DIR"):
            raise DataError("$SIGNOFF_DIR is not set; run the model through signoff")
        directory = Path(os.environ["SIGNOFF_DIR"])
        lines = [f"{name} = {decimal(value)}" for name, value in measure(directory, header, netlist).items()]
    except (DataError, KeyError, ValueError) as error:
        log(f"lna.model: error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
