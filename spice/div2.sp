* Divide-by-2 prescaler
.subckt div2 vdd vss clk rst q2
* Buffer reset
Nmp_rb rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmn_rb rstb rst vss vss nmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmp_ri rsti rstb vdd vdd pmos_rvt l=20n nfin=1 $ drives two gates
Nmn_ri rsti rstb vss vss nmos_rvt l=20n nfin=1 $ drives two gates
* Sample feedback while clk low
Nmp1 n1 q vdd vdd pmos_rvt l=20n nfin=3 $ pulls a up within the clk-low half period
Nmp2 a clk n1 vdd pmos_rvt l=20n nfin=3 $ clk load, sized with Nmp1
Nmn1 a q vss vss nmos_rvt l=20n nfin=2 $ single device, discharges a fast
* Precharge and evaluate b
* Reset holds b low rather than forcing q, so q stays high without a dip at each clk rise
* and the first q2 edge after release comes on the clk rise that follows the precharge of b.
Nmp3 nr clk vdd vdd pmos_rvt l=20n nfin=3 $ precharges b within the clk-low half period
Nmp_r b rsti nr vdd pmos_rvt l=20n nfin=4 $ blocks precharge in reset, wide to add little resistance
Nmn_r b rsti vss vss nmos_rvt l=20n nfin=1 $ holds b low in reset so q stays high without glitches
Nmn2 b a n2 vss nmos_rvt l=20n nfin=3 $ discharges b early in clk high
Nmn3 n2 clk vss vss nmos_rvt l=20n nfin=3 $ clk load, below Nmn2 against charge sharing on b
* Latch q while clk high
Nmp4 q b vdd vdd pmos_rvt l=20n nfin=3 $ raises q once b falls
Nmn4 q clk n3 vss nmos_rvt l=20n nfin=3 $ clk load, on top for the earlier path
Nmn5 n3 b vss vss nmos_rvt l=20n nfin=3 $ discharges q with b precharged
* Drive q2
Nmp_o q2 q vdd vdd pmos_rvt l=20n nfin=3 $ drives divm clock input and 1 fF wire
Nmn_o q2 q vss vss nmos_rvt l=20n nfin=2 $ drives divm clock input and 1 fF wire
* Add wire loads
Cw_rstb rstb vss {0.15f*cscale*wscale}
Cw_rsti rsti vss {0.15f*cscale*wscale}
Cw_n1 n1 vss {0.15f*cscale*wscale}
Cw_a a vss {0.15f*cscale*wscale}
Cw_nr nr vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_n2 n2 vss {0.15f*cscale*wscale}
Cw_q q vss {0.15f*cscale*wscale}
Cw_n3 n3 vss {0.15f*cscale*wscale}
.ends
