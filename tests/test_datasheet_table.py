import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from datasheet_table import cells  # noqa: E402


def test_corners_give_typical_least_and_greatest():
    measured = [("tt", 14.2), ("slow_hot", 13.5), ("slow_cold", 14.5)]
    assert cells({"min": 13}, measured) == ["14.20", "13.50 (slow_hot)", "14.50 (slow_cold)", ""]


def test_one_corner_other_than_typical_goes_where_its_limit_binds():
    assert cells({"max": 0.3}, [("slow_cold", 0.2669)])[2] == "0.267 (slow_cold)"
    assert cells({"min": 13}, [("slow_hot", 13.1)])[1] == "13.10 (slow_hot)"


def test_samples_give_their_range():
    measured = [("slow_hot sample 1", 13.2), ("slow_hot sample 2", 13.9)]
    assert cells({"min": 13}, measured)[3] == "13.20 to 13.90, 2 at slow_hot"
