#!/usr/bin/env python3
"""Writes the loop's two bench bodies, whose bus lines are too long to keep by hand.

    python3 benches/gen_loop.py > benches/loop.sp
    python3 benches/gen_loop.py curve > benches/loop_curve.sp
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from run import LOOP_VECTORS  # noqa: E402  (the vectors that the loop's figures read)
from agreement import CURVE_VECTORS  # noqa: E402  (the vectors that the model's curve reads)

UNARY, BINARY, FINE, PL, CNT = 7, 3, 8, 12, 6


def bus(name, width, prefix="", msb_first=False):
    bits = range(width - 1, -1, -1) if msb_first else range(width)
    return " ".join(f"{prefix}{name}{bit}" for bit in bits)


def code_names():
    return " ".join([bus("u", UNARY), bus("cb", BINARY), bus("fine", FINE)]).split()


def stage():
    """Supplies, the reference, the enable, the IP and its ADC load: the same in both bodies."""
    analog_ports = " ".join(["vdd vss en fref", *code_names(), bus("cnt", CNT), bus("pl", PL), "tcheck clk_adc"])
    return f"""* ---- supplies: vdd feeds the IP, vdig the logic's output drivers and the reference buffer ----
Vdd vdd 0 {{vdd}}
Vdig vdig 0 {{vdd}}
Vss vss 0 0

* ---- reference: 50 MHz from a real source through a kit buffer ----
Vref fref_src 0 PULSE(0 {{vdd}} 2n 150p 150p 9.85n 20n)
Xfrefbuf fref_src vss vss vdig vdig fref sky130_fd_sc_hd__buf_4
Cw_fref fref vss 20f $ wire estimate: the reference line across the phase converter

* ---- enable from a kit tie cell ----
Xtie vss vss vdig vdig en en_lo sky130_fd_sc_hd__conb_1

* ---- the IP ----
Xdut {analog_ports} bamtune_analog
Cadc clk_adc vss 300f $ the ADC clock pin and its wire, the load the outbuf is specified into
"""


def drivers():
    lines = ["* ---- the logic's code drivers: each code bit leaves a logic register through its output",
             "* resistance (about 2 kohm, that of a sky130_fd_sc_hd__buf_1 pull-up), with the register's",
             "* 60 ps edges. The 18 lines switch a few times a microsecond, so a resistor stands for each",
             "* driver cell here and keeps some 70 transistors out of the loop's matrix. ----"]
    return "\n".join(lines + [f"Rd_{name} q_{name} {name} 2k" for name in code_names()]) + "\n"


def record(vectors, data):
    return f"""
* ---- start: a kick on ring node p0, named as the dco level calls it (an .ic on a node inside the
* ring's own subcircuit is ignored by ngspice: design review R9) ----
.ic v(xdut.xdco.p0)=0

* ---- the record: the samplers' driven clock (pc's ck) is their instant, where the loop reads the phase ----
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {vectors}
run
rusage all
wrdata {data} {vectors}
.endc
"""


def loop_body():
    # d_cosim vectors list the most significant bit first: din = {fref, tcheck, pl[11:0], cnt[5:0]}
    # (fref here is the logic's clock, lclk),
    # dout = {pre, lol, lock, fine[7:0], u[6:0], cb[2:0]}; pre marks the preset.
    data = " ".join(["tcheck", bus("pl", PL, msb_first=True), bus("cnt", CNT, msb_first=True)])
    d_data = " ".join(f"d_{n}" for n in data.split())
    d_din = "d_fref " + d_data
    dout = " ".join(["pre lol lock", bus("fine", FINE, msb_first=True), bus("u", UNARY, msb_first=True),
                     bus("cb", BINARY, msb_first=True)])
    d_dout = " ".join(f"d_{n}" for n in dout.split())
    q_dout = " ".join(f"q_{n}" for n in dout.split())
    return f"""* bamtune loop bench body: the whole loop on transistors, the logic co-simulated in Icarus.
* Written by benches/gen_loop.py; edit that, not this. model/run.py puts the corner's header (kit
* models, .temp, .param vdd), the cells' netlist, the analog level and the kit driver cells above
* it, and below it an .ic on each code line at the start word's codes (the DC operating point with
* the preset codes, design review R3), the simulator options and .tran, and compiles
* bamtune_cosim.vvp into the run folder.
*
* Time step (model/run.py): trap with ngspice's local-error control and at most 33 ps, 50 steps an
* output period at 600 MHz; a 60 ps step pulled the ring's period onto whole numbers of steps
* ("Design failures"). The fit run uses the same settings at 25 ps (50 a period at 800 MHz).
* The logic's outputs leave d_cosim in one port of 21 bits (rtl/bamtune_cosim.sv): the Icarus shim
* passes no more than 32 bits a port, and a wider one stalls the run or leaves the outputs 0.
* Every analog block is transistors. The reference and the codes reach the IP through kit standard
* cells (real edges and source impedance): the bridges stand for the logic's own output registers
* and input pins, and no ideal element sits in or between the IP's blocks.

{stage()}
* ---- the logic's clock: the reference as the SoC's clock tree brings it to the logic, an edge at
* fixed times, 280 ps after the reference source's edge starts (where the IP's buffered fref
* crosses vdd/2 at tt). Fixed times, not a crossing of an analog node, because d_cosim cannot
* abandon a time step: taken from fref, the logic clocked on a step that ngspice then rejected at
* five of 30 rising edges in 600 ns (a time reversal of the Icarus shim, design review R2). The
* logic captures the phase data on its falling edge, 10 ns after the samplers, and its codes act
* through the DAC over nanoseconds, so tens of ps between this edge and fref's crossing at other
* corners move nothing it computes. ----
Vlclk lclk 0 PULSE(0 {{vdd}} 2.28n 10p 10p 9.99n 20n)
Rlclk lclk 0 1meg
Aclk [lclk] [d_fref] logic_in

* ---- the logic's data inputs: the IP's outputs sampled at vdd/2; outputs from its registers ----
Ain [{data}] [{d_data}] logic_in
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Alogic [{d_din}] [{d_dout}] logic
.model logic d_cosim simulation="ivlng" sim_args=["bamtune_cosim.vvp"] delay=20e-12
Aout [{d_dout}] [{q_dout}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=60p t_fall=60p)
Clock_mon q_lock vss 1f
Clol_mon q_lol vss 1f
Cpre_mon q_pre vss 1f

{drivers()}{record(" ".join(LOOP_VECTORS), "loop.dat")}"""


def curve_body():
    return f"""* bamtune loop curve body: the loop's analog level at one held code, for the model's curve.
* Written by benches/gen_loop.py; edit that, not this. model/agreement.py puts the corner's header,
* the cells' netlist, the analog level and the kit driver cells above it, and below it one source
* q_<line> a code line at the code's level, the simulator options and .tran. The same level,
* reference, drivers, loads and time step as the loop bench, without the logic: the code is held
* from its own DC operating point, as the loop starts (design review S6).

{stage()}
{drivers()}{record(" ".join(CURVE_VECTORS), "curve.dat")}"""


def main(argv):
    if argv[1:] not in ([], ["curve"]):
        print("usage: benches/gen_loop.py [curve]", file=sys.stderr)
        return 2
    print(curve_body() if argv[1:] == ["curve"] else loop_body(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
