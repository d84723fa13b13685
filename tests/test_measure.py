# ==============================================================================
# test_measure.py  Known-answer tests of the channel figures
# ==============================================================================

import math

import numpy as np
import pytest

from stimdriver.measure import (charge_error_pct, charge_per_phase, dnl_inl, edge_time,
                                end_event, last_cycle, mismatch_pct, peak_excess_pct,
                                residual_per_cycle, settling_time)
from stimdriver.waves import WaveError

LSB = 2e-6
US = 1e-6
NS = 1e-9


def dac(errors, lsb=LSB):
    return np.array([lsb * (code + errors.get(code, 0.0)) for code in range(64)])


def pwl(points, step):
    times = np.arange(0.0, points[-1][0] + step / 2, step)
    return times, np.interp(times, *zip(*points))


# ------------------------------------------------------------------------------
# DAC linearity
# ------------------------------------------------------------------------------

def test_dnl_inl_known_answer():
    assert dnl_inl(dac({20: 0.2, 21: 0.4, 22: 0.6, 23: 0.3})) == pytest.approx((0.3, 0.6))


def test_dnl_inl_uses_endpoint_lsb():
    assert dnl_inl(3e-6 + 1.5 * dac({})) == pytest.approx((0.0, 0.0), abs=1e-9)

    # Step of 0.63 nominal LSB at the major carry, so the endpoint LSB is 1.01
    step = dac({code: 0.63 for code in range(32, 64)})
    assert dnl_inl(step) == pytest.approx((1.63 / 1.01 - 1, 0.31 / 1.01))


@pytest.mark.parametrize("errors, answer", [
    ({10: 0.3, 50: -0.1}, (0.3, 0.3)),
    ({10: -0.1, 50: 0.3}, (0.3, 0.3)),
    ({10: 0.1, 11: 0.2, 50: 0.15}, (0.2, 0.2)),
    ({10: 0.15, 50: 0.1, 51: 0.2}, (0.2, 0.2)),
])
def test_dnl_inl_worst_in_either_order(errors, answer):
    assert dnl_inl(dac(errors)) == pytest.approx(answer)


def test_dnl_inl_source_printed_negative():
    errors = {40: -0.45, 41: -0.2}
    assert dnl_inl(-dac(errors)) == pytest.approx(dnl_inl(dac(errors)))


def test_dnl_inl_rejects_bad_input():
    with pytest.raises(WaveError, match="magnitude"):
        dnl_inl(dac({}) - 130e-6)
    with pytest.raises(WaveError, match="64"):
        dnl_inl(dac({})[:63])
    currents = dac({})
    currents[5] = math.nan
    with pytest.raises(WaveError, match="finite"):
        dnl_inl(currents)


def test_mismatch_sign():
    assert mismatch_pct(-120e-6, 121.2e-6) == pytest.approx(1.0)
    assert mismatch_pct(120e-6, -118.8e-6) == pytest.approx(-1.0)


# ------------------------------------------------------------------------------
# Pulse charge
# ------------------------------------------------------------------------------

def biphasic(cath=100e-6, anod=100e-6, offset=0.0):
    us = 1e-6
    return [(offset, 0), (offset + 10 * us, 0), (offset + 20 * us, -cath),
            (offset + 60 * us, -cath), (offset + 70 * us, 0), (offset + 80 * us, 0),
            (offset + 90 * us, anod), (offset + 130 * us, anod), (offset + 140 * us, 0),
            (offset + 200 * us, 0)]


def test_charge_includes_slow_edges():
    t, i = pwl(biphasic(anod=110e-6), 1e-6)
    phases = charge_per_phase(t, i, 50e-6)
    assert [sign for *_, sign in phases] == [-1, 1]
    assert phases[0][2] == pytest.approx(-5e-9)
    assert phases[1][2] == pytest.approx(5.5e-9)
    assert phases[0][:2] == pytest.approx((10e-6, 70e-6))


def test_charge_drops_phase_cut_by_record():
    t, i = pwl(biphasic()[:7], 1e-6)
    phases = charge_per_phase(t, i, 50e-6)
    assert len(phases) == 1 and phases[0][3] == -1


def test_charge_splits_at_sign_change():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    i = np.array([0.0, -1.0, -1.0, 1.0, 1.0, 0.0])
    phases = charge_per_phase(t, i, 0.5)
    assert [charge for _, _, charge, _ in phases] == pytest.approx([-1.75, 1.75])


@pytest.mark.parametrize("charges", [(-6.174e-9, 6.363e-9), (-6.363e-9, 6.174e-9)])
def test_charge_error_worst_in_either_order(charges):
    phases = [(0.0, 1.0, charges[0], -1), (2.0, 3.0, charges[1], 1)]
    assert charge_error_pct(phases, 6.3e-9, (0, 1)) == pytest.approx(2.0)
    assert charge_error_pct(phases, 6.3e-9, (1,)) == pytest.approx(
        100 * abs(abs(charges[1]) / 6.3e-9 - 1))


def test_last_cycle_and_sign():
    t, i = pwl(biphasic() + biphasic(cath=90e-6, offset=200e-6)[1:], 1e-6)
    phases = charge_per_phase(t, i, 50e-6)
    assert last_cycle(phases) == (2, 3)
    assert charge_error_pct(phases, 5e-9, last_cycle(phases)) == pytest.approx(10.0)
    with pytest.raises(WaveError, match="anodic"):
        last_cycle(charge_per_phase(t, -i, 50e-6))


# ------------------------------------------------------------------------------
# Phase end
# ------------------------------------------------------------------------------

# Spikes as (offset, extra current in the phase direction) from the phase end
TRIANGLE  = [(0.0, 0.0), (2 * NS, 100e-6), (4 * NS, 0.0)]
RECTANGLE = [(0.0, 0.0), (0.1 * NS, 150e-6), (2.1 * NS, 150e-6), (2.2 * NS, 0.0)]
DIP       = [(0.0, 0.0), (1 * NS, -50e-6), (3 * NS, -50e-6), (4 * NS, 0.0)]
NONE      = [(0.0, 0.0)]


def spiked(cath_spike, anod_spike, cath=126e-6, anod=128e-6, fall=10 * NS, stop=200 * US):
    """One cycle whose phases end in the given spikes, then a linear fall.

    Each phase also starts with an overshoot of 80 uA for 40 ns, so a window
    put on the wrong edge gives another answer.
    """
    points = [(0.0, 0.0)]
    for start, level, spike in ((10 * US, -cath, cath_spike), (70 * US, anod, anod_spike)):
        sign = np.sign(level)
        points += [(start, 0.0), (start + US, level), (start + US + 20 * NS, level + sign * 80e-6),
                   (start + US + 40 * NS, level)]
        end = start + 50 * US
        points += [(end + offset, level + sign * extra) for offset, extra in spike]
        points.append((end + spike[-1][0] + fall, 0.0))
    points.append((stop, 0.0))
    return tuple(np.array(column) for column in zip(*points))


def end_events(t, i):
    phases = charge_per_phase(t, i, 50e-6)
    return [end_event(t, i, phases[index]) for index in last_cycle(phases)]


@pytest.mark.parametrize("spikes, answer", [
    ((TRIANGLE, RECTANGLE), [(226e-6, 0.2e-12), (278e-6, 0.315e-12)]),
    ((RECTANGLE, TRIANGLE), [(276e-6, 0.315e-12), (228e-6, 0.2e-12)]),
    ((DIP, TRIANGLE),       [(126e-6, -0.15e-12), (228e-6, 0.2e-12)]),
    ((NONE, DIP),           [(126e-6, 0.0), (128e-6, -0.15e-12)]),
])
def test_end_event_known_answer(spikes, answer):
    for (peak, excess), (peak_answer, excess_answer) in zip(end_events(*spiked(*spikes)), answer):
        assert peak == pytest.approx(peak_answer, rel=1e-6)
        assert excess == pytest.approx(excess_answer, rel=1e-6, abs=1e-18)


def test_end_event_takes_last_fall():
    # Notch below half the level, 2 us before the cathodic end
    t, i = spiked(TRIANGLE, RECTANGLE)
    at = np.searchsorted(t, 58 * US)
    t = np.insert(t, at, np.array([58.0, 58.001, 58.002]) * US)
    i = np.insert(i, at, [-126e-6, -40e-6, -126e-6])
    assert end_events(t, i) == [pytest.approx((226e-6, 0.2e-12), rel=1e-6),
                                pytest.approx((278e-6, 0.315e-12), rel=1e-6)]


@pytest.mark.parametrize("fall", [1 * NS, 100 * NS, 0.9 * US])
def test_end_event_symmetric_fall_is_clean(fall):
    events = end_events(*spiked(NONE, NONE, fall=fall))
    assert events == [pytest.approx((126e-6, 0.0), abs=1e-18),
                      pytest.approx((128e-6, 0.0), abs=1e-18)]


@pytest.mark.parametrize("step", [5e-12, 20e-12, "uneven"])
def test_end_event_exponential_fall_any_step(step):
    level, tau, t_stop = 126e-6, 2 * NS, 60 * US
    after = np.linspace(0.0, 1.0, 2001) ** 2 * 2 * US if step == "uneven" \
        else np.arange(0.0, 2 * US, step)
    t = np.concatenate((np.arange(0.0, t_stop, 0.25 * US), t_stop + after, [63 * US]))
    i = -level * np.exp(-np.clip(t - t_stop, 0, None) / tau)
    i[t < 10 * US] = 0.0
    i[-1] = 0.0

    # The current falls through half its level at tau ln 2 after the stop
    phase = charge_per_phase(t, i, 50e-6)[0]
    peak, excess = end_event(t, i, phase)
    assert peak == pytest.approx(level, rel=1e-9)
    assert excess == pytest.approx(level * tau * (1 - math.log(2)), rel=1e-3)


def test_end_event_rejects_bad_input():
    t, i = spiked(TRIANGLE, RECTANGLE)
    phases = charge_per_phase(t, i, 50e-6)

    bad = i.copy()
    bad[5] = math.nan
    with pytest.raises(WaveError, match="not finite"):
        end_event(t, bad, phases[0])
    with pytest.raises(WaveError, match="inside"):
        end_event(t[:10], i[:10], phases[1])

    short = np.array([0.0, 10.0, 10.1, 10.9, 11.0, 20.0]) * US
    current = np.array([0.0, 0.0, -126e-6, -126e-6, 0.0, 0.0])
    with pytest.raises(WaveError, match="too short"):
        end_event(short, current, charge_per_phase(short, current, 50e-6)[0])

    # A tail at a fifth of the level keeps the phase open past the window
    tail = np.array([0.0, 10.0, 11.0, 60.0, 60.01, 62.0, 62.01, 70.0]) * US
    current = np.array([0.0, 0.0, -126e-6, -126e-6, -25e-6, -25e-6, 0.0, 0.0])
    with pytest.raises(WaveError, match="return"):
        end_event(tail, current, charge_per_phase(tail, current, 50e-6)[0])

    t, i = spiked(TRIANGLE, RECTANGLE, stop=120.2 * US)
    phases = charge_per_phase(t, i, 50e-6)
    with pytest.raises(WaveError, match="outside"):
        end_event(t, i, phases[1])


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

def test_residual_at_sample_times():
    t = np.linspace(0.0, 1e-3, 11)
    v_mid = np.full(t.size, 1.65)
    v_elec = v_mid + 40.0 * (t - 0.5e-3)
    residual = residual_per_cycle(t, v_elec, v_mid, [0.25e-3, 0.95e-3])
    assert residual == pytest.approx([-0.01, 0.018])
    with pytest.raises(WaveError, match="outside"):
        residual_per_cycle(t, v_elec, v_mid, [1.2e-3])


# ------------------------------------------------------------------------------
# Edges and settling
# ------------------------------------------------------------------------------

LOGIC = [(0.0, 0.0), (1e-6, 0.0), (1.1e-6, 1.2), (5e-6, 1.2), (5.2e-6, 0.0), (8e-6, 0.0),
         (8.1e-6, 1.2), (9e-6, 1.2)]


def test_edge_time():
    t, v = zip(*LOGIC)
    assert edge_time(t, v, 0.6) == pytest.approx(1.05e-6)
    assert edge_time(t, v, 0.6, rising=False) == pytest.approx(5.1e-6)
    assert edge_time(t, v, 0.6, after=2e-6) == pytest.approx(8.05e-6)
    assert edge_time(t, v, 0.3) == pytest.approx(1.025e-6)
    with pytest.raises(WaveError, match="falling"):
        edge_time(t, v, 0.6, rising=False, after=6e-6)


@pytest.mark.parametrize("final", [-126e-6, 126e-6])
def test_settling_first_order(final):
    tau, delay, t_edge = 0.1e-6, 0.2e-6, 1e-6
    t = np.linspace(0.0, 4e-6, 40001)
    i = final * (1 - np.exp(-np.clip(t - t_edge - delay, 0, None) / tau))
    answer = delay + tau * math.log(100)
    assert settling_time(t, i, t_edge, 4e-6) == pytest.approx(answer, rel=1e-3)
    assert settling_time(t, i, t_edge, 4e-6, band=0.02) == pytest.approx(
        delay + tau * math.log(50), rel=1e-3)


def test_settling_never_settles():
    t = np.linspace(0.0, 4e-6, 401)
    with pytest.raises(WaveError, match="settle"):
        settling_time(t, 1e-6 + 30.0 * t, 1e-6, 4e-6)


# ------------------------------------------------------------------------------
# Phase-start peak
# ------------------------------------------------------------------------------

def overshoot(final, excess, delay, t_edge=1e-6, tau=0.1e-6):
    """A step to final after delay whose first 50 ns overshoot by excess."""
    t = np.linspace(0.0, 10e-6, 100001)
    after = t - t_edge - delay
    i = np.where(after > 0, final * (1 + excess * np.exp(-np.clip(after, 0, None) / tau)), 0.0)
    return t, i


@pytest.mark.parametrize("final", [-126e-6, 2e-6])
def test_peak_known_answer(final):
    t, i = overshoot(final, 0.25, 0.1e-6)
    assert peak_excess_pct(t, i, 1e-6, 10e-6) == pytest.approx(25.0, rel=1e-3)


def test_peak_counts_first_microsecond_only():
    t, i = overshoot(126e-6, 0.5, 1.5e-6)
    assert peak_excess_pct(t, i, 1e-6, 10e-6) == 0.0
    assert peak_excess_pct(t, i, 1e-6, 10e-6, span=2e-6) == pytest.approx(50.0, rel=1e-3)


def test_peak_ignores_opposite_sign():
    # A dip against the phase current is no overshoot
    t, i = overshoot(126e-6, -0.5, 0.1e-6)
    assert peak_excess_pct(t, i, 1e-6, 10e-6) == 0.0


def test_peak_larger_of_two_in_either_order():
    t, i = overshoot(126e-6, 0.1, 0.1e-6)
    spike = 126e-6 * 0.3 * np.exp(-((t - 1.6e-6) / 20e-9) ** 2)
    assert peak_excess_pct(t, i + spike, 1e-6, 10e-6) == pytest.approx(30.0, rel=1e-2)
    spike = 126e-6 * 0.05 * np.exp(-((t - 1.6e-6) / 20e-9) ** 2)
    assert peak_excess_pct(t, i + spike, 1e-6, 10e-6) == pytest.approx(10.0, rel=1e-2)


def test_peak_rejects_bad_input():
    t, i = overshoot(126e-6, 0.25, 0.1e-6)
    with pytest.raises(WaveError, match="not before"):
        peak_excess_pct(t, i, 9.5e-6, 10e-6)
    i[500] = np.nan
    with pytest.raises(WaveError, match="not finite"):
        peak_excess_pct(t, i, 1e-6, 10e-6)
    with pytest.raises(WaveError, match="zero"):
        peak_excess_pct(t, np.zeros_like(t), 1e-6, 10e-6)
