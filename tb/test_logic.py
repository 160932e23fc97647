"""Logic bench cases around the model"""

import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from elmwood.model import sequence
from tb import plant as plants
from tb.drivers import LOCK_CYCLES, REF_PS, REGISTERS, Bench, now_ps

CORNER = Path(os.environ.get("LOGIC_CORNER", Path(__file__).with_name("corner_slow.json")))
RATIO_NAMES = ("4/3", "3/2", "5/3", "2")
RESET_RATIO = 3
VCTRL_WINDOW = (0.60, 1.10)
COLD_START_US = 4000
WRITE_LIMIT_PS = 21000
BAND_MASK = 0x1F
# 25 us of BIAS at 48 MHz, so that the VCO floor filter has settled before BAND counts
BIAS_MIN_CYCLES = 1200
# a tenth of the finest code step (0.1%), as a share of the DAC current
GATE_SETTLED = 1e-4


def ctrl(enable=1, restart=0, auto_relock=0, ratio=RESET_RATIO):
    return enable | restart << 1 | auto_relock << 2 | ratio << 4


class Checks:
    """Failed checks of one case, each said as it is found."""

    def __init__(self, bench):
        self.bench = bench
        self.failed = []

    def expect(self, condition, text):
        if condition:
            self.bench.say(f"ok: {text}")
        else:
            self.bench.say(f"FAILED: {text}")
            self.failed.append(text)

    def close(self):
        violations = self.bench.hold_violations
        self.expect(not violations, f"pfd_hold high whenever a preset is applied "
                                    f"({self.bench.presets_applied} presets, "
                                    f"{len(violations)} violations {violations[:3]})")
        unloaded = self.bench.load_violations
        self.expect(not unloaded, f"out_en high whenever the prescaler counts, so calibration "
                                  f"sees the RUN loads ({len(unloaded)} violations {unloaded[:3]})")
        wrong = self.bench.settle_violations
        self.expect(not wrong, f"settle high in every state but CAL and RUN, low in those "
                               f"({len(wrong)} violations {wrong[:3]})")
        self.bench.stop()

    def finish(self):
        self.close()
        assert not self.failed, "; ".join(self.failed)


async def begin(dut, name, plant=None, checks=None):
    """A fresh plant and bench from reset; a case of several runs passes its checks on."""
    plant = plant if plant is not None else plants.Plant.from_file(CORNER)
    bench = Bench(dut, plant, name)
    if checks is None:
        checks = Checks(bench)
    else:
        checks.close()
        checks.bench = bench
    await bench.start()
    return bench, checks


async def cold_start(bench, checks, auto_relock=0, limit_us=COLD_START_US):
    start = now_ps()
    error = await bench.write("CTRL", ctrl(auto_relock=auto_relock))
    bench.transitions.append((bench.access_ps + REF_PS, "BIAS"))
    checks.expect(error == 0, "CTRL write with enable answers without PSLVERR")
    reached = await bench.wait_state(("RUN", "FAIL"), limit_us)
    took = (now_ps() - start) / 1e6
    bench.say(f"cold start ends in {bench.state()} after {took:.1f} us")
    return reached and bench.state() == "RUN", took


async def check_band(bench, checks):
    """The band found against the BAND rule, on the model's counts and on the logic's own.

    A count whose edges do not fall on a whole number may read one edge more, so near a tie
    the rule on the model gives either band. Each count of the logic's search must be one
    that the model can read, on a path that the rule takes from the counts before it.
    """
    band_wanted, counts = bench.plant.expected_band()
    searches = bench.plant.band_searches()
    allowed = {band for band, _ in searches}
    found = (await bench.read("BAND"))[0] & BAND_MASK
    checks.expect(found in allowed, f"band {found}, BAND rule on the model {band_wanted} "
                                    f"(counts {counts}), {sorted(allowed)} with one edge more")
    counted = bench.band_searches[-1] if bench.band_searches else []
    try:
        replayed = sequence.replay_band_search(counted)
    except ValueError as error:
        replayed = f"none ({error})"
    checks.expect(replayed == found and (found, tuple(counted)) in searches,
                  f"the logic's {len(counted)} counts {counted} give band {replayed} by the BAND "
                  f"rule, one of the model's {len(searches)} searches with one edge more "
                  f"({len(counts)} counts without)")
    return found


async def check_band_and_gain(bench, checks):
    found = await check_band(bench, checks)
    sequencer = bench.dut.dut.sequencer
    low, high = int(sequencer.count_low.value), int(sequencer.count_high.value)
    chosen = (await bench.read("CP"))[0] & 0x7
    checks.expect(chosen == sequence.gain_code(low, high),
                  f"cp_code {chosen} from the logic's counts {low} and {high}, GAIN rule "
                  f"{sequence.gain_code(low, high)}")
    return found


def outcomes(plant, index):
    """Every result that the CAL rule can give on the model, as (code, range, width, cal_fail).

    A beating tile whose average frequency lies within one count (1 MHz) of the target can
    count the target or miss it, depending on its phase in each window, so each such code is
    taken either way.
    """
    ratio = plants.ratio_of(index)
    goal = plants.target_hz(ratio)
    doubtful = []
    for tile_range in range(4):
        for code in range(256):
            hertz, locked = plant.tile_hz(tile_range, code, True, plant.inj_str)
            if locked is None and abs(hertz - goal) < 1e6:
                doubtful.append((tile_range, code))
    if len(doubtful) > 4:
        raise ValueError(f"{len(doubtful)} codes count within one of the target at {ratio}")

    def count_free(tile_range, code):
        return plant.count(plant.tile_free_hz(tile_range, code) / 8, sequence.FREE_CYCLES)

    def count_long(tile_range, code):
        return plant.count(plant.tile_free_hz(tile_range, code) / 8, sequence.FREE_LONG_CYCLES)

    results = set()
    for mask in range(1 << len(doubtful)):
        taken = {doubtful[bit] for bit in range(len(doubtful)) if mask >> bit & 1}

        def locks(tile_range, code):
            _, locked = plant.tile_hz(tile_range, code, True, plant.inj_str)
            return locked == ratio or (tile_range, code) in taken

        result = sequence.calibrate(count_free, locks, goal / 1e6, ranges=4,
                                    count_free_long=count_long)
        results.add((result.centre_code, result.range, result.width, result.cal_fail))
    return results


async def check_calibration(bench, checks, ratios=range(4), reference=None):
    """The stored calibration against the CAL rule on the reference plant, the bench's own by
    default."""
    reference = bench.plant if reference is None else reference
    status = (await bench.read("STATUS"))[0]
    widths = (await bench.read("WIDTH"))[0]
    results = {}
    for index in ratios:
        wanted = reference.expected_calibration(index)
        setting = (await bench.read(f"DAC{index}"))[0]
        code, tile_range = setting & 0xFF, setting >> 8 & 0x3
        width = widths >> 8 * index & 0xFF
        failed = bool(status >> 8 + index & 1)
        name = RATIO_NAMES[index]
        checks.expect(failed == wanted.cal_fail,
                      f"{name}: cal_fail {int(failed)}, CAL rule on the model {int(wanted.cal_fail)}")
        free = bench.free_codes.get(index)
        checks.expect(free is not None and abs(free - wanted.free_code) <= 1,
                      f"{name}: free-running code {free}, CAL rule {wanted.free_code} "
                      f"(one code apart where a count reads either side of the target)")
        if not wanted.cal_fail:
            allowed = {result[:3] for result in outcomes(reference, index) if not result[3]}
            checks.expect((code, tile_range, width) in allowed,
                          f"{name}: code {code} range {tile_range} width {width}, CAL rule "
                          f"(code, range, width) {sorted(allowed)}")
        results[index] = (code, tile_range, width, failed)
    return results


async def check_run_outputs(bench, checks, ratio):
    await FallingEdge(bench.dut.clk)
    dut = bench.dut
    setting = (await bench.read(f"DAC{ratio}"))[0]
    failed = bool((await bench.read("STATUS"))[0] >> 8 + ratio & 1)
    outputs = (int(dut.dac.value), int(dut.tile_range.value), int(dut.inj_str.value))
    enables = (int(dut.inj_en.value), int(dut.out_en.value), int(dut.cal_en.value))
    wanted = (setting & 0xFF, setting >> 8 & 3, setting >> 10 & 3)
    checks.expect(outputs == wanted, f"RUN drives ratio {RATIO_NAMES[ratio]}'s code, range and "
                                     f"inj_str {outputs}, register {wanted}")
    checks.expect(enables == ((0, 0, 0) if failed else (1, 1, 0)),
                  f"RUN inj_en, out_en, cal_en {enables} with cal_fail {int(failed)}")
    if not failed:
        _, locked = bench.plant.tile_hz(outputs[1], outputs[0], True, outputs[2])
        checks.expect(locked == plants.ratio_of(ratio),
                      f"the tile holds {RATIO_NAMES[ratio]} in the model (locks at {locked})")


# cases

@cocotb.test()
async def cold_start_to_run(dut):
    """Cold start: BIAS to RUN, band, gain and every ratio by the model's rules."""
    bench, checks = await begin(dut, "cold_start")
    reached, took = await cold_start(bench, checks)
    checks.expect(reached, f"reaches RUN ({took:.0f} us)")
    for state, span in bench.timeline():
        bench.say(f"{state} for {span:.2f} us")
    if reached:
        await check_band_and_gain(bench, checks)
        checks.expect(bench.locked_vctrl is not None and
                      VCTRL_WINDOW[0] <= bench.locked_vctrl <= VCTRL_WINDOW[1],
                      f"locked vctrl {bench.locked_vctrl} V inside {VCTRL_WINDOW}")
        await check_calibration(bench, checks)
        await check_run_outputs(bench, checks, RESET_RATIO)
        status = (await bench.read("STATUS"))[0]
        checks.expect(status >> 4 & 1 and status >> 6 & 1 and not status >> 5 & 1,
                      f"STATUS 0x{status:04x}: locked, cal_done, no lost_lock")
    checks.finish()


@cocotb.test()
async def cold_dac_gate(dut):
    """A2: the DAC units off at reset, the switch settles their gate before CAL, and CAL
    stores what it stores on a settled plant."""
    plant = plants.Plant.from_file(CORNER)
    plant.gate = plants.DacGate(start=0.0)
    bench, checks = await begin(dut, "cold_gate", plant)
    reached, took = await cold_start(bench, checks)
    checks.expect(reached, f"reaches RUN ({took:.0f} us)")
    entered = [time for time, state in bench.transitions if state == "CAL"]
    changes = bench.settle_changes
    checks.expect(len(entered) == 1 and len(changes) == 1 and not changes[0][1]
                  and changes[0][0] == entered[0],
                  f"the switch opens once, as CAL starts (changes {changes}, CAL entered at "
                  f"{entered})")
    if changes:
        time, _, level = changes[0]
        bench.say(f"the switch opens {(time - bench.reset_ps) / 1e6:.1f} us after reset with the "
                  f"DAC current at {level:.9f} of its settled value")
        checks.expect(abs(1 - level) <= GATE_SETTLED,
                      f"DAC current {level:.6f} of its settled value as CAL starts, within "
                      f"{GATE_SETTLED}")
    if reached:
        results = await check_calibration(bench, checks, reference=plant.settled())
        failed = [RATIO_NAMES[index] for index, result in results.items() if result[3]]
        checks.expect(not failed, f"cal_fail clear at every ratio (set at {failed})")
    checks.finish()


@cocotb.test()
async def settle_in_fail(dut):
    """A loop that never locks ends in FAIL with the DAC gate's switch closed."""
    bench, checks = await begin(dut, "settle_fail")
    bench.break_loop(1.02)
    await bench.write("CTRL", ctrl())
    reached = await bench.wait_state("FAIL", COLD_START_US)
    await FallingEdge(dut.clk)
    settle = int(dut.settle.value)
    checks.expect(reached and settle == 1, f"{bench.state()} with settle {settle}")
    checks.finish()


@cocotb.test()
async def ratio_steps(dut):
    """Every ratio change in RUN reaches the tile within one reference cycle, in lock."""
    bench, checks = await begin(dut, "ratio_steps")
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN")
    current = RESET_RATIO
    # each of the twelve ordered changes once, from ratio 2 back to ratio 2
    order = [0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3]
    for ratio in order:
        if ratio == current or not reached:
            current = ratio
            continue
        bench.tile_changes.clear()
        error = await bench.write("CTRL", ctrl(ratio=ratio))
        access = bench.access_ps
        await Timer(round(4 * REF_PS), "ps")
        changes = [time for time in bench.tile_changes if time >= access]
        delay = changes[0] - access if changes else None
        checks.expect(error == 0 and delay is not None and delay <= WRITE_LIMIT_PS,
                      f"{RATIO_NAMES[current]} to {RATIO_NAMES[ratio]}: the tile's inputs change "
                      f"{'never' if delay is None else f'{delay:.0f} ps'} after the access phase "
                      f"starts (limit {WRITE_LIMIT_PS} ps)")
        await check_run_outputs(bench, checks, ratio)
        current = ratio
    checks.finish()


@cocotb.test()
async def bias_before_band(dut):
    """A2: BIAS holds pfd_hold and the middle tap for at least 25 us before the first BAND count."""
    bench, checks = await begin(dut, "bias")
    watch = cocotb.start_soon(bench.watch_bias(4 * sequence.BIAS_CYCLES))
    await bench.write("CTRL", ctrl())
    bias, waited, slips = await watch
    bench.say(f"BIAS for {bias} cycles, first BAND count starts in cycle {waited} after enable")
    checks.expect(waited is not None, f"a BAND count starts within {4 * sequence.BIAS_CYCLES} "
                                      f"cycles of enable")
    checks.expect(bias >= BIAS_MIN_CYCLES and bias == sequence.BIAS_CYCLES,
                  f"BIAS lasts {bias} reference cycles ({bias / 48:.2f} us), at least "
                  f"{BIAS_MIN_CYCLES} and {sequence.BIAS_CYCLES} by the model")
    checks.expect(not slips, f"pfd_hold high and the middle tap applied on every cycle from "
                             f"enable to the first BAND count ({len(slips)} slips {slips[:3]})")
    checks.finish()


@cocotb.test()
async def band_register(dut):
    """BAND reads band 16 after reset, and its override drives a five-bit band."""
    bench, checks = await begin(dut, "band_register")
    value = (await bench.read("BAND"))[0]
    checks.expect(value == 16 << 12 | 16, f"BAND reads 0x{value:05x} after reset, override value "
                                          f"16 and band 16")
    for band in (31, 0, 21):
        # Set every bit of the word, so that a field that is too wide shows.
        await bench.write("BAND", 0xFFFF_FFFF & ~(BAND_MASK << 12) | band << 12)
        value = (await bench.read("BAND"))[0]
        await FallingEdge(dut.clk)
        driven = int(dut.band.value)
        checks.expect(value == band << 12 | 1 << 8 | 16 and driven == band,
                      f"override to band {band}: BAND reads 0x{value:05x}, band[4:0] is {driven}")
    await bench.write("BAND", 0)
    await bench.write("CTRL", ctrl())
    reached = await bench.wait_state(("GAIN", "FAIL"), 1000)
    checks.expect(reached and bench.state() == "GAIN", f"reaches GAIN with the override off "
                                                       f"({bench.state()})")
    await check_band(bench, checks)
    checks.finish()


@cocotb.test()
async def band_search_ends(dut):
    """960 MHz beyond band 0 or band 31, and on either of them, against the BAND rule."""
    checks = None
    for position in (-0.5, 31.5, 0, 31):
        plant = plants.target_at_band(plants.Plant.from_file(CORNER), position)
        bench, checks = await begin(dut, f"band_end_{position}", plant, checks)
        await bench.write("CTRL", ctrl())
        reached = await bench.wait_state(("GAIN", "FAIL"), 1000)
        checks.expect(reached and bench.state() == "GAIN", f"reaches GAIN ({bench.state()})")
        await check_band(bench, checks)
        await bench.write("CTRL", ctrl(enable=0))
    checks.finish()


@cocotb.test()
async def band_one_step_from_middle(dut):
    """DR1: 960 MHz one band step from band 16, and halfway between two bands."""
    checks = None
    for position in (15, 17, 16.5, 13.5):
        plant = plants.target_at_band(plants.Plant.from_file(CORNER), position)
        bench, checks = await begin(dut, f"band_{position}", plant, checks)
        await bench.write("CTRL", ctrl())
        reached = await bench.wait_state(("CAL", "FAIL"), 1000)
        checks.expect(reached and bench.state() == "CAL", f"locks and reaches CAL ({bench.state()})")
        await check_band_and_gain(bench, checks)

        # let the model's lock run end before reading its control voltage
        await Timer(round(LOCK_CYCLES * REF_PS), "ps")
        checks.expect(bench.locked_vctrl is not None and
                      VCTRL_WINDOW[0] <= bench.locked_vctrl <= VCTRL_WINDOW[1],
                      f"locked vctrl {bench.locked_vctrl} V inside {VCTRL_WINDOW}")
        await bench.write("CTRL", ctrl(enable=0))
    checks.finish()


@cocotb.test()
async def pfd_hold_with_presets(dut):
    """DR2: pfd_hold is high whenever a preset is applied, through BIAS to RUN and a relock."""
    bench, checks = await begin(dut, "pfd_hold")
    reached, _ = await cold_start(bench, checks, auto_relock=1)
    checks.expect(reached, "reaches RUN")
    bench.disturb(1.01)
    relocked = await bench.wait_state("BAND", 100) and await bench.wait_state("RUN", 1000)
    checks.expect(relocked, "relocks through BAND after a loss of lock")
    checks.expect(bench.presets_applied >= 8, f"{bench.presets_applied} presets applied "
                                              f"(two band searches, gain taps and returns)")
    checks.finish()


@cocotb.test()
async def gain_code_boundary(dut):
    """DR3 and L6: Kvco on a cp_code boundary, the logic against the GAIN rule."""
    checks = None
    # either side of code 2's limits, 169 and 189
    for difference in (169, 168, 189, 188):
        plant = plants.set_tap_difference(plants.Plant.from_file(CORNER), difference)
        bench, checks = await begin(dut, f"gain_{difference}", plant, checks)
        await bench.write("CTRL", ctrl())
        reached = await bench.wait_state(("LOCK", "FAIL"), 1000)
        checks.expect(reached and bench.state() == "LOCK", f"reaches LOCK ({bench.state()})")
        await check_band_and_gain(bench, checks)
        sequencer = bench.dut.dut.sequencer
        counted = int(sequencer.count_high.value) - int(sequencer.count_low.value)
        checks.expect(counted == difference,
                      f"the logic counts a difference of {counted} where the model gives "
                      f"{difference}")
        await bench.write("CTRL", ctrl(enable=0))
    checks.finish()


@cocotb.test()
async def codes_straddling_target(dut):
    """DR4: 5/3 codes at 573.1 and 576.1 MHz, the nearer stored and locked."""
    plant = plants.straddle_target(plants.Plant.from_file(CORNER))
    bench, checks = await begin(dut, "dac_pair", plant)
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN")
    results = await check_calibration(bench, checks, ratios=[2])
    figures = plant.ratios[plants.ratio_of(2)]
    nearer = figures.free_code
    hertz = plant.tile_free_hz(figures.range, nearer)
    checks.expect(results[2][0] == nearer,
                  f"5/3 stores code {results[2][0]}, the code at {hertz / 1e6:.1f} MHz is {nearer}")
    await bench.write("CTRL", ctrl(ratio=2))
    await check_run_outputs(bench, checks, 2)
    checks.finish()


@cocotb.test()
async def target_outside_span(dut):
    """DR5: 2 below code 0 and 4/3 above code 255 set cal_fail; ratio 2 failed from reset."""
    checks = None
    for ratio, side in ((3, "below"), (0, "above")):
        plant = plants.target_outside_span(plants.Plant.from_file(CORNER), ratio, side)
        bench, checks = await begin(dut, f"outside_{side}", plant, checks)
        reached, _ = await cold_start(bench, checks)
        checks.expect(reached, "reaches RUN")
        results = await check_calibration(bench, checks)
        checks.expect(results[ratio][3], f"{RATIO_NAMES[ratio]} target {side} the span sets "
                                         f"cal_fail")
        await check_run_outputs(bench, checks, RESET_RATIO)
    checks.finish()


@cocotb.test()
async def no_code_locks(dut):
    """A ratio with no code that locks sets cal_fail with width 0."""
    plant = plants.no_locking_code(plants.Plant.from_file(CORNER), 2)
    bench, checks = await begin(dut, "no_lock", plant)
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN")
    results = await check_calibration(bench, checks)
    checks.expect(results[2][3] and results[2][2] == 0, f"5/3 cal_fail {int(results[2][3])} "
                                                        f"width {results[2][2]}")
    error = await bench.write("CTRL", ctrl(ratio=2))
    ratio = (await bench.read("CTRL"))[0] >> 4 & 3
    checks.expect(error == 1 and ratio == RESET_RATIO,
                  f"a change to the failed 5/3 is refused (PSLVERR {error}, ratio stays "
                  f"{RATIO_NAMES[ratio]})")
    checks.finish()


@cocotb.test()
async def one_odd_code(dut):
    """S6: a locking range that holds one odd code only is found by the other parity."""
    plant = plants.single_odd_code(plants.Plant.from_file(CORNER), 2)
    bench, checks = await begin(dut, "odd_code", plant)
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN")
    results = await check_calibration(bench, checks, ratios=[2])
    figures = plant.ratios[plants.ratio_of(2)]
    checks.expect(results[2][:3] == (figures.free_code + 1, figures.range, 1) and not results[2][3],
                  f"5/3 stores code {results[2][0]} width {results[2][2]}, the odd code "
                  f"{figures.free_code + 1} alone locks")
    checks.finish()


@cocotb.test()
async def failed_ratio_from_reset(dut):
    """DR5: ratio 2 is active from reset and fails, so RUN keeps injection and output off."""
    plant = plants.no_locking_code(plants.Plant.from_file(CORNER), RESET_RATIO)
    bench, checks = await begin(dut, "failed_from_reset", plant)
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN")
    status = (await bench.read("STATUS"))[0]
    checks.expect(status >> 8 + RESET_RATIO & 1 and (status >> 12 & 3) == RESET_RATIO,
                  f"STATUS 0x{status:04x}: ratio 2 active and failed")
    await check_run_outputs(bench, checks, RESET_RATIO)
    for _ in range(50):
        await RisingEdge(dut.clk)
        if int(dut.inj_en.value) or int(dut.out_en.value):
            break
    checks.expect(not int(dut.inj_en.value) and not int(dut.out_en.value),
                  "inj_en and out_en stay low through 50 cycles of RUN")
    checks.finish()


@cocotb.test()
async def restart_all_failed(dut):
    """R3: with all four cal_fail bits set, CTRL still restarts and sets enable and auto_relock."""
    plant = plants.dead_tile(plants.Plant.from_file(CORNER))
    bench, checks = await begin(dut, "restart", plant)
    reached, _ = await cold_start(bench, checks)
    checks.expect(reached, "reaches RUN with a dead tile")
    status = (await bench.read("STATUS"))[0]
    checks.expect((status >> 8 & 0xF) == 0xF, f"STATUS 0x{status:04x}: all four cal_fail set")

    # a change to a failed ratio is refused, the other fields still take effect
    error = await bench.write("CTRL", ctrl(auto_relock=1, ratio=2))
    value = (await bench.read("CTRL"))[0]
    checks.expect(error == 1 and value == ctrl(auto_relock=1),
                  f"ratio change refused (PSLVERR {error}), CTRL reads 0x{value:02x}, "
                  f"auto_relock set, ratio kept")

    # restart with the tile mended
    plant.dead = False
    bench.apply_tile()
    error = await bench.write("CTRL", ctrl(restart=1, ratio=2))
    status = (await bench.read("STATUS"))[0]
    checks.expect(error == 0 and (status >> 8 & 0xF) == 0,
                  f"restart with a change to 5/3 is taken (PSLVERR {error}) and clears cal_fail "
                  f"(STATUS 0x{status:04x})")
    reached = await bench.wait_state("RUN", COLD_START_US)
    checks.expect(reached, f"reaches RUN again ({bench.state()})")
    if reached:
        await check_calibration(bench, checks)
        await check_run_outputs(bench, checks, 2)
    checks.finish()


@cocotb.test()
async def loss_of_lock(dut):
    """Loss of lock sets lost_lock; auto_relock returns through BAND, without it RUN stays."""
    bench, checks = await begin(dut, "lost_lock")
    reached, _ = await cold_start(bench, checks, auto_relock=1)
    checks.expect(reached, "reaches RUN")
    bench.disturb(1.01)
    seen_band = await bench.wait_state("BAND", 100)
    status = (await bench.read("STATUS"))[0]
    checks.expect(seen_band and status >> 5 & 1, f"lost_lock set and BAND entered "
                                                 f"(STATUS 0x{status:04x})")
    back = await bench.wait_state(("RUN", "CAL", "FAIL"), 1000)
    checks.expect(back and bench.state() == "RUN", f"relocks to RUN without calibrating again "
                                                   f"({bench.state()})")
    await bench.write("STATUS", 1 << 5)
    status = (await bench.read("STATUS"))[0]
    checks.expect(not status >> 5 & 1, f"lost_lock clears on a write of 1 (STATUS 0x{status:04x})")

    # without auto_relock the logic stays in RUN and reports
    await bench.write("CTRL", ctrl(auto_relock=0))
    bench.disturb(0.99)
    for _ in range(4 * 300):
        await RisingEdge(dut.clk)
    status = (await bench.read("STATUS"))[0]
    checks.expect(bench.state() == "RUN" and status >> 5 & 1 and not status >> 4 & 1,
                  f"stays in RUN with lost_lock set and locked clear (STATUS 0x{status:04x})")
    checks.finish()


@cocotb.test()
async def bus_errors(dut):
    """Every unmapped address and every read-only write answers PSLVERR and changes nothing."""
    bench, checks = await begin(dut, "bus_errors")
    await bench.write("DAC1", 0x5A3)
    before = await bench.snapshot()
    mapped = set(REGISTERS.values())
    misses = []
    for address in range(256):
        if address in mapped:
            continue
        write_error = await bench.write(address, 0xFFFF_FFFF)
        data, read_error = await bench.read(address)
        if not (write_error and read_error and data == 0):
            misses.append(address)
    checks.expect(not misses, f"{256 - len(mapped)} unmapped addresses answer PSLVERR on read and "
                              f"write (misses {misses[:8]})")
    for register in ("COUNT", "ID", "WIDTH"):
        error = await bench.write(register, 0x1234_5678)
        checks.expect(error == 1, f"a write to read-only {register} answers PSLVERR")
    for register in REGISTERS:
        _, error = await bench.read(register)
        checks.expect(error == 0, f"a read of {register} answers without PSLVERR")
    after = await bench.snapshot()
    changed = {key: (before[key], after[key]) for key in before if before[key] != after[key]}
    checks.expect(not changed, f"registers and outputs unchanged ({changed})")
    checks.expect(after["ID"] == 0x454C_4701 and after["DAC1"] == 0x5A3,
                  f"ID 0x{after['ID']:08x}, DAC1 0x{after['DAC1']:03x} as written")
    checks.finish()
