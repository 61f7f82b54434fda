"""Measurements of ngspice waveforms for bamtune's benches.

Every function takes arrays as ngspice writes them (time steps uneven) and raises ValueError on a
missing, empty, non-finite, non-monotonic or otherwise garbled input; none returns a default in
place of a figure it could not measure.

Phase conventions follow "bamtune design notes": at a reference instant t_r the output (ls0) has made
N rising edges and is a fraction f of its period past the last one, R_V = N + f output cycles. The
phase error measured here is wrap(f - f_target): positive when the output leads, that is the
negative of the logic's phi_e. R_R's fraction is 3/12 after a realignment; the loop bench adds the
preset's phase step and reads f at the samplers' instant, so it passes f_target = (3 + PSTEP)/12
(design review R1). Lock only reads |error|.
"""

import numpy as np


class LockError(ValueError):
    """The record never holds lock, or is too short to show it."""


# ---------------------------------------------------------------- input checks and reading


def _series(t, *vs):
    """Checked float arrays: non-empty, finite, equal length, strictly increasing time."""
    t = np.asarray(t, dtype=float)
    out = [np.asarray(v, dtype=float) for v in vs]
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time record is empty or has fewer than 2 points")
    for v in out:
        if v.shape != t.shape:
            raise ValueError(f"value record has {v.shape} points, time has {t.shape}")
    if not all(np.all(np.isfinite(a)) for a in [t, *out]):
        raise ValueError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return (t, *out)


def _edges(x, name="edge times"):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: empty or not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return x


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into {"time": t, name: values, ...}.

    Layouts: repeated scale (t v1 t v2 ..., 2n columns, the default) or a single scale
    (`set wr_singlescale`: t v1 v2 ..., n+1 columns). A header line (`set wr_vecnames`) is
    allowed; its vector names must then equal `names` (case aside), which catches a swapped order.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as err:
        raise ValueError(f"cannot read {path}: {err}") from err
    if not lines:
        raise ValueError(f"{path} is empty")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    try:
        data = np.array([[float(x) for x in ln] for ln in lines], dtype=float)
    except ValueError as err:  # ragged rows or text in the data
        raise ValueError(f"{path}: garbled data: {err}") from err
    if data.ndim != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")
    n, ncol = len(names), data.shape[1]
    if ncol == 2 * n:
        if not np.array_equal(data[:, 0::2], np.repeat(data[:, :1], n, axis=1)):
            raise ValueError(f"{path}: repeated time columns disagree")
        values = data[:, 1::2]
    elif ncol == n + 1:
        values = data[:, 1:]
    else:
        raise ValueError(f"{path}: {ncol} columns do not fit {n} vectors")
    if header is not None:
        vecs = [h.lower() for h in header if h.lower() != header[0].lower()]
        if len(header) != ncol or vecs != [s.lower() for s in names]:
            raise ValueError(f"{path}: header {header} does not match names {names}")
    t, *cols = _series(data[:, 0], *values.T)
    out = {"time": t}
    out.update(zip(names, cols))
    return out


# ---------------------------------------------------------------- edges and frequency


def crossings(t, v, level, edge="rise"):
    """Times where v crosses `level` on the given edge, linearly interpolated between points."""
    t, v = _series(t, v)
    a, b = v[:-1], v[1:]
    if edge == "rise":
        i = np.nonzero((a < level) & (b >= level))[0]
    elif edge == "fall":
        i = np.nonzero((a > level) & (b <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def frequency(t, v, level, t0, t1):
    """Mean frequency of the rising edges inside [t0, t1], in Hz."""
    t, v = _series(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    e = crossings(t, v, level, "rise")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise ValueError("fewer than 2 rising edges in the window")
    return (e.size - 1) / (e[-1] - e[0])


# ---------------------------------------------------------------- phase against the reference


def cycle_phases(tref, tvar):
    """R_V = N + f at each reference rising edge, in output cycles.

    N counts the tvar rising edges at or before the reference edge; f is how far the reference
    edge lies into the output period that holds it, from the surrounding tvar edges. Every
    reference edge must lie inside the span of tvar edges (trim tref first).
    """
    tref, tvar = _edges(tref, "tref"), _edges(tvar, "tvar")
    if tvar.size < 2:
        raise ValueError("tvar needs at least 2 edges")
    if tref[0] < tvar[0] or tref[-1] >= tvar[-1]:
        raise ValueError("a reference edge lies outside the span of the output edges")
    n = np.searchsorted(tvar, tref, side="right")  # edges at or before each reference edge
    f = (tref - tvar[n - 1]) / (tvar[n] - tvar[n - 1])
    return n + f


def per_cycle_frequency(tref, tvar):
    """Output frequency in each reference cycle, from the R_V differences (len(tref) - 1 values)."""
    tref = _edges(tref, "tref")
    if tref.size < 2:
        raise ValueError("need at least 2 reference edges")
    return np.diff(cycle_phases(tref, tvar)) / np.diff(tref)


def wrap(x):
    """x folded into (-0.5, 0.5]."""
    x = np.asarray(x, dtype=float)
    return x - np.ceil(x - 0.5)


def phase_error(tref, tvar, f_target=0.25):
    """wrap(f - f_target) at each reference edge, in output cycles (positive: output leads)."""
    rv = cycle_phases(tref, tvar)
    return wrap(rv - np.floor(rv) - f_target)


def lock_time(tref, errors, step=1 / 12, window=16, t_start=None):
    """Time from t_start to the end of the lock window, in seconds.

    errors[k] is the phase error (output cycles) at reference edge tref[k]. The lock window is the
    first run of `window` samples with every |error| <= step, starting at or after t_start, after
    which no sample leaves the step to the end of the record; its end is its last sample's edge.
    Raises LockError when there is no such window.
    """
    tref, errors = _series(tref, errors)
    if t_start is None:
        raise ValueError("t_start is required")
    if step <= 0 or int(window) != window or window < 1:
        raise ValueError("step must be > 0 and window a positive whole number")
    window = int(window)
    out = np.nonzero(np.abs(errors) > step)[0]
    first = out[-1] + 1 if out.size else 0
    first = max(first, int(np.searchsorted(tref, t_start, side="left")))
    if first + window > tref.size:
        raise LockError(f"no {window}-cycle window in lock that holds to the end of the record")
    return tref[first + window - 1] - t_start


# ---------------------------------------------------------------- spectrum, power, spacing


def spur_dbc(t, v, f_carrier, f_ref, t0, n_ref_periods, kmax):
    """Largest reference spur f_carrier +- k f_ref (k = 1..kmax) relative to the carrier, in dBc.

    The waveform is resampled uniformly (at least 64 points an output period) over exactly
    n_ref_periods reference periods from t0, so with the loop locked every tone sits on a bin
    and a rectangular window leaks nothing. kmax must keep both sidebands between DC and the
    second harmonic (kmax f_ref < f_carrier).
    """
    t, v = _series(t, v)
    n_ref_periods = int(n_ref_periods)
    if f_ref <= 0 or f_carrier <= 0 or n_ref_periods < 1 or kmax < 1:
        raise ValueError("frequencies, n_ref_periods and kmax must be positive")
    if kmax * f_ref >= f_carrier:
        raise ValueError("kmax reaches DC or the second harmonic")
    span = n_ref_periods / f_ref
    per_ref = 64 * int(np.ceil(f_carrier / f_ref))
    m = n_ref_periods * per_ref
    grid = t0 + np.arange(m) * (span / m)  # one period of a periodic record: t0 + span left out
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise ValueError("the analysis window is not inside the record")
    x = np.interp(grid, t, v)
    mag = np.abs(np.fft.rfft(x - x.mean()))

    def bin_of(f):  # bins are 1/span = f_ref / n_ref_periods apart
        return int(round(f * span))

    carrier = mag[bin_of(f_carrier)]
    if carrier <= 0:
        raise ValueError("no carrier at f_carrier")
    sides = [mag[bin_of(f_carrier + s * k * f_ref)] for k in range(1, int(kmax) + 1) for s in (-1, 1)]
    return 20 * np.log10(max(sides) / carrier)


def _window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids, ends interpolated)."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0)


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], in mW.

    i_supply is the source's current as ngspice writes it, i(vdd): positive from the + node
    through the source, so a supply that feeds the circuit shows a negative current and the
    power drawn is -vdd * i. vdd is the supply's voltage, a number or a record on t. A net
    power below -1 uW (beyond numerical noise on an idle supply) means the current was passed
    with the wrong sign, and raises.
    """
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), np.shape(i_supply))
    t, i_supply, vdd = _series(t, i_supply, vdd)
    p = _window_mean(t, -vdd * i_supply, t0, t1)
    if p < -1e-6:
        raise ValueError("the supply absorbs power: pass ngspice's source current, i(vdd), unchanged")
    return 1e3 * p


def rms_spacing_pct(edge_times_by_phase, period):
    """RMS over the twelve phases of the spacing error between adjacent phases, in % of T/12.

    edge_times_by_phase[k] are the edges of phase k (ls[k]'s rising crossings, or latch k's pair
    crossings), which ideally lag phase 0's by k T/12. For each cycle of phase 0 the spacing from
    phase k to phase k+1 (phase 11 to phase 0's next edge) is taken, averaged over the cycles, and
    compared with T/12, T being the edges' own mean period; that must agree with the nominal
    `period` within 1 %, which catches a wrong record.
    """
    phases = [_edges(e, f"phase {k}") for k, e in enumerate(edge_times_by_phase)]
    if len(phases) != 12:
        raise ValueError(f"need 12 phases, got {len(phases)}")
    if not period > 0:
        raise ValueError("period must be positive")
    e0 = phases[0]
    last = min(p[-1] for p in phases[1:])
    e0 = e0[: np.searchsorted(e0, last, side="right")]  # ls0 edges whose cycle every phase reaches
    if e0.size < 2:
        raise ValueError("fewer than one whole cycle seen on every phase")
    cyc = e0[:-1]
    times = [cyc] + [p[np.searchsorted(p, cyc, side="left")] for p in phases[1:]] + [e0[1:]]
    spacing = np.diff(np.array(times), axis=0)  # 12 x cycles
    t_mean = np.mean(np.diff(e0))
    if abs(t_mean / period - 1) > 0.01:
        raise ValueError("the edges' mean period differs from `period` by more than 1 %")
    if np.any(spacing <= 0) or np.any(spacing >= t_mean / 4):
        raise ValueError("phases out of order: a spacing is not within (0, T/4)")
    err = spacing.mean(axis=1) / (t_mean / 12) - 1
    return 100 * np.sqrt(np.mean(err**2))


def pair_crossings(t, v_a, v_b):
    """Times where v_a - v_b crosses zero, (rising, falling), linearly interpolated between points.

    A latch that samples v_a against v_b decides at these instants: rising where v_a comes up
    through v_b, falling where v_b comes up through v_a. Both kinds must occur and alternate; a
    pair that never crosses (a dead or missing line) or crosses twice the same way raises.
    """
    t, v_a, v_b = _series(t, v_a, v_b)
    diff = v_a - v_b
    rise, fall = crossings(t, diff, 0.0, "rise"), crossings(t, diff, 0.0, "fall")
    if rise.size == 0 or fall.size == 0:
        raise ValueError(f"the pair crosses {rise.size} times rising and {fall.size} times falling: "
                         "a line is dead, missing or equal to the other")
    both = np.concatenate((rise, fall))
    kind = np.concatenate((np.ones(rise.size), -np.ones(fall.size)))[np.argsort(both, kind="stable")]
    if np.any(kind[1:] == kind[:-1]):
        raise ValueError("the pair crosses twice the same way without crossing back: garbled or glitching lines")
    return rise, fall


def same_side_windows(t, v_up, v_down, level, events, reach):
    """At each event (a pair crossing where v_up comes up through v_down), the time both lines
    stand on the same side of `level`, in seconds, signed: v_down's falling crossing of level less
    v_up's rising crossing of level, each the one nearest the event. Positive: both above level
    (v_down falls late); negative: both below (v_up rises late).

    Each of the two crossings must lie within `reach` of its event, or the event has no edge of
    that line near it, which raises.
    """
    t, v_up, v_down = _series(t, v_up, v_down)
    events = _edges(events, "pair crossings")
    if not reach > 0:
        raise ValueError("reach must be positive")
    found = []
    for v, edge, name in ((v_up, "rise", "the rising line"), (v_down, "fall", "the falling line")):
        e = crossings(t, v, level, edge)
        if e.size == 0:
            raise ValueError(f"{name} never crosses {level:g} on its {edge}")
        near = e[np.argmin(np.abs(e[None, :] - events[:, None]), axis=1)]
        far = np.abs(near - events) > reach
        if np.any(far):
            raise ValueError(f"{name} has no {edge} through {level:g} within {reach * 1e12:.0f} ps of the "
                             f"pair crossing at {events[far][0]:.6e} s")
        found.append(near)
    return found[1] - found[0]


def worst_window(windows):
    """The largest same-side window, by magnitude, over groups of windows (one group a pair).

    Returns (magnitude, group index, index in the group); every group must hold at least one
    finite window.
    """
    groups = [np.asarray(w, dtype=float) for w in windows]
    if not groups:
        raise ValueError("no window groups")
    best = None
    for g, w in enumerate(groups):
        if w.ndim != 1 or w.size == 0 or not np.all(np.isfinite(w)):
            raise ValueError(f"window group {g}: empty or not finite")
        i = int(np.argmax(np.abs(w)))
        if best is None or abs(w[i]) > best[0]:
            best = (float(abs(w[i])), g, i)
    return best


def period_modulation_pp(edges, tref, period):
    """Peak-to-peak, over the slots of a reference cycle, of a line's mean period, in seconds.

    Each period (edge n to edge n + 1) belongs to the slot round((edge n - last tref) / period)
    of the reference cycle it starts in; each slot's periods are averaged over the cycles, and
    the spread of those means is returned. A kick of a on one edge at a fixed place after the
    reference makes the period before it a longer and the one after it a shorter: 2 a. A slow
    wander of the frequency averages out. Needs at least four reference cycles of edges.
    """
    e = _edges(edges, "line edges")
    r = _edges(tref, "reference edges")
    if not period > 0:
        raise ValueError("period must be positive")
    r = r[(r >= e[0]) & (r < e[-1])]
    if r.size < 4:
        raise ValueError("fewer than four reference cycles within the line's edges")
    start = e[:-1]
    keep = start >= r[0]
    start, dur = start[keep], np.diff(e)[keep]
    last = r[np.searchsorted(r, start, side="right") - 1]
    slot = np.rint((start - last) / period).astype(int)
    if np.any(np.abs(dur / period - 1) > 0.25):
        raise ValueError("a period differs from `period` by more than 25 %: wrong record or not locked")
    means = [dur[slot == k].mean() for k in np.unique(slot) if np.count_nonzero(slot == k) >= 3]
    if len(means) < 2:
        raise ValueError("fewer than two slots seen three times")
    return float(np.max(means) - np.min(means))


def freq_deviation_error(t_a, dev_a, t_b, dev_b, step):
    """Largest per-cycle difference of two frequency-deviation records, in % of the step.

    Each record is the per-cycle frequency less its own final frequency (the design review, O4).
    Record b is interpolated at record a's times over the span the two share, which must hold at
    least 8 of a's cycles.
    """
    t_a, dev_a = _series(t_a, dev_a)
    t_b, dev_b = _series(t_b, dev_b)
    if not step or not np.isfinite(step):
        raise ValueError("step must be a non-zero number")
    common = (t_a >= t_b[0]) & (t_a <= t_b[-1])
    if np.count_nonzero(common) < 8:
        raise ValueError("the records share fewer than 8 cycles")
    diff = dev_a[common] - np.interp(t_a[common], t_b, dev_b)
    return 100 * np.max(np.abs(diff)) / abs(step)


# ---------------------------------------------------------------- the loop in lock: phase, pairs, duty


def locked_phase_steps(t, errors, t_lock, steps=12, min_samples=16):
    """(rms about its mean, peak to peak) of the locked phase, in phase steps.

    errors[k] is the phase error at sample t[k] in output cycles, wrapped into (-0.5, 0.5] (the
    lock time's record); the samples at or after t_lock are read and scaled by `steps` a cycle.
    Fewer than min_samples of them, or a value outside half a cycle (a record in steps or not
    wrapped), raise.
    """
    t, errors = _series(t, errors)
    if not np.isfinite(t_lock) or int(min_samples) != min_samples or min_samples < 2 or not steps > 0:
        raise ValueError("t_lock must be finite, min_samples a whole number >= 2, steps > 0")
    if np.any(np.abs(errors) > 0.5):
        raise ValueError("a phase error beyond half a cycle: the record is not in wrapped output cycles")
    e = steps * errors[t >= t_lock]
    if e.size < min_samples:
        raise LockError(f"{e.size} phase samples after lock, fewer than {min_samples}")
    return float(np.std(e)), float(np.ptp(e))


def pair_window(t, a, b, level, t0):
    """Largest same-side window of a complementary pair after t0, in seconds.

    At every edge of either line from t0 on, the other line's nearest opposite edge (a rise
    against a fall) at `level` is found; the time between the two crossings is how long both
    lines stand on the same side of `level`. Edges within a quarter period of the record's end
    are left out (their partner may lie past it). A partner more than a quarter period away
    raises: the lines are not a complementary pair, or one glitches (a glitch's extra crossing
    has no opposite edge near it). Needs at least three rises of a from t0 on (the period is
    their median spacing).
    """
    t, a, b = _series(t, a, b)
    lines = []
    for v in (a, b):
        lines.append({e: crossings(t, v, level, e) for e in ("rise", "fall")})
    rises = lines[0]["rise"][lines[0]["rise"] >= t0]
    if rises.size < 3:
        raise ValueError("fewer than three rising edges after t0")
    period = float(np.median(np.diff(rises)))
    worst, seen = 0.0, 0
    for own, other in ((lines[0], lines[1]), (lines[1], lines[0])):
        for edge, opposite in (("rise", "fall"), ("fall", "rise")):
            ev = own[edge]
            ev = ev[(ev >= t0) & (ev <= t[-1] - period / 4)]
            partner = other[opposite]
            if not ev.size:
                continue
            if not partner.size:
                raise ValueError(f"one line has no {opposite} edge")
            j = np.searchsorted(partner, ev)
            before, after = partner[np.maximum(j - 1, 0)], partner[np.minimum(j, partner.size - 1)]
            gap = np.minimum(np.abs(ev - before), np.abs(after - ev))
            if np.any(gap > period / 4):
                raise ValueError(f"an edge at {ev[np.argmax(gap)]:.6e} s has no opposite edge within a "
                                 f"quarter period on the other line: not a complementary pair")
            worst, seen = max(worst, float(gap.max())), seen + ev.size
    if seen < 4:
        raise ValueError("fewer than four paired edges after t0")
    return worst


def worst_pair_window(t, lines, level, t0):
    """(largest same-side window over the six pairs, its k): pair_window of ls[k] and ls[k+6],
    k = 0..5, from the twelve lines in order."""
    lines = list(lines)
    if len(lines) != 12:
        raise ValueError(f"need 12 lines, got {len(lines)}")
    windows = [pair_window(t, lines[k], lines[k + 6], level, t0) for k in range(6)]
    k = int(np.argmax(windows))
    return windows[k], k


def duty_pct(t, v, level, t0):
    """Duty at `level` over the whole periods from t0 on, in %: the high time of every period
    between the first rising crossing at or after t0 and the last one, over their span. Each
    period must hold exactly one falling crossing and lie within 25 % of the median period;
    fewer than two whole periods raise."""
    t, v = _series(t, v)
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    rise = rise[rise >= t0]
    if rise.size < 3:
        raise ValueError("fewer than two whole periods after t0")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1 or np.any(np.searchsorted(rise, fall) != np.arange(1, rise.size)):
        raise ValueError("the periods do not hold one falling edge each: a glitch or a garbled record")
    periods = np.diff(rise)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise ValueError("a period more than 25 % from the median: a glitch or a garbled record")
    return 100 * float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


# ---------------------------------------------------------------- co-simulation time reversals

REVERSAL_TEXT = "time reversal"


def read_reversals(text):
    """Every time reversal that ngspice's Icarus shim printed, as (t_from, t_to) in seconds.

    The shim prints "Error: time reversal (T_FROM->T_TO) in Icarus Shim VPI!" when ngspice
    rejects a time step after the logic had advanced to T_FROM, and then asks it for T_TO: the
    logic stays ahead by T_FROM - T_TO. A line that names a time reversal but does not parse, or
    whose times are not finite, positive and backwards, raises: a reversal is never passed over.
    """
    out = []
    for line in text.split("\n"):
        if REVERSAL_TEXT not in line.lower():
            continue
        words = line.split("(", 1)
        try:
            span = words[1].split(")", 1)[0]
            t_from, t_to = (float(x) for x in span.split("->"))
        except (IndexError, ValueError) as err:
            raise ValueError(f"unreadable time reversal line: {line.strip()!r}") from err
        if not (np.isfinite(t_from) and np.isfinite(t_to) and t_from > t_to >= 0):
            raise ValueError(f"time reversal that does not go back in time: {line.strip()!r}")
        out.append((t_from, t_to))
    return out


def check_reversals(reversals, edges, max_step):
    """Count and largest length (s) of the reversals; raises where one could have moved the logic.

    The logic acts only on reference edges (edges: the times of both edges of fref at the logic's
    input threshold). A reversal is bounded when it is no longer than the bench's largest time
    step and no reference edge lies within max_step of its span [t_to, t_from]; otherwise the
    logic may have clocked on inputs that ngspice then took back, and the run is refused.
    """
    if not max_step > 0:
        raise ValueError("max_step must be positive")
    edges = _edges(edges, "reference edges")
    worst = 0.0
    for t_from, t_to in reversals:
        length = t_from - t_to
        if not length > 0:
            raise ValueError(f"reversal {t_from}->{t_to} does not go back in time")
        worst = max(worst, length)
        if length > max_step:
            raise ValueError(f"time reversal of {length * 1e12:.1f} ps at {t_to:.6e} s, longer than the "
                             f"largest time step ({max_step * 1e12:.0f} ps)")
        near = edges[(edges >= t_to - max_step) & (edges <= t_from + max_step)]
        if near.size:
            raise ValueError(f"time reversal {t_from:.6e}->{t_to:.6e} s lies within {max_step * 1e12:.0f} ps "
                             f"of a reference edge at {near[0]:.6e} s")
    return len(reversals), worst


# ---------------------------------------------------------------- the latches' instant, code and plateaus


def latch_frame_phase(t, ck, up, down, level, aperture):
    """(instants, phase) at the latches' decision instants, in output cycles.

    The instants are the rising crossings of the samplers' clock ck at `level` plus `aperture`
    (where the latches decide, design review U1); the phase counts from the pair crossings where
    `up` comes up through `down`, latch 0's boundary (T1): its own inputs bl6 and bl0, or its lines
    ls0 and ls6. Instants outside the span of those crossings are left out. The aperture may be
    negative (a decision on a pair crossing that came before the clock); a non-finite one, or one
    of 1 ns or more, raises."""
    if not np.isfinite(aperture) or abs(aperture) >= 1e-9:
        raise ValueError(f"the aperture must be a finite delay within 1 ns, not {aperture}")
    t, ck, up, down = _series(t, ck, up, down)
    inst = crossings(t, ck, level, "rise") + aperture
    frame, _ = pair_crossings(t, up, down)
    keep = (inst > frame[0]) & (inst < frame[-1])
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two decision instants inside the pair's crossings")
    return inst[keep], cycle_phases(inst[keep], frame)


def pair_delay(t, before, after, reach=300e-12):
    """Mean delay (s) of the pair `after` (a, b) crossing where a comes up through b, from the
    nearest such crossing of the pair `before`, over the crossings that have one within `reach`
    (an isolating stage: its outputs' crossing after its inputs'). Fewer than two such crossings
    raise; the delay may be negative."""
    first, _ = pair_crossings(t, *before)
    second, _ = pair_crossings(t, *after)
    i = np.searchsorted(first, second)
    lo, hi = first[np.clip(i - 1, 0, first.size - 1)], first[np.clip(i, 0, first.size - 1)]
    near = np.where(np.abs(hi - second) < np.abs(lo - second), hi, lo)
    gap = second - near
    gap = gap[np.abs(gap) < reach]
    if gap.size < 2:
        raise ValueError(f"{gap.size} pair crossings with one of the other pair within {reach * 1e12:g} ps")
    return float(gap.mean())


def code_words(t, lines, level, instants):
    """The code in force at each instant: the lines (each a 0/1 bit at `level`, linearly
    interpolated) packed into one whole number, line 0 the least significant bit."""
    lines = [np.asarray(v, dtype=float) for v in lines]
    if not lines:
        raise ValueError("no code lines")
    t, *lines = _series(t, *lines)
    instants = _edges(instants, "instants")
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("an instant lies outside the record")
    word = np.zeros(instants.size, dtype=np.int64)
    for bit, v in enumerate(lines):
        word |= (np.interp(instants, t, v) > level).astype(np.int64) << bit
    return word


def longest_plateau(t, phase, codes, f_target, tol_hz):
    """Longest run of consecutive cycles, each with the code of the cycle before it, in which the
    output made f_target's cycles within tol_hz (design review U2: the ring held onto the
    reference while the code stands still).

    t, phase: the decision instants and the output's phase there (cycles); codes[i]: the code in
    force over cycle i, from t[i] to t[i + 1] (len(t) - 1 values). Returns the run's length in
    cycles (0 when no cycle qualifies)."""
    t, phase = _series(t, phase)
    codes = np.asarray(codes)
    if codes.shape != (t.size - 1,):
        raise ValueError(f"{codes.shape} codes for {t.size - 1} cycles")
    if not (f_target > 0 and tol_hz > 0):
        raise ValueError("f_target and tol_hz must be positive")
    f = np.diff(phase) / np.diff(t)
    ok = np.abs(f - f_target) <= tol_hz
    ok[1:] &= codes[1:] == codes[:-1]
    ok[0] = False                                     # the first cycle has no cycle before it
    best = run = 0
    for good in ok:
        run = run + 1 if good else 0
        best = max(best, run)
    return best


def code_mismatch(t, pairs, instants, decided, margin):
    """Cycles in which a latch's decision disagrees with its pair at the decision instant.

    pairs: the (a, b) records each latch compares, a against b (latch k of the phase converter:
    ls[k] and ls[k+6]; the tcheck sampler: ls0 and ls6, its own complement's stand-in); instants:
    the decision instants; decided: (cycles, latches) array of each latch's output after its
    decision (0/1). A latch is judged only where no crossing of its pair lies within `margin`
    seconds of the instant (outside 0.1 step of a boundary). Returns (cycles with a disagreement,
    latch decisions judged)."""
    instants = _edges(instants, "instants")
    decided = np.asarray(decided)
    if not pairs or decided.shape != (instants.size, len(pairs)):
        raise ValueError(f"need ({instants.size}, {len(pairs)}) decisions for {len(pairs)} pairs, got {decided.shape}")
    if not margin > 0:
        raise ValueError("margin must be positive")
    bad = np.zeros(instants.size, dtype=bool)
    judged = 0
    for k, (a, b) in enumerate(pairs):
        t_k, a, b = _series(t, a, b)
        rise, fall = pair_crossings(t_k, a, b)
        edges = np.sort(np.concatenate((rise, fall)))
        j = np.searchsorted(edges, instants)
        near = np.minimum(np.abs(instants - edges[np.maximum(j - 1, 0)]),
                          np.abs(edges[np.minimum(j, edges.size - 1)] - instants))
        clear = near > margin
        want = np.interp(instants, t_k, a - b) > 0
        bad |= clear & (want != (decided[:, k] > 0.5))
        judged += int(np.count_nonzero(clear))
    if judged == 0:
        raise ValueError("no decision lies clear of its boundary")
    return int(np.count_nonzero(bad)), judged


def decision_instant(t, clock_rises, pairs, decided, reach=400e-12):
    """Where a run's own latches decide, from their decisions (design review U1): (instant, lo,
    hi, disagreements), times in s after the clock's rises.

    pairs: the (a, b) records each latch compares (it decides a > b); clock_rises: the latches'
    clock rises; decided: (rises, latches) array of each latch's output after each rise (0/1). At
    each rise, each latch's pair crossing nearest it (within `reach`) is read: a decision that
    shows the order after that crossing puts the instant after it, one that shows the order before
    puts it before. The instant is the middle of the span of instants that the fewest decisions
    disagree with, lo and hi that span's ends (the nearest decisions either side of it). Raises when
    no decision shows either order, when the span lies beyond every crossing read (no flip: a
    swapped sign or edge), or when two separate spans tie."""
    rises = _edges(clock_rises, "clock rises")
    decided = np.asarray(decided)
    if not pairs or decided.shape != (rises.size, len(pairs)):
        raise ValueError(f"need ({rises.size}, {len(pairs)}) decisions for {len(pairs)} pairs, got {decided.shape}")
    new, old = [], []
    for k, (a, b) in enumerate(pairs):
        t_k, a, b = _series(t, a, b)
        up, down = pair_crossings(t_k, a, b)
        times = np.concatenate((up, down))
        rising = np.concatenate((np.ones(up.size, bool), np.zeros(down.size, bool)))
        order = np.argsort(times)
        times, rising = times[order], rising[order]
        j = np.clip(np.searchsorted(times, rises), 1, times.size - 1)
        j = np.where(np.abs(times[j] - rises) < np.abs(times[j - 1] - rises), j, j - 1)
        offset = times[j] - rises
        near = np.abs(offset) <= reach
        shows_new = (decided[:, k] > 0.5) == rising[j]
        new += list(offset[near & shows_new])
        old += list(offset[near & ~shows_new])
    if not new or not old:
        raise ValueError(f"{len(new)} decisions show the order after their crossing and {len(old)} the order "
                         "before: the record never brings a crossing across the instant")
    new, old = np.sort(new), np.sort(old)
    marks = np.unique(np.concatenate((new, old)))
    # candidates: before every crossing read, between each two, after every one
    cand = np.concatenate(([marks[0] - 1e-12], (marks[1:] + marks[:-1]) / 2, [marks[-1] + 1e-12]))
    count = (new.size - np.searchsorted(new, cand, side="right")) + np.searchsorted(old, cand, side="left")
    best = np.nonzero(count == count.min())[0]
    if best[0] == 0 or best[-1] == cand.size - 1:
        raise ValueError("the decisions hold no flip inside the crossings read (a swapped sign or edge)")
    if np.any(np.diff(best) > 1):
        raise ValueError("two separate spans of instants tie for the fewest disagreements")
    lo, hi = float(marks[best[0] - 1]), float(marks[best[-1]])
    return (lo + hi) / 2, lo, hi, int(count.min())


def flag_time(t, v, level, t_start):
    """When a logic flag rose for good: the time from t_start to its last rising crossing of
    `level`, which must hold high to the record's end. Raises LockError when it never rises
    after t_start or ends low."""
    t, v = _series(t, v)
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_start]
    if not rises.size or v[-1] <= level:
        raise LockError("the flag never rises for good after t_start")
    return float(rises[-1] - t_start)


def capture_margins(rises, falls, refrefs, nexts, ripple, period):
    """Setup and hold margins (s) of a count captured on refref's rise (design review U5), from
    each reference cycle's edges: rises, the counter clock's rise that made the count; falls, the
    ls0 fall that launched refref; refrefs, refref's rise; nexts, the counter clock's next rise;
    ripple, the longest time from a counter clock rise to the last captured bit settled; period,
    the clock's period. setup = min(refref - rise) - ripple, the least time the settled count
    stands before refref; hold = min(next - refref), the least time from refref to the next
    count's clock (its first bit changes a flip-flop delay later). Returns {"setup", "hold",
    "delay_min", "delay_max"} (delay: refref after its ls0 fall). Raises on an empty, unequal or
    non-finite record, a next rise not one period (+-10 %) after its rise, a fall not between
    them, refref not after its fall within a period (a swapped or missed edge), or a ripple or
    period not positive."""
    cols = [np.asarray(x, dtype=float) for x in (rises, falls, refrefs, nexts)]
    if cols[0].ndim != 1 or cols[0].size == 0:
        raise ValueError("no capture edges")
    if any(c.shape != cols[0].shape for c in cols):
        raise ValueError("the capture records differ in length")
    if not all(np.all(np.isfinite(c)) for c in cols) or not np.isfinite(ripple) or not np.isfinite(period):
        raise ValueError("a capture edge, the ripple or the period is not finite")
    if not (ripple > 0 and period > 0):
        raise ValueError("ripple and period must be positive")
    rise, fall, ref, nxt = cols
    if np.any(np.abs(nxt - rise - period) > 0.1 * period):
        raise ValueError("a next rise is not one period after its rise (a swapped or missed edge)")
    if np.any(fall <= rise) or np.any(fall >= nxt):
        raise ValueError("a launching fall is not between the count's rise and the next")
    delay = ref - fall
    if np.any(delay <= 0) or np.any(delay >= period):
        raise ValueError("refref is not within a period after its launching fall")
    return {"setup": float(np.min(ref - rise) - ripple), "hold": float(np.min(nxt - ref)),
            "delay_min": float(np.min(delay)), "delay_max": float(np.max(delay))}
