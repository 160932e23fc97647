"""Logic sources: lint and compile"""

import shutil
import subprocess
from pathlib import Path

from tb.run import RTL

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_rtl_list_holds_every_module():
    assert sorted(Path(source).name for source in SOURCES) == \
        sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", f"-I{ROOT / 'rtl'}",
                             "--top-module", "elmwood_logic", *SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


def test_icarus_compiles_without_warnings(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
                             f"-I{ROOT / 'rtl'}", "-o", str(tmp_path / "logic.vvp"), *SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == ""
