"""Logic bench drivers: the plant's clocks and the APB master"""

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

REF_PS = 2 * 10416.667
STATES = ("BIAS", "BAND", "GAIN", "CLOSE", "LOCK", "CAL", "RUN", "FAIL")
TAPS = {0b001: 0, 0b010: 1, 0b100: 2}
MIDDLE_TAP = 0b010
REGISTERS = {"CTRL": 0x00, "STATUS": 0x04, "BAND": 0x08, "CP": 0x0C, "DAC0": 0x10,
             "DAC1": 0x14, "DAC2": 0x18, "DAC3": 0x1C, "COUNT": 0x20, "ID": 0x24,
             "WIDTH": 0x28}
READ_ONLY = ("COUNT", "ID", "WIDTH")
OUTPUTS = ("prdata", "pready", "pslverr", "band", "cp_code", "pfd_hold", "preset", "dac",
           "tile_range", "inj_str", "inj_en", "out_en", "cal_en", "settle")
# states in which the DAC gate's settling switch is open
FILTERED_STATES = ("CAL", "RUN")

# the feedback's first edge after the loop closes, as a fraction of the reference period
CLOSE_OFFSET = 0.25
# reference cycles of the model's lock run, then the feedback follows the reference
LOCK_CYCLES = 2048
# a locked tile's prescaled clock sits this far past the 1/30-period grid of every pattern
ANCHOR_PS = REF_PS / 60
# the prescaled clock follows a drifting DAC gate in steps this far apart
GATE_STEP_PS = 48 * REF_PS


def now_ps():
    return get_sim_time("ps")


class Bench:
    """The plant's answer to the logic's outputs, and the bench's view of the logic."""

    def __init__(self, dut, plant, name):
        self.dut = dut
        self.plant = plant
        self.name = name
        self.vctrl = plant.taps[1]
        self.locked_vctrl = None
        self.hold_violations = []
        self.load_violations = []
        self.settle_violations = []
        self.settle_changes = []
        self.reset_ps = None
        self.tile_locked = None
        self.presets_applied = 0
        self.disturbed = None
        self.broken = None
        self.lock_task = None
        self.anchor_task = None
        self.tasks = []
        self.access_ps = None
        self.tile_changes = []
        self.free_codes = {}
        self.transitions = []
        self.band_searches = []

    def say(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    # start and reset

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        self.reset_ps = now_ps()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.fb_mode.value = 0
        dut.fb_half.value = 0.0
        dut.cal_half.value = 0.0
        for _ in range(4):
            await RisingEdge(dut.clk)
        self.tasks = [cocotb.start_soon(self.pll_driver()), cocotb.start_soon(self.tile_driver()),
                      cocotb.start_soon(self.tile_watch()), cocotb.start_soon(self.store_watch()),
                      cocotb.start_soon(self.state_watch()), cocotb.start_soon(self.band_watch()),
                      cocotb.start_soon(self.settle_watch())]
        if self.plant.gate is not None:
            self.tasks.append(cocotb.start_soon(self.gate_drift()))
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk)

    def stop(self):
        for task in self.tasks + [self.lock_task, self.anchor_task]:
            if task is not None and not task.done():
                task.cancel()

    # PLL: presets, the open loop and the model's lock run

    async def pll_driver(self):
        dut = self.dut
        last = None
        while True:
            hold = int(dut.pfd_hold.value)
            preset = int(dut.preset.value)
            band = int(dut.band.value)
            cp_code = int(dut.cp_code.value)
            if preset != 0 and not hold:
                self.hold_violations.append((now_ps(), self.state(), preset))
            if preset != 0 and preset not in TAPS:
                self.hold_violations.append((now_ps(), self.state(), preset))
            setting = (hold, preset, band, cp_code)
            if setting != last:
                self.apply_pll(hold, preset, band, cp_code, last)
                last = setting
            await dut.pll_bus.value_change

    def apply_pll(self, hold, preset, band, cp_code, last):
        if preset in TAPS:
            if last is None or last[1] != preset:
                self.presets_applied += 1
            self.vctrl = self.plant.taps[TAPS[preset]]
            self.disturbed = None
        if hold or preset:
            self.cancel_lock()
            self.run_free(self.plant.feedback_hz(band, self.vctrl))
        elif self.broken is not None:
            self.run_free(48e6 * self.broken)
        elif self.disturbed is None:
            self.cancel_lock()
            self.lock_task = cocotb.start_soon(self.lock_run(band, cp_code))

    def cancel_lock(self):
        if self.lock_task is not None and not self.lock_task.done():
            self.lock_task.cancel()
        self.lock_task = None

    def run_free(self, hz):
        self.dut.fb_mode.value = 0
        self.dut.fb_half.value = 0.5e12 / hz

    async def lock_run(self, band, cp_code):
        dut = self.dut
        run = self.plant.lock_run(band, cp_code, self.vctrl, CLOSE_OFFSET * REF_PS * 1e-12,
                                  LOCK_CYCLES)
        await RisingEdge(dut.clk)
        start = now_ps()
        dut.fb_edge.value = 0
        dut.fb_mode.value = 1
        for ref_time, offset, vctrl in zip(run.ref_times, run.offsets, run.vctrl):
            edge = start + (ref_time + offset) * 1e12
            wait = edge - now_ps()
            if wait > 0:
                await Timer(round(wait * 1000), "fs")
            dut.fb_edge.value = 1
            self.vctrl = float(vctrl)
            await Timer(round(REF_PS * 500), "fs")
            dut.fb_edge.value = 0
        self.locked_vctrl = float(run.vctrl[-1])
        dut.fb_delay.value = (float(run.offsets[-1]) * 1e12) % REF_PS
        dut.fb_mode.value = 2
        self.say(f"loop locked in the model at vctrl {self.locked_vctrl:.4f} V "
                 f"(band {band}, cp_code {cp_code})")

    def break_loop(self, factor):
        """Keep the closed loop off frequency for good, as a loop that never locks."""
        self.broken = factor

    def disturb(self, factor):
        """Push the feedback off frequency, as a loop that has lost lock would be."""
        self.cancel_lock()
        self.disturbed = factor
        self.run_free(48e6 * factor)

    # tile: the prescaled clock while calibration counts

    async def tile_driver(self):
        dut = self.dut
        while True:
            self.apply_tile()
            await dut.tile_bus.value_change

    def apply_tile(self, drift=False):
        """Set the prescaled clock from the tile's inputs and the DAC gate.

        On a drift of the gate alone, a tile that stays locked to the same ratio is left as it
        runs, so that it keeps its phase to the reference.
        """
        dut = self.dut
        cal_en = int(dut.cal_en.value)
        self.move_gate()
        if drift and not cal_en:
            return
        hz, locked = 0.0, None
        if cal_en:
            hz, locked = self.plant.tile_hz(int(dut.tile_range.value), int(dut.dac.value),
                                            bool(int(dut.inj_en.value)), int(dut.inj_str.value))
        if drift and locked is not None and locked == self.tile_locked:
            return
        self.tile_locked = locked
        if self.anchor_task is not None and not self.anchor_task.done():
            self.anchor_task.cancel()
        if not drift and cal_en and not int(dut.out_en.value):
            self.load_violations.append((now_ps(), self.state()))
        if hz <= 0:
            dut.cal_half.value = 0.0
            return
        half = 4e12 / hz
        if locked is None:
            dut.cal_half.value = half
        else:
            self.anchor_task = cocotb.start_soon(self.anchor(half))

    def move_gate(self):
        """Bring the plant's DAC gate to now, with the settling switch as the logic drives it."""
        gate = self.plant.gate
        if gate is None:
            return
        closed = bool(int(self.dut.settle.value))
        was_closed = gate.closed
        level = gate.advance(self.gate_seconds(), closed)
        if closed != was_closed:
            self.settle_changes.append((now_ps(), closed, level))

    def gate_seconds(self):
        return (now_ps() - self.reset_ps) * 1e-12

    async def gate_drift(self):
        while True:
            await Timer(round(GATE_STEP_PS), "ps")
            self.apply_tile(drift=True)

    async def settle_watch(self):
        """Move the DAC gate on each change of settle, and check it: high outside CAL and RUN,
        low in those."""
        settle = self.dut.settle
        while True:
            self.check_settle()
            await settle.value_change
            self.move_gate()
            await ReadOnly()

    def check_settle(self):
        settle = int(self.dut.settle.value)
        if settle != (self.state() not in FILTERED_STATES):
            self.settle_violations.append((now_ps(), self.state(), settle))

    async def anchor(self, half):
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(round(ANCHOR_PS * 1000), "fs")
        dut.cal_half.value = half
        dut.cal_kick.value = 1 - int(dut.cal_kick.value)

    async def tile_watch(self):
        dut = self.dut
        while True:
            await dut.tile_bus.value_change
            self.tile_changes.append(now_ps())

    async def store_watch(self):
        calibrate = self.dut.dut.calibrate
        while True:
            await RisingEdge(calibrate.store)
            await ReadOnly()
            self.free_codes[int(calibrate.store_ratio.value)] = int(calibrate.free_code.value)

    async def state_watch(self):
        signal = self.dut.dut.sequencer.state
        while True:
            await signal.value_change
            self.transitions.append((now_ps(), self.state()))
            await ReadOnly()
            self.check_settle()

    async def band_watch(self):
        """Every BAND count as (band, count), one list per band search."""
        sequencer = self.dut.dut.sequencer
        while True:
            await RisingEdge(sequencer.count_done)
            await ReadOnly()
            if self.state() != "BAND":
                continue
            if int(sequencer.trial.value) == 0:
                self.band_searches.append([])
            self.band_searches[-1].append((int(sequencer.band_try.value),
                                           int(sequencer.count_value.value)))

    async def watch_bias(self, limit):
        """Reference cycles from enable to the first BAND count, sampled after each edge.

        Returns the cycles spent in BIAS with enable set, the cycles up to and including the
        one that starts the first count (None when no count starts within `limit` cycles), and
        the cycles on that way where pfd_hold is low or the middle tap is not applied.
        """
        dut = self.dut
        sequencer = dut.dut.sequencer
        bias = 0
        waited = 0
        slips = []
        while waited < limit:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if not int(dut.dut.enable.value):
                continue
            waited += 1
            state = self.state()
            if state == "BIAS":
                bias += 1
            if not int(dut.pfd_hold.value) or int(dut.preset.value) != MIDDLE_TAP:
                slips.append((waited, state, int(dut.pfd_hold.value), int(dut.preset.value)))
            if state == "BAND" and int(sequencer.count_start.value):
                return bias, waited, slips
        return bias, None, slips

    def timeline(self):
        """Time in us spent in each state entered, in order, from the first transition on."""
        spans = []
        for (start, state), (end, _) in zip(self.transitions, self.transitions[1:]):
            spans.append((state, (end - start) / 1e6))
        return spans

    # APB master, driven on the falling edge

    async def write(self, register, data):
        address = REGISTERS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        self.access_ps = now_ps() - REF_PS / 2
        await ReadOnly()
        error = int(dut.pslverr.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, register):
        address = REGISTERS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await ReadOnly()
        data, error = int(dut.prdata.value), int(dut.pslverr.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return data, error

    # the logic's state

    def state(self):
        return STATES[int(self.dut.dut.sequencer.state.value)]

    async def wait_state(self, wanted, limit_us):
        """Wait until the sequencer is in one of the wanted states; False after limit_us."""
        wanted = (wanted,) if isinstance(wanted, str) else tuple(wanted)
        end = now_ps() + limit_us * 1e6
        signal = self.dut.dut.sequencer.state
        while self.state() not in wanted:
            left = end - now_ps()
            if left < 1:
                return False
            await First(signal.value_change, Timer(round(left), "ps"))
        return True

    async def snapshot(self):
        """Every register as read, and every output of the logic outside a bus access."""
        values = {}
        for register in REGISTERS:
            values[register] = (await self.read(register))[0]
        await FallingEdge(self.dut.clk)
        for name in OUTPUTS[3:]:
            values[name] = int(getattr(self.dut, name).value)
        values["state"] = self.state()
        return values

