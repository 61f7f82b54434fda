* Behavioural stand-in for the dco level (development only: never in the IP or in signoff's benches).
* It closes the loop before the transistor oscillator is swapped in. OTW is read from the code
* lines; the frequency follows the rational curve f = fref (a OTW + b)/(OTW + d) of the logic's
* default coefficients; a quadrature pair x = cos(theta), y = sin(theta) (1 F nodes, amplitude held
* at 1) turns at 2 pi f, and phase k = cos(theta - k pi/6) through tanh gives twelve phases with
* finite edges, phase k lagging phase 0 by k x 30 degrees.
.subckt dco_behav vdd vss en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
Botw otw vss V = ((v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7) + v(therm8) + v(therm9) + v(therm10) + v(therm11) + v(therm12) + v(therm13) + v(therm14) + v(therm15) + v(therm16) + v(therm17) + v(therm18) + v(therm19) + v(therm20) + v(therm21) + v(therm22) + v(therm23) + v(therm24) + v(therm25) + v(therm26) + v(therm27) + v(therm28) + v(therm29) + v(therm30) + v(therm31) + v(therm32) + v(therm33) + v(therm34) + v(therm35) + v(therm36) + v(therm37) + v(therm38) + v(therm39) + v(therm40) + v(therm41) + v(therm42) + v(therm43) + v(therm44) + v(therm45) + v(therm46) + v(therm47) + v(therm48) + v(therm49) + v(therm50) + v(therm51) + v(therm52) + v(therm53) + v(therm54) + v(therm55) + v(therm56) + v(therm57) + v(therm58) + v(therm59) + v(therm60) + v(therm61) + v(therm62))*160 + (1*v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7)))/v(vdd)
Bw w vss V = 6.283185307*50e6*(116.0*v(otw) + 110540.0)/(v(otw) + 36815.0)/1e9
Bx vss x I = -1e9*v(w)*v(y) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(x)
By vss y I = 1e9*v(w)*v(x) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(y)
Cx x vss 1
Cy y vss 1
.ic v(x)=1 v(y)=0
Bls0 ls0 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(1.000000000) + v(y)*(0.000000000))))
Bls1 ls1 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(0.866025404) + v(y)*(0.500000000))))
Bls2 ls2 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(0.500000000) + v(y)*(0.866025404))))
Bls3 ls3 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(0.000000000) + v(y)*(1.000000000))))
Bls4 ls4 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-0.500000000) + v(y)*(0.866025404))))
Bls5 ls5 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-0.866025404) + v(y)*(0.500000000))))
Bls6 ls6 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-1.000000000) + v(y)*(0.000000000))))
Bls7 ls7 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-0.866025404) + v(y)*(-0.500000000))))
Bls8 ls8 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-0.500000000) + v(y)*(-0.866025404))))
Bls9 ls9 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(-0.000000000) + v(y)*(-1.000000000))))
Bls10 ls10 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(0.500000000) + v(y)*(-0.866025404))))
Bls11 ls11 vss V = v(vdd)*0.5*(1 + tanh(8*(v(x)*(0.866025404) + v(y)*(-0.500000000))))
.ends dco_behav
