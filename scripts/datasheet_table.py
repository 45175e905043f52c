#!/usr/bin/env python3
"""Writes the datasheet's corner tables from a whole signoff run.

    python3 scripts/datasheet_table.py --run "clean-clone .ci/run of commit abc1234"

doc/datasheet_figures.rst holds every row of signoff/uwb_lna.toml, and doc/datasheet_model.rst the
model's figures at each corner. Both are generated files: rerun this script after the run that
the datasheet names.
"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIG = Path("signoff/uwb_lna.toml")
RUN = Path("build/signoff/uwb_lna/spec")
OUTPUT = Path("doc/datasheet_figures.rst")
MODEL_OUTPUT = Path("doc/datasheet_model.rst")

# the model bench's figures shown in the datasheet, with their units
MODEL_FIGURES = (
    ("s21_min_db", "S21, least in band", "dB"),
    ("s11_max_db", "S11, greatest in band", "dB"),
    ("s22_max_db", "S22, greatest in band", "dB"),
    ("nf_max_db", "Noise figure, greatest in band", "dB"),
    ("nf_6ghz_db", "Noise figure at 6 GHz, model", "dB"),
    ("nf_ip_6ghz_db", "Noise figure at 6 GHz, whole IP", "dB"),
    ("iip3_dbm", "IIP3 at 6 GHz, read at -30 dBm a tone", "dBm"),
    ("iip3_small_signal_dbm", "IIP3 at 6 GHz, third-order term alone", "dBm"),
    ("input_stage_iip3_dbm", "IIP3 of the input stage alone", "dBm"),
    ("output_stage_iip3_dbm", "IIP3 of the output stage, referred to RFIN", "dBm"),
    ("input_stage_gain_db", "Voltage gain of the input stage, source EMF to MID", "dB"),
    ("equation_nf_6ghz_db", "Input stage NF at 6 GHz, design equations", "dB"),
    ("stage_nf_6ghz_db", "Input stage NF at 6 GHz, extracted stage", "dB"),
    ("equation_zin_error_db", "Input stage Zin, design equations against the extracted stage", "dB"),
)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")

# where each bench's figure comes from
SOURCES = {
    "sparam": "extracted (RC)",
    "noise": "extracted (RC)",
    "stage2_noise": "extracted (RC)",
    "stability": "extracted (RC)",
    "function": "extracted (RC)",
    "headroom": "schematic",
    "powerup": "schematic",
    "iref_off": "schematic",
    "testmode": "schematic",
    "test_mux": "schematic",
    "model": "model",
    "model_twotone": "model and extracted (RC) core",
    "logic_sim": "gate netlist",
    "logic_flow": "routed netlist",
}


def rows(config):
    """Every [[spec]] row of the configuration and its included files, in order."""
    table = tomllib.loads(config.read_text())
    found = []
    for include in [table.get("include", [])] if isinstance(table.get("include"), str) else table.get("include", []):
        found += rows(Path(include))
    return found + table.get("spec", [])


def values(path):
    """Row name to a list of (where, value) from signoff's values.csv."""
    if not path.is_file():
        sys.exit(f"{path}: not found; run signoff run {CONFIG} first")
    found = defaultdict(list)
    with path.open() as file:
        for record in csv.DictReader(file):
            try:
                found[record["row"]].append((record["where"], float(record["value"])))
            except (KeyError, ValueError):
                sys.exit(f"{path}: cannot read the line {record}")
    return found


def number(value):
    if value == int(value) and abs(value) < 1000:
        return f"{value:.0f}"
    return f"{value:.3f}" if abs(value) < 1 else f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cells(row, measured):
    """Typical, least, greatest and the mismatch range of one row."""
    corners = [(where, value) for where, value in measured if "sample" not in where]
    samples = [(where, value) for where, value in measured if "sample" in where]
    typical = next((value for where, value in corners if where.split()[0] == "tt"), None)
    least = min(corners, key=lambda item: item[1]) if corners else None
    greatest = max(corners, key=lambda item: item[1]) if corners else None
    mismatch = ""
    if samples:
        low = min(value for _, value in samples)
        high = max(value for _, value in samples)
        mismatch = f"{number(low)} to {number(high)}, {len(samples)} at {samples[0][0].split()[0]}"
    shown = [number(typical) if typical is not None else ""]
    for item in (least, greatest):
        shown.append(f"{number(item[1])} ({item[0]})" if item and len(corners) > 1 else "")
    if len(corners) == 1 and typical is None:
        # A row run at one corner other than tt goes in the column that its limit binds.
        where, value = corners[0]
        shown[2 if "max" in row else 1] = f"{number(value)} ({where})"
    return shown + [mismatch]


def printed(path):
    """The "name = number" lines of a command bench's log."""
    if not path.is_file():
        sys.exit(f"{path}: not found; run signoff run {CONFIG} first")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                sys.exit(f"{path}: cannot read the line {line!r}")
    return figures


# the model bench's log line for each stage's fitted noise parameters
NOISE_PARAMETERS = re.compile(r"^(input|output) stage at 6 GHz: NFmin ([-\d.]+) dB, Rn ([\d.]+) ohm, "
                              r"Zopt ([-\d.]+)([+-][\d.]+)j ohm", re.M)


def noise_parameters(path):
    """Each stage's NFmin (dB), Rn (ohm) and Zopt (ohm) at 6 GHz from the model bench's log."""
    found = {stage: (float(nfmin), float(rn), complex(float(real), float(imaginary)))
             for stage, nfmin, rn, real, imaginary in NOISE_PARAMETERS.findall(path.read_text())}
    if set(found) != {"input", "output"}:
        sys.exit(f"{path}: no noise parameters of both stages")
    return found


def model_table(run, run_name):
    logs = {corner: printed(run / "model" / corner / "command.log") for corner in CORNERS}
    noise = {corner: noise_parameters(run / "model" / corner / "command.log") for corner in CORNERS}
    lines = [
        ".. Generated by scripts/datasheet_table.py from the model bench's logs; do not edit.",
        "",
        f"From the model bench of the {run_name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 12 12 12 12 8",
        "",
        "   * - Figure",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Unit",
    ]
    for name, about, unit in MODEL_FIGURES:
        missing = [corner for corner in CORNERS if name not in logs[corner]]
        if missing:
            sys.exit(f"model bench printed no {name} at {', '.join(missing)}")
        lines.append(f"   * - {about}")
        lines += [f"     - {number(logs[corner][name])}" for corner in CORNERS]
        lines.append(f"     - {unit}")
    for stage in ("input", "output"):
        for about, unit, shown in (("NFmin", "dB", lambda value: number(value[0])),
                                   ("Rn", "ohm", lambda value: f"{value[1]:.1f}"),
                                   ("Optimum source", "ohm",
                                    lambda value: f"{value[2].real:.1f} {value[2].imag:+.1f}j")):
            lines.append(f"   * - {about} of the {stage} stage at 6 GHz")
            lines += [f"     - {shown(noise[corner][stage])}" for corner in CORNERS]
            lines.append(f"     - {unit}")
    MODEL_OUTPUT.write_text("\n".join(lines) + "\n")
    print(MODEL_OUTPUT)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made build/signoff/uwb_lna, as the datasheet names it")
    parser.add_argument("--values", type=Path, default=RUN / "values.csv")
    args = parser.parse_args()

    measured = values(args.values)
    lines = [
        ".. Generated by scripts/datasheet_table.py from build/signoff/uwb_lna/spec/values.csv; do not edit.",
        "",
        f"Every row below comes from the {args.run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 9 16 16 17 8 14 10",
        "",
        "   * - Row",
        "     - Typical",
        "     - Least",
        "     - Greatest",
        "     - Mismatch",
        "     - Unit",
        "     - Limit",
        "     - Source",
    ]
    for row in rows(CONFIG):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            sys.exit(f"row {row['name']}: no source is known for bench {bench}")
        shown = cells(row, measured[row["name"]]) if row["name"] in measured else ["not measured", "", "", ""]
        entries = [row.get("about", row["name"]), *shown, row.get("unit", ""), limit(row), SOURCES[bench]]
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(OUTPUT)
    model_table(args.values.parent, args.run)


if __name__ == "__main__":
    main()
