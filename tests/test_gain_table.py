"""GAIN rule table of the logic"""

import importlib.util
from pathlib import Path

from elmwood.model import sequence

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gain_table", ROOT / "scripts" / "gain_table.py")
gain_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain_table)


def table_code(bounds, difference):
    """cp_code by the generated if-chain: the first bound that the difference reaches."""
    for code, bound in enumerate(bounds):
        if difference >= bound:
            return code
    return len(bounds)


def test_bounds_of_the_nominal_product():
    print("GAIN limits of the 59.5 uA pump unit")
    # 2 P / (1.12^c + 1.12^(c+1)) rounded up, with P = (100 uA / 59.5 uA) x 133.5 = 224.37:
    # 211.67, 188.99, 168.74, 150.66, 134.52, 120.11 and 107.24
    assert gain_table.limits() == [212, 189, 169, 151, 135, 121, 108]


def test_table_gives_the_rule_at_every_difference():
    bounds = gain_table.limits()
    for difference in range(1, 1200):
        assert table_code(bounds, difference) == sequence.gain_code(0, difference), difference


def test_committed_table_is_the_generated_one():
    assert gain_table.OUTPUT.read_text() == gain_table.text(gain_table.limits())
