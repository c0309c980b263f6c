* DCO integral unit
.subckt dco_int_unit vdd vss code n1 n2 n3
* Invert the code bit
Nmp code_b code vdd vdd pmos_rvt l=20n nfin=1 $ drives three switch gates
Nmn code_b code vss vss nmos_rvt l=20n nfin=1 $ drives three switch gates
* Switched divider on three nodes
Cc_1 n1 middle1 {0.26f*cscale} $ coupling half of the divider
Cm_1 middle1 vss {2.0f*cscale} $ swamps the switched-node wire load
Nms_1 middle1 code_b vdd vdd pmos_slvt l=20n nfin=4 $ holds the middle against the coupled edge within 5 ps
Cc_2 n2 middle2 {0.26f*cscale} $ coupling half of the divider
Cm_2 middle2 vss {2.0f*cscale} $ swamps the switched-node wire load
Nms_2 middle2 code_b vdd vdd pmos_slvt l=20n nfin=4 $ holds the middle against the coupled edge within 5 ps
Cc_3 n3 middle3 {0.26f*cscale} $ coupling half of the divider
Cm_3 middle3 vss {2.0f*cscale} $ swamps the switched-node wire load
Nms_3 middle3 code_b vdd vdd pmos_slvt l=20n nfin=4 $ holds the middle against the coupled edge within 5 ps
* Wire loads
Cw_code_b code_b vss {0.15f*cscale*wscale}
Cw_middle1 middle1 vss {0.15f*cscale*wscale}
Cw_middle2 middle2 vss {0.15f*cscale*wscale}
Cw_middle3 middle3 vss {0.15f*cscale*wscale}
.ends
