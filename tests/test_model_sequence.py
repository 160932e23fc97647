"""Start-up and calibration rule tests"""

import numpy as np
import pytest

from elmwood.model import loop, sequence

REF = 1 / 48e6
MIDDLE_TAP = 0.846
KVCO = 200e6


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, whose default 1e-12 passes any two times in s."""
    return pytest.approx(expected, rel=rel, abs=abs)


def band_table(fastest, step=0.03):
    return [fastest * (1 - step) ** band for band in range(sequence.BANDS)]


def counter(counts):
    return lambda band: counts[band]


# counts

@pytest.mark.parametrize("frequency, cycles, expected", [
    (960e6 / 20, 512, 512), (576e6 / 8, 384, 576), (575.999e6 / 8, 384, 575),
    (576e6 / 8, 1536, 2304), (0.0, 384, 0), (940e6 / 20, 2048, 2005),
])
def test_count_known_values(frequency, cycles, expected):
    assert sequence.count(frequency, cycles) == expected


@pytest.mark.parametrize("args", [(48e6, 0), (-48e6, 512), (float("nan"), 512), (48e6, 2.5),
                                  (48e6, 512, 0.0)])
def test_count_refuses_garbage(args):
    with pytest.raises(ValueError):
        sequence.count(*args)


def test_pump_current_steps():
    print("pump current of codes 0, 5 and 7 on the 59.5 uA unit")
    assert sequence.pump_current(0) == approx(59.5e-6)
    assert sequence.pump_current(5) == approx(59.5e-6 * 1.12**5)
    assert sequence.pump_current(5) == approx(104.86e-6, rel=1e-3)
    assert sequence.pump_current(7) == approx(59.5e-6 * 1.12**7)
    assert sequence.pump_current(7) == approx(131.54e-6, rel=1e-3)
    for code in (-1, 8, 2.0):
        with pytest.raises(ValueError):
            sequence.pump_current(code)


# BAND

def test_start_up_constants():
    assert (sequence.BANDS, sequence.BAND_START) == (32, 16)
    assert sequence.BIAS_CYCLES == 1248
    assert sequence.BIAS_CYCLES / 48e6 == approx(26e-6)


def test_band_search_order_of_counts():
    counts = [sequence.count(frequency / 20, 512) for frequency in band_table(1200e6)]
    band, measured = sequence.band_search(counter(counts))
    assert [entry[0] for entry in measured] == [16, 8, 4, 6, 7, 7, 8]
    assert measured[1] == (8, counts[8]) == (8, 501)
    assert measured[-2:] == [(7, 517), (8, 501)]
    assert band == 7


# 960 MHz 0.5% above or below band 0, 16 or 31, bands 3% apart
@pytest.mark.parametrize("placed, scale, order", [
    (0, 1.005, [16, 8, 4, 2, 1, 0, 1]),
    (16, 1.005, [16, 24, 20, 18, 17, 16, 17]),
    (31, 1.005, [16, 24, 28, 30, 31, 31]),
    (0, 0.995, [16, 8, 4, 2, 1, 0]),
    (16, 0.995, [16, 8, 12, 14, 15, 15, 16]),
    (31, 0.995, [16, 24, 28, 30, 31, 30, 31]),
])
def test_band_search_over_five_bits(placed, scale, order):
    print(f"band {placed} at {960 * scale:.1f} MHz: bands counted {order}")
    table = [960e6 * scale * 0.97 ** (band - placed) for band in range(sequence.BANDS)]
    counts = [sequence.count(frequency / 20, 512) for frequency in table]
    band, measured = sequence.band_search(counter(counts))
    assert band == placed
    assert [entry[0] for entry in measured] == order
    assert all(count == counts[entry] for entry, count in measured)


def test_band_search_keeps_a_nearer_neighbour_found_below():
    # The search ends on band 15, and band 16 above it counts nearer 512.
    counts = [600] * 15 + [520, 509] + [400] * 15
    band, measured = sequence.band_search(counter(counts))
    assert measured == [(16, 509), (8, 600), (12, 600), (14, 600), (15, 520), (15, 520), (16, 509)]
    assert band == 16
    counts[16] = 500
    assert sequence.band_search(counter(counts))[0] == 15


def test_band_search_finds_the_nearest_band_over_the_range():
    for fastest in np.linspace(1000e6, 2400e6, 281):
        counts = [sequence.count(frequency / 20, 512) for frequency in band_table(fastest)]
        band, measured = sequence.band_search(counter(counts))
        nearest = min(range(sequence.BANDS), key=lambda index: abs(counts[index] - 512))
        assert band == nearest, f"fastest band at {fastest / 1e6:.0f} MHz"
        assert len(measured) <= 7


@pytest.mark.parametrize("found, neighbour, expected", [
    (530, 508, 6), (515, 490, 5), (520, 504, 5),
])
def test_band_search_keeps_the_nearer_neighbour(found, neighbour, expected):
    # The search ends on band 5, one band step from the target.
    counts = [600] * 5 + [found, neighbour] + [400] * 25
    band, measured = sequence.band_search(counter(counts))
    assert band == expected
    assert measured[-2:] == [(5, found), (6, neighbour)]


@pytest.mark.parametrize("below, expected", [(540, 5), (514, 4)])
def test_band_search_looks_below_when_the_found_count_drops(below, expected):
    # Band 5 counts 513 in the search and 509 when counted again.
    repeats = {5: iter([513, 509])}

    def counts(band):
        if band in repeats:
            return next(repeats[band])
        return below if band == 4 else 400

    band, measured = sequence.band_search(counts)
    assert measured[-2:] == [(5, 509), (4, below)]
    assert band == expected


def test_band_search_at_the_ends_and_on_target():
    band, measured = sequence.band_search(lambda band: 700)
    assert band == 31 and len(measured) == 6
    band, measured = sequence.band_search(lambda band: 300)
    assert band == 0 and len(measured) == 6
    counts = [600] * 5 + [512] + [400] * 26
    band, measured = sequence.band_search(counter(counts))
    assert band == 5 and len(measured) == 7 and measured[-2:] == [(4, 600), (5, 512)]
    band, measured = sequence.band_search(counter([512] + [400] * 31))
    assert band == 0 and len(measured) == 6


@pytest.mark.parametrize("function", [None, lambda band: -1, lambda band: 511.5, lambda band: None,
                                      lambda band: True])
def test_band_search_refuses_garbage(function):
    with pytest.raises(ValueError):
        sequence.band_search(function)


# GAIN

def test_gain_code_at_the_nominal_difference():
    print("cp_code at the nominal difference and two codes either side of code 4")
    assert sequence.NOMINAL_DIFFERENCE == 133.5
    assert sequence.NOMINAL_PRODUCT == approx(100 / 59.5 * 133.5)

    # The nominal difference takes code 5 (104.9 uA), the code nearest 100 uA: code 4 gives
    # 93.6 uA. A difference 1.12^2 times larger takes the code two lower.
    assert sequence.gain_code(1000, 1000 + 133.5) == 5
    assert sequence.gain_code(1000, 1000 + 133.5 * 1.12**2) == 3

    # step two codes either way from 142.6, where code 4 meets the nominal product
    # (224.37 / 1.12^4 = 142.59)
    assert sequence.gain_code(1000, 1000 + 142.6) == 4
    assert sequence.gain_code(1000, 1000 + 142.6 * 1.12**2) == 2
    assert sequence.gain_code(1000, 1000 + 142.6 / 1.12**2) == 6
    assert sequence.gain_code(0, 10000) == 0
    assert sequence.gain_code(0, 5) == 7


# 133 and 134 lie between code 5's limit of 121 and code 4's of 135; 186 and 187 between code
# 2's 169 and code 1's 189
@pytest.mark.parametrize("kvco, differences, code", [(KVCO, (133, 134), 5),
                                                     (280e6, (186, 187), 2)])
def test_gain_code_follows_the_tap_spread(kvco, differences, code):
    print(f"Kvco {kvco / 1e6:.0f} MHz/V over the tap spread takes cp_code {code}")
    difference = sequence.count((960e6 + kvco * 0.1565) / 20, 2048) - sequence.count(
        (960e6 - kvco * 0.1565) / 20, 2048
    )
    assert difference in differences
    assert sequence.gain_code(0, difference) == code


@pytest.mark.parametrize("low, high", [(1000, 1000), (1100, 1000), (float("nan"), 1000), ("a", 1)])
def test_gain_code_refuses_garbage(low, high):
    with pytest.raises(ValueError):
        sequence.gain_code(low, high)


# CAL

def tile_dac(bases, step=2.5e6):
    return lambda tile_range, code: bases[tile_range] + step * code


def free_counter(frequency):
    return lambda tile_range, code: sequence.count(frequency(tile_range, code) / 8, 384)


def lock_window(frequency, shift, half_width, target=576e6):
    return lambda tile_range, code: abs(frequency(tile_range, code) + shift - target) < half_width


def test_calibration_centres_the_shifted_range():
    frequency = tile_dac([300e6, 450e6, 600e6, 750e6])
    result = sequence.calibrate(free_counter(frequency), lock_window(frequency, 10e6, 7.5e6), 576)
    assert (result.range, result.free_code, result.cal_fail) == (0, 110, False)
    assert (result.centre_code, result.width) == (106, 6)
    assert result.tested[:3] == [110, 112, 108]
    assert result.counted[:4] == [(0, 128, 620), (1, 128, 770), (2, 128, 920), (3, 128, 1070)]


@pytest.mark.parametrize("bases, expected", [([300e6, 250e6], 1), ([250e6, 300e6], 0)])
def test_calibration_picks_the_nearer_range(bases, expected):
    frequency = tile_dac(bases)
    result = sequence.calibrate(free_counter(frequency), lock_window(frequency, 0.0, 7.5e6), 576,
                                ranges=2)
    assert result.range == expected
    assert not result.cal_fail


def test_binary_search_drops_a_code_that_counts_the_target():
    # Code 112 runs at 576.5 MHz and counts exactly 576, so its bit is dropped and the two
    # codes counted long straddle the target.
    frequency = tile_dac([576.5e6 - 2.5e6 * 112])
    result = sequence.calibrate(free_counter(frequency), lock_window(frequency, 0.0, 7.5e6), 576,
                                ranges=1)
    trials = [code for _, code, _ in result.counted[1:9]]
    assert trials == [128, 64, 96, 112, 104, 108, 110, 111]
    assert [code for _, code, _ in result.counted[9:]] == [111, 112]
    assert result.free_code == 112


def test_calibration_finds_a_range_of_one_odd_code():
    frequency = tile_dac([300e6])
    result = sequence.calibrate(free_counter(frequency), lambda tile_range, code: code == 111,
                                576, ranges=1)
    assert result.free_code == 110
    assert result.tested[:33] == [110] + [110 + sign * step for step in range(2, 33, 2)
                                          for sign in (1, -1)]
    assert result.tested[33:35] == [111]
    assert (result.centre_code, result.width, result.cal_fail) == (111, 1, False)


def test_calibration_fails_when_nothing_locks():
    frequency = tile_dac([300e6])
    result = sequence.calibrate(free_counter(frequency), lambda tile_range, code: False, 576,
                                ranges=1)
    assert result.cal_fail and result.centre_code is None
    assert len(result.tested) == 65


@pytest.mark.parametrize("base, step", [(600e6, 2.5e6), (100e6, 1e6)])
def test_calibration_fails_outside_the_span(base, step):
    # The first span starts above 576 MHz at code 0, and the second ends near 360 MHz at code 255.
    frequency = tile_dac([base, base + 10e6], step)
    result = sequence.calibrate(free_counter(frequency), lambda tile_range, code: True, 576,
                                ranges=2)
    assert result.cal_fail
    assert result.tested == []


def test_calibration_keeps_the_nearer_of_two_codes():
    # Codes 100 and 101 run at 573.1 and 576.1 MHz around the 576 MHz target.
    frequency = lambda tile_range, code: 573.1e6 + 3e6 * (code - 100)  # noqa: E731
    result = sequence.calibrate(free_counter(frequency), lock_window(frequency, 0.0, 2.25e6), 576,
                                ranges=1)
    assert result.free_code == 101
    assert (result.centre_code, result.width) == (101, 1)


@pytest.mark.parametrize("low, high, expected", [(573.5e6, 577.0e6, 101), (575.5e6, 579.0e6, 100)])
def test_long_count_decides_between_the_bracketing_codes(low, high, expected):
    def frequency(tile_range, code):
        return low + (high - low) * (code - 100)

    def long_count(tile_range, code):
        return sequence.count(frequency(tile_range, code) / 8, 1536)

    result = sequence.calibrate(free_counter(frequency), lock_window(frequency, 0.0, 2e6), 576,
                                ranges=1, count_free_long=long_count)
    assert result.free_code == expected
    assert (0, 100, long_count(0, 100)) in result.counted
    assert (0, 101, long_count(0, 101)) in result.counted


def test_calibration_edge_reaches_code_zero():
    frequency = tile_dac([568e6], 1e6)
    result = sequence.calibrate(free_counter(frequency), lambda tile_range, code: code <= 11, 576,
                                ranges=1)
    assert result.free_code == 8
    assert (result.centre_code, result.width) == (5, 12)


@pytest.mark.parametrize("count_free, locks, target", [
    (None, lambda r, c: True, 576),
    (lambda r, c: 576, lambda r, c: "yes", 576),
    (lambda r, c: -1, lambda r, c: True, 576),
    (lambda r, c: float("nan"), lambda r, c: True, 576),
    (lambda r, c: "576", lambda r, c: True, 576),
    (lambda r, c: 576, lambda r, c: True, 0),
    (lambda r, c: 576, lambda r, c: True, float("inf")),
])
def test_calibration_refuses_garbage(count_free, locks, target):
    with pytest.raises(ValueError):
        sequence.calibrate(count_free, locks, target)


# LOCK

def test_lock_detector_on_equal_trains():
    ref = REF * np.arange(1300)
    assert sequence.lock_time(ref, ref + 1e-9) == approx(ref[1024])


@pytest.mark.parametrize("extra, locked", [(1, True), (-1, True), (2, False), (-2, False)])
def test_lock_detector_allows_one_count(extra, locked):
    ref = REF * np.arange(1300)
    feedback = np.arange(1400) * REF * 256 / (256 + extra) + 0.3 * REF
    result = sequence.lock_time(ref, feedback)
    assert (result is not None) == locked


def test_lock_detector_restarts_after_a_bad_window():
    ref = REF * np.arange(1600)
    feedback = np.concatenate((np.arange(250) * REF * 256 / 250, 256 * REF + REF * np.arange(1400)))
    assert sequence.lock_time(ref, feedback) == approx(ref[1280])


@pytest.mark.parametrize("args", [
    ([0.0, 1.0, 0.5], [0.1]), ([0.0, 1.0], []), ([0.0, 1.0], [0.5], 0),
])
def test_lock_detector_refuses_garbage(args):
    with pytest.raises(ValueError):
        sequence.lock_time(*args)


def test_calibration_takes_frequencies_in_mhz():
    # A frequency in MHz stands in for the count, as the divider bench reads it.
    frequency = tile_dac([300e6])
    result = sequence.calibrate(lambda tile_range, code: frequency(0, code) / 1e6,
                                lock_window(frequency, 10e6, 7.5e6), 576.0, ranges=1)
    assert (result.free_code, result.centre_code, result.width) == (110, 106, 6)


# cold start

FASTEST = 1285e6
BANDS = band_table(FASTEST)
SPREAD = KVCO * 0.313 / 2


def feedback_count(band):
    return sequence.count(BANDS[band] / 20, 512)


def loop_params(band, current):
    tuning = ((0.2, BANDS[band] - KVCO * (MIDDLE_TAP - 0.2)),
              (1.6, BANDS[band] + KVCO * (1.6 - MIDDLE_TAP)))
    return loop.LoopParams(f_ref=48e6, n=20, icp_up=current, icp_dn=current, r=8.8e3, c1=65e-12,
                           c2=2.6e-12, tuning=tuning, t_reset=200e-12)


def cold_start_inputs():
    band, counts = sequence.band_search(feedback_count)
    gain = (sequence.count((BANDS[band] - SPREAD) / 20, 2048),
            sequence.count((BANDS[band] + SPREAD) / 20, 2048))
    return band, counts, gain


def test_replay_of_band_counts():
    band, counts, _ = cold_start_inputs()
    assert sequence.replay_band_search(counts) == band
    table = {index: feedback_count(index) for index in range(sequence.BANDS)}
    assert sequence.replay_band_search(table) == band


@pytest.mark.parametrize("mangle", [
    lambda counts: counts[1:], lambda counts: counts + [(3, 500)],
    lambda counts: [counts[1], counts[0]] + counts[2:], lambda counts: [(16, 400)],
    lambda counts: [(band, -count) for band, count in counts], lambda counts: {16: 400},
    lambda counts: 5,
])
def test_replay_refuses_counts_off_the_rule(mangle):
    _, counts, _ = cold_start_inputs()
    with pytest.raises(ValueError):
        sequence.replay_band_search(mangle(counts))


def test_cold_start_locks_near_the_middle_tap():
    band, counts, gain = cold_start_inputs()
    code = sequence.gain_code(*gain)
    result = sequence.cold_start(counts, gain, loop_params(band, sequence.pump_current(code)),
                                 MIDDLE_TAP, 5e-9)
    nearest = min(range(sequence.BANDS), key=lambda index: abs(BANDS[index] - 960e6))
    locked = MIDDLE_TAP + (960e6 - BANDS[nearest]) / KVCO
    print(f"cold start: band {result.band}, cp_code {result.cp_code}, vctrl {result.vctrl:.4f} V, "
          f"lock after {result.lock_time * 1e6:.2f} us")
    assert result.band == band == nearest
    # 200 MHz/V counts a difference of 133, below code 4's limit of 135 and above code 5's of 121
    assert result.cp_code == code == 5
    assert result.vctrl == approx(locked, abs=1e-4)
    assert result.lock_time == approx(1024 * REF, rel=1e-9)


def test_cold_start_reports_vctrl_at_the_lock():
    # A weak pump still settles when the counts agree, so the two values differ.
    band, counts, gain = cold_start_inputs()
    params = loop_params(band, 10e-6)
    result = sequence.cold_start(counts, gain, params, MIDDLE_TAP, 5e-9)
    run = loop.simulate_lock(params, MIDDLE_TAP, 5e-9, 12 * 256 + 1)
    index = int(np.searchsorted(run.ref_times, result.lock_time))
    assert result.vctrl == run.vctrl[index]
    assert abs(result.vctrl - run.vctrl[-1]) > 1e-6


def test_cold_start_without_pump_never_locks():
    band, counts, gain = cold_start_inputs()
    result = sequence.cold_start(counts, gain, loop_params(band, 1e-9), MIDDLE_TAP, 5e-9, windows=5)
    assert result.lock_time is None


def test_cold_start_refuses_garbage():
    band, counts, gain = cold_start_inputs()
    params = loop_params(band, 100e-6)
    with pytest.raises(ValueError):
        sequence.cold_start(counts, 5, params, MIDDLE_TAP)
    with pytest.raises(ValueError):
        sequence.cold_start(counts, gain, None, MIDDLE_TAP)
    with pytest.raises(ValueError):
        sequence.cold_start(counts, gain, params, MIDDLE_TAP, windows=3)
    with pytest.raises(ValueError):
        sequence.cold_start(counts[:-1], gain, params, MIDDLE_TAP)
    with pytest.raises(ValueError):
        sequence.cold_start(counts, (gain[1], gain[0]), params, MIDDLE_TAP)
