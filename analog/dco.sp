* ---------------------------------------------------------------------------------------------
* dco: bias, DAC, ring and twelve level shifters
* ---------------------------------------------------------------------------------------------
* ls[k]: the sampled phase lines, 30 degrees apart (p0 n1 p2 n3 p4 n5 n0 p1 n2 p3 n4 p5)
* lt0, lt3, lt9: shifters 0, 3 and 9's second outputs, the counter's and edge detector's taps
* lsadc: shifter 6's second output, the ADC clock
* Hazard: benches kick the ring on this level's net p0 (v(xdut.p0)); an .ic on the ring's own port
* inside Xring is ignored (R9).
.include "bias.sp"
.include "dac.sp"
.include "ring.sp"
.include "lvlshift.sp"
.include "../analog/ocload.sp"
.subckt dco vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lt0 lt3 lt9 lsadc
Xbias vdd vss en vbp bias
Xdac vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring dac
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring
Xls0 vdd vss vring p0 n0 ls0 lt0 lvlshift
Xls1 vdd vss vring n1 p1 ls1 oc1 lvlshift
Xls2 vdd vss vring p2 n2 ls2 oc2 lvlshift
Xls3 vdd vss vring n3 p3 ls3 lt3 lvlshift
Xls4 vdd vss vring p4 n4 ls4 oc4 lvlshift
Xls5 vdd vss vring n5 p5 ls5 oc5 lvlshift
Xls6 vdd vss vring n0 p0 ls6 lsadc lvlshift
Xls7 vdd vss vring p1 n1 ls7 oc7 lvlshift
Xls8 vdd vss vring n2 p2 ls8 oc8 lvlshift
Xls9 vdd vss vring p3 n3 ls9 lt9 lvlshift
Xls10 vdd vss vring n4 p4 ls10 oc10 lvlshift
Xls11 vdd vss vring p5 n5 ls11 oc11 lvlshift
* second outputs with no tap: a copy of the ADC clock buffer's input and route
Xol1 vdd vss oc1 ocload
Xol2 vdd vss oc2 ocload
Xol4 vdd vss oc4 ocload
Xol5 vdd vss oc5 ocload
Xol7 vdd vss oc7 ocload
Xol8 vdd vss oc8 ocload
Xol10 vdd vss oc10 ocload
Xol11 vdd vss oc11 ocload
* estimated wire loads: vbp, vring, the code lines (50 um each) and the ls routes
Cw_vbp vbp vss 10f
Cw_vring vring vss 10f
Cw_u0 u0 vss 5f
Cw_u1 u1 vss 5f
Cw_u2 u2 vss 5f
Cw_u3 u3 vss 5f
Cw_u4 u4 vss 5f
Cw_u5 u5 vss 5f
Cw_u6 u6 vss 5f
Cw_cb0 cb0 vss 5f
Cw_cb1 cb1 vss 5f
Cw_cb2 cb2 vss 5f
Cw_fine0 fine0 vss 5f
Cw_fine1 fine1 vss 5f
Cw_fine2 fine2 vss 5f
Cw_fine3 fine3 vss 5f
Cw_fine4 fine4 vss 5f
Cw_fine5 fine5 vss 5f
Cw_fine6 fine6 vss 5f
Cw_fine7 fine7 vss 5f
Cw_ls0 ls0 vss 2f
Cw_ls1 ls1 vss 2f
Cw_ls2 ls2 vss 2f
Cw_ls3 ls3 vss 2f
Cw_ls4 ls4 vss 2f
Cw_ls5 ls5 vss 2f
Cw_ls6 ls6 vss 2f
Cw_ls7 ls7 vss 2f
Cw_ls8 ls8 vss 2f
Cw_ls9 ls9 vss 2f
Cw_ls10 ls10 vss 2f
Cw_ls11 ls11 vss 2f
.ends dco
