* phase_src: bench stimulus for the bamtune phase-detection benches (not part of the IP).
* Twelve phases ls0..ls11 at frequency fph, ls[k] lagging ls0 by k x 30 degrees, and a reference
* fref at frequency ffr whose first rising edge is at tdr. Each phase comes from an inverted PULSE
* source through a kit sky130_fd_sc_hd__inv_4 (about 1.2 kohm up, 0.7 kohm down: a level-shifter
* sized driver), so the blocks see real edges (about 60-100 ps into the 45-50 fF of a loaded phase
* line) and a real source impedance. (An inv_2 here left ls0, the most loaded line, over 100 ps
* late on its rising edge against the others.) fref comes through a kit sky130_fd_sc_hd__buf_4 (it drives 12 latches and edge_det).
* Every phase has the same driver and the same PULSE shape, so the 30-degree spacing is exact up
* to the load each bench puts on each line (ls0 carries more taps than the others: it lags a few ps).
* Parameters: fph (Hz), ffr (Hz), tdr (s, first fref rise at the source), t0 (s, first ls0 rise
* at the source). The kit's standard cells are included here once.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt phase_src vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 params: fph=600e6 ffr=50e6 tdr=0 t0=0
* sources are inverted (the kit inverter restores the sense); 40 ps source edges
Vs0 s0 vss PULSE({vdd} 0 {t0+0/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb0 s0 vss vss vdd vdd ls0 sky130_fd_sc_hd__inv_4
Vs1 s1 vss PULSE({vdd} 0 {t0+1/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb1 s1 vss vss vdd vdd ls1 sky130_fd_sc_hd__inv_4
Vs2 s2 vss PULSE({vdd} 0 {t0+2/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb2 s2 vss vss vdd vdd ls2 sky130_fd_sc_hd__inv_4
Vs3 s3 vss PULSE({vdd} 0 {t0+3/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb3 s3 vss vss vdd vdd ls3 sky130_fd_sc_hd__inv_4
Vs4 s4 vss PULSE({vdd} 0 {t0+4/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb4 s4 vss vss vdd vdd ls4 sky130_fd_sc_hd__inv_4
Vs5 s5 vss PULSE({vdd} 0 {t0+5/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb5 s5 vss vss vdd vdd ls5 sky130_fd_sc_hd__inv_4
Vs6 s6 vss PULSE({vdd} 0 {t0+6/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb6 s6 vss vss vdd vdd ls6 sky130_fd_sc_hd__inv_4
Vs7 s7 vss PULSE({vdd} 0 {t0+7/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb7 s7 vss vss vdd vdd ls7 sky130_fd_sc_hd__inv_4
Vs8 s8 vss PULSE({vdd} 0 {t0+8/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb8 s8 vss vss vdd vdd ls8 sky130_fd_sc_hd__inv_4
Vs9 s9 vss PULSE({vdd} 0 {t0+9/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb9 s9 vss vss vdd vdd ls9 sky130_fd_sc_hd__inv_4
Vs10 s10 vss PULSE({vdd} 0 {t0+10/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb10 s10 vss vss vdd vdd ls10 sky130_fd_sc_hd__inv_4
Vs11 s11 vss PULSE({vdd} 0 {t0+11/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb11 s11 vss vss vdd vdd ls11 sky130_fd_sc_hd__inv_4
Vsr sr vss PULSE(0 {vdd} {tdr} 40p 40p {0.5/ffr-40p} {1/ffr})
Xbr sr vss vss vdd vdd fref sky130_fd_sc_hd__buf_4
.ends phase_src
