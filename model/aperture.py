#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# aperture: the phase converter's decision instant after ck
# ---------------------------------------------------------------------------------------------
"""The phase converter's decision instant at a corner (design review U1).

    python3 model/aperture.py HEADER NETLIST VDD FOLDER

The loop reads the ring's phase at the samplers' instant, which is not where their clock ck crosses
vdd/2: the latches resolve the order of their inputs at an instant some tens of ps off it, and
pc_iso's delay on the way in moves that instant earlier. This measures it on transistors: a short deck of the real
phase converter (pc: pc_clkdrv, twelve pc_iso and twelve sa_latch), its reference as the loop
bench makes it, and each line ls[k] driven by a copy of the level shifter's output inverter on the
loop's line loads (benches/aperture.sp). Each line driver's input is a source with XA_EDGE ramps,
like the shifter's internal node xa.

Latch k decides pl[k] = ls[k] > ls[k+6] at ck's rise, on its own inputs bl[k+6] against bl[k],
the isolating stages' outputs. In each reference cycle every pair (ls[k], ls[k+6]), k = 0..5,
crosses once near ck, at a planned offset, each pair at its own offset and the pairs in both
directions (ls[k] coming up through ls[k+6], "rise", or going down, "fall"); the next cycle's
crossing of the same pair goes the other way. A crossing well before ck shows the latch the new
order, one well after leaves the old; the flip point, midway between the last offset that gives
one answer and the first that gives the other, is the decision instant:

    aperture = t_x(flip) - t_ck

with t_x where the latch's inputs bl[k+6] - bl[k] pass zero and t_ck where ck rises through vdd/2,
both read from the waveforms (never from the planned times). The loop reads its phase in the same
frame. The instant where the lines themselves cross (ls[k] - ls[k+6], aperture_line_ps) is printed
beside it, but it depends on the lines' edges: the deck's drivers are sharper than the loop's
shifters, and the stages' delay differs with them (design failures, entry 89). A coarse pass (COARSE) brackets each pair's flip in both
directions; PASSES narrow each bracket to RESOLUTION or less, planned from the coarse pass's
measured ck and each pair's measured driver delay. The latch's stored decision moves the flip by a
few ps (hysteresis), so the last passes condition it: every crossing they place follows, in the
cycle before, a crossing the other way well before ck, so that each latch holds the order before
the crossing; the flip is read on the union of those passes' decisions.

A measurement fails (ApertureError, a ValueError, or run.BenchError from ngspice) on: a pair whose
decisions flip more than once or never inside the swept offsets, decisions in the wrong order (the
late crossing seen, the early one not: a swapped edge or sign), latch k and latch k+6 not
complementary or a latch not resolved when it is read (each allowed only at the flip, inside its
bracket, where a latch balances), a missing or garbled record, a bracket wider than RESOLUTION,
an ngspice failure.
"""
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure as waves  # noqa: E402  (waveform reading and crossings; measure() is this module's entry)
import run  # noqa: E402  (kit cells and the ngspice runner of the loop bench)

PAIRS = tuple((k, k + 6) for k in range(6))   # latch k: ls[k] against ls[k+6]; latch k+6 the same pair
T_REF = 20e-9         # the loop's reference period: after its long rest a latch decides about 6 ps
                      # later than at a 2 ns period (tt); the idle time costs little
T_FIRST = 2e-9        # the reference source's first edge starts (benches/aperture.sp, as the loop's)
CK_GUESS = 0.45e-9    # ck's vdd/2 crossing after the source's edge starts, a guess for the coarse pass
                      # (0.38 ns at tt)
XA_EDGE = 100e-12     # each driver input's ramp, 0 to 100 %: the shifter's node xa at about 100 ps
READ_BEFORE = 100e-12 # a decision is read this long before the next ck rise: a whole period to resolve
COARSE = np.arange(-200e-12, 201e-12, 40e-12)   # planned offsets from the guessed ck
DRIVE_GUESS = 120e-12 # a driver's input to its latch inputs' crossing (the driver and the isolating
                      # stage), a guess for the coarse pass; the later passes use the measured delays
# The passes after the coarse one: name, step, conditioned. A latch's stored decision (its SR
# latch) moves its flip: at tt by about 2.5 ps between holding the order before the crossing and
# the order after it. The unconditioned passes only bracket the flip (each bracket widened by
# HYSTERESIS); the conditioned ones, where every latch holds the order before its crossing, read it.
PASSES = (("mid", 5e-12, False), ("fine1", 2.5e-12, True), ("fine2", 0.4e-12, True))
HYSTERESIS = 3e-12
COARSE_NOISE = 3e-12  # the coarse pass runs at the loop's options: its crossings wander about 3 ps
ROTATE = True         # pairs at different offsets in a cycle
FILLER = -250e-12     # a crossing that only turns a pair round for its next direction: far early,
                      # within REACH
RESOLUTION = 1e-12    # widest bracket accepted at the end
MAX_STAGE_DELAY = 300e-12   # a line crossing and its latch inputs' crossing belong together within this
REACH = 400e-12       # the crossing a latch decides on lies within this of its ck rise
RESOLVED = 0.2        # a latch output within RESOLVED * vdd of a rail is decided
MAX_UNRESOLVED = 2    # decisions with no answer a pair and direction may leave, each inside its bracket
DIRECTIONS = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}


class ApertureError(ValueError):
    """A decision record that cannot give the decision instant."""


@dataclass(frozen=True)
class Decision:
    pair: int          # k of the pair (ls[k], ls[k+6])
    cycle: int         # index of the ck rise in the record
    direction: str     # "rise": ls[k] came up through ls[k+6]; "fall": went down through it
    t_cross: float     # the pair's crossing, s
    offset: float      # t_cross less ck's rising crossing of vdd/2, s
    line_offset: float  # the same for the lines' own crossing (ls[k] against ls[k+6]), s
    new: object        # True: the latches decided the order after the crossing; False: the order
                       # before it; None: no answer (note)
    note: str = ""     # "unresolved": a latch still metastable when read; "split": latch k and
                       # latch k+6 decided the same (not complementary)


# ---------------------------------------------------------------- the record


def vectors():
    """The record's vectors, in wrdata's order."""
    return (["v(fref)", "v(xpc.ck)"] + [f"v(ls{k})" for k in range(12)] + [f"v(pl{k})" for k in range(12)]
            + [f"v(xpc.bl{k})" for k in range(12)])


def frame_pair(wave, k, j):
    """Latch k's own inputs (inp, inn) = (bl[j], bl[k]): bl[j] comes up through bl[k] where ls[k]
    comes up through ls[j]."""
    return wave[f"v(xpc.bl{j})"], wave[f"v(xpc.bl{k})"]


def read_record(path, vdd, period=None, read_after=None):
    """The decisions of one record (wrdata, single scale, named vectors), and ck's rising crossings.

    At each ck rise, each pair's crossing nearest it (within REACH) is the one its latches decide on; latch k and latch k+6 are read read_after past that rise and
    must be resolved and complementary."""
    period = T_REF if period is None else period
    read_after = period - READ_BEFORE if read_after is None else read_after
    path = Path(path)
    if not path.is_file():
        raise ApertureError(f"no decision record {path}")
    wave = waves.read_wrdata(path, vectors())
    t = wave["time"]
    half = vdd / 2
    tck = waves.crossings(t, wave["v(xpc.ck)"], half, "rise")
    if tck.size == 0:
        raise ApertureError(f"{path}: ck never rises through vdd/2")
    decisions = []
    for k, j in PAIRS:
        rise, fall = waves.pair_crossings(t, *frame_pair(wave, k, j))
        lines = dict(zip(DIRECTIONS, waves.pair_crossings(t, wave[f"v(ls{k})"], wave[f"v(ls{j})"])))
        times = np.concatenate((rise, fall))
        kinds = ["rise"] * rise.size + ["fall"] * fall.size
        for c, t_ck in enumerate(tck):
            i = int(np.argmin(np.abs(times - t_ck)))
            tx, direction = float(times[i]), kinds[i]
            if abs(tx - t_ck) > REACH:
                continue                      # no crossing of this pair near this ck rise
            near = lines[direction][np.argmin(np.abs(lines[direction] - tx))]
            if abs(near - tx) > MAX_STAGE_DELAY:
                raise ApertureError(f"{path}: pair {k}'s latch inputs cross {direction} at {tx * 1e9:.4f} ns "
                                    f"with no line crossing within {MAX_STAGE_DELAY * 1e12:g} ps")
            t_read = t_ck + read_after
            if t_read > t[-1]:
                raise ApertureError(f"{path}: the record ends before the decision at {t_ck * 1e9:.4f} ns is read")
            a = float(np.interp(t_read, t, wave[f"v(pl{k})"]))
            b = float(np.interp(t_read, t, wave[f"v(pl{j})"]))
            if any(RESOLVED * vdd < v < (1 - RESOLVED) * vdd for v in (a, b)):
                new, note = None, "unresolved"
            elif (a > half) == (b > half):
                new, note = None, "split"
            else:
                new, note = (a > half) == (direction == "rise"), ""
            decisions.append(Decision(k, c, direction, tx, tx - t_ck, float(near - t_ck), new, note))
    return decisions, tck, waves.crossings(t, wave["v(fref)"], half, "rise")


def flip_points(decisions):
    """{(pair, direction): (flip, lo, hi, unresolved, resolution)} with times in s: lo the latest offset whose
    decision shows the new order, hi the earliest that shows the old, flip their mean. Exactly one
    flip, from new to old as the offset grows, in every pair and direction. A decision with no
    answer (a latch still metastable when read, or latch k and latch k+6 not complementary) is
    allowed only at the flip, inside its bracket, where the two latches resolve a metastable state
    each on its own; at most MAX_UNRESOLVED of them a pair and direction. Anywhere else it fails."""
    out = {}
    for k, _ in PAIRS:
        for direction in DIRECTIONS:
            mine = [d for d in decisions if d.pair == k and d.direction == direction]
            rows = sorted((d.offset, d.new) for d in mine if d.new is not None)
            pending = [(d.offset, d.note) for d in mine if d.new is None]
            if len(rows) < 2:
                raise ApertureError(f"pair {k} {direction}: {len(rows)} resolved decisions, too few for a flip")
            offsets = np.array([r[0] for r in rows])
            new = np.array([r[1] for r in rows])
            changes = np.nonzero(new[1:] != new[:-1])[0]
            span = f"{offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps"
            if changes.size == 0:
                raise ApertureError(f"pair {k} {direction}: no flip across {span} (every decision "
                                    f"{'new' if new[0] else 'old'})")
            if changes.size > 1:
                where = ", ".join(f"{offsets[i] * 1e12:.2f}" for i in changes)
                raise ApertureError(f"pair {k} {direction}: the decision flips {changes.size} times "
                                    f"across {span} (after {where} ps)")
            i = changes[0]
            if not new[i]:
                raise ApertureError(f"pair {k} {direction}: an early crossing left the old order and a "
                                    f"late one showed the new (swapped edge or sign) near "
                                    f"{offsets[i] * 1e12:.2f} ps")
            lo, hi = float(offsets[i]), float(offsets[i + 1])
            if len(pending) > MAX_UNRESOLVED or any(not lo <= x <= hi for x, _ in pending):
                where = ", ".join(f"{note} at {x * 1e12:.2f}" for x, note in pending)
                raise ApertureError(f"pair {k} {direction}: decisions with no answer ({where} ps; split: "
                                    f"latches {k} and {k + 6} not complementary) outside the flip bracket "
                                    f"{lo * 1e12:.2f} to {hi * 1e12:.2f} ps, or more than {MAX_UNRESOLVED}")
            # a decision with no answer balanced the latch: the flip is there, and the resolution is
            # the spacing of the points about it
            marks = sorted([lo, hi] + [x for x, _ in pending])
            flip = float(np.mean([x for x, _ in pending])) if pending else (lo + hi) / 2
            out[(k, direction)] = (flip, lo, hi, len(pending), float(np.max(np.diff(marks))))
    return out


def summary(flips):
    """The figures in ps: mean, spread and each direction's mean over the pairs, and the widest
    bracket."""
    values = {key: flip[0] * 1e12 for key, flip in flips.items()}
    every = np.array(list(values.values()))
    out = {"aperture_ps": float(every.mean()), "aperture_spread_ps": float(every.max() - every.min())}
    for direction in DIRECTIONS:
        out[f"aperture_{direction}_ps"] = float(np.mean([v for (k, d), v in values.items() if d == direction]))
    out["aperture_bracket_ps"] = max(gap * 1e12 for *_, gap in flips.values())
    out["aperture_unresolved"] = sum(f[3] for f in flips.values())
    for (k, direction), v in sorted(values.items()):
        out[f"aperture_p{k}_{direction}_ps"] = v
    return out


# ---------------------------------------------------------------- the deck


def schedule(targets, tck0, delays, condition=False, first_cycle=1):
    """Each pair's crossings, {pair: [(cycle, direction, planned_time, offset)]}, and the last cycle
    used.

    targets: {(pair, direction): [offsets from ck, s]}; tck0: ck's crossing at cycle 0 (cycle c at
    tck0 + c T_REF); delays: {(pair, direction): measured less planned crossing, s}. A pair's
    crossings alternate in direction; where one direction's list runs out first, a FILLER
    crossing turns the pair round. Pair k's lists are rotated by k positions so that the pairs sit
    at different offsets in a cycle. With condition, every target crossing follows a FILLER
    crossing the other way in the cycle before, so that each latch enters every target decision
    holding the order before the crossing (its stored decision moves the flip, see
    measure_aperture)."""
    plan, last = {}, first_cycle
    for k, _ in PAIRS:
        queues = {}
        for direction in DIRECTIONS:
            q = list(targets.get((k, direction), []))
            r = (k * max(1, len(q) // len(PAIRS))) % len(q) if q and ROTATE else 0
            queues[direction] = q[r:] + q[:r]
        if not queues["rise"] and not queues["fall"]:
            raise ApertureError(f"pair {k}: nothing to place")
        rows, cycle = [], first_cycle
        if condition:
            order = [d for d in DIRECTIONS if queues[d]]
            due = OTHER[order[0]]               # the direction the pair's next crossing takes
            for d in order:
                for offset in queues[d]:
                    if due == d:                # turn round first
                        rows.append((cycle, d, FILLER))
                        cycle, due = cycle + 1, OTHER[d]
                    rows += [(cycle, OTHER[d], FILLER), (cycle + 1, d, offset)]
                    cycle += 2
        else:
            direction = "rise" if (len(queues["rise"]) > len(queues["fall"]) or
                                   (len(queues["rise"]) == len(queues["fall"]) and k % 2 == 0)) else "fall"
            while queues["rise"] or queues["fall"]:
                offset = queues[direction].pop(0) if queues[direction] else FILLER
                rows.append((cycle, direction, offset))
                direction = "fall" if direction == "rise" else "rise"
                cycle += 1
        plan[k] = [(c, d, tck0 + c * T_REF + x - delays.get((k, d), DRIVE_GUESS), x) for c, d, x in rows]
        last = max(last, rows[-1][0])
    return plan, last


def sources(plan, vdd):
    """The driver inputs xa[k], xa[k+6] as PWL sources: a rise of the pair (ls[k] up, ls[k+6] down)
    is xa[k] falling and xa[k+6] rising, each ramp XA_EDGE long and centred on the planned time."""
    lines = []
    for k, j in PAIRS:
        rows = plan[k]
        up = rows[0][1] == "rise"                 # ls[k] starts low before a rise
        xa_k = vdd if up else 0.0
        pts_k, pts_j = [(0.0, xa_k)], [(0.0, vdd - xa_k)]
        for _, direction, t, _ in rows:
            new_k = 0.0 if direction == "rise" else vdd
            if new_k == pts_k[-1][1]:
                raise ApertureError(f"pair {k}: two crossings the same way")
            for pts, new in ((pts_k, new_k), (pts_j, vdd - new_k)):
                pts += [(t - XA_EDGE / 2, pts[-1][1]), (t + XA_EDGE / 2, new)]
        for name, pts in ((f"xa{k}", pts_k), (f"xa{j}", pts_j)):
            if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
                raise ApertureError(f"{name}: crossings planned too close together")
            body = " ".join(f"{t:.12e} {v:g}" for t, v in pts)
            lines.append(f"V{name} {name} 0 PWL({body})")
    return lines


def write_deck(folder, name, header, netlist, kit, plan, last, vdd, options):
    """The deck: the corner's header, signoff's cells, the pc level, the kit cells, the fixed body
    (benches/aperture.sp), the driver inputs, the loop's simulator options and the record."""
    t_stop = T_FIRST + (last + 1.5) * T_REF      # the last decision is read before the next ck rise
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([
        "* bamtune aperture deck: the phase converter's decision instant (model/aperture.py)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog/pc.sp"}"',
        f'.include "{kit}"',
        f".param tref={T_REF:.6e}",
        (ROOT / "benches/aperture.sp").read_text(),
        "* ---- the driver inputs: the pair crossings ----",
        *sources(plan, vdd),
        options,
        f".tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",          # 12 digits repeat a time point near 200 ns
        "run",
        "rusage all",
        f"wrdata {name}.dat " + " ".join(vectors()),
        ".endc",
        ".end",
    ]) + "\n")
    return deck


MAX_STEP = 50e-12     # largest time step, between the edges
# The conditioned passes run tighter than the loop's options (reltol 3e-3, which the bracketing
# passes use): with those, ck's crossing wanders 6 ps peak to peak from cycle to cycle and a pair's
# decisions flip back and forth over 3 ps about the instant; at reltol 1e-4 and trtol 1 both
# crossings repeat within 0.3 ps.
FINE_OPTIONS = ".options method=trap klu reltol=1e-4 trtol=1 abstol=1e-10"   # abstol: 1 pA stalled a step at a
                                                                           # source corner (timestep too small)


# ---------------------------------------------------------------- the measurement


def brackets(flips):
    return {key: (f[1], f[2]) for key, f in flips.items()}


def refine_targets(bounds, step, ends=False):
    """Offsets evenly spaced at most `step` apart strictly inside each bracket (with ends, from its
    low end to its high end), at least its middle."""
    out = {}
    for key, (lo, hi) in bounds.items():
        n = max(2, int(np.ceil((hi - lo) / step - 1e-9)))      # even spacing, at most step
        inner = list(lo + (hi - lo) * np.arange(n + 1) / n)
        out[key] = inner if ends else inner[1:-1]
    return out


def driver_delays(decisions, planned):
    """{(pair, direction): mean of measured less planned crossing time} over the crossings placed
    near ck (not the FILLER ones: ck's edge moves a crossing near it by some tenths of a ps).
    planned: {(pair, cycle, direction): (planned time, planned offset)}."""
    gaps, found = {}, 0
    for d in decisions:
        key = (d.pair, d.cycle, d.direction)
        if key not in planned:
            continue                          # a pair past its last planned crossing
        found += 1
        t, offset = planned[key]
        if offset != FILLER:
            gaps.setdefault((d.pair, d.direction), []).append(d.t_cross - t)
    if found != len(planned):
        raise ApertureError(f"{found} crossings found, {len(planned)} planned")
    return {key: float(np.mean(v)) for key, v in gaps.items()}


def ck_phase(tck, tolerance):
    """ck's crossing at cycle 0 from a record's ck rises, which must repeat every T_REF within
    tolerance."""
    phase = tck - np.arange(tck.size) * T_REF
    if np.ptp(phase) > 2 * tolerance:
        raise ApertureError(f"ck's crossings wander {np.ptp(phase) * 1e12:.2f} ps from cycle to cycle, over "
                            f"{2 * tolerance * 1e12:g} ps")
    return float(np.mean(phase))


def one_pass(folder, name, header, netlist, kit, targets, tck0, delays, vdd, condition=False):
    plan, last = schedule(targets, tck0, delays, condition)
    deck = write_deck(folder, name, header, netlist, kit, plan, last, vdd,
                      run.SPICE_OPTIONS if name.endswith("coarse") else FINE_OPTIONS)
    run.run_ngspice(deck, Path(folder) / f"{name}.log")
    decisions, tck, tfref = read_record(Path(folder) / f"{name}.dat", vdd)
    if tck.size != last + 2:
        raise ApertureError(f"{name}: {tck.size} ck rises, {last + 2} expected")
    planned = {(k, c, d): (t, x) for k, rows in plan.items() for c, d, t, x in rows}
    found = driver_delays(decisions, planned)
    decisions = [d for d in decisions if (d.pair, d.cycle, d.direction) in planned]
    return decisions, tck, tfref, {**delays, **found}


def measure_aperture(folder, header, netlist, vdd):
    """The decision instant at the corner of header (kit models, .temp, .param vdd) with the cells
    of netlist, at supply vdd, decks and records in folder; the figures of summary() with cpu_s and
    ck's delay from fref."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ApertureError(f"no file {path}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    kit = run.kit_cells(folder / "kit_cells.sp")
    targets = {(k, d): list(COARSE) for k, _ in PAIRS for d in DIRECTIONS}
    decisions, tck, tfref, delays = one_pass(folder, "aperture_coarse", header, netlist, kit, targets,
                                             T_FIRST + CK_GUESS, {}, vdd)
    tck0 = ck_phase(tck, 10e-12)
    ck_delay = [tc - tfref[tfref < tc][-1] for tc in tck if np.any(tfref < tc)]
    if len(ck_delay) != tck.size:
        raise ApertureError("a ck rise with no reference rise before it")
    # the uncontrolled passes bracket each flip; the controlled ones read it (PASSES)
    flips, final = flip_points(decisions), []
    for name, step, condition in PASSES:
        bounds = brackets(flip_points(final) if final else flips)
        if not final:
            m = HYSTERESIS + (COARSE_NOISE if name == PASSES[0][0] else 0.0)
            bounds = {key: (lo - m, hi + m) for key, (lo, hi) in bounds.items()}
        targets = refine_targets(bounds, step, ends=not final)
        more, tck, _, delays = one_pass(folder, f"aperture_{name}", header, netlist, kit, targets, tck0,
                                        delays, vdd, condition)
        tck0 = ck_phase(tck, 1e-12)      # this pass's tighter options move ck by some ps
        decisions += more
        if condition:
            final += more
        else:
            flips = flip_points(more)
    flips = flip_points(final)
    figures = summary(flips)
    lines = summary(flip_points([replace(d, offset=d.line_offset) for d in final]))
    figures["aperture_line_ps"] = lines["aperture_ps"]
    figures["stage_delay_ps"] = figures["aperture_ps"] - lines["aperture_ps"]   # in this deck
    if figures["aperture_bracket_ps"] > RESOLUTION * 1e12:
        raise ApertureError(f"a bracket of {figures['aperture_bracket_ps']:.3f} ps is left, over "
                            f"{RESOLUTION * 1e12:g} ps")
    after = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(b.ru_utime + b.ru_stime - a.ru_utime - a.ru_stime for a, b in zip(before, after))
    figures["ck_after_fref_ps"] = float(np.mean(ck_delay)) * 1e12
    figures["decisions"] = len(decisions)
    figures["cpu_s"] = cpu
    rows = [(d.pair, d.direction, d.cycle, d.offset * 1e12, d.note or int(d.new)) for d in decisions]
    with open(folder / "aperture_decisions.txt", "w") as out:
        out.write("# pair direction ck_rise offset_ps new_order (1 new, 0 old, unresolved or split)\n")
        out.writelines(f"{k} {d} {c} {o:.4f} {n}\n" for k, d, c, o, n in rows)
    return figures


def measure(folder, header, netlist, vdd):
    """The loop bench's entry: figures of measure_aperture, aperture_ps among them."""
    vdd = float(vdd)
    if not np.isfinite(vdd) or not 1.0 < vdd < 2.5:
        raise ApertureError(f"vdd {vdd} is not a supply of this kit's 1.8 V devices")
    return measure_aperture(folder, header, netlist, vdd)


def main(argv):
    if len(argv) != 5:
        print("usage: model/aperture.py HEADER NETLIST VDD FOLDER", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[4], Path(argv[1]).resolve(), Path(argv[2]).resolve(), argv[3])
    except (ValueError, run.BenchError) as failure:
        print(f"aperture failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
