"""Results page of one sign-off run"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"
spec = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_page_carries_the_table_every_value_and_the_verdict():
    text, count = results.page(CASES / "good", "ci_example")
    assert count == 3
    assert "sign-off run ci_example" in text
    assert "verdict was OPEN" in text
    assert "| divider bench: fewest codes | at least 1.5 | 2.6269 |" in text
    assert "| lock_range_5_3 | slow | 2.62693 | codes | schematic |" in text
    assert "| lock_range_5_3 | fast | 4.9585 | codes | schematic |" in text
    # the slow value stays on the slow line, not swapped with fast
    slow = text.index("| lock_range_5_3 | slow |")
    fast = text.index("| lock_range_5_3 | fast |")
    assert slow < fast


def test_a_value_that_is_no_number_fails():
    with pytest.raises(results.ResultsError, match="no number"):
        results.page(CASES / "garbled_value", "ci_example")


def test_a_report_without_verdict_fails():
    with pytest.raises(results.ResultsError, match="no verdict"):
        results.page(CASES / "no_verdict", "ci_example")


def test_a_missing_table_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    (tmp_path / "run" / "spec" / "table.md").unlink()
    with pytest.raises(OSError):
        results.page(tmp_path / "run", "ci_example")


def test_a_table_row_with_a_column_missing_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    table = tmp_path / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 2.6269 | codes |", "| codes |"))
    with pytest.raises(results.ResultsError, match="eight columns"):
        results.page(tmp_path / "run", "ci_example")


def test_a_line_with_a_missing_field_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",codes,schematic\nlock_range_5_3,fast",
                                                 ",codes\nlock_range_5_3,fast"))
    with pytest.raises(results.ResultsError, match="missing field"):
        results.page(tmp_path / "run", "ci_example")
