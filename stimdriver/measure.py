# ==============================================================================
# measure.py  Figures of the stimulator channel from waveforms
# ==============================================================================

import numpy as np

from .waves import WaveError, sample


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise WaveError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{name}: holds a value that is not finite")
    return values


def _pair(t, y, name):
    t = _array(t, "time")
    y = _array(y, name)
    if t.size != y.size:
        raise WaveError(f"{name}: {y.size} points against {t.size} times")
    if np.any(np.diff(t) < 0):
        raise WaveError("time runs backwards")
    return t, y


def _trapezoid(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


# ------------------------------------------------------------------------------
# DAC linearity
# ------------------------------------------------------------------------------

def dnl_inl(currents):
    """Worst |DNL| and worst |INL| of codes 0..63, in endpoint LSB."""
    current = _array(currents, "currents")
    if current.size != 64:
        raise WaveError(f"currents: {current.size} codes, expected 64")

    # A source DAC can be printed negative. Its sign is taken from code 63,
    # so a full scale that shrinks in magnitude is refused.
    if current[63] == 0:
        raise WaveError("currents: zero current at code 63")
    direction = np.sign(current[63])
    span = direction * (current[63] - current[0])
    if span <= 0:
        raise WaveError("currents: code 63 is not above code 0 in magnitude")

    lsb = (current[63] - current[0]) / 63
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(64)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def mismatch_pct(i_cath, i_anod):
    """Anodic minus cathodic current magnitude, relative to cathodic, in %."""
    if i_cath == 0:
        raise WaveError("mismatch: zero cathodic current")
    return 100.0 * (abs(i_anod) - abs(i_cath)) / abs(i_cath)


# ------------------------------------------------------------------------------
# Pulse charge
# ------------------------------------------------------------------------------

def charge_per_phase(t, i, threshold):
    """Phases of a current waveform as (start, end, charge, sign) tuples."""
    t, i = _pair(t, i, "current")
    if threshold <= 0:
        raise WaveError("charge: threshold must be positive")

    phases = []
    for sign in (-1, 1):
        level = sign * i

        # Regions above a tenth of the threshold
        region = np.concatenate(([False], level >= threshold / 10, [False]))
        starts = np.flatnonzero(~region[:-1] & region[1:])
        ends = np.flatnonzero(region[:-1] & ~region[1:])

        for first, last in zip(starts, ends):
            if not np.any(level[first:last] > threshold):
                continue

            # A phase cut by either end of the record is dropped because
            # its charge is incomplete.
            if first == 0 or last == t.size:
                continue

            edges = [_edge(t, i, sign, quiet, inner)
                     for quiet, inner in ((first - 1, first), (last, last - 1))]
            times = np.concatenate(([edges[0][0]], t[first:last], [edges[1][0]]))
            values = np.concatenate(([edges[0][1]], i[first:last], [edges[1][1]]))

            charge = _trapezoid(times, values)
            phases.append((float(times[0]), float(times[-1]), charge, sign))

    return sorted(phases)


def _edge(t, i, sign, quiet, inner):
    # A neighbour of the opposite sign is cut at the zero crossing
    if sign * i[quiet] >= 0:
        return t[quiet], i[quiet]
    fraction = i[inner] / (i[inner] - i[quiet])
    return t[inner] + fraction * (t[quiet] - t[inner]), 0.0


def charge_error_pct(phases, nominal_coulomb, which):
    """Worst |(|Q| / nominal - 1)| in % over the phases indexed by which."""
    if nominal_coulomb <= 0:
        raise WaveError("charge: nominal charge must be positive")
    chosen = [phases[index] for index in which]
    if not chosen:
        raise WaveError("charge: no phase chosen")
    errors = [abs(charge) / nominal_coulomb - 1 for _, _, charge, _ in chosen]
    return 100.0 * float(np.max(np.abs(errors)))


def last_cycle(phases):
    """Indices of the cathodic and anodic phases of the last complete cycle."""
    if not phases:
        raise WaveError("charge: no phase found")
    if phases[0][3] > 0:
        raise WaveError("charge: the record begins with an anodic phase "
                        "(current sign reversed?)")
    for index in range(len(phases) - 1, 0, -1):
        if phases[index][3] > 0 and phases[index - 1][3] < 0:
            return index - 1, index
    raise WaveError("charge: no cathodic phase followed by an anodic phase")


# ------------------------------------------------------------------------------
# Phase end
# ------------------------------------------------------------------------------

def end_event(t, i, phase, span=0.5e-6):
    """Peak current (A) and excess charge (C) of the event at a phase end.

    phase is one (start, end, charge, sign) tuple of charge_per_phase. The
    settled level is the mean current over the middle half of the phase, and
    the phase ends where the current last falls through half of it. The window
    runs from span before that end to span after it.

    The peak is the largest current magnitude in the window. The excess is the
    charge in the window minus the settled level times span, which is what a
    clean stop at the phase end would carry. It is signed in the direction of
    the phase current, so extra charge in that direction is positive, and a
    fall symmetric about the phase end gives zero.
    """
    t, i = _pair(t, i, "current")
    start, end, _, sign = phase
    if span <= 0:
        raise WaveError("end event: span must be positive")
    if not t[0] <= start < end <= t[-1]:
        raise WaveError(f"end event: phase {start:.6g} s to {end:.6g} s does not "
                        f"lie inside the waveform")
    level = sign * i

    # Settled level
    quarter = 0.25 * (end - start)
    middle_t, middle_i = _window(t, level, start + quarter, end - quarter)
    settled = _trapezoid(middle_t, middle_i) / (middle_t[-1] - middle_t[0])
    if settled <= 0:
        raise WaveError(f"end event: phase at {start:.6g} s has no settled current")

    # Last fall through half the settled level
    half = 0.5 * settled
    falls = np.flatnonzero((level[:-1] >= half) & (level[1:] < half))
    times = [t[k] + (half - level[k]) / (level[k + 1] - level[k]) * (t[k + 1] - t[k])
             for k in falls]
    times = [time for time in times if start < time <= end]
    if not times:
        raise WaveError(f"end event: phase at {start:.6g} s never falls through "
                        f"half its settled current")
    t_end = times[-1]

    if t_end - span < end - quarter:
        raise WaveError(f"end event: phase at {start:.6g} s is too short for a "
                        f"window of {span:.6g} s")
    window_t, window_i = _window(t, level, t_end - span, t_end + span)
    if abs(window_i[-1]) >= 0.1 * settled:
        raise WaveError(f"end event: current does not return below a tenth of "
                        f"its settled level within {span:.6g} s of {t_end:.6g} s")

    peak = float(np.max(np.abs(window_i)))
    excess = _trapezoid(window_t, window_i) - settled * span
    return peak, excess


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

def residual_per_cycle(t, v_elec, v_mid, sample_times):
    """Electrode residual v_elec - v_mid at each sample time, in volts."""
    t, v_elec = _pair(t, v_elec, "v_elec")
    t, v_mid = _pair(t, v_mid, "v_mid")
    return sample(t, v_elec - v_mid, sample_times)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def edge_time(t, v, level, rising=True, after=0.0):
    """Time of the first crossing of level at or after the time given."""
    t, v = _pair(t, v, "logic")
    above = v >= level
    if rising:
        crossing = np.flatnonzero(~above[:-1] & above[1:])
    else:
        crossing = np.flatnonzero(above[:-1] & ~above[1:])

    for index in crossing:
        v0, v1 = v[index], v[index + 1]
        t0, t1 = t[index], t[index + 1]
        time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if time >= after:
            return float(time)

    direction = "rising" if rising else "falling"
    raise WaveError(f"no {direction} crossing of {level:.6g} after {after:.6g} s")


def _window(t, i, t_start, t_end):
    # Window with exact ends
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate((sample(t, i, t_start), i[inside], sample(t, i, t_end)))
    return times, values


def _final(times, current):
    # Final value over the last 5%
    t_edge, t_end = times[0], times[-1]
    tail_start = t_end - 0.05 * (t_end - t_edge)
    tail = times > tail_start
    tail_t = np.concatenate(([tail_start], times[tail]))
    tail_i = np.concatenate((sample(times, current, tail_start), current[tail]))
    final = _trapezoid(tail_t, tail_i) / (t_end - tail_start)
    if final == 0:
        raise WaveError("settling: final current is zero")
    return final, tail_start


def settling_time(t, i, t_edge, t_end, band=0.01):
    """Time from t_edge until i stays within band of its final value."""
    t, i = _pair(t, i, "current")
    if not t_edge < t_end:
        raise WaveError(f"settling: edge at {t_edge:.6g} s is not before "
                        f"the end at {t_end:.6g} s")

    times, current = _window(t, i, t_edge, t_end)
    final, tail_start = _final(times, current)

    limit = band * abs(final)
    deviation = current - final
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if outside.size == 0:
        return 0.0

    # Settled only if the band is entered before the averaging window
    last = outside[-1]
    crossing = t_end
    if last < times.size - 1:
        d0, d1 = deviation[last], deviation[last + 1]
        target = np.sign(d0) * limit
        crossing = times[last] + (target - d0) / (d1 - d0) * (times[last + 1] - times[last])
    if crossing > tail_start:
        raise WaveError(f"settling: current does not settle within "
                        f"{100 * band:g}% before {t_end:.6g} s")
    return float(crossing - t_edge)


def peak_excess_pct(t, i, t_edge, t_end, span=1e-6):
    """Largest current within span of t_edge above the final value, in %.

    The final value is the mean over the last 5% of the window, as for
    settling_time. A phase that never exceeds it gives 0.
    """
    t, i = _pair(t, i, "current")
    if not t_edge + span < t_end:
        raise WaveError(f"peak: edge at {t_edge:.6g} s plus {span:.6g} s is not "
                        f"before the end at {t_end:.6g} s")

    times, current = _window(t, i, t_edge, t_end)
    final, _ = _final(times, current)

    # Overshoot counts only in the direction of the phase current
    early = times <= t_edge + span
    peak = float(np.max(np.sign(final) * current[early]))
    return max(0.0, 100.0 * (peak / abs(final) - 1))
