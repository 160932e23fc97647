#!/usr/bin/env python3
"""Logic bench and reset test on Icarus"""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = ["elmwood_sync", "elmwood_counter", "elmwood_lock_detect", "elmwood_sequencer",
       "elmwood_calibrate", "elmwood_apb", "elmwood_logic"]
TOP = "elmwood_harness"
SEED = 1


def say(text):
    print(f"logic: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def build(runner, folder):
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "tb" / f"{TOP}.sv"]
    runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel=TOP,
                 build_dir=folder / "build", timescale=("1ps", "1fs"), always=True,
                 build_args=["-Wall", "-Wno-timescale"])


def read_results(path):
    """(case, failure text or None) pairs from a cocotb results file; a skipped case or an
    empty, missing or unreadable file is an error."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"logic: cannot read results {path}: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SystemExit(f"logic: {path} holds a case with no name")
        if case.find("skipped") is not None:
            raise SystemExit(f"logic: case {name} was skipped")
        trouble = case.find("failure")
        if trouble is None:
            trouble = case.find("error")
        text = None if trouble is None else (trouble.get("message") or "failed")
        cases.append((name, text))
    if not cases:
        raise SystemExit(f"logic: {path} holds no case")
    return cases


def read_reset(path):
    """Unknown outputs by state, and their total, from the reset test's report."""
    try:
        report = json.loads(Path(path).read_text())
        states, total = report["states"], report["total"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"logic: cannot read the reset report {path}: {error}") from None
    if (not isinstance(states, dict) or not states or not isinstance(total, int)
            or total != sum(len(outputs) for outputs in states.values())):
        raise SystemExit(f"logic: the reset report {path} does not add up")
    return states, total


def run(runner, folder, module):
    """Run one test module and read its results."""
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module=f"tb.{module}", hdl_toplevel=TOP, build_dir=folder / "build",
                test_dir=folder, results_xml=str(results), seed=SEED, extra_env=environment,
                timescale=("1ps", "1fs"), test_filter=os.environ.get("LOGIC_CASES"))
    return read_results(results)


def main():
    from cocotb_tools.runner import get_runner

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1:]
    runner = get_runner("icarus")
    say(f"building the logic and its harness in {folder}")
    build(runner, folder)

    # self-checking cases around the model
    if not only or "bench" in only:
        cases = run(runner, folder, "test_logic")
        for name, text in cases:
            say(f"case {name}: {'passed' if text is None else 'FAILED, ' + text}")
        failures = sum(text is not None for _, text in cases)
        figure("cases", len(cases))
        figure("failures", failures)

    # outputs after reset from every state
    if not only or "reset" in only:
        report = folder / "reset.json"
        if report.exists():
            report.unlink()
        for name, text in run(runner, folder, "test_reset"):
            if text is not None:
                raise SystemExit(f"logic: reset case {name} did not finish: {text}")
        states, total = read_reset(report)
        for state, outputs in states.items():
            say(f"reset from {state}: {len(outputs)} unknown outputs {outputs}")
        figure("reset_unknown_outputs", total)


if __name__ == "__main__":
    main()
