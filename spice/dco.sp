* DCO level
.subckt dco vdd vss band7 band6 band5 band4 band3 band2 band1 band0 therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 dith ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 upp dnp ring
* Ring of three stages
xstage1 vdd vss ring n1 band7 band6 dco_stage
xstage2 vdd vss n1 n2 band7 band6 dco_stage
xstage3 vdd vss n2 ring band7 band6 dco_stage
* Banks on the ring nodes
xband vdd vss band5 band4 band3 band2 band1 band0 n1 n2 ring dco_band
xintegral vdd vss therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 dith n1 n2 ring dco_integral
xprop vdd vss ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 upp dnp n1 n2 ring dco_prop
* Wires between blocks
Cw_n1 n1 vss {1f*cscale*wscale}
Cw_n2 n2 vss {1f*cscale*wscale}
Cw_ring ring vss {1f*cscale*wscale}
.ends
