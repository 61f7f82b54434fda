# ---------------------------------------------------------------------------------------------
# cpu: a bench's core-minutes, printed and read back
# ---------------------------------------------------------------------------------------------
"""The core-minute account (design review T5).

A bench prints cpu_min, its own CPU time and that of every child it has waited for (ngspice,
Icarus, make and the Python scripts they start), in minutes: a figure with no row. A child that
was never waited for is not in it, so every bench runs its simulators to their end.

    cpu_min = (user + system time of the bench's process and its waited-for children) / 60

read() takes one run's log and returns its cpu_min; total() sums the runs of a bench. A log
without the figure, with it twice, or with a value that is not a number >= 0 raises.
"""
import math
import re
import resource
import sys

NAME = "cpu_min"
_LINE = re.compile(rf"^\s*{NAME}\s*=\s*(\S+)\s*$", re.M)
_ANY = re.compile(rf"^\s*{NAME}\b.*$", re.M)


class CpuError(ValueError):
    """A log whose core-minutes cannot be read."""


def core_minutes():
    """CPU time, in minutes, of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60.0


def report(stream=None):
    """Print the figure line `cpu_min = X` (three decimals) and return X."""
    minutes = core_minutes()
    out = stream or sys.stdout
    print(f"{NAME} = {minutes:.3f}", file=out)
    out.flush()
    return minutes


def read(text, where="the log"):
    """The one cpu_min of a run's log."""
    lines = _ANY.findall(text)
    if not lines:
        raise CpuError(f"no {NAME} in {where}")
    if len(lines) > 1:
        raise CpuError(f"{len(lines)} {NAME} lines in {where}")
    m = _LINE.match(lines[0])
    if not m:
        raise CpuError(f"unparsed {NAME} line in {where}: {lines[0].strip()!r}")
    try:
        value = float(m.group(1))
    except ValueError:
        raise CpuError(f"{NAME} is not a number in {where}: {m.group(1)!r}") from None
    if not math.isfinite(value) or value < 0:
        raise CpuError(f"{NAME} = {value} in {where}: not a finite time")
    return value


def total(logs):
    """Sum of cpu_min over runs: logs maps a run's name to its log text; at least one run."""
    if not logs:
        raise CpuError("no runs to sum")
    return sum(read(text, name) for name, text in logs.items())
