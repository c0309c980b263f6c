* Clock output buffer
.subckt outbuf vdd vss ring clk_out
* Sense ring node
Nmp1 n1 ring vdd vdd pmos_rvt l=20n nfin=2 $ keeps ring node load near 0.3 fF
Nmn1 n1 ring vss vss nmos_rvt l=20n nfin=2 $ equal fins centre the trip point
* Taper toward spine
Nmp2 n2 n1 vdd vdd pmos_rvt l=20n nfin=6 $ fanout 3
Nmn2 n2 n1 vss vss nmos_rvt l=20n nfin=6 $ fanout 3
Nmp3 n3 n2 vdd vdd pmos_rvt l=20n nfin=20 $ fanout 3.3
Nmn3 n3 n2 vss vss nmos_rvt l=20n nfin=20 $ fanout 3.3
* Drive clock spine
Nmp4 clk_out n3 vdd vdd pmos_rvt l=20n nfin=64 $ drives 50 fF spine at about 20 ps edges
Nmn4 clk_out n3 vss vss nmos_rvt l=20n nfin=64 $ drives 50 fF spine at about 20 ps edges
Cw_n1 n1 vss {0.15f*cscale*wscale}
Cw_n2 n2 vss {0.15f*cscale*wscale}
Cw_n3 n3 vss {0.15f*cscale*wscale}
.ends
