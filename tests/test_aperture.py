# ---------------------------------------------------------------------------------------------
# test_aperture: the decision instant's reader (model/aperture.py)
# ---------------------------------------------------------------------------------------------
"""Synthetic records as the aperture deck writes them: ck edges, the twelve lines crossing in
pairs at known offsets, their isolating stages' outputs a known delay later, and latches that
decide at a known instant after ck where those outputs cross. A 2 ns period keeps them small. No
ngspice."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import aperture  # noqa: E402

VDD = 1.8
T = 2e-9                      # the synthetic records' period
TCK0 = 2.4e-9                 # ck's vdd/2 crossing at cycle 0
STAGE = 30e-12                # the isolating stages' delay in the synthetic records
EDGE = 40e-12                 # synthetic edges, 0 to 100 %
GRID = np.arange(-10e-12, 91e-12, 1e-12) + 0.3e-12    # offsets 1 ps apart, off the instants


def ramp(t, t_mid, up):
    """0 to VDD (up) or VDD to 0 over EDGE, centred on t_mid."""
    x = np.clip((t - t_mid) / EDGE + 0.5, 0.0, 1.0)
    return VDD * (x if up else 1.0 - x)


def record(path, instant=40e-12, offsets=None, invert=(), split=(), swap_lines=False, drop=None,
           garble=False, stage=STAGE):
    """A record in which every pair of the latches' inputs crosses in alternate directions at
    `offsets` from ck (cycle 1 on), their lines `stage` earlier; the latches see the new order when
    their inputs cross before ck + instant. invert: (pair, cycle) whose decision is inverted;
    split: (pair, cycle) where both latches read high."""
    offsets = GRID if offsets is None else np.asarray(offsets)
    n = 2 * len(offsets) + 1       # each offset in both directions, one after the other
    t = np.arange(0, TCK0 + (n + 0.6) * T, 5e-12)     # the crossings fall mid-ramp: linear between points
    ck = np.zeros_like(t)
    for c in range(n + 1):
        ck = np.maximum(ck, np.minimum(ramp(t, TCK0 + c * T, True), ramp(t, TCK0 + c * T + T / 2, False)))
    lines = np.zeros((12, t.size))
    pl = np.zeros((12, t.size))
    for k in range(6):
        state = k % 2 == 1          # ls[k] high before the first crossing for odd pairs
        hi_k = np.full(t.size, VDD if state else 0.0)
        q = np.full(t.size, VDD if state else 0.0)
        for c in range(1, n):
            x = offsets[((c - 1) // 2 + 7 * k) % len(offsets)]
            tx = TCK0 + c * T + x - stage
            up = not state
            seg = t >= tx - EDGE
            hi_k[seg] = ramp(t[seg], tx, up)
            new = x < instant
            decided = up if new else state
            if (k, c) in invert:
                decided = not decided
            q[t >= TCK0 + c * T + instant + 30e-12] = VDD if decided else 0.0
            state = up
        lines[k], lines[k + 6] = hi_k, VDD - hi_k
        pl[k], pl[k + 6] = q, VDD - q
        for kk, c in split:
            if kk == k:
                w = (t >= TCK0 + c * T + instant + 30e-12) & (t < TCK0 + (c + 1) * T)
                pl[k + 6][w] = pl[k][w]
    if swap_lines:
        lines[[0, 6]] = lines[[6, 0]]
    cols = {"v(fref)": ck, "v(xpc.ck)": ck}
    cols.update({f"v(ls{k})": lines[k] for k in range(12)})
    cols.update({f"v(pl{k})": pl[k] for k in range(12)})
    shift = int(round(stage / 5e-12))            # the stage's delay on the 5 ps grid
    for k in range(12):
        late = np.concatenate([np.full(shift, lines[k][0]), lines[k][:lines[k].size - shift]])
        cols[f"v(xpc.bl{k})"] = VDD - late
    names = aperture.vectors()
    if drop:
        names = [x for x in names if x != drop]
    data = np.column_stack([t, *[cols[x] for x in names]])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time", *names]), comments="")
    if garble:
        text = Path(path).read_text().split("\n")
        text.insert(len(text) // 2, "1.0e-9 nan-garbage")
        Path(path).write_text("\n".join(text))
    return path


def instant_of(path, frame="inputs"):
    decisions, _, _ = aperture.read_record(path, VDD, period=T)
    if frame == "lines":
        decisions = [aperture.replace(d, offset=d.line_offset) for d in decisions]
    return aperture.summary(aperture.flip_points(decisions))


def test_known_instant(tmp_path):
    got = instant_of(record(tmp_path / "r.dat", 40e-12))
    assert abs(got["aperture_ps"] - 40.0) < 0.5
    assert got["aperture_spread_ps"] < 1.0
    assert got["aperture_bracket_ps"] <= 1.0 + 1e-6


def test_lines_frame_is_the_stage_earlier(tmp_path):
    # the lines cross 30 ps before the latches' inputs: the instant in their frame is 30 ps less
    got = instant_of(record(tmp_path / "r.dat", 40e-12), frame="lines")
    assert abs(got["aperture_ps"] - 10.0) < 0.5
    got = instant_of(record(tmp_path / "r.dat", 40e-12, stage=60e-12), frame="lines")
    assert abs(got["aperture_ps"] + 20.0) < 0.5
    assert abs(instant_of(tmp_path / "r.dat")["aperture_ps"] - 40.0) < 0.5


def test_doubled_instant_reads_double(tmp_path):
    got = instant_of(record(tmp_path / "r.dat", 80e-12))
    assert abs(got["aperture_ps"] - 80.0) < 0.5


def test_negative_instant(tmp_path):
    got = instant_of(record(tmp_path / "r.dat", -12e-12, offsets=np.arange(-40e-12, 41e-12, 1e-12) + 0.3e-12))
    assert abs(got["aperture_ps"] + 12.0) < 0.5


def test_inverted_decisions_fail(tmp_path):
    offsets = GRID
    every = {(k, c) for k in range(6) for c in range(1, 2 * len(offsets) + 1)}
    with pytest.raises(aperture.ApertureError, match="swapped edge or sign"):
        instant_of(record(tmp_path / "r.dat", 40e-12, invert=every))


def test_swapped_lines_fail(tmp_path):
    with pytest.raises(ValueError):
        instant_of(record(tmp_path / "r.dat", 40e-12, swap_lines=True))


def test_two_flips_fail(tmp_path):
    # pair 2's decision inverted at one offset well past the instant: new, old, new, old
    offsets = GRID
    c = next(c for c in range(1, 2 * len(offsets) + 1) if abs(offsets[((c - 1) // 2 + 14) % len(offsets)] - 85.3e-12) < 1e-13)
    with pytest.raises(aperture.ApertureError, match="flips 3 times"):
        instant_of(record(tmp_path / "r.dat", 40e-12, invert={(2, c)}))


def test_no_flip_fails(tmp_path):
    with pytest.raises(aperture.ApertureError, match="no flip"):
        instant_of(record(tmp_path / "r.dat", 300e-12, offsets=np.arange(-10e-12, 91e-12, 5e-12)))


def test_disagreeing_latches_fail(tmp_path):
    offsets = GRID
    c = next(c for c in range(1, 2 * len(offsets) + 1) if abs(offsets[((c - 1) // 2 + 21) % len(offsets)] - 0.3e-12) < 1e-13)
    with pytest.raises(aperture.ApertureError, match="not complementary"):
        instant_of(record(tmp_path / "r.dat", 40e-12, split={(3, c)}))


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError):
        instant_of(record(tmp_path / "r.dat", 40e-12, drop="v(pl7)"))


def test_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        instant_of(record(tmp_path / "r.dat", 40e-12, garble=True))


def test_missing_record_fails(tmp_path):
    with pytest.raises(aperture.ApertureError, match="no decision record"):
        aperture.read_record(tmp_path / "none.dat", VDD, period=T)


def test_empty_record_fails(tmp_path):
    (tmp_path / "r.dat").write_text("")
    with pytest.raises(ValueError):
        aperture.read_record(tmp_path / "r.dat", VDD, period=T)


def test_conditioned_schedule_alternates():
    targets = {(k, d): [-30e-12, -29e-12] for k in range(6) for d in aperture.DIRECTIONS}
    plan, last = aperture.schedule(targets, TCK0, {}, condition=True)
    T = aperture.T_REF                        # the deck's own period
    for k, rows in plan.items():
        dirs = [d for _, d, _, _ in rows]
        assert all(a != b for a, b in zip(dirs, dirs[1:]))
        cycles = [c for c, _, _, _ in rows]
        assert cycles == list(range(cycles[0], cycles[0] + len(rows)))
        assert sorted(x for _, d, _, x in rows if x != aperture.FILLER) == sorted([-30e-12, -29e-12] * 2)
        # every target crossing follows a FILLER crossing the other way in the cycle before
        for i, (c, d, t, x) in enumerate(rows):
            assert abs(t - (TCK0 + c * T) - x + aperture.DRIVE_GUESS) < 1e-18
            if x != aperture.FILLER:
                assert i > 0 and rows[i - 1][3] == aperture.FILLER and rows[i - 1][1] != d
        assert last >= cycles[-1]

