* dco: bias, dac, ring and 12 level shifters of bamtune (docs/design.md, level dco).
* ls[k] is the level-shifted copy of the k-th phase in 30-degree order:
* p0, n1, p2, n3, p4, n5, n0, p1, n2, p3, n4, p5. No devices here but wire loads.
.include "bias.sp"
.include "dac.sp"
.include "ring.sp"
.include "lvlshift.sp"
.subckt dco vdd vss en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
Xbias vdd vss en vbp bias
Xdac vdd vss vbp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring dac
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring
Xls0 vdd vss vring p0 ls0 lvlshift
Xls1 vdd vss vring n1 ls1 lvlshift
Xls2 vdd vss vring p2 ls2 lvlshift
Xls3 vdd vss vring n3 ls3 lvlshift
Xls4 vdd vss vring p4 ls4 lvlshift
Xls5 vdd vss vring n5 ls5 lvlshift
Xls6 vdd vss vring n0 ls6 lvlshift
Xls7 vdd vss vring p1 ls7 lvlshift
Xls8 vdd vss vring n2 ls8 lvlshift
Xls9 vdd vss vring p3 ls9 lvlshift
Xls10 vdd vss vring n4 ls10 lvlshift
Xls11 vdd vss vring p5 ls11 lvlshift
* estimated wire loads: vbp from bias to the DAC array, vring from the DAC to the ring
* and the 12 shifters, and each ls output's route to the edge of the dco
Cw_vbp vbp vss 10f
Cw_vring vring vss 10f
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
