Reference buffer delay, edges and power
.param vdd=0.7 cscale=1 rscale=1 wscale=1
vdd vdd 0 {vdd}
* Supply the buffer apart for its power
vbuf vddb 0 {vdd}
* Drive the reference input at 250 MHz
vin in 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
rin in ref_in {50*rscale}
cwin ref_in 0 {1f*cscale*wscale}
x1 vddb 0 ref_in ref_clk refbuf
* Load with the detector and sampler clock inverters
Nmp_pfd pfd_rb ref_clk vdd vdd pmos_rvt l=20n nfin=2 $ as the detector ref inverter
Nmn_pfd pfd_rb ref_clk 0 0 nmos_rvt l=20n nfin=2 $ as the detector ref inverter
Nmp_bb bb_ckb ref_clk vdd vdd pmos_rvt l=20n nfin=2 $ as the sampler clock inverter
Nmn_bb bb_ckb ref_clk 0 0 nmos_rvt l=20n nfin=2 $ as the sampler clock inverter
cpfd pfd_rb 0 {1f*cscale}
cbb bb_ckb 0 {1f*cscale}
* Load with logic clock tree and wire
clog ref_clk 0 {5f*cscale}
cw ref_clk 0 {1f*cscale*wscale}
.tran 1p 8.5n
* Measure delay on the second cycle
.meas tran tpr trig v(ref_in) val={vdd/2} rise=2 targ v(ref_clk) val={vdd/2} rise=2
.meas tran tpf trig v(ref_in) val={vdd/2} fall=2 targ v(ref_clk) val={vdd/2} fall=2
.meas tran tpd_ps param={1e12*max(tpr,tpf)}
.meas tran skew_rf_ps param={1e12*(tpr-tpf)}
* Measure output edges 10 to 90 percent
.meas tran trise trig v(ref_clk) val={0.1*vdd} rise=2 targ v(ref_clk) val={0.9*vdd} rise=2
.meas tran tfall trig v(ref_clk) val={0.9*vdd} fall=2 targ v(ref_clk) val={0.1*vdd} fall=2
.meas tran edge_ps param={1e12*max(trise,tfall)}
* Measure power over one full cycle
.meas tran ibuf avg i(vbuf) from=4.2n to=8.2n
.meas tran power_mw param={-1e3*ibuf*vdd}
.end
