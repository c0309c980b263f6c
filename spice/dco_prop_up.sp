* DCO proportional UP unit
.subckt dco_prop_up vdd vss node keeper u ub d db weight=1
* Plate capacitor
Cplate plate vss {1.15f*weight*cscale} $ UP weight, with the node pad sets K_up/K_dn near 1 at the trimmed code
* Path to keeper, UP alone
* The series pair conducts only while u is high and d low, so the window forms here and both-high moves no plate.
Nmn_ku keeper u mid vss nmos_slvt l=20n nfin={4*weight} $ series pair, moves the plate onto the keeper within the window
Nmp_ku keeper ub mid vdd pmos_slvt l=20n nfin={4*weight} $ series pair, moves the plate onto the keeper within the window
Nmn_kd mid db plate vss nmos_slvt l=20n nfin={4*weight} $ series pair, moves the plate onto the keeper within the window
Nmp_kd mid d plate vdd pmos_slvt l=20n nfin={4*weight} $ series pair, moves the plate onto the keeper within the window
* Path to node otherwise
Nmn_nu node ub plate vss nmos_slvt l=20n nfin={1*weight} $ small, its drain loads the ring node
Nmp_nu node u plate vdd pmos_slvt l=20n nfin={1*weight} $ small, its drain loads the ring node
Nmn_nd node d plate vss nmos_slvt l=20n nfin={1*weight} $ small, its drain loads the ring node
Nmp_nd node db plate vdd pmos_slvt l=20n nfin={1*weight} $ small, its drain loads the ring node
* Wire loads
Cw_plate plate vss {0.15f*cscale*wscale}
Cw_mid mid vss {0.15f*cscale*wscale}
.ends
