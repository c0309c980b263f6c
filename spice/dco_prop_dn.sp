* DCO proportional DN unit
.subckt dco_prop_dn vdd vss node keeper u ub d db weight=1
* Plate capacitor
Cplate plate vss {2.4f*weight*cscale} $ DN weight, sets K_dn at the trimmed code
* Path to node, DN alone
* The series pair conducts only while d is high and u low, so the window forms here and both-high moves no plate.
Nmn_nd node d mid vss nmos_slvt l=20n nfin={4*weight} $ series pair, loads the node with the plate within the window
Nmp_nd node db mid vdd pmos_slvt l=20n nfin={4*weight} $ series pair, loads the node with the plate within the window
Nmn_nu mid ub plate vss nmos_slvt l=20n nfin={4*weight} $ series pair, loads the node with the plate within the window
Nmp_nu mid u plate vdd pmos_slvt l=20n nfin={4*weight} $ series pair, loads the node with the plate within the window
* Path to keeper otherwise
Nmn_kd keeper db plate vss nmos_slvt l=20n nfin={1*weight} $ small, holds the idle plate on the keeper
Nmp_kd keeper d plate vdd pmos_slvt l=20n nfin={1*weight} $ small, holds the idle plate on the keeper
Nmn_ku keeper u plate vss nmos_slvt l=20n nfin={1*weight} $ small, holds the idle plate on the keeper
Nmp_ku keeper ub plate vdd pmos_slvt l=20n nfin={1*weight} $ small, holds the idle plate on the keeper
* Wire loads
Cw_plate plate vss {0.15f*cscale*wscale}
Cw_mid mid vss {0.15f*cscale*wscale}
.ends
