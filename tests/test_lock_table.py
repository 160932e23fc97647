"""Lock bench table"""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lock"
sys.path.insert(0, str(ROOT / "scripts"))
loader = importlib.util.spec_from_file_location("lock_table", ROOT / "scripts" / "lock_table.py")
lock_table = importlib.util.module_from_spec(loader)
loader.loader.exec_module(lock_table)

CORNERS, ROWS = lock_table.range_table.configuration(lock_table.CONFIG)


def runs(tmp_path, **logs):
    """A sign-off output folder with one lock run folder a named case log."""
    for folder, name in logs.items():
        target = tmp_path / "spec" / "lock" / folder
        target.mkdir(parents=True)
        shutil.copy(CASES / f"{name}.log", target / "command.log")
    return tmp_path


def cells(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") or line == "     -":
            rows[-1].append(line[7:])
    return rows


def test_folder_names_give_points():
    print("a corner's own folder, and one with a temperature and a supply")
    assert lock_table.point("slow", CORNERS) == ("slow", 125.0, 1.71)
    assert lock_table.point("fast_temp_125.0_vdd_1.71", CORNERS) == ("fast", 125.0, 1.71)
    assert lock_table.point("typical_temp_-40.0_vdd_1.89", CORNERS) == ("typical", -40.0, 1.89)
    for name in ("nokit_temp_-40.0_vdd_1.89", "slow_temp_cold", ""):
        with pytest.raises(lock_table.TableError):
            lock_table.point(name, CORNERS)


def test_table_holds_each_point_in_order(tmp_path):
    print("two points read in folder order come out by corner, then supply")
    found = lock_table.read_runs(runs(tmp_path, **{"slow_temp_125.0_vdd_1.71": "slow",
                                                   "fast_temp_-40.0_vdd_1.89": "fast_cold"}),
                                 CORNERS)
    text = lock_table.range_table.table(found, CORNERS, ROWS, "case", lock_table.COLUMNS,
                                        lock_table.BENCH, "lock_table for {run}")
    rows = cells(text)
    assert rows[0][3:5] == ["Codes locking, 4/3", "Codes locking, 3/2"]
    assert rows[1][3] == "at least 1.5"
    assert rows[1][8] == ""
    slow, fast = rows[2], rows[3]
    assert slow[:3] == ["ss, R and C high", "1.71", "125"]
    assert fast[:3] == ["ff, R and C low", "1.89", "-40"]
    assert slow[5] == "2.51" and fast[5] == "5.51"
    assert slow[10] == "6.9" and fast[10] == "19.8"
    assert slow[11] == "278" and fast[11] == "144"


def test_unfinished_or_garbled_log_fails(tmp_path):
    print("a log without its closing line, and one with a garbled figure")
    text = (CASES / "slow.log").read_text()
    unfinished = tmp_path / "unfinished.log"
    unfinished.write_text(text.replace("lock: done in", "lock: stopped after"))
    with pytest.raises(lock_table.TableError, match="did not finish"):
        lock_table.range_table.read_figures(unfinished, "lock")
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("lock_codes_5_3 = 2.51477", "lock_codes_5_3 = 2.5x"))
    with pytest.raises(lock_table.TableError, match="garbled"):
        lock_table.range_table.read_figures(garbled, "lock")


def test_empty_folder_fails(tmp_path):
    print("a folder without lock runs")
    with pytest.raises(lock_table.TableError, match="no lock bench log"):
        lock_table.read_runs(tmp_path, CORNERS)
