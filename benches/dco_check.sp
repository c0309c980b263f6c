DCO smoke test at one band
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.include spice/dco.sp
vdd vdd 0 {vdd}
* Code inputs: band 96, integral 32, ptrim 0, no pulses
v_band7 s_band7 0 0
r_band7 s_band7 band7 {200*rscale}
cw_band7 band7 0 {1f*cscale*wscale}
v_band6 s_band6 0 {vdd}
r_band6 s_band6 band6 {200*rscale}
cw_band6 band6 0 {1f*cscale*wscale}
v_band5 s_band5 0 {vdd}
r_band5 s_band5 band5 {200*rscale}
cw_band5 band5 0 {1f*cscale*wscale}
v_band4 s_band4 0 0
r_band4 s_band4 band4 {200*rscale}
cw_band4 band4 0 {1f*cscale*wscale}
v_band3 s_band3 0 0
r_band3 s_band3 band3 {200*rscale}
cw_band3 band3 0 {1f*cscale*wscale}
v_band2 s_band2 0 0
r_band2 s_band2 band2 {200*rscale}
cw_band2 band2 0 {1f*cscale*wscale}
v_band1 s_band1 0 0
r_band1 s_band1 band1 {200*rscale}
cw_band1 band1 0 {1f*cscale*wscale}
v_band0 s_band0 0 0
r_band0 s_band0 band0 {200*rscale}
cw_band0 band0 0 {1f*cscale*wscale}
v_therm63 s_therm63 0 0
r_therm63 s_therm63 therm63 {200*rscale}
cw_therm63 therm63 0 {1f*cscale*wscale}
v_therm62 s_therm62 0 0
r_therm62 s_therm62 therm62 {200*rscale}
cw_therm62 therm62 0 {1f*cscale*wscale}
v_therm61 s_therm61 0 0
r_therm61 s_therm61 therm61 {200*rscale}
cw_therm61 therm61 0 {1f*cscale*wscale}
v_therm60 s_therm60 0 0
r_therm60 s_therm60 therm60 {200*rscale}
cw_therm60 therm60 0 {1f*cscale*wscale}
v_therm59 s_therm59 0 0
r_therm59 s_therm59 therm59 {200*rscale}
cw_therm59 therm59 0 {1f*cscale*wscale}
v_therm58 s_therm58 0 0
r_therm58 s_therm58 therm58 {200*rscale}
cw_therm58 therm58 0 {1f*cscale*wscale}
v_therm57 s_therm57 0 0
r_therm57 s_therm57 therm57 {200*rscale}
cw_therm57 therm57 0 {1f*cscale*wscale}
v_therm56 s_therm56 0 0
r_therm56 s_therm56 therm56 {200*rscale}
cw_therm56 therm56 0 {1f*cscale*wscale}
v_therm55 s_therm55 0 0
r_therm55 s_therm55 therm55 {200*rscale}
cw_therm55 therm55 0 {1f*cscale*wscale}
v_therm54 s_therm54 0 0
r_therm54 s_therm54 therm54 {200*rscale}
cw_therm54 therm54 0 {1f*cscale*wscale}
v_therm53 s_therm53 0 0
r_therm53 s_therm53 therm53 {200*rscale}
cw_therm53 therm53 0 {1f*cscale*wscale}
v_therm52 s_therm52 0 0
r_therm52 s_therm52 therm52 {200*rscale}
cw_therm52 therm52 0 {1f*cscale*wscale}
v_therm51 s_therm51 0 0
r_therm51 s_therm51 therm51 {200*rscale}
cw_therm51 therm51 0 {1f*cscale*wscale}
v_therm50 s_therm50 0 0
r_therm50 s_therm50 therm50 {200*rscale}
cw_therm50 therm50 0 {1f*cscale*wscale}
v_therm49 s_therm49 0 0
r_therm49 s_therm49 therm49 {200*rscale}
cw_therm49 therm49 0 {1f*cscale*wscale}
v_therm48 s_therm48 0 0
r_therm48 s_therm48 therm48 {200*rscale}
cw_therm48 therm48 0 {1f*cscale*wscale}
v_therm47 s_therm47 0 0
r_therm47 s_therm47 therm47 {200*rscale}
cw_therm47 therm47 0 {1f*cscale*wscale}
v_therm46 s_therm46 0 0
r_therm46 s_therm46 therm46 {200*rscale}
cw_therm46 therm46 0 {1f*cscale*wscale}
v_therm45 s_therm45 0 0
r_therm45 s_therm45 therm45 {200*rscale}
cw_therm45 therm45 0 {1f*cscale*wscale}
v_therm44 s_therm44 0 0
r_therm44 s_therm44 therm44 {200*rscale}
cw_therm44 therm44 0 {1f*cscale*wscale}
v_therm43 s_therm43 0 0
r_therm43 s_therm43 therm43 {200*rscale}
cw_therm43 therm43 0 {1f*cscale*wscale}
v_therm42 s_therm42 0 0
r_therm42 s_therm42 therm42 {200*rscale}
cw_therm42 therm42 0 {1f*cscale*wscale}
v_therm41 s_therm41 0 0
r_therm41 s_therm41 therm41 {200*rscale}
cw_therm41 therm41 0 {1f*cscale*wscale}
v_therm40 s_therm40 0 0
r_therm40 s_therm40 therm40 {200*rscale}
cw_therm40 therm40 0 {1f*cscale*wscale}
v_therm39 s_therm39 0 0
r_therm39 s_therm39 therm39 {200*rscale}
cw_therm39 therm39 0 {1f*cscale*wscale}
v_therm38 s_therm38 0 0
r_therm38 s_therm38 therm38 {200*rscale}
cw_therm38 therm38 0 {1f*cscale*wscale}
v_therm37 s_therm37 0 0
r_therm37 s_therm37 therm37 {200*rscale}
cw_therm37 therm37 0 {1f*cscale*wscale}
v_therm36 s_therm36 0 0
r_therm36 s_therm36 therm36 {200*rscale}
cw_therm36 therm36 0 {1f*cscale*wscale}
v_therm35 s_therm35 0 0
r_therm35 s_therm35 therm35 {200*rscale}
cw_therm35 therm35 0 {1f*cscale*wscale}
v_therm34 s_therm34 0 0
r_therm34 s_therm34 therm34 {200*rscale}
cw_therm34 therm34 0 {1f*cscale*wscale}
v_therm33 s_therm33 0 0
r_therm33 s_therm33 therm33 {200*rscale}
cw_therm33 therm33 0 {1f*cscale*wscale}
v_therm32 s_therm32 0 0
r_therm32 s_therm32 therm32 {200*rscale}
cw_therm32 therm32 0 {1f*cscale*wscale}
v_therm31 s_therm31 0 {vdd}
r_therm31 s_therm31 therm31 {200*rscale}
cw_therm31 therm31 0 {1f*cscale*wscale}
v_therm30 s_therm30 0 {vdd}
r_therm30 s_therm30 therm30 {200*rscale}
cw_therm30 therm30 0 {1f*cscale*wscale}
v_therm29 s_therm29 0 {vdd}
r_therm29 s_therm29 therm29 {200*rscale}
cw_therm29 therm29 0 {1f*cscale*wscale}
v_therm28 s_therm28 0 {vdd}
r_therm28 s_therm28 therm28 {200*rscale}
cw_therm28 therm28 0 {1f*cscale*wscale}
v_therm27 s_therm27 0 {vdd}
r_therm27 s_therm27 therm27 {200*rscale}
cw_therm27 therm27 0 {1f*cscale*wscale}
v_therm26 s_therm26 0 {vdd}
r_therm26 s_therm26 therm26 {200*rscale}
cw_therm26 therm26 0 {1f*cscale*wscale}
v_therm25 s_therm25 0 {vdd}
r_therm25 s_therm25 therm25 {200*rscale}
cw_therm25 therm25 0 {1f*cscale*wscale}
v_therm24 s_therm24 0 {vdd}
r_therm24 s_therm24 therm24 {200*rscale}
cw_therm24 therm24 0 {1f*cscale*wscale}
v_therm23 s_therm23 0 {vdd}
r_therm23 s_therm23 therm23 {200*rscale}
cw_therm23 therm23 0 {1f*cscale*wscale}
v_therm22 s_therm22 0 {vdd}
r_therm22 s_therm22 therm22 {200*rscale}
cw_therm22 therm22 0 {1f*cscale*wscale}
v_therm21 s_therm21 0 {vdd}
r_therm21 s_therm21 therm21 {200*rscale}
cw_therm21 therm21 0 {1f*cscale*wscale}
v_therm20 s_therm20 0 {vdd}
r_therm20 s_therm20 therm20 {200*rscale}
cw_therm20 therm20 0 {1f*cscale*wscale}
v_therm19 s_therm19 0 {vdd}
r_therm19 s_therm19 therm19 {200*rscale}
cw_therm19 therm19 0 {1f*cscale*wscale}
v_therm18 s_therm18 0 {vdd}
r_therm18 s_therm18 therm18 {200*rscale}
cw_therm18 therm18 0 {1f*cscale*wscale}
v_therm17 s_therm17 0 {vdd}
r_therm17 s_therm17 therm17 {200*rscale}
cw_therm17 therm17 0 {1f*cscale*wscale}
v_therm16 s_therm16 0 {vdd}
r_therm16 s_therm16 therm16 {200*rscale}
cw_therm16 therm16 0 {1f*cscale*wscale}
v_therm15 s_therm15 0 {vdd}
r_therm15 s_therm15 therm15 {200*rscale}
cw_therm15 therm15 0 {1f*cscale*wscale}
v_therm14 s_therm14 0 {vdd}
r_therm14 s_therm14 therm14 {200*rscale}
cw_therm14 therm14 0 {1f*cscale*wscale}
v_therm13 s_therm13 0 {vdd}
r_therm13 s_therm13 therm13 {200*rscale}
cw_therm13 therm13 0 {1f*cscale*wscale}
v_therm12 s_therm12 0 {vdd}
r_therm12 s_therm12 therm12 {200*rscale}
cw_therm12 therm12 0 {1f*cscale*wscale}
v_therm11 s_therm11 0 {vdd}
r_therm11 s_therm11 therm11 {200*rscale}
cw_therm11 therm11 0 {1f*cscale*wscale}
v_therm10 s_therm10 0 {vdd}
r_therm10 s_therm10 therm10 {200*rscale}
cw_therm10 therm10 0 {1f*cscale*wscale}
v_therm9 s_therm9 0 {vdd}
r_therm9 s_therm9 therm9 {200*rscale}
cw_therm9 therm9 0 {1f*cscale*wscale}
v_therm8 s_therm8 0 {vdd}
r_therm8 s_therm8 therm8 {200*rscale}
cw_therm8 therm8 0 {1f*cscale*wscale}
v_therm7 s_therm7 0 {vdd}
r_therm7 s_therm7 therm7 {200*rscale}
cw_therm7 therm7 0 {1f*cscale*wscale}
v_therm6 s_therm6 0 {vdd}
r_therm6 s_therm6 therm6 {200*rscale}
cw_therm6 therm6 0 {1f*cscale*wscale}
v_therm5 s_therm5 0 {vdd}
r_therm5 s_therm5 therm5 {200*rscale}
cw_therm5 therm5 0 {1f*cscale*wscale}
v_therm4 s_therm4 0 {vdd}
r_therm4 s_therm4 therm4 {200*rscale}
cw_therm4 therm4 0 {1f*cscale*wscale}
v_therm3 s_therm3 0 {vdd}
r_therm3 s_therm3 therm3 {200*rscale}
cw_therm3 therm3 0 {1f*cscale*wscale}
v_therm2 s_therm2 0 {vdd}
r_therm2 s_therm2 therm2 {200*rscale}
cw_therm2 therm2 0 {1f*cscale*wscale}
v_therm1 s_therm1 0 {vdd}
r_therm1 s_therm1 therm1 {200*rscale}
cw_therm1 therm1 0 {1f*cscale*wscale}
v_therm0 s_therm0 0 {vdd}
r_therm0 s_therm0 therm0 {200*rscale}
cw_therm0 therm0 0 {1f*cscale*wscale}
v_dith s_dith 0 0
r_dith s_dith dith {200*rscale}
cw_dith dith 0 {1f*cscale*wscale}
v_ptrim4 s_ptrim4 0 0
r_ptrim4 s_ptrim4 ptrim4 {200*rscale}
cw_ptrim4 ptrim4 0 {1f*cscale*wscale}
v_ptrim3 s_ptrim3 0 0
r_ptrim3 s_ptrim3 ptrim3 {200*rscale}
cw_ptrim3 ptrim3 0 {1f*cscale*wscale}
v_ptrim2 s_ptrim2 0 0
r_ptrim2 s_ptrim2 ptrim2 {200*rscale}
cw_ptrim2 ptrim2 0 {1f*cscale*wscale}
v_ptrim1 s_ptrim1 0 0
r_ptrim1 s_ptrim1 ptrim1 {200*rscale}
cw_ptrim1 ptrim1 0 {1f*cscale*wscale}
v_ptrim0 s_ptrim0 0 0
r_ptrim0 s_ptrim0 ptrim0 {200*rscale}
cw_ptrim0 ptrim0 0 {1f*cscale*wscale}
v_upp s_upp 0 0
r_upp s_upp upp {200*rscale}
cw_upp upp 0 {1f*cscale*wscale}
v_dnp s_dnp 0 0
r_dnp s_dnp dnp {200*rscale}
cw_dnp dnp 0 {1f*cscale*wscale}
* Oscillator and the load of div2 and outbuf
xdco vdd 0 band7 band6 band5 band4 band3 band2 band1 band0 therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 dith ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 upp dnp ring dco
cw_ring ring 0 {1f*cscale*wscale}
Nmp_load ring_b ring vdd vdd pmos_rvt l=20n nfin=6
Nmn_load ring_b ring 0 0 nmos_rvt l=20n nfin=6
cw_ring_b ring_b 0 {1f*cscale*wscale}
* Start the ring from an asymmetric state
.ic v(xdco.n1)=0 v(xdco.n2)={vdd} v(ring)=0
.options method=trap klu
* Run 4.6 ns, so that ten rises fit at ss, -40 C, where the ring runs near 3.4 GHz
.tran 2p 4.6n 0 2p uic
.meas tran t_first when v(ring)={vdd/2} rise=2 td=0.4n
.meas tran t_last when v(ring)={vdd/2} rise=10 td=0.4n
.meas tran f_ghz param='8/(t_last-t_first)/1e9'
.meas tran i_avg avg i(vdd) from=0.6n to=2.6n
.meas tran power_mw param='-i_avg*vdd*1e3'
.end
