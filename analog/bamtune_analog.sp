* ---------------------------------------------------------------------------------------------
* bamtune_analog: every analog block, the level the loop instantiates
* ---------------------------------------------------------------------------------------------
* The sampled lines ls0..ls11 reach the phase converter alone; the counter and edge detector tap
* shifters 0, 3 and 9's second outputs (lt0, lt3, lt9), the ADC clock shifter 6's (lsadc).
.include dco.sp
.include pc.sp
.include edge_det.sp
.include counter.sp
.include outbuf.sp
.subckt bamtune_analog vdd vss en fref u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc
Xdco vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lt0 lt3 lt9 lsadc dco
Xpc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc
Xed vdd vss fref lt0 lt3 lt9 refref tcheck edge_det
Xcnt vdd vss lt0 refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 counter
Xob vdd vss lsadc clk_adc outbuf
* phase bus routes, about 60 um a line
Cw_ls0 ls0 vss 9f
Cw_ls1 ls1 vss 9f
Cw_ls2 ls2 vss 9f
Cw_ls3 ls3 vss 9f
Cw_ls4 ls4 vss 9f
Cw_ls5 ls5 vss 9f
Cw_ls6 ls6 vss 9f
Cw_ls7 ls7 vss 9f
Cw_ls8 ls8 vss 9f
Cw_ls9 ls9 vss 9f
Cw_ls10 ls10 vss 9f
Cw_ls11 ls11 vss 9f
* routes of the taps and the ADC clock
Cw_lt0 lt0 vss 9f
Cw_lt3 lt3 vss 9f
Cw_lt9 lt9 vss 9f
Cw_lsadc lsadc vss 9f
* routes of the count, the phase code and the edge detector
Cw_refref refref vss 5f
Cw_tcheck tcheck vss 10f
Cw_cnt0 cnt0 vss 10f
Cw_cnt1 cnt1 vss 10f
Cw_cnt2 cnt2 vss 10f
Cw_cnt3 cnt3 vss 10f
Cw_cnt4 cnt4 vss 10f
Cw_cnt5 cnt5 vss 10f
Cw_pl0 pl0 vss 10f
Cw_pl1 pl1 vss 10f
Cw_pl2 pl2 vss 10f
Cw_pl3 pl3 vss 10f
Cw_pl4 pl4 vss 10f
Cw_pl5 pl5 vss 10f
Cw_pl6 pl6 vss 10f
Cw_pl7 pl7 vss 10f
Cw_pl8 pl8 vss 10f
Cw_pl9 pl9 vss 10f
Cw_pl10 pl10 vss 10f
Cw_pl11 pl11 vss 10f
.ends bamtune_analog
