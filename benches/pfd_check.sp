Phase frequency detector pulse widths, reset and controls
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.param tr=20p per=4n tref=0.3n
vdd vdd 0 {vdd}
* Drive static control levels
vhi hi_s 0 {vdd}
rhi hi_s hi {200*rscale}
vlo lo_s 0 0
rlo lo_s lo {200*rscale}
* Test one skew per detector
.subckt skewcase vdd vddp hi lo skew=0 pen=1 fdn=0 clr=0 fdnat=1
vr rs 0 pulse(0 {vdd} {tref} {tr} {tr} {per/2-tr} {per})
vd ds 0 pulse(0 {vdd} {tref+skew} {tr} {tr} {per/2-tr} {per})
rr rs ref {50*rscale}
rd ds div {50*rscale}
vpen pens 0 {pen*vdd}
rpen pens pen {200*rscale}
vfdn fdns 0 pwl(0 0 {fdnat} 0 {fdnat+tr} {fdn*vdd})
rfdn fdns fdn {200*rscale}
vclr clrs 0 {clr*vdd}
rclr clrs clr {200*rscale}
xp vddp 0 ref div clr hi hi pen fdn up dn upp dnp pfd
* Load up and dn with the sampler
xb vdd 0 up dn ref early bbpd
* Load upp and dnp with array input inverters
cupp upp 0 {3f*cscale}
cdnp dnp 0 {3f*cscale}
cw1 ref 0 {1f*cscale*wscale}
cw2 div 0 {1f*cscale*wscale}
cw3 up 0 {1f*cscale*wscale}
cw4 dn 0 {1f*cscale*wscale}
cw5 upp 0 {1f*cscale*wscale}
cw6 dnp 0 {1f*cscale*wscale}
cw7 early 0 {1f*cscale*wscale}
.ends
x0 vdd vdd hi lo skewcase skew=0
x2 vdd vdd hi lo skewcase skew=2p
x5 vdd vdd hi lo skewcase skew=5p
* Supply one detector apart for its power
v20 vdd20 0 {vdd}
x20 vdd vdd20 hi lo skewcase skew=20p
xm5 vdd vdd hi lo skewcase skew=-5p
* Hold pen low, then raise fdn
xpf vdd vdd hi lo skewcase skew=20p pen=0 fdn=1 fdnat=5n
* Hold clr high
xc1 vdd vdd hi lo skewcase skew=20p clr=1
* Raise both enables while their clocks are high
vre res 0 pwl(0 0 5n 0 {5n+tr} {vdd})
rre res ren {200*rscale}
vr rs 0 pulse(0 {vdd} {tref} {tr} {tr} {per/2-tr} {per})
vd ds 0 pulse(0 {vdd} {tref+20p} {tr} {tr} {per/2-tr} {per})
rr rs eref {50*rscale}
rd ds ediv {50*rscale}
xe vdd 0 eref ediv lo ren ren hi lo eup edn eupp ednp pfd
xeb vdd 0 eup edn eref eearly bbpd
ce1 eupp 0 {4f*cscale}
ce2 ednp 0 {4f*cscale}
ce3 eup 0 {1f*cscale*wscale}
ce4 edn 0 {1f*cscale*wscale}
ce5 eref 0 {1f*cscale*wscale}
ce6 ediv 0 {1f*cscale*wscale}
* Skip the operating point: latches have no unique one
.tran 1p 8.6n uic
* Measure widths on the second edge pair
.meas tran ur0 when v(x0.up)={vdd/2} rise=2
.meas tran uf0 when v(x0.up)={vdd/2} fall=2
.meas tran dr0 when v(x0.dn)={vdd/2} rise=2
.meas tran df0 when v(x0.dn)={vdd/2} fall=2
.meas tran ur2 when v(x2.up)={vdd/2} rise=2
.meas tran uf2 when v(x2.up)={vdd/2} fall=2
.meas tran dr2 when v(x2.dn)={vdd/2} rise=2
.meas tran df2 when v(x2.dn)={vdd/2} fall=2
.meas tran ur5 when v(x5.up)={vdd/2} rise=2
.meas tran uf5 when v(x5.up)={vdd/2} fall=2
.meas tran dr5 when v(x5.dn)={vdd/2} rise=2
.meas tran df5 when v(x5.dn)={vdd/2} fall=2
.meas tran ur20 when v(x20.up)={vdd/2} rise=2
.meas tran uf20 when v(x20.up)={vdd/2} fall=2
.meas tran dr20 when v(x20.dn)={vdd/2} rise=2
.meas tran df20 when v(x20.dn)={vdd/2} fall=2
.meas tran urm5 when v(xm5.up)={vdd/2} rise=2
.meas tran ufm5 when v(xm5.up)={vdd/2} fall=2
.meas tran drm5 when v(xm5.dn)={vdd/2} rise=2
.meas tran dfm5 when v(xm5.dn)={vdd/2} fall=2
* Report up width for each skew
.meas tran up_0ps param={1e12*(uf0-ur0)}
.meas tran up_2ps param={1e12*(uf2-ur2)}
.meas tran up_5ps param={1e12*(uf5-ur5)}
.meas tran up_20ps param={1e12*(uf20-ur20)}
.meas tran dn_20ps param={1e12*(df20-dr20)}
* Report width difference minus skew
.meas tran err_0ps param={1e12*((uf0-ur0)-(df0-dr0))}
.meas tran err_2ps param={1e12*((uf2-ur2)-(df2-dr2))-2}
.meas tran err_5ps param={1e12*((uf5-ur5)-(df5-dr5))-5}
.meas tran err_20ps param={1e12*((uf20-ur20)-(df20-dr20))-20}
.meas tran err_m5ps param={1e12*((ufm5-urm5)-(dfm5-drm5))+5}
* Check the edges belong to the second reference cycle
.meas tran edges_ok param={(ur0>4.3n)*(uf0<4.5n)*(dr20>4.3n)*(df20<4.5n)*(drm5>4.29n)*(ufm5<4.5n)}
* Report clock to up delay
.meas tran tref_up_ps trig v(x0.ref) val={vdd/2} rise=2 targ v(x0.up) val={vdd/2} rise=2
* Report reset delay from later rise to fall
.meas tran reset_ps param={1e12*(df20-dr20)}
* Check upp and dnp with pen high
.meas tran upr when v(x20.upp)={vdd/2} rise=2
.meas tran upf when v(x20.upp)={vdd/2} fall=2
.meas tran dpr when v(x20.dnp)={vdd/2} rise=2
.meas tran dpf when v(x20.dnp)={vdd/2} fall=2
.meas tran upp_20ps param={1e12*(upf-upr)}
.meas tran errp_20ps param={1e12*((upf-upr)-(dpf-dpr))-20}
* Check pen low keeps upp and dnp low
.meas tran upp_pen0_max max v(xpf.upp) from=0.5n to=5n
.meas tran dnp_pen0_max max v(xpf.dnp) from=0.5n to=5n
* Check fdn holds dnp high and upp low
.meas tran dnp_fdn_min min v(xpf.dnp) from=5.5n to=8.6n
.meas tran upp_fdn_max max v(xpf.upp) from=5.5n to=8.6n
* Check clr holds both flops idle
.meas tran up_clr_max max v(xc1.up) from=0.2n to=8.6n
.meas tran dn_clr_max max v(xc1.dn) from=0.2n to=8.6n
* Check late enables make no edge
.meas tran up_en_late_max max v(eup) from=0.2n to=8.2n
.meas tran dn_en_late_max max v(edn) from=0.2n to=8.2n
.meas tran up_en_next when v(eup)={vdd/2} rise=1
.meas tran dn_en_next when v(edn)={vdd/2} rise=1
.meas tran en_next_ns param={1e9*min(up_en_next,dn_en_next)}
* Report pass flags as 0 or 1
.meas tran pen_ok param={(upp_pen0_max<0.1*vdd)*(dnp_pen0_max<0.1*vdd)}
.meas tran fdn_ok param={(dnp_fdn_min>0.9*vdd)*(upp_fdn_max<0.1*vdd)}
.meas tran clr_ok param={(up_clr_max<0.1*vdd)*(dn_clr_max<0.1*vdd)}
.meas tran en_ok param={(up_en_late_max<0.1*vdd)*(dn_en_late_max<0.1*vdd)*(en_next_ns>8.25)}
* Measure detector power over one reference cycle
.meas tran i20 avg i(v20) from=4.2n to=8.2n
.meas tran power_mw param={-1e3*i20*vdd}
.end
