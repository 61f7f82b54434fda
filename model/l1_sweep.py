#!/usr/bin/env python3
"""L1 sweep of bamtune's phase detection (design review, finding L1).

Runs benches/l1_sweep.sp (edge_det, counter and pc on transistors, fref swept across an ls0 edge in
2 ps steps) in ngspice, one thread, reads the record the deck prints for every reference cycle
(tcheck, cnt, pl at fref falling), decodes it as "bamtune design notes" says and checks that the variable
phase never moves by more than one phase step away from its expected advance.

Decode ("bamtune design notes", "Timing at the analog-logic boundary"):
    m     = popcount(pl[5:1])          if tcheck = 1
          = 6 + popcount(pl[11:7])     if tcheck = 0
    Phi_V = 12 (cnt - 2) + m + 1/2     modulo 768 (phase steps of T/12)
    dPhi  = Phi_V[n] - Phi_V[n-1]      expected 12 fph/ffr = 12 FCW plus the sweep's drift

Prints l1_max_jump_steps = X (largest |dPhi - expected|, phase steps) and l1_cycles = N (number of
dPhi checked) and exits non-zero when X > 1, when a record is missing or garbled, when a run fails,
or when the sweep did not take the decision across the edge (tcheck must change inside the run).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

MOD = 768            # 12 steps x 64 counts
NFIELD = 19          # tcheck, cnt0..cnt5, pl0..pl11
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = os.path.join(ROOT, "benches", "l1_sweep.sp")
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"   # ngspice expands $PDK_ROOT
CORNERS = {  # kit section, vdd, temperature (signoff/bamtune.limits.toml corners)
    "tt": ("tt", 1.8, 27),
    "ss": ("ss", 1.71, 125),
    "ff": ("ff", 1.89, -40),
}


class L1Error(Exception):
    """A run, a record or the sweep itself is unusable: the check fails."""


# ---------------------------------------------------------------- records and decode
def parse_output(text):
    """Records and run constants from the deck's printout.

    Returns (records, consts): records is a list of (n, t_r, t_l0, [19 voltages]);
    consts holds vdd, fph and ffr. Raises L1Error on anything missing or malformed."""
    records = []
    consts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("l1rec"):
            parts = line.split()
            if len(parts) != 4 + NFIELD:
                raise L1Error(f"record with {len(parts) - 1} fields, expected {3 + NFIELD}: {line!r}")
            try:
                n = int(parts[1])
                vals = [float(p) for p in parts[2:]]
            except ValueError as exc:
                raise L1Error(f"unreadable record {line!r}") from exc
            records.append((n, vals[0], vals[1], vals[2:]))
        else:
            m = re.match(r"l1_(vdd|fph|ffr)\s*=\s*(\S+)", line)
            if m:
                consts[m.group(1)] = float(m.group(2))
            elif line == "l1done":
                done = True
    if not done:
        raise L1Error("the deck did not finish (no l1done)")
    for key in ("vdd", "fph", "ffr"):
        if key not in consts:
            raise L1Error(f"the deck did not print l1_{key}")
    if not records:
        raise L1Error("no records")
    nums = [r[0] for r in records]
    if nums != list(range(nums[0], nums[0] + len(nums))):
        raise L1Error(f"records out of order or missing: {nums}")
    return records, consts


def to_bits(volts, vdd):
    """Logic levels of one record's 19 voltages; a level between 20 % and 80 % of vdd is garbled."""
    if len(volts) != NFIELD:
        raise L1Error(f"record has {len(volts)} levels, expected {NFIELD}")
    bits = []
    for i, v in enumerate(volts):
        if v != v or 0.2 * vdd < v < 0.8 * vdd:   # NaN or mid-rail
            raise L1Error(f"level {i} at {v} V is not a clean logic level (vdd {vdd} V)")
        bits.append(1 if v > 0.5 * vdd else 0)
    return bits


def decode(bits):
    """(tcheck, cnt, m, Phi_V) from one record's bits [tcheck, cnt0..5, pl0..11]."""
    if len(bits) != NFIELD or any(b not in (0, 1) for b in bits):
        raise L1Error(f"bad bit record {bits}")
    tcheck = bits[0]
    cnt = sum(b << k for k, b in enumerate(bits[1:7]))
    pl = bits[7:19]
    if tcheck:
        m = sum(pl[1:6])
    else:
        m = 6 + sum(pl[7:12])
    phi = (12 * (cnt - 2) + m + 0.5) % MOD
    return tcheck, cnt, m, phi


def jumps(phis, expected):
    """Signed error of each advance dPhi against expected, in phase steps, unwrapped mod 768."""
    if len(phis) < 2:
        raise L1Error("fewer than two records: no advance to check")
    out = []
    for a, b in zip(phis, phis[1:]):
        err = ((b - a - expected + MOD / 2) % MOD) - MOD / 2
        out.append(err)
    return out


def check_sweep(tchecks):
    """The sweep must take tcheck's decision across the edge at least once."""
    if len(set(tchecks)) < 2:
        raise L1Error(f"tcheck never changed ({tchecks[0]} throughout): the sweep missed the edge")


def analyse(text, warmup=1, label="run"):
    """Decode one run's printout; returns a dict of figures. Raises L1Error."""
    records, consts = parse_output(text)
    vdd, fph, ffr = consts["vdd"], consts["fph"], consts["ffr"]
    records = [r for r in records if r[0] >= warmup]
    expected = 12.0 * fph / ffr
    rows = []
    for n, t_r, t_l0, volts in records:
        tcheck, cnt, m, phi = decode(to_bits(volts, vdd))
        f = ((t_r - t_l0) * fph) % 1.0
        rows.append((n, f, tcheck, cnt, m, phi))
    check_sweep([r[2] for r in rows])
    errs = jumps([r[5] for r in rows], expected)
    return {
        "label": label, "rows": rows, "errors": errs, "expected": expected,
        "max_jump": max(abs(e) for e in errs), "cycles": len(errs),
    }


# ---------------------------------------------------------------- running the deck
def make_deck(text, corner, edge, fph=None, ncyc=None, tofs=None, spc=None, dstep=None):
    """The bench deck with the corner header, the edge and optional sweep parameters set."""
    sec, vdd, temp = CORNERS[corner]
    out = []
    seen = set()
    for line in text.splitlines():
        if line.startswith(".lib ") and "sky130.lib.spice" in line:
            line = f".lib {KIT_LIB} {sec}"
            seen.add("lib")
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
            seen.add("vdd")
        elif line.startswith(".temp "):
            line = f".temp {temp}"
            seen.add("temp")
        elif line.startswith(".param fph="):
            line = re.sub(r"edge=\S+", f"edge={edge}", line)
            if fph is not None:
                line = re.sub(r"fph=\S+", f"fph={fph}", line)
            if ncyc is not None:
                line = re.sub(r"ncyc=\S+", f"ncyc={ncyc}", line)
            if tofs is not None:
                line = re.sub(r"tofs=\S+", f"tofs={tofs}", line)
            if spc is not None:
                line = re.sub(r"spc=\S+", f"spc={spc}", line)
            if dstep is not None:
                line = re.sub(r"dstep=\S+", f"dstep={dstep}", line)
            seen.add("param")
        elif line.startswith(".include "):
            path = line.split(None, 1)[1].strip()
            if not os.path.isabs(path):
                line = ".include " + os.path.normpath(os.path.join(os.path.dirname(DECK), path))
        out.append(line)
    missing = {"lib", "vdd", "temp", "param"} - seen
    if missing:
        raise L1Error(f"deck lacks its {sorted(missing)} line(s)")
    return "\n".join(out) + "\n"


def run_deck(deck_text, workdir, ngspice="ngspice"):
    """Run one deck in ngspice -b, one thread; returns its printout. Raises L1Error on failure."""
    path = os.path.join(workdir, "l1_sweep.sp")
    with open(path, "w") as fh:
        fh.write(deck_text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([ngspice, "-b", path], cwd=workdir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, "ngspice.log"), "w") as fh:
        fh.write(proc.stdout)
    if proc.returncode != 0:
        raise L1Error(f"ngspice exited {proc.returncode} (log {workdir}/ngspice.log)")
    return proc.stdout


def report(res):
    print(f"# {res['label']}: expected advance {res['expected']:.4f} steps a reference cycle")
    print("#   n      f   tcheck cnt  m   Phi_V   dPhi-expected")
    errs = [None] + res["errors"]
    for row, e in zip(res["rows"], errs):
        n, f, tc, cnt, m, phi = row
        es = "" if e is None else f"{e:+.4f}"
        print(f"# {n:3d} {f:7.4f}  {tc:d}   {cnt:3d} {m:2d} {phi:7.1f}   {es}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--edge", choices=["rise", "fall", "both"], default="both")
    ap.add_argument("--fph", help="phase frequency in Hz (a multiple of 50 MHz)")
    ap.add_argument("--ncyc", help="reference cycles a run")
    ap.add_argument("--tofs", help="fref's first rise before the ls0 edge at the nodes, e.g. 245p")
    ap.add_argument("--spc", help="largest time step T/spc (deck default 200)")
    ap.add_argument("--dstep", help="fref's drift a reference cycle (deck default 2p; a coarse\n"
                    "sweep to find where the samplers decide uses e.g. 20p)")
    ap.add_argument("--jobs", type=int, default=1, choices=[1, 2])
    ap.add_argument("--from-log", nargs="+", metavar="LOG",
                    help="decode saved ngspice printouts instead of running")
    ap.add_argument("--keep", action="store_true", help="keep the run directories")
    args = ap.parse_args(argv)

    texts = []
    try:
        if args.from_log:
            for p in args.from_log:
                with open(p) as fh:
                    texts.append((p, fh.read()))
        else:
            with open(DECK) as fh:
                base = fh.read()
            edges = ["rise", "fall"] if args.edge == "both" else [args.edge]
            decks = [(e, make_deck(base, args.corner, 0 if e == "rise" else 1,
                                   args.fph, args.ncyc, args.tofs, args.spc, args.dstep)) for e in edges]
            dirs = [tempfile.mkdtemp(prefix=f"l1_{args.corner}_{e}_") for e, _ in decks]
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                outs = list(pool.map(lambda a: run_deck(a[0][1], a[1]), zip(decks, dirs)))
            texts = [(f"{args.corner} {e} (fph {args.fph or 'deck'}, T/{args.spc or 'deck'} steps, "
                      f"drift {args.dstep or 'deck'} a cycle)", o)
                     for (e, _), o in zip(decks, outs)]
            if args.keep:
                print("# run directories: " + " ".join(dirs))
        results = [analyse(t, label=lab) for lab, t in texts]
    except (L1Error, OSError) as exc:
        print(f"l1_sweep: FAIL: {exc}")
        print("l1_max_jump_steps = nan")
        print("l1_cycles = 0")
        return 2
    for res in results:
        report(res)
    worst = max(r["max_jump"] for r in results)
    cycles = sum(r["cycles"] for r in results)
    print(f"l1_max_jump_steps = {worst:.4f}")
    print(f"l1_cycles = {cycles}")
    if worst > 1.0:
        print("l1_sweep: FAIL: a jump of more than one phase step")
        return 1
    print("l1_sweep: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
