* Reference buffer
.subckt refbuf vdd vss ref_in ref_clk
* Sharpen reference edge
Nmp1 a ref_in vdd vdd pmos_rvt l=20n nfin=6 $ fanout 4 to output stage, 0.7 fF input
Nmn1 a ref_in vss vss nmos_rvt l=20n nfin=6 $ equal fins balance rise and fall
* Drive clock net
Nmp2 ref_clk a vdd vdd pmos_rvt l=20n nfin=24 $ drives about 8 fF at 10 ps edges; power stays near 3 uW
Nmn2 ref_clk a vss vss nmos_rvt l=20n nfin=24 $ equal fins balance rise and fall
Cw_a a vss {0.15f*cscale*wscale}
.ends
