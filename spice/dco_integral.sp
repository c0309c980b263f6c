* DCO integral bank
.subckt dco_integral vdd vss therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 dith n1 n2 n3
* Dither unit
xdith vdd vss dith n1 n2 n3 dco_int_unit
* Thermometer units
xtherm0 vdd vss therm0 n1 n2 n3 dco_int_unit
xtherm1 vdd vss therm1 n1 n2 n3 dco_int_unit
xtherm2 vdd vss therm2 n1 n2 n3 dco_int_unit
xtherm3 vdd vss therm3 n1 n2 n3 dco_int_unit
xtherm4 vdd vss therm4 n1 n2 n3 dco_int_unit
xtherm5 vdd vss therm5 n1 n2 n3 dco_int_unit
xtherm6 vdd vss therm6 n1 n2 n3 dco_int_unit
xtherm7 vdd vss therm7 n1 n2 n3 dco_int_unit
xtherm8 vdd vss therm8 n1 n2 n3 dco_int_unit
xtherm9 vdd vss therm9 n1 n2 n3 dco_int_unit
xtherm10 vdd vss therm10 n1 n2 n3 dco_int_unit
xtherm11 vdd vss therm11 n1 n2 n3 dco_int_unit
xtherm12 vdd vss therm12 n1 n2 n3 dco_int_unit
xtherm13 vdd vss therm13 n1 n2 n3 dco_int_unit
xtherm14 vdd vss therm14 n1 n2 n3 dco_int_unit
xtherm15 vdd vss therm15 n1 n2 n3 dco_int_unit
xtherm16 vdd vss therm16 n1 n2 n3 dco_int_unit
xtherm17 vdd vss therm17 n1 n2 n3 dco_int_unit
xtherm18 vdd vss therm18 n1 n2 n3 dco_int_unit
xtherm19 vdd vss therm19 n1 n2 n3 dco_int_unit
xtherm20 vdd vss therm20 n1 n2 n3 dco_int_unit
xtherm21 vdd vss therm21 n1 n2 n3 dco_int_unit
xtherm22 vdd vss therm22 n1 n2 n3 dco_int_unit
xtherm23 vdd vss therm23 n1 n2 n3 dco_int_unit
xtherm24 vdd vss therm24 n1 n2 n3 dco_int_unit
xtherm25 vdd vss therm25 n1 n2 n3 dco_int_unit
xtherm26 vdd vss therm26 n1 n2 n3 dco_int_unit
xtherm27 vdd vss therm27 n1 n2 n3 dco_int_unit
xtherm28 vdd vss therm28 n1 n2 n3 dco_int_unit
xtherm29 vdd vss therm29 n1 n2 n3 dco_int_unit
xtherm30 vdd vss therm30 n1 n2 n3 dco_int_unit
xtherm31 vdd vss therm31 n1 n2 n3 dco_int_unit
xtherm32 vdd vss therm32 n1 n2 n3 dco_int_unit
xtherm33 vdd vss therm33 n1 n2 n3 dco_int_unit
xtherm34 vdd vss therm34 n1 n2 n3 dco_int_unit
xtherm35 vdd vss therm35 n1 n2 n3 dco_int_unit
xtherm36 vdd vss therm36 n1 n2 n3 dco_int_unit
xtherm37 vdd vss therm37 n1 n2 n3 dco_int_unit
xtherm38 vdd vss therm38 n1 n2 n3 dco_int_unit
xtherm39 vdd vss therm39 n1 n2 n3 dco_int_unit
xtherm40 vdd vss therm40 n1 n2 n3 dco_int_unit
xtherm41 vdd vss therm41 n1 n2 n3 dco_int_unit
xtherm42 vdd vss therm42 n1 n2 n3 dco_int_unit
xtherm43 vdd vss therm43 n1 n2 n3 dco_int_unit
xtherm44 vdd vss therm44 n1 n2 n3 dco_int_unit
xtherm45 vdd vss therm45 n1 n2 n3 dco_int_unit
xtherm46 vdd vss therm46 n1 n2 n3 dco_int_unit
xtherm47 vdd vss therm47 n1 n2 n3 dco_int_unit
xtherm48 vdd vss therm48 n1 n2 n3 dco_int_unit
xtherm49 vdd vss therm49 n1 n2 n3 dco_int_unit
xtherm50 vdd vss therm50 n1 n2 n3 dco_int_unit
xtherm51 vdd vss therm51 n1 n2 n3 dco_int_unit
xtherm52 vdd vss therm52 n1 n2 n3 dco_int_unit
xtherm53 vdd vss therm53 n1 n2 n3 dco_int_unit
xtherm54 vdd vss therm54 n1 n2 n3 dco_int_unit
xtherm55 vdd vss therm55 n1 n2 n3 dco_int_unit
xtherm56 vdd vss therm56 n1 n2 n3 dco_int_unit
xtherm57 vdd vss therm57 n1 n2 n3 dco_int_unit
xtherm58 vdd vss therm58 n1 n2 n3 dco_int_unit
xtherm59 vdd vss therm59 n1 n2 n3 dco_int_unit
xtherm60 vdd vss therm60 n1 n2 n3 dco_int_unit
xtherm61 vdd vss therm61 n1 n2 n3 dco_int_unit
xtherm62 vdd vss therm62 n1 n2 n3 dco_int_unit
xtherm63 vdd vss therm63 n1 n2 n3 dco_int_unit
.ends
