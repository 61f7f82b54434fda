# ---------------------------------------------------------------------------------------------
# ngspice_cpu.py: a deck's core-minutes, printed from inside its ngspice
# ---------------------------------------------------------------------------------------------
"""Run from a deck's .control as `shell python3 $ROOT/benches/ngspice_cpu.py`: finds the nearest
ancestor process named ngspice and prints its user and system time as `cpu_min = X` (design
review T5). ngspice expands every $ in a control line, so the deck cannot read its own /proc entry;
it exits non-zero, printing nothing, where no ngspice is found above it."""
import os
import sys


def stat(pid):
    """(command name, parent pid, user + system ticks) of a process."""
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat(pid)
        if name == "ngspice":
            print(f"cpu_min = {ticks / os.sysconf('SC_CLK_TCK') / 60:.4f}", flush=True)
            return 0
        pid = parent
    print("ngspice_cpu: no ngspice above this process", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
