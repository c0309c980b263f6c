* Behavioural DCO and dividers
.subckt dco_behavioural vdd vss
+ therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48
+ therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32
+ therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ dith upp dnp div_rst ring div_clk
+ params: period0=200p period_unit=0.08p s_up=0.3 s_dn=0.22 s_both=0 ndiv=20 div_delay=40p rise=12p phase0=0.25

* Read the supply
Brail rail vss V = max(v(vdd,vss), 0.1)

* Sum the integral code
Bcode code vss V =
+ min(max(v(therm63,vss)/v(rail,vss),0),1) + min(max(v(therm62,vss)/v(rail,vss),0),1) + min(max(v(therm61,vss)/v(rail,vss),0),1) + min(max(v(therm60,vss)/v(rail,vss),0),1) +
+ min(max(v(therm59,vss)/v(rail,vss),0),1) + min(max(v(therm58,vss)/v(rail,vss),0),1) + min(max(v(therm57,vss)/v(rail,vss),0),1) + min(max(v(therm56,vss)/v(rail,vss),0),1) +
+ min(max(v(therm55,vss)/v(rail,vss),0),1) + min(max(v(therm54,vss)/v(rail,vss),0),1) + min(max(v(therm53,vss)/v(rail,vss),0),1) + min(max(v(therm52,vss)/v(rail,vss),0),1) +
+ min(max(v(therm51,vss)/v(rail,vss),0),1) + min(max(v(therm50,vss)/v(rail,vss),0),1) + min(max(v(therm49,vss)/v(rail,vss),0),1) + min(max(v(therm48,vss)/v(rail,vss),0),1) +
+ min(max(v(therm47,vss)/v(rail,vss),0),1) + min(max(v(therm46,vss)/v(rail,vss),0),1) + min(max(v(therm45,vss)/v(rail,vss),0),1) + min(max(v(therm44,vss)/v(rail,vss),0),1) +
+ min(max(v(therm43,vss)/v(rail,vss),0),1) + min(max(v(therm42,vss)/v(rail,vss),0),1) + min(max(v(therm41,vss)/v(rail,vss),0),1) + min(max(v(therm40,vss)/v(rail,vss),0),1) +
+ min(max(v(therm39,vss)/v(rail,vss),0),1) + min(max(v(therm38,vss)/v(rail,vss),0),1) + min(max(v(therm37,vss)/v(rail,vss),0),1) + min(max(v(therm36,vss)/v(rail,vss),0),1) +
+ min(max(v(therm35,vss)/v(rail,vss),0),1) + min(max(v(therm34,vss)/v(rail,vss),0),1) + min(max(v(therm33,vss)/v(rail,vss),0),1) + min(max(v(therm32,vss)/v(rail,vss),0),1) +
+ min(max(v(therm31,vss)/v(rail,vss),0),1) + min(max(v(therm30,vss)/v(rail,vss),0),1) + min(max(v(therm29,vss)/v(rail,vss),0),1) + min(max(v(therm28,vss)/v(rail,vss),0),1) +
+ min(max(v(therm27,vss)/v(rail,vss),0),1) + min(max(v(therm26,vss)/v(rail,vss),0),1) + min(max(v(therm25,vss)/v(rail,vss),0),1) + min(max(v(therm24,vss)/v(rail,vss),0),1) +
+ min(max(v(therm23,vss)/v(rail,vss),0),1) + min(max(v(therm22,vss)/v(rail,vss),0),1) + min(max(v(therm21,vss)/v(rail,vss),0),1) + min(max(v(therm20,vss)/v(rail,vss),0),1) +
+ min(max(v(therm19,vss)/v(rail,vss),0),1) + min(max(v(therm18,vss)/v(rail,vss),0),1) + min(max(v(therm17,vss)/v(rail,vss),0),1) + min(max(v(therm16,vss)/v(rail,vss),0),1) +
+ min(max(v(therm15,vss)/v(rail,vss),0),1) + min(max(v(therm14,vss)/v(rail,vss),0),1) + min(max(v(therm13,vss)/v(rail,vss),0),1) + min(max(v(therm12,vss)/v(rail,vss),0),1) +
+ min(max(v(therm11,vss)/v(rail,vss),0),1) + min(max(v(therm10,vss)/v(rail,vss),0),1) + min(max(v(therm9,vss)/v(rail,vss),0),1) + min(max(v(therm8,vss)/v(rail,vss),0),1) +
+ min(max(v(therm7,vss)/v(rail,vss),0),1) + min(max(v(therm6,vss)/v(rail,vss),0),1) + min(max(v(therm5,vss)/v(rail,vss),0),1) + min(max(v(therm4,vss)/v(rail,vss),0),1) +
+ min(max(v(therm3,vss)/v(rail,vss),0),1) + min(max(v(therm2,vss)/v(rail,vss),0),1) + min(max(v(therm1,vss)/v(rail,vss),0),1) + min(max(v(therm0,vss)/v(rail,vss),0),1) +
+ min(max(v(dith,vss)/v(rail,vss),0),1)

* Convert code to frequency
* The frequency nodes are in GHz, so 1 nF integrates them in cycles.
Bfree free vss V = 1e-9 / (period0 + period_unit * v(code,vss))

* Apply the proportional path
* Both high carries its own term, fitted to the advance that each pulse pair leaves.
Bup up_level vss V = min(max(v(upp,vss) / v(rail,vss), 0), 1)
Bdn dn_level vss V = min(max(v(dnp,vss) / v(rail,vss), 0), 1)
Bfast fast vss V = v(free,vss) * (1 + s_up * v(up_level,vss) * (1 - v(dn_level,vss))
+ - s_dn * v(dn_level,vss) * (1 - v(up_level,vss)) + s_both * v(up_level,vss) * v(dn_level,vss))

* Integrate ring phase in cycles
Bphase vss phase I = v(fast,vss)
Cphase phase vss 1n
.ic v(phase)={phase0}

* Shape the ring output
Bring ring vss V = v(rail,vss) * (0.5 + 0.5 * tanh(0.35e-9 / (v(free,vss) * rise) * sin(2 * pi * v(phase,vss))))

* Hold divider phase in reset
* The clamp must be exactly off once released: a tanh tail of 1e-9 leaks ten counts in 1 us.
* The 2 kS clamp on 1 nF settles in 0.5 ps, which keeps trap from ringing at 1 ps steps.
Bramp ramp vss V = min(max((v(div_rst,vss) / v(rail,vss) - 0.4) / 0.2, 0), 1)
Breset held vss V = v(ramp,vss) * v(ramp,vss) * (3 - 2 * v(ramp,vss))
Bcount vss count I = v(fast,vss) * (1 - v(held,vss)) - 2e3 * v(held,vss) * v(count,vss)
Ccount count vss 1n
.ic v(count)=0

* Shape the divider output
* The edge at zero whole counts is masked until a quarter count before the first real one.
* The output is forced low before the clamp starts, so the collapsing count makes no glitches.
Bwrap cycles vss V = (v(count,vss) - div_delay * 1e9 * v(free,vss)) / ndiv
Bgate gate vss V = min(max((v(div_rst,vss) / v(rail,vss) - 0.2) / 0.2, 0), 1)
Barm armed vss V = (0.5 + 0.5 * tanh(40 * (v(cycles,vss) - 0.75))) * (1 - v(gate,vss) * v(gate,vss) * (3 - 2 * v(gate,vss)))
Bdiv div_clk vss V = v(rail,vss) * v(armed,vss)
+ * (0.5 + 0.5 * tanh(0.35e-9 * ndiv / (v(free,vss) * rise) * sin(2 * pi * v(cycles,vss))))
.ends dco_behavioural
