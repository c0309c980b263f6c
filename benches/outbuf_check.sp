Clock output buffer duty cycle and power
.param vdd=0.7 cscale=1 rscale=1 wscale=1
vdd vdd 0 {vdd}
* Supply each buffer apart for its power
v4 vdd4 0 {vdd}
v5 vdd5 0 {vdd}
v6 vdd6 0 {vdd}
* Emulate ring nodes at 4, 5 and 6 GHz
* A DCO stage drives its node through about 200 ohm into about 80 fF of tuned load.
vs4 s4 0 pulse(0 {vdd} 0 1p 1p 124p 250p)
vs5 s5 0 pulse(0 {vdd} 0 1p 1p 99p 200p)
vs6 s6 0 pulse(0 {vdd} 0 1p 1p 82.33p 166.67p)
rs4 s4 ring4 {200*rscale}
rs5 s5 ring5 {200*rscale}
rs6 s6 ring6 {200*rscale}
cr4 ring4 0 {80f*cscale}
cr5 ring5 0 {80f*cscale}
cr6 ring6 0 {80f*cscale}
* Buffers
x4 vdd4 0 ring4 out4 outbuf
x5 vdd5 0 ring5 out5 outbuf
x6 vdd6 0 ring6 out6 outbuf
* Load with clock spine
cs4 out4 0 {50f*cscale}
cs5 out5 0 {50f*cscale}
cs6 out6 0 {50f*cscale}
cw4 ring4 0 {1f*cscale*wscale}
cw5 ring5 0 {1f*cscale*wscale}
cw6 ring6 0 {1f*cscale*wscale}
* Drive one buffer from an ideal source to read its input charge
v7 vdd7 0 {vdd}
vcin ringc 0 pulse(0 {vdd} 1.0n 20p 20p 80p 200p)
x7 vdd7 0 ringc outc outbuf
cs7 outc 0 {50f*cscale}
* Start from zero volts: the operating point does not converge at ss, -40 C
.tran 0.5p 2.2n uic
* Measure input duty for reference
.meas tran rin5 when v(ring5)={vdd/2} rise=6
.meas tran fin5 when v(ring5)={vdd/2} fall=6
.meas tran in_duty_pct param={100*(fin5-rin5)/200p}
* Measure output duty over cycles 6 to 8
.meas tran r4a when v(out4)={vdd/2} rise=6
.meas tran f4a when v(out4)={vdd/2} fall=6
.meas tran r4b when v(out4)={vdd/2} rise=7
.meas tran r5a when v(out5)={vdd/2} rise=6
.meas tran f5a when v(out5)={vdd/2} fall=6
.meas tran r5b when v(out5)={vdd/2} rise=7
.meas tran r6a when v(out6)={vdd/2} rise=6
.meas tran f6a when v(out6)={vdd/2} fall=6
.meas tran r6b when v(out6)={vdd/2} rise=7
* Report duty of the high phase
.meas tran duty_4g_pct param={100*(f4a-r4a)/(r4b-r4a)}
.meas tran duty_pct param={100*(f5a-r5a)/(r5b-r5a)}
.meas tran duty_6g_pct param={100*(f6a-r6a)/(r6b-r6a)}
.meas tran period_5g_ps param={1e12*(r5b-r5a)}
* Measure delay and output edge at 5 GHz
.meas tran tpd_ps trig v(ring5) val={vdd/2} rise=6 targ v(out5) val={vdd/2} rise=6
.meas tran t_rise trig v(out5) val={0.1*vdd} rise=6 targ v(out5) val={0.9*vdd} rise=6
.meas tran t_fall trig v(out5) val={0.9*vdd} fall=6 targ v(out5) val={0.1*vdd} fall=6
.meas tran edge_ps param={1e12*max(t_rise,t_fall)}
* Measure power at 5 GHz over ten cycles
.meas tran i5 avg i(v5) from=1.0n to=2.0n
.meas tran power_mw param={-1e3*i5*vdd}
* Report input capacitance from the charge of one rising edge
.meas tran qin integ i(vcin) from=0.99n to=1.09n
.meas tran cin_ff param={-1e15*qin/vdd}
.end
