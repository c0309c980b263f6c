* coctick top level
.subckt coctick vdd vss ref_in clk_out ref_clk div_clk early band7 band6 band5 band4 band3 band2 band1 band0 therm63
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51
+ therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39
+ therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2
+ therm1 therm0 dith ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 pen fdn div_rst ref_en div_en m3 m2 m1 m0

* reference path
xrefbuf vdd vss ref_in ref_clk refbuf
xpfd vdd vss ref_clk div_clk div_rst ref_en div_en pen fdn up dn upp dnp pfd
xbbpd vdd vss up dn ref_clk early bbpd

* oscillator
xdco vdd vss band7 band6 band5 band4 band3 band2 band1 band0 therm63 therm62 therm61 therm60 therm59 therm58
+ therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46
+ therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34
+ therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22
+ therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 dith ptrim4 ptrim3 ptrim2
+ ptrim1 ptrim0 upp dnp ring dco

* feedback and output
xdiv2 vdd vss ring div_rst q2 div2
xdivm vdd vss q2 m3 m2 m1 m0 div_rst div_clk divm
xoutbuf vdd vss ring clk_out outbuf

* wires between blocks
cw_ref_clk ref_clk vss {1f*cscale*wscale}
cw_div_clk div_clk vss {1f*cscale*wscale}
cw_up up vss {1f*cscale*wscale}
cw_dn dn vss {1f*cscale*wscale}
cw_upp upp vss {1f*cscale*wscale}
cw_dnp dnp vss {1f*cscale*wscale}
cw_early early vss {1f*cscale*wscale}
cw_ring ring vss {1f*cscale*wscale}
cw_q2 q2 vss {1f*cscale*wscale}
cw_div_rst div_rst vss {1f*cscale*wscale}
cw_clk_out clk_out vss {1f*cscale*wscale}
.ends
