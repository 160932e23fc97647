"""Outputs of the logic after reset, from every sequencer state"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb import plant as plants
from tb.drivers import OUTPUTS, Bench

CORNER = Path(os.environ.get("LOGIC_CORNER", Path(__file__).with_name("corner_slow.json")))
REPORT = Path("reset.json")
ORDER = ("BAND", "GAIN", "CLOSE", "LOCK", "CAL", "RUN")


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def reset_and_look(dut, bench, state, found):
    """Assert reset now, and list the outputs that are unknown in reset and after it."""
    dut.rst_n.value = 0
    await Timer(1, "ns")
    unknown = set(unknown_outputs(dut))
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
    unknown |= set(unknown_outputs(dut))
    found[state] = sorted(unknown)
    bench.say(f"reset from {state}: unknown outputs {sorted(unknown)}")


@cocotb.test()
async def reset_from_every_state(dut):
    found = {}

    # power-up: reset asserted from an unknown level, before the first clock edge
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    found["power_up"] = unknown_outputs(dut)
    plant = plants.Plant.from_file(CORNER)
    bench = Bench(dut, plant, "reset")
    await bench.start()
    found["power_up"] = sorted(set(found["power_up"]) | set(unknown_outputs(dut)))
    await reset_and_look(dut, bench, "BIAS", found)

    # each state on the way to RUN
    for state in ORDER:
        await bench.write("CTRL", 0x31)
        reached = await bench.wait_state(state, 4000)
        assert reached, f"the sequencer did not reach {state}"
        await reset_and_look(dut, bench, state, found)

    # FAIL: the loop never locks
    bench.stop()
    bench = Bench(dut, plants.Plant.from_file(CORNER), "reset")
    bench.break_loop(1.02)
    await bench.start()
    await bench.write("CTRL", 0x31)
    reached = await bench.wait_state("FAIL", 4000)
    assert reached, "the sequencer did not reach FAIL"
    await reset_and_look(dut, bench, "FAIL", found)
    bench.stop()

    total = sum(len(outputs) for outputs in found.values())
    REPORT.write_text(json.dumps({"states": found, "total": total}, indent=1))
