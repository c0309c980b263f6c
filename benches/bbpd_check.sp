Bang-bang sampler decision, offset and retiming
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.param tr=15p tup=0.35n width=70p
vdd vdd 0 {vdd}
* Drive reference clock
vck cks 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
rck cks ref_clk {50*rscale}
cwck ref_clk 0 {1f*cscale*wscale}
* Sample one up and dn pair per sampler
* up rises at tup and dn at tup plus skew; both fall width after the later one, like a reset.
.subckt pair vdd ref_clk early skew=0
vu us 0 pwl(0 0 {tup} 0 {tup+tr} {vdd} {tup+max(0,skew)+width} {vdd} {tup+max(0,skew)+width+tr} 0)
vd ds 0 pwl(0 0 {tup+skew} 0 {tup+skew+tr} {vdd} {tup+max(0,skew)+width} {vdd} {tup+max(0,skew)+width+tr} 0)
ru us up {50*rscale}
rd ds dn {50*rscale}
xb vdd 0 up dn ref_clk early bbpd
cw1 up 0 {1f*cscale*wscale}
cw2 dn 0 {1f*cscale*wscale}
* Load early with a logic input
cw3 early 0 {1.5f*cscale*wscale}
.ends
* Sweep skew from -0.2 to 0.2 ps in 0.02 ps steps
xg0 vdd ref_clk eg0 pair skew=-0.2p
xg1 vdd ref_clk eg1 pair skew=-0.18p
xg2 vdd ref_clk eg2 pair skew=-0.16p
xg3 vdd ref_clk eg3 pair skew=-0.14p
xg4 vdd ref_clk eg4 pair skew=-0.12p
xg5 vdd ref_clk eg5 pair skew=-0.1p
xg6 vdd ref_clk eg6 pair skew=-0.08p
xg7 vdd ref_clk eg7 pair skew=-0.06p
xg8 vdd ref_clk eg8 pair skew=-0.04p
xg9 vdd ref_clk eg9 pair skew=-0.02p
xg10 vdd ref_clk eg10 pair skew=0.0p
xg11 vdd ref_clk eg11 pair skew=0.02p
xg12 vdd ref_clk eg12 pair skew=0.04p
xg13 vdd ref_clk eg13 pair skew=0.06p
xg14 vdd ref_clk eg14 pair skew=0.08p
xg15 vdd ref_clk eg15 pair skew=0.1p
xg16 vdd ref_clk eg16 pair skew=0.12p
xg17 vdd ref_clk eg17 pair skew=0.14p
xg18 vdd ref_clk eg18 pair skew=0.16p
xg19 vdd ref_clk eg19 pair skew=0.18p
xg20 vdd ref_clk eg20 pair skew=0.2p
* Decide at 1 ps and 5 ps both ways
xp1 vdd ref_clk ep1 pair skew=1p
xm1 vdd ref_clk em1 pair skew=-1p
xp5 vdd ref_clk ep5 pair skew=5p
xm5 vdd ref_clk em5 pair skew=-5p
* Lead with up, then dn, then up, 5 ps each
vsu sus 0 pwl(0 0 0.35n 0 0.365n {vdd} 0.43n {vdd} 0.445n 0 4.355n 0 4.37n {vdd} 4.435n {vdd} 4.45n 0 8.35n 0 8.365n {vdd} 8.435n {vdd} 8.45n 0)
vsd sds 0 pwl(0 0 0.355n 0 0.37n {vdd} 0.43n {vdd} 0.445n 0 4.35n 0 4.365n {vdd} 4.435n {vdd} 4.45n 0 8.355n 0 8.37n {vdd} 8.435n {vdd} 8.45n 0)
rsu sus sup {50*rscale}
rsd sds sdn {50*rscale}
* Supply the retiming sampler apart for its power
vs vdds 0 {vdd}
xs vdds 0 sup sdn ref_clk sea bbpd
cs1 sup 0 {1f*cscale*wscale}
cs2 sdn 0 {1f*cscale*wscale}
cs3 sea 0 {1.5f*cscale*wscale}
* Skip the operating point: latches have no unique one
.tran 1p 10.5n uic
* Read each decision after the ref_clk fall
.meas tran vg0 find v(eg0) at=2.5n
.meas tran vg1 find v(eg1) at=2.5n
.meas tran vg2 find v(eg2) at=2.5n
.meas tran vg3 find v(eg3) at=2.5n
.meas tran vg4 find v(eg4) at=2.5n
.meas tran vg5 find v(eg5) at=2.5n
.meas tran vg6 find v(eg6) at=2.5n
.meas tran vg7 find v(eg7) at=2.5n
.meas tran vg8 find v(eg8) at=2.5n
.meas tran vg9 find v(eg9) at=2.5n
.meas tran vg10 find v(eg10) at=2.5n
.meas tran vg11 find v(eg11) at=2.5n
.meas tran vg12 find v(eg12) at=2.5n
.meas tran vg13 find v(eg13) at=2.5n
.meas tran vg14 find v(eg14) at=2.5n
.meas tran vg15 find v(eg15) at=2.5n
.meas tran vg16 find v(eg16) at=2.5n
.meas tran vg17 find v(eg17) at=2.5n
.meas tran vg18 find v(eg18) at=2.5n
.meas tran vg19 find v(eg19) at=2.5n
.meas tran vg20 find v(eg20) at=2.5n
.meas tran vp5 find v(ep5) at=2.5n
.meas tran vm5 find v(em5) at=2.5n
.meas tran vp1 find v(ep1) at=2.5n
.meas tran vm1 find v(em1) at=2.5n
* Report decisions as 0 or 1
.meas tran early_p5 param={vp5>vdd/2}
.meas tran early_p1 param={vp1>vdd/2}
.meas tran early_m1 param={vm1>vdd/2}
.meas tran early_m5 param={vm5>vdd/2}
* Count full-swing decisions on the grid
.meas tran levels_ok param={((vg0<0.1*vdd)+(vg0>0.9*vdd))*((vg1<0.1*vdd)+(vg1>0.9*vdd))*((vg2<0.1*vdd)+(vg2>0.9*vdd))*((vg3<0.1*vdd)+(vg3>0.9*vdd))*((vg4<0.1*vdd)+(vg4>0.9*vdd))*((vg5<0.1*vdd)+(vg5>0.9*vdd))*((vg6<0.1*vdd)+(vg6>0.9*vdd))*((vg7<0.1*vdd)+(vg7>0.9*vdd))*((vg8<0.1*vdd)+(vg8>0.9*vdd))*((vg9<0.1*vdd)+(vg9>0.9*vdd))*((vg10<0.1*vdd)+(vg10>0.9*vdd))*((vg11<0.1*vdd)+(vg11>0.9*vdd))*((vg12<0.1*vdd)+(vg12>0.9*vdd))*((vg13<0.1*vdd)+(vg13>0.9*vdd))*((vg14<0.1*vdd)+(vg14>0.9*vdd))*((vg15<0.1*vdd)+(vg15>0.9*vdd))*((vg16<0.1*vdd)+(vg16>0.9*vdd))*((vg17<0.1*vdd)+(vg17>0.9*vdd))*((vg18<0.1*vdd)+(vg18>0.9*vdd))*((vg19<0.1*vdd)+(vg19>0.9*vdd))*((vg20<0.1*vdd)+(vg20>0.9*vdd))}
* Count low decisions; a monotonic sweep gives the flip point
.meas tran lows param={(vg0<vdd/2)+(vg1<vdd/2)+(vg2<vdd/2)+(vg3<vdd/2)+(vg4<vdd/2)+(vg5<vdd/2)+(vg6<vdd/2)+(vg7<vdd/2)+(vg8<vdd/2)+(vg9<vdd/2)+(vg10<vdd/2)+(vg11<vdd/2)+(vg12<vdd/2)+(vg13<vdd/2)+(vg14<vdd/2)+(vg15<vdd/2)+(vg16<vdd/2)+(vg17<vdd/2)+(vg18<vdd/2)+(vg19<vdd/2)+(vg20<vdd/2)}
.meas tran flips param={((vg0<vdd/2)!=(vg1<vdd/2))+((vg1<vdd/2)!=(vg2<vdd/2))+((vg2<vdd/2)!=(vg3<vdd/2))+((vg3<vdd/2)!=(vg4<vdd/2))+((vg4<vdd/2)!=(vg5<vdd/2))+((vg5<vdd/2)!=(vg6<vdd/2))+((vg6<vdd/2)!=(vg7<vdd/2))+((vg7<vdd/2)!=(vg8<vdd/2))+((vg8<vdd/2)!=(vg9<vdd/2))+((vg9<vdd/2)!=(vg10<vdd/2))+((vg10<vdd/2)!=(vg11<vdd/2))+((vg11<vdd/2)!=(vg12<vdd/2))+((vg12<vdd/2)!=(vg13<vdd/2))+((vg13<vdd/2)!=(vg14<vdd/2))+((vg14<vdd/2)!=(vg15<vdd/2))+((vg15<vdd/2)!=(vg16<vdd/2))+((vg16<vdd/2)!=(vg17<vdd/2))+((vg17<vdd/2)!=(vg18<vdd/2))+((vg18<vdd/2)!=(vg19<vdd/2))+((vg19<vdd/2)!=(vg20<vdd/2))}
* Report offset as the skew of up leading where early turns high
.meas tran offset_ps param={-0.21+0.02*lows}
.meas tran offset_found param={(flips==1)*(lows>0)*(lows<21)}
* Check early holds each decision across the next ref_clk rise
.meas tran s1a find v(sea) at=4.25n
.meas tran s1b find v(sea) at=6.2n
.meas tran s2a find v(sea) at=8.25n
.meas tran s2b find v(sea) at=10.2n
.meas tran s3a find v(sea) at=10.45n
.meas tran retime_ok param={(s1a>0.9*vdd)*(s1b>0.9*vdd)*(s2a<0.1*vdd)*(s2b<0.1*vdd)*(s3a>0.9*vdd)}
* Report early delay after ref_clk fall
.meas tran tq_ps trig v(ref_clk) val={vdd/2} fall=2 targ v(sea) val={vdd/2} fall=1
* Measure sampler power over one reference cycle
.meas tran isamp avg i(vs) from=4.2n to=8.2n
.meas tran power_mw param={-1e3*isamp*vdd}
.end
