* bamtune_analog: every analog block of bamtune, the level that the loop bench instantiates.
* Ports: vdd vss en fref u0..u6 cb0..cb2 fine0..fine7 cnt0..cnt5 pl0..pl11 tcheck clk_adc.
* The oscillator (dco: bias, dac, ring, twelve level shifters) makes ls0..ls11; the phase converter
* (pc: twelve sa_latch) samples them at fref rising; edge_det and counter turn ls0 into the count
* and tcheck; outbuf drives the ADC clock pin from lsc0, shifter 0's second output (ls0's copy
* kept off the samplers' load: the reference spur).
* Equal loads (the architecture, analog blocks): ls0 feeds the counter's clock and edge_det's ls0
* input; ls3 and ls9 feed edge_det's chains. Every other phase line gets a tapload,
* a copy of those first gates, so that the twelve lines carry about the same load; ls3 and ls9 carry
* a tapload too, less balanced by one flip-flop clock (about 3 fF, noted for the phases bench).
* No devices of its own but the leaf cells; wire loads are estimates of the phase bus (about
* 60 um a line at 0.15 fF/um).
.include dco.sp
.include pc.sp
.include edge_det.sp
.include counter.sp
.include outbuf.sp
.include tapload.sp
.subckt bamtune_analog vdd vss en fref u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc
Xdco vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lsc0 dco
Xpc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc
Xed vdd vss fref ls0 ls3 ls9 refref tcheck edge_det
Xcnt vdd vss ls0 refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 counter
Xob vdd vss lsc0 clk_adc outbuf
Xtap1 vdd vss ls1 tapload
Xtap2 vdd vss ls2 tapload
Xtap3 vdd vss ls3 tapload
Xtap4 vdd vss ls4 tapload
Xtap5 vdd vss ls5 tapload
Xtap6 vdd vss ls6 tapload
Xtap7 vdd vss ls7 tapload
Xtap8 vdd vss ls8 tapload
Xtap9 vdd vss ls9 tapload
Xtap10 vdd vss ls10 tapload
Xtap11 vdd vss ls11 tapload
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
Cw_lsc0 lsc0 vss 9f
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
