Behavioural DCO check
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.param period0=200p period_unit=0.08p s_up=0.3 s_dn=0.22 ndiv=20 div_delay=40p
.param release=2n kick=3n width=30p
.include dco_behavioural.sp

* Supply and code levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vhalf half 0 {vdd/2}

* Divider reset, released at 2 ns
vrst rst 0 pwl(0 {vdd} {release-10p} {vdd} {release+10p} 0)

* Second reset, reasserted after six divider cycles with the output high
vrestart restart 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0 5.99n 0 6.01n {vdd} 6.49n {vdd} 6.51n 0)

* Proportional pulses of 30 ps at half height
vup up 0 pwl(0 0 {kick-width/2-5p} 0 {kick-width/2+5p} {vdd} {kick+width/2-5p} {vdd} {kick+width/2+5p} 0)
vdn dn 0 pwl(0 0 {kick-width/2-5p} 0 {kick-width/2+5p} {vdd} {kick+width/2-5p} {vdd} {kick+width/2+5p} 0)

* Codes 20, 40 and 20.5
x20 vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo lo rst ring20 div20 dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv={ndiv} div_delay={div_delay}

x40 vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo lo lo ring40 div40 dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv={ndiv} div_delay={div_delay}

xhalf vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ half lo lo lo ringhalf divhalf dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv={ndiv} div_delay={div_delay}


* Restarted divider by 4 at code 20
xre vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo lo restart ringre divre dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv=4 div_delay={div_delay}

* Single pulses at code 20
xdn vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo dn lo ringdn divdn dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv={ndiv} div_delay={div_delay}

xup vdd 0
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo up lo lo ringup divup dco_behavioural
+ params: period0={period0} period_unit={period_unit} s_up={s_up} s_dn={s_dn} ndiv={ndiv} div_delay={div_delay}


.tran 0.5p 11.5n 0 1p
.options method=trap

* Frequency over 40 cycles
.meas tran span20 trig v(ring20) val={vdd/2} rise=5 targ v(ring20) val={vdd/2} rise=45
.meas tran span40 trig v(ring40) val={vdd/2} rise=5 targ v(ring40) val={vdd/2} rise=45
.meas tran spanhalf trig v(ringhalf) val={vdd/2} rise=5 targ v(ringhalf) val={vdd/2} rise=45
.meas tran f20 param='40/span20'
.meas tran f20_expect param='1/(period0+period_unit*20)'
.meas tran f40 param='40/span40'
.meas tran f40_expect param='1/(period0+period_unit*40)'
.meas tran fhalf param='40/spanhalf'
.meas tran fhalf_expect param='1/(period0+period_unit*20.5)'

* Edge shift after one pulse
.meas tran dn_shift trig v(ring20) val={vdd/2} rise=30 targ v(ringdn) val={vdd/2} rise=30
.meas tran dn_expect param='s_dn*width'
.meas tran up_shift trig v(ring20) val={vdd/2} rise=30 targ v(ringup) val={vdd/2} rise=30
.meas tran up_expect param='-s_up*width'

* Divider after release
.meas tran div_first trig v(rst) val={vdd/2} fall=1 targ v(div20) val={vdd/2} rise=1
.meas tran div_first_expect param='ndiv*(period0+period_unit*20)+div_delay'
.meas tran div_period trig v(div20) val={vdd/2} rise=1 targ v(div20) val={vdd/2} rise=2
.meas tran div_period_expect param='ndiv*(period0+period_unit*20)'
.meas tran div_high trig v(div20) val={vdd/2} rise=1 targ v(div20) val={vdd/2} fall=1
.meas tran div_duty param='div_high/div_period'

* Divider reasserted and released again
.meas tran div_stop trig v(restart) val={vdd/2} rise=1 targ v(divre) val={vdd/2} fall=6
.meas tran div_restart trig v(restart) val={vdd/2} fall=2 targ v(divre) val={vdd/2} rise=7
.meas tran div_restart_expect param='4*(period0+period_unit*20)+div_delay'

* Edge rise times
.meas tran ring_rise trig v(ring20) val={0.1*vdd} rise=10 targ v(ring20) val={0.9*vdd} rise=10
.meas tran div_rise trig v(div20) val={0.1*vdd} rise=1 targ v(div20) val={0.9*vdd} rise=1
.end
