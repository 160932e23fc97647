"""Loop model tests"""

import math

import numpy as np
import pytest
from scipy import integrate, signal

from elmwood.model import loop

R = 8.8e3
C1 = 65e-12
C2 = 2.6e-12
ICP = 100e-6
KVCO = 200e6
N = 20
F_REF = 48e6
REF = 1 / F_REF
PS = 1e-12
NS = 1e-9
LINEAR = ((0.4, 860e6), (1.4, 1060e6))
CURVED_LOCK = 0.93
CURVED = tuple(
    (volts, 960e6 + 200e6 * (volts - CURVED_LOCK) + 300e6 * (volts - CURVED_LOCK) ** 2)
    for volts in np.round(np.arange(0.65, 1.4, 0.01), 2)
)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, whose default 1e-12 passes any two times in s."""
    return pytest.approx(expected, rel=rel, abs=abs)


def params(icp_up=ICP, icp_dn=ICP, tuning=LINEAR, t_reset=200e-12, leakage=0.0):
    return loop.LoopParams(f_ref=F_REF, n=N, icp_up=icp_up, icp_dn=icp_dn, r=R, c1=C1, c2=C2,
                           tuning=tuning, t_reset=t_reset, leakage=leakage)


def series_c2_zero_crossover(icp, r, c1, kvco, n):
    """Unity gain of K (1 + s R C1) / s^2 with K = Icp Kvco / (N C1)."""
    gain = icp * kvco / (n * c1)
    tz = r * c1
    omega = math.sqrt((gain**2 * tz**2 + math.sqrt(gain**4 * tz**4 + 4 * gain**2)) / 2)
    return omega


# filter and open loop

def test_filter_impedance_matches_the_factored_form():
    f = np.array([1e4, 3e5, 1.4e6, 7e6, 1e8])
    s = 2j * np.pi * f
    cs = C1 * C2 / (C1 + C2)
    expected = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * cs))
    assert np.allclose(loop.filter_impedance(f, R, C1, C2), expected, rtol=1e-12, atol=0)


def test_filter_impedance_without_c2_is_r_plus_c1():
    z = loop.filter_impedance(1e6, R, C1, 0.0)
    assert z.real == approx(R, rel=1e-12)
    assert z.imag == approx(-1 / (2 * np.pi * 1e6 * C1), rel=1e-12)


@pytest.mark.parametrize("args", [
    (1e6, R, -C1, C2), (1e6, R, C1, -C2), (1e6, float("nan"), C1, C2),
    (0.0, R, C1, C2), ([1e6, -1e6], R, C1, C2), ("fast", R, C1, C2), (1e6, R, 0.0, C2),
])
def test_filter_impedance_refuses_garbage(args):
    with pytest.raises(ValueError):
        loop.filter_impedance(*args)


def test_open_loop_gain_matches_the_type_two_form():
    f = np.array([1e5, 1.4e6, 1e7])
    s = 2j * np.pi * f
    gain = ICP * KVCO / (N * (C1 + C2))
    cs = C1 * C2 / (C1 + C2)
    expected = gain * (1 + s * R * C1) / (s**2 * (1 + s * R * cs))
    result = loop.open_loop_gain(f, ICP, R, C1, C2, KVCO, N, F_REF, sampling_delay=False)
    assert np.allclose(result, expected, rtol=1e-12, atol=0)


def test_sampling_delay_lags_by_half_a_reference_period():
    plain = loop.open_loop_gain(1e6, ICP, R, C1, C2, KVCO, sampling_delay=False)
    sampled = loop.open_loop_gain(1e6, ICP, R, C1, C2, KVCO, sampling_delay=True)
    assert abs(sampled) == approx(abs(plain), rel=1e-12)
    assert math.degrees(np.angle(sampled / plain)) == approx(-360 * 1e6 * REF / 2, abs=1e-9)


@pytest.mark.parametrize("change", [
    {"icp": -ICP}, {"kvco": 0.0}, {"n": 0}, {"f_ref": float("inf")},
])
def test_open_loop_gain_refuses_garbage(change):
    args = dict(f=1e6, icp=ICP, r=R, c1=C1, c2=C2, kvco=KVCO, n=N, f_ref=F_REF)
    args.update(change)
    with pytest.raises(ValueError):
        loop.open_loop_gain(**args)


def test_margin_of_second_order_loop_is_atan_of_zero_ratio():
    # Make the sampling lag negligible with a huge reference frequency.
    crossover, margin = loop.loop_margins(ICP, R, C1, 0.0, KVCO, N, f_ref=1e15)
    omega = series_c2_zero_crossover(ICP, R, C1, KVCO, N)
    assert crossover == approx(omega / (2 * np.pi), rel=1e-9)
    assert margin == approx(math.degrees(math.atan(omega * R * C1)), abs=0.1)


def test_margin_subtracts_the_sampling_lag():
    crossover, margin = loop.loop_margins(ICP, R, C1, C2, KVCO, N, F_REF)
    _, continuous = loop.loop_margins(ICP, R, C1, C2, KVCO, N, f_ref=1e15)
    assert margin == approx(continuous - 360 * crossover / F_REF / 2, abs=1e-6)


def test_plan_loop_has_its_bandwidth_and_margin():
    crossover, margin = loop.loop_margins(ICP, R, C1, C2, KVCO, N, F_REF)
    print(f"plan loop: fc {crossover / 1e6:.3f} MHz, margin {margin:.2f} deg")
    assert 1.3e6 < crossover < 1.5e6
    assert 57 < margin < 63


def test_margins_refuse_garbage():
    with pytest.raises(ValueError):
        loop.loop_margins(ICP, R, -C1, C2, KVCO)
    with pytest.raises(ValueError):
        loop.loop_margins(float("nan"), R, C1, C2, KVCO)
    with pytest.raises(ValueError):
        loop.loop_margins(1e-30, R, C1, C2, KVCO)


# time-domain pieces

def test_vco_frequency_interpolates_and_extrapolates():
    table = ((0.5, 900e6), (0.7, 940e6), (0.9, 1000e6))
    assert loop.vco_frequency(table, 0.6) == approx(920e6)
    assert loop.vco_frequency(table, 0.8) == approx(970e6)
    assert loop.vco_frequency(table, 0.3) == approx(860e6)
    assert loop.vco_frequency(table, 1.0) == approx(1030e6)


@pytest.mark.parametrize("table", [
    (), ((0.5, 900e6),), ((0.5, 900e6), (0.4, 950e6)), ((0.5, 900e6), (0.7, 880e6)),
    ((0.5, 900e6), (0.5, 950e6)), ((0.5, float("nan")), (0.7, 950e6)), ((0.5, 1, 2), (0.6, 1, 2)),
])
def test_vco_frequency_refuses_bad_tables(table):
    with pytest.raises(ValueError):
        loop.vco_frequency(table, 0.6)


def test_vco_frequency_refuses_a_bad_voltage():
    with pytest.raises(ValueError):
        loop.vco_frequency(LINEAR, float("nan"))
    with pytest.raises(ValueError):
        loop.vco_frequency(LINEAR, "high")


def test_filter_step_conserves_charge_and_relaxes():
    tau = R * C1 * C2 / (C1 + C2)
    v_zero, vctrl = loop.filter_step(0.8, 0.9, 0.0, tau, R, C1, C2)
    assert C1 * v_zero + C2 * vctrl == approx(C1 * 0.8 + C2 * 0.9, rel=1e-14)
    assert vctrl - v_zero == approx(0.1 / math.e, rel=1e-12)
    assert vctrl > v_zero


def test_filter_step_under_current_ramps_and_splits():
    # After many time constants the difference is I R C1 / (C1 + C2).
    current, duration = 50e-6, 2e-6
    v_zero, vctrl = loop.filter_step(0.9, 0.9, current, duration, R, C1, C2)
    total = C1 + C2
    assert vctrl - v_zero == approx(current * R * C1 / total, rel=1e-9)
    assert C1 * v_zero + C2 * vctrl == approx(0.9 * total + current * duration, rel=1e-14)


@pytest.mark.parametrize("args", [
    (0.9, 0.9, 1e-6, -1e-9, R, C1, C2), (0.9, 0.9, 1e-6, 1e-9, R, C1, 0.0),
    (0.9, float("nan"), 1e-6, 1e-9, R, C1, C2), (0.9, 0.9, None, 1e-9, R, C1, C2),
])
def test_filter_step_refuses_garbage(args):
    with pytest.raises(ValueError):
        loop.filter_step(*args)


def test_vco_cycles_at_rest_is_frequency_times_time():
    cycles = loop.vco_cycles(params(), 0.9, 0.9, 0.0, 50 * NS, frequency_offset=2e6)
    assert cycles == approx(962e6 * 50 * NS, rel=1e-14)


@pytest.mark.parametrize("current, v_zero, vctrl, duration", [
    (100e-6, 0.93, 0.93, 20 * NS), (-100e-6, 0.93, 1.05, 40 * NS), (30e-6, 1.0, 0.8, 30 * NS),
])
def test_vco_cycles_match_a_fine_grid_across_breakpoints(current, v_zero, vctrl, duration):
    time = np.linspace(0, duration, 400001)
    total = C1 + C2
    settled = current * R * C1 / total
    charge = C1 * v_zero + C2 * vctrl + current * time
    difference = settled + (vctrl - v_zero - settled) * np.exp(-time * total / (R * C1 * C2))
    frequency = loop.vco_frequency(CURVED, (charge + C1 * difference) / total) + 1e6
    expected = integrate.simpson(frequency, x=time)
    cycles = loop.vco_cycles(params(tuning=CURVED), v_zero, vctrl, current, duration, 1e6)
    assert cycles == approx(expected, rel=1e-11)


@pytest.mark.parametrize("args", [
    (None, 0.9, 0.9, 0.0, NS), ("params", 0.9, 0.9, 0.0, -NS), ("params", 0.9, "high", 0.0, NS),
])
def test_vco_cycles_refuse_garbage(args):
    args = [params() if value == "params" else value for value in args]
    with pytest.raises(ValueError):
        loop.vco_cycles(*args)


@pytest.mark.parametrize("change", [
    {"c1": -C1}, {"c2": 0.0}, {"n": 0}, {"n": 20.5}, {"tuning": ()},
    {"tuning": ((0.9, 960e6), (0.8, 1000e6))}, {"icp_up": float("nan")}, {"t_reset": -1e-12},
])
def test_loop_params_refuse_garbage(change):
    values = dict(f_ref=F_REF, n=N, icp_up=ICP, icp_dn=ICP, r=R, c1=C1, c2=C2,
                  tuning=LINEAR, t_reset=200e-12)
    values.update(change)
    with pytest.raises(ValueError):
        loop.LoopParams(**values)


# cycle-by-cycle lock

def test_locked_loop_stays_locked():
    run = loop.simulate_lock(params(), 0.9, 0.0, 100)
    assert run.ref_times == approx(REF * np.arange(100), abs=1e-18)
    assert np.max(np.abs(run.offsets)) < 1e-3 * PS
    assert run.vctrl == approx(np.full(100, 0.9), abs=1e-12)


def test_advanced_reference_makes_feedback_late_then_corrects():
    run = loop.simulate_lock(params(), 0.9, 0.0, 600, step=1 * NS, step_cycle=10)
    print(f"offset after the step {run.offsets[10] / PS:.1f} ps, "
          f"least {run.offsets.min() / PS:.1f} ps")
    assert np.all(np.abs(run.offsets[:10]) < 1e-3 * PS)
    assert run.ref_times[10] == approx(10 * REF - NS, abs=1e-18)
    assert 0.99 * NS < run.offsets[10] <= 1.0 * NS
    assert run.offsets[12] < run.offsets[11] < run.offsets[10]
    assert run.offsets.min() < -50 * PS
    assert np.max(np.abs(run.offsets[-20:])) < 0.1 * PS


def test_curved_tuning_settles_without_numerical_residue():
    run = loop.simulate_lock(params(tuning=CURVED), CURVED_LOCK, 0.0, 700, step=1 * NS,
                             step_cycle=5)
    assert np.ptp(run.vctrl) > 0.02
    assert np.max(np.abs(run.offsets[-20:])) < 0.05 * PS
    assert run.vctrl[-1] == approx(CURVED_LOCK, abs=1e-6)


def test_linear_vco_undershoot_matches_continuous_loop():
    tz = R * C1
    tp = R * C1 * C2 / (C1 + C2)
    gain = ICP * KVCO / (N * (C1 + C2))
    error = signal.lti([tp, 1, 0, 0], [tp, 1, gain * tz, gain])
    _, response = signal.step(error, T=np.linspace(0, 3e-6, 30001))
    continuous = -response.min()
    run = loop.simulate_lock(params(t_reset=0.0), 0.9, 0.0, 200, step=1 * NS, step_cycle=0)
    figures = loop.settling_figures(run.offsets, run.ref_times, 1 * NS)
    print(f"undershoot: continuous {continuous * 1e3:.1f} ps, "
          f"model {figures.undershoot / PS:.1f} ps")
    assert figures.undershoot / NS == approx(continuous, rel=0.03)


@pytest.mark.parametrize("up, down, expected", [
    (105e-6, 100e-6, -10 * PS), (100e-6, 105e-6, 10 * PS),
])
def test_pump_mismatch_sets_the_static_offset(up, down, expected):
    # The net current during the 200 ps reset is balanced by the single pump
    # that runs between the edges, which belongs to the lagging edge.
    run = loop.simulate_lock(params(icp_up=up, icp_dn=down), 0.9, 0.0, 600)
    assert run.offsets[-1] == approx(expected, abs=0.01 * PS)


def test_leakage_makes_the_reference_lead():
    run = loop.simulate_lock(params(leakage=100e-9), 0.9, 0.0, 600)
    assert run.offsets[-1] == approx(100e-9 * REF / ICP, abs=0.01 * PS)


def test_frequency_offset_moves_the_locked_vctrl():
    run = loop.simulate_lock(params(), 0.9, 0.0, 800, frequency_offset=2e6)
    assert run.vctrl[-1] == approx(0.9 - 2e6 / KVCO, abs=1e-6)
    assert abs(run.offsets[-1]) < 0.05 * PS


def test_negative_offset_starts_with_feedback_early():
    run = loop.simulate_lock(params(), 0.9, -0.5 * NS, 400)
    assert run.offsets[0] == approx(-0.5 * NS, abs=1e-18)
    assert run.offsets[1] < 0
    assert np.max(np.abs(run.offsets[-20:])) < 0.1 * PS


def scheduled_vctrl(start_voltage, segments, marks):
    """vctrl at each mark time, from (end time, current) segments applied in turn."""
    v_zero = vctrl = start_voltage
    time, values, pending = segments[0][0], [], list(marks)
    for end, current in segments[1:]:
        v_zero, vctrl = loop.filter_step(v_zero, vctrl, current, end - time, R, C1, C2)
        time = end
        if pending and abs(pending[0] - time) < 1e-15:
            values.append(vctrl)
            pending.pop(0)
    return values


@pytest.mark.parametrize("lagging", ["feedback", "reference"])
def test_pfd_drops_an_edge_that_arrives_during_reset(lagging):
    # With the VCO held at 960 MHz and a 3 ns reset, the edge that follows the
    # first reset falls inside it and must be lost, as in the flip-flops.
    up, down, reset = 110e-6, 100e-6, 3 * NS
    flat = ((-10.0, 960e6 - 1e-6), (10.0, 960e6 + 1e-6))
    late = REF - 1 * NS
    both = up - down
    if lagging == "feedback":
        offset = late
        segments = [(0.0, 0.0), (late, up), (REF, both), (REF + 2 * NS, both),
                    (2 * REF - NS, 0.0), (2 * REF, -down), (2 * REF + 3 * NS, both),
                    (3 * REF - NS, 0.0), (3 * REF, -down)]
    else:
        offset = -late
        segments = [(-late, 0.0), (0.0, -down), (3 * NS, both), (REF, 0.0), (REF + NS, up),
                    (REF + 4 * NS, both), (2 * REF, 0.0), (2 * REF + NS, up),
                    (2 * REF + 4 * NS, both), (3 * REF, 0.0)]
    run = loop.simulate_lock(params(up, down, flat, reset), 0.9, offset, 4)
    if lagging == "feedback":
        expected = [0.9] + scheduled_vctrl(0.9, segments, REF * np.arange(1, 4))
    else:
        expected = scheduled_vctrl(0.9, segments, REF * np.arange(4))
    assert run.vctrl == approx(np.array(expected), rel=1e-12)
    assert run.offsets[1:] == approx(np.full(3, offset), rel=1e-6)


@pytest.mark.parametrize("change", [
    {"params": None}, {"vctrl": float("nan")}, {"offset": 30 * NS}, {"cycles": 0},
    {"step": 1 * NS}, {"step": 1 * NS, "step_cycle": -1}, {"cycles": 10.5},
])
def test_simulate_lock_refuses_garbage(change):
    args = dict(params=params(), vctrl=0.9, offset=0.0, cycles=20)
    args.update(change)
    with pytest.raises(ValueError):
        loop.simulate_lock(**args)


def test_simulate_lock_refuses_a_table_that_runs_out():
    with pytest.raises(ValueError, match="tuning table"):
        loop.simulate_lock(params(leakage=1e-3), 0.9, 0.0, 20)
    with pytest.raises(ValueError, match="starting vctrl"):
        loop.simulate_lock(params(), -5.0, 0.0, 20)


# settling figures

def synthetic_run(sign=1.0):
    offsets = sign * np.array([1000, 600, 200, -100, -300, -250, -80, -20, 5, 0, 1, -1]) * PS
    return offsets, 5 * REF + REF * np.arange(offsets.size)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_figures_of_a_known_run(sign):
    offsets, times = synthetic_run(sign)
    figures = loop.settling_figures(offsets, times, sign * NS, band=100 * PS, hold=3)
    assert figures.zero_crossing == approx((2 + 200 / 300) * REF, rel=1e-12)
    assert figures.undershoot == approx(300 * PS, rel=1e-12)
    assert figures.settling_time == approx(6 * REF, rel=1e-12)


@pytest.mark.parametrize("dips", [(-300, -250), (-250, -300)])
def test_undershoot_is_the_deeper_dip_in_either_order(dips):
    offsets = np.array([800, 300, -100, dips[0], 0, dips[1], 0, 0]) * PS
    figures = loop.settling_figures(offsets, REF * np.arange(8), NS, band=50 * PS, hold=2)
    assert figures.undershoot == approx(300 * PS, rel=1e-12)
    assert figures.settling_time == approx(6 * REF, rel=1e-12)


def test_settling_needs_the_hold():
    offsets, times = synthetic_run()
    figures = loop.settling_figures(offsets, times, NS, band=100 * PS, hold=7)
    assert figures.settling_time == math.inf
    figures = loop.settling_figures(offsets, times, NS, band=350 * PS, hold=7)
    assert figures.settling_time == approx(2 * REF, rel=1e-12)


def test_run_that_never_crosses_has_no_undershoot():
    offsets = np.array([1000, 500, 250, 125]) * PS
    figures = loop.settling_figures(offsets, REF * np.arange(4), NS, band=200 * PS, hold=1)
    assert figures.zero_crossing == math.inf
    assert figures.undershoot == 0.0
    assert figures.settling_time == approx(3 * REF)


@pytest.mark.parametrize("change", [
    {"step": 0.0}, {"step": -NS}, {"band": -PS}, {"hold": 0},
    {"ref_times": REF * np.arange(11)}, {"ref_times": -REF * np.arange(12)},
    {"offsets": [1e-9, float("nan")] * 6},
])
def test_settling_figures_refuse_garbage(change):
    offsets, times = synthetic_run()
    args = dict(offsets=offsets, ref_times=times, step=NS)
    args.update(change)
    with pytest.raises(ValueError):
        loop.settling_figures(**args)
