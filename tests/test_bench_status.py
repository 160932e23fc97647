"""Bench completion check"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("bench_status", ROOT / "scripts" / "bench_status.py")
bench_status = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench_status)


def test_finished_bench_is_done(tmp_path):
    (tmp_path / "command.log").write_text("loop: corner typical\ncpu_s = 12\nloop: done in 12 s\n")
    assert bench_status.status(tmp_path) == "done"


def test_failed_or_cut_bench_is_not_done(tmp_path):
    (tmp_path / "command.log").write_text("loop: done in 3 s\npll: FAILED: ngspice failed\n")
    assert "FAILED" in bench_status.status(tmp_path)
    (tmp_path / "command.log").write_text("loop: corner typical\nband = 5\n")
    assert "before the bench finished" in bench_status.status(tmp_path)


def test_missing_log_is_not_done(tmp_path):
    assert "no command log" in bench_status.status(tmp_path / "absent")
