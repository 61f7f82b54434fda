* pc: bamtune phase converter level: twelve sa_latch, latch k compares ls[k] with its complement
* ls[(k+6) mod 12] at fref rising, q = pl[k] = ls[k] at that instant.
* Ports: vdd vss fref ls0..ls11 pl0..pl11. One clock driver (pc_clkdrv, twelve slices) takes fref to
* the latches' clock ck; wire loads:
*  fref: from the pin to the clock driver, about 20 um of metal: 3 fF.
*  ck:   the driven clock, a trunk past the twelve latches, about 150 um of metal (~0.15 fF/um):
*        20 fF. Its resistance (~100 ohm) gives under 2 ps of skew along the row and is not
*        modelled.
*  ls[k]: each phase line reaches two latches (as inp of latch k, inn of latch k+6): 3 fF each.
* Device count: 12 x 17 + 4 = 208 MOSFETs (252 with a driver a latch: design review R3).
.include ../analog/sa_latch.sp
.include ../analog/pc_clkdrv.sp
.subckt pc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11
Xck vdd vss fref ck pc_clkdrv
Xl0 vdd vss ck ls0 ls6 pl0 sa_latch
Xl1 vdd vss ck ls1 ls7 pl1 sa_latch
Xl2 vdd vss ck ls2 ls8 pl2 sa_latch
Xl3 vdd vss ck ls3 ls9 pl3 sa_latch
Xl4 vdd vss ck ls4 ls10 pl4 sa_latch
Xl5 vdd vss ck ls5 ls11 pl5 sa_latch
Xl6 vdd vss ck ls6 ls0 pl6 sa_latch
Xl7 vdd vss ck ls7 ls1 pl7 sa_latch
Xl8 vdd vss ck ls8 ls2 pl8 sa_latch
Xl9 vdd vss ck ls9 ls3 pl9 sa_latch
Xl10 vdd vss ck ls10 ls4 pl10 sa_latch
Xl11 vdd vss ck ls11 ls5 pl11 sa_latch
* wire loads (estimates)
Cw_fref fref vss 3f
Cw_ck ck vss 20f
Cw_ls0 ls0 vss 3f
Cw_ls1 ls1 vss 3f
Cw_ls2 ls2 vss 3f
Cw_ls3 ls3 vss 3f
Cw_ls4 ls4 vss 3f
Cw_ls5 ls5 vss 3f
Cw_ls6 ls6 vss 3f
Cw_ls7 ls7 vss 3f
Cw_ls8 ls8 vss 3f
Cw_ls9 ls9 vss 3f
Cw_ls10 ls10 vss 3f
Cw_ls11 ls11 vss 3f
.ends pc
