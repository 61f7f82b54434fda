* ---------------------------------------------------------------------------------------------
* pc: the phase converter, twelve latches behind their isolating stages
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss fref ls0..ls11 pl0..pl11. Latch k decides pl[k] = ls[k] > ls[k+6] at ck rising:
* each line ls[k] reaches one pc_iso, whose inverted output bl[k] is latch k's inn and latch
* k+6's inp. One clock driver, twelve slices wide, takes fref to ck. Device count: 12 x 17 +
* 12 x 2 + 4 = 232 MOSFETs.
.include ../analog/sa_latch.sp
.include ../analog/pc_iso.sp
.include ../analog/pc_clkdrv.sp
.subckt pc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11
Xck vdd vss fref ck pc_clkdrv
* isolating stages
Xi0 vdd vss ls0 bl0 pc_iso
Xi1 vdd vss ls1 bl1 pc_iso
Xi2 vdd vss ls2 bl2 pc_iso
Xi3 vdd vss ls3 bl3 pc_iso
Xi4 vdd vss ls4 bl4 pc_iso
Xi5 vdd vss ls5 bl5 pc_iso
Xi6 vdd vss ls6 bl6 pc_iso
Xi7 vdd vss ls7 bl7 pc_iso
Xi8 vdd vss ls8 bl8 pc_iso
Xi9 vdd vss ls9 bl9 pc_iso
Xi10 vdd vss ls10 bl10 pc_iso
Xi11 vdd vss ls11 bl11 pc_iso
* latches
Xl0 vdd vss ck bl6 bl0 pl0 sa_latch
Xl1 vdd vss ck bl7 bl1 pl1 sa_latch
Xl2 vdd vss ck bl8 bl2 pl2 sa_latch
Xl3 vdd vss ck bl9 bl3 pl3 sa_latch
Xl4 vdd vss ck bl10 bl4 pl4 sa_latch
Xl5 vdd vss ck bl11 bl5 pl5 sa_latch
Xl6 vdd vss ck bl0 bl6 pl6 sa_latch
Xl7 vdd vss ck bl1 bl7 pl7 sa_latch
Xl8 vdd vss ck bl2 bl8 pl8 sa_latch
Xl9 vdd vss ck bl3 bl9 pl9 sa_latch
Xl10 vdd vss ck bl4 bl10 pl10 sa_latch
Xl11 vdd vss ck bl5 bl11 pl11 sa_latch
* wire loads (estimates): fref from the pin, the ck trunk past the row (about 150 um), each line's stub
* to its stage, and each stage's output to its two latches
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
Cw_bl0 bl0 vss 3f
Cw_bl1 bl1 vss 3f
Cw_bl2 bl2 vss 3f
Cw_bl3 bl3 vss 3f
Cw_bl4 bl4 vss 3f
Cw_bl5 bl5 vss 3f
Cw_bl6 bl6 vss 3f
Cw_bl7 bl7 vss 3f
Cw_bl8 bl8 vss 3f
Cw_bl9 bl9 vss 3f
Cw_bl10 bl10 vss 3f
Cw_bl11 bl11 vss 3f
.ends pc
