* DCO proportional bit driver
.subckt dco_prop_drive vdd vss upb dnb selb u ub d db weight=1
* Select UP
* Both pulse inputs pass through like gates, so u and d keep their relative timing and every pulse is at least the overlap wide.
Nmp_ua xu selb vdd vdd pmos_slvt l=20n nfin={4*weight} $ NOR stack, trim on the outer input
Nmp_ub u0 upb xu vdd pmos_slvt l=20n nfin={4*weight} $ NOR stack, pulse input nearest the output
Nmn_ua u0 selb vss vss nmos_slvt l=20n nfin={2*weight} $ NOR, drives both output paths
Nmn_ub u0 upb vss vss nmos_slvt l=20n nfin={2*weight} $ NOR, drives both output paths
* Split UP into u and ub
* A switch conducts while either of its gates is on, so u and ub must cross together: a pass gate in the ub path
* stands in for the extra inverter of the u path and holds them within 1 ps at every corner.
Nmp_uc ua u0 vdd vdd pmos_slvt l=20n nfin={2*weight} $ first inverter of the u path, fanout 6
Nmn_uc ua u0 vss vss nmos_slvt l=20n nfin={2*weight} $ first inverter of the u path, fanout 6
Nmp_ud u ua vdd vdd pmos_slvt l=20n nfin={6*weight} $ drives 30 switch fins a weight
Nmn_ud u ua vss vss nmos_slvt l=20n nfin={6*weight} $ drives 30 switch fins a weight
Nmn_ut ut vdd u0 vss nmos_slvt l=20n nfin={1*weight} $ gate tied on, sized to match the inverter delay
Nmp_ut ut vss u0 vdd pmos_slvt l=20n nfin={1*weight} $ gate tied on, sized to match the inverter delay
Nmp_ue ub ut vdd vdd pmos_slvt l=20n nfin={6*weight} $ drives 30 switch fins a weight
Nmn_ue ub ut vss vss nmos_slvt l=20n nfin={6*weight} $ drives 30 switch fins a weight
* Select DN
Nmp_da xd selb vdd vdd pmos_slvt l=20n nfin={4*weight} $ mirrors UP select
Nmp_db d0 dnb xd vdd pmos_slvt l=20n nfin={4*weight} $ mirrors UP select
Nmn_da d0 selb vss vss nmos_slvt l=20n nfin={2*weight} $ mirrors UP select
Nmn_db d0 dnb vss vss nmos_slvt l=20n nfin={2*weight} $ mirrors UP select
* Split DN into d and db
Nmp_dc da d0 vdd vdd pmos_slvt l=20n nfin={2*weight} $ mirrors UP split
Nmn_dc da d0 vss vss nmos_slvt l=20n nfin={2*weight} $ mirrors UP split
Nmp_dd d da vdd vdd pmos_slvt l=20n nfin={6*weight} $ mirrors UP split
Nmn_dd d da vss vss nmos_slvt l=20n nfin={6*weight} $ mirrors UP split
Nmn_dt dt vdd d0 vss nmos_slvt l=20n nfin={1*weight} $ mirrors UP split
Nmp_dt dt vss d0 vdd pmos_slvt l=20n nfin={1*weight} $ mirrors UP split
Nmp_de db dt vdd vdd pmos_slvt l=20n nfin={6*weight} $ mirrors UP split
Nmn_de db dt vss vss nmos_slvt l=20n nfin={6*weight} $ mirrors UP split
* Wire loads
Cw_xu xu vss {0.15f*cscale*wscale}
Cw_u0 u0 vss {0.15f*cscale*wscale}
Cw_ua ua vss {0.15f*cscale*wscale}
Cw_ut ut vss {0.15f*cscale*wscale}
Cw_xd xd vss {0.15f*cscale*wscale}
Cw_d0 d0 vss {0.15f*cscale*wscale}
Cw_da da vss {0.15f*cscale*wscale}
Cw_dt dt vss {0.15f*cscale*wscale}
.ends
