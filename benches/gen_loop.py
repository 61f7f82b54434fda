#!/usr/bin/env python3
"""Writes benches/loop.sp, the transistor loop bench, whose bus lines are too long to keep by hand.

    python3 benches/gen_loop.py > benches/loop.sp
"""

THERM, FINE, PL, CNT = 63, 8, 12, 6


def bus(name, width, prefix="", msb_first=False):
    bits = range(width - 1, -1, -1) if msb_first else range(width)
    return " ".join(f"{prefix}{name}{bit}" for bit in bits)


def main():
    analog_ports = " ".join(["vdd vss en fref", bus("therm", THERM), bus("fine", FINE), bus("cnt", CNT), bus("pl", PL), "tcheck clk_adc"])
    # d_cosim vectors list the most significant bit first: din = {fref, tcheck, pl[11:0], cnt[5:0]},
    # dout = {pre, lol, lock, fine[7:0], therm[62:0]} over the ports dctl, dhi, dlo; pre marks the preset.
    din = " ".join(["fref tcheck", bus("pl", PL, msb_first=True), bus("cnt", CNT, msb_first=True)])
    d_din = " ".join(f"d_{n}" for n in din.split())
    dout = " ".join(["pre lol lock", bus("fine", FINE, msb_first=True), bus("therm", THERM, msb_first=True)])
    d_dout = " ".join(f"d_{n}" for n in dout.split())
    q_dout = " ".join(f"q_{n}" for n in dout.split())
    print(f"""* bamtune loop bench body: the whole loop on transistors, the logic co-simulated in Icarus.
* Written by benches/gen_loop.py; edit that, not this. model/run.py puts the corner's header (kit
* models, .temp, .param vdd), the cells' netlist, the levels, the kit driver cells and
* .param tstop above it, and compiles bamtune_cosim.vvp into the run folder.
*
* Time step: trap with ngspice's local-error control (trtol 7, not the 1 it sets for XSPICE
* devices unless xtrtol says otherwise) and at most 60 ps, about 28 steps an output period at
* 600 MHz: the loop's figures are a phase within one step (139 ps), a spur and a mean power, and
* 25 ps steps took the run past its time budget (docs/failures.md). The fit run uses the same.
* The logic's outputs leave d_cosim in ports of at most 32 bits (rtl/bamtune_cosim.sv): the Icarus
* shim passes no more than 32 bits a port, and a wider one stalls the run or leaves the outputs 0.
* Every analog block is transistors. The reference and the codes reach the IP through kit standard
* cells (real edges and source impedance): the bridges stand for the logic's own output registers
* and input pins, and no ideal element sits in or between the IP's blocks.

* ---- supplies: vdd feeds the IP, vdig the logic's output drivers and the reference buffer ----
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

* ---- the logic: inputs sampled at vdd/2, outputs from the logic's registers ----
Ain [{din}] [{d_din}] logic_in
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Alogic [{d_din}] [{d_dout}] logic
.model logic d_cosim simulation="ivlng" sim_args=["bamtune_cosim.vvp"] delay=20e-12
Aout [{d_dout}] [{q_dout}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=60p t_fall=60p)
Clock_mon q_lock vss 1f
Clol_mon q_lol vss 1f
Cpre_mon q_pre vss 1f
""")
    print("* ---- the logic's code drivers: each code bit leaves a logic register through its output")
    print("* resistance (about 2 kohm, that of a sky130_fd_sc_hd__buf_1 pull-up), with the register's")
    print("* 60 ps edges. The 71 lines switch a few times a microsecond, so a resistor stands for each")
    print("* driver cell here and keeps some 280 transistors out of the loop's matrix. ----")
    for name in bus("therm", THERM).split() + bus("fine", FINE).split():
        print(f"Rd_{name} q_{name} {name} 2k")
    print("""
.ic v(xdut.xdco.xring.p0)=0
.options method=trap klu xtrtol=7
.tran 20p {tstop} 0 60p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(fref) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre)
run
wrdata loop.dat v(fref) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre)
.endc
""")


if __name__ == "__main__":
    main()
