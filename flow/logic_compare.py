#!/usr/bin/env python3
"""Cells of the make logic netlist against the flow's synthesis and routed netlists, with proofs."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna.logic_equiv import EquivalenceError, cell_counts, prove  # noqa: E402

RESULTS = ROOT / "build/flow/results/ihp-sg13g2/lna_test_ctrl/base"
NETLISTS = {
    "make logic": ROOT / "build/logic/lna_test_ctrl_gates.v",
    "flow synthesis": RESULTS / "1_2_yosys.v",
    "flow routed": RESULTS / "6_final.v",
}


def main():
    liberty = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    areas = {name: float(area) for name, area in
             re.findall(r"cell \((\w+)\) \{\s*area : ([\d.]+);", liberty.read_text())}
    for path in NETLISTS.values():
        if not path.is_file():
            sys.exit(f"logic_compare: {path} is missing (make logic-flow builds it)")
    counts = {label: cell_counts(path.read_text()) for label, path in NETLISTS.items()}

    labels = list(NETLISTS)
    print(f"{'cell':24}" + "".join(f"{label:>16}" for label in labels))
    for cell in sorted(set().union(*counts.values())):
        print(f"{cell:24}" + "".join(f"{counts[label][cell]:>16}" for label in labels))
    print(f"{'cells':24}" + "".join(f"{sum(counts[label].values()):>16}" for label in labels))
    print(f"{'area (um2)':24}" + "".join(
        f"{sum(areas[cell] * number for cell, number in counts[label].items()):>16.1f}"
        for label in labels))

    work = ROOT / "build/flow"
    gold = NETLISTS["make logic"]
    for label in labels[1:]:
        try:
            prove(gold, NETLISTS[label], liberty, work, label.replace(" ", "_"))
        except EquivalenceError as error:
            sys.exit(f"logic_compare: {error}")
        print(f"{label} proven equal to make logic from reset")


if __name__ == "__main__":
    main()
