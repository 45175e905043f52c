import sys

import pytest

from conftest import CASES, ROOT
from lna.spice_data import DataError

sys.path.insert(0, str(ROOT / "scripts"))
import scale_wires  # noqa: E402

EXTRACTED = (CASES / "paths_extracted.spice").read_text()


def wire(text, name):
    return next(float(line.split()[3]) for line in text.splitlines() if line.startswith(name + " "))


def test_every_wire_is_scaled_and_nothing_else():
    text, count = scale_wires.scale(EXTRACTED, 2.0)
    assert count == 11
    assert wire(text, "Rw8") == pytest.approx(12.0)
    assert wire(text, "Rw5") == pytest.approx(600.0)
    assert "Rfloat0 net_1_0_2_0 0 1e15" in text
    assert "Cw0 A__label1xt0 VSS 1.2e-15" in text


def test_high_resistance_factor_is_the_via_ratio():
    assert scale_wires.HIGH_RESISTANCE == pytest.approx(20 / 9)


def test_netlist_without_wires_fails():
    plain = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Rw"))
    with pytest.raises(DataError, match="no wire resistor"):
        scale_wires.scale(plain, 2.0)


def test_truncated_or_garbled_netlist_fails():
    with pytest.raises(DataError, match="no .ends"):
        scale_wires.scale(EXTRACTED.replace(".ends probe_cell", ""), 2.0)
    with pytest.raises(DataError, match="not a number"):
        scale_wires.scale(EXTRACTED.replace("Rw8 C C__label4xt0 6.0", "Rw8 C C__label4xt0 6.0q!"), 2.0)
