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
    # 2 P / (1.12^c + 1.12^(c+1)) rounded up, with P = (100 uA / 46.08 uA) x 133.5
    assert gain_table.limits() == [274, 245, 218, 195, 174, 156, 139]


def test_table_gives_the_rule_at_every_difference():
    bounds = gain_table.limits()
    for difference in range(1, 1200):
        assert table_code(bounds, difference) == sequence.gain_code(0, difference), difference


def test_committed_table_is_the_generated_one():
    assert gain_table.OUTPUT.read_text() == gain_table.text(gain_table.limits())
