* DCO proportional array
.subckt dco_prop vdd vss ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 upp dnp n1 n2 n3
* Buffer pulse inputs
* Both chains are alike, so the UP and DN windows open and close with the same delay.
Nmp_up1 up1 upp vdd vdd pmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmn_up1 up1 upp vss vss nmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmp_up2 up2 up1 vdd vdd pmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmn_up2 up2 up1 vss vss nmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmp_upb upb up2 vdd vdd pmos_slvt l=20n nfin=48 $ drives 186 NOR fins of five bit drivers
Nmn_upb upb up2 vss vss nmos_slvt l=20n nfin=48 $ drives 186 NOR fins of five bit drivers
Nmp_dn1 dn1 dnp vdd vdd pmos_slvt l=20n nfin=4 $ mirrors UP chain
Nmn_dn1 dn1 dnp vss vss nmos_slvt l=20n nfin=4 $ mirrors UP chain
Nmp_dn2 dn2 dn1 vdd vdd pmos_slvt l=20n nfin=16 $ mirrors UP chain
Nmn_dn2 dn2 dn1 vss vss nmos_slvt l=20n nfin=16 $ mirrors UP chain
Nmp_dnb dnb dn2 vdd vdd pmos_slvt l=20n nfin=48 $ mirrors UP chain
Nmn_dnb dnb dn2 vss vss nmos_slvt l=20n nfin=48 $ mirrors UP chain
* Invert trim inputs
Nmp_pt0 ptb0 ptrim0 vdd vdd pmos_rvt l=20n nfin=2 $ own input inverter, static
Nmn_pt0 ptb0 ptrim0 vss vss nmos_rvt l=20n nfin=2 $ own input inverter, static
Nmp_pt1 ptb1 ptrim1 vdd vdd pmos_rvt l=20n nfin=2 $ own input inverter, static
Nmn_pt1 ptb1 ptrim1 vss vss nmos_rvt l=20n nfin=2 $ own input inverter, static
Nmp_pt2 ptb2 ptrim2 vdd vdd pmos_rvt l=20n nfin=2 $ own input inverter, static
Nmn_pt2 ptb2 ptrim2 vss vss nmos_rvt l=20n nfin=2 $ own input inverter, static
Nmp_pt3 ptb3 ptrim3 vdd vdd pmos_rvt l=20n nfin=2 $ own input inverter, static
Nmn_pt3 ptb3 ptrim3 vss vss nmos_rvt l=20n nfin=2 $ own input inverter, static
Nmp_pt4 ptb4 ptrim4 vdd vdd pmos_rvt l=20n nfin=2 $ own input inverter, static
Nmn_pt4 ptb4 ptrim4 vss vss nmos_rvt l=20n nfin=2 $ own input inverter, static
* Drive each bit
xdrive0 vdd vss upb dnb ptb0 u0 ub0 d0 db0 dco_prop_drive weight=1
xdrive1 vdd vss upb dnb ptb1 u1 ub1 d1 db1 dco_prop_drive weight=2
xdrive2 vdd vss upb dnb ptb2 u2 ub2 d2 db2 dco_prop_drive weight=4
xdrive3 vdd vss upb dnb ptb3 u3 ub3 d3 db3 dco_prop_drive weight=8
xdrive4 vdd vss upb dnb ptb4 u4 ub4 d4 db4 dco_prop_drive weight=16
* Keeper and units of node 1
Nmp_k1 k1 n3 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k1 k1 n3 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
xup0_1 vdd vss n1 k1 u0 ub0 d0 db0 dco_prop_up weight=1
xdn0_1 vdd vss n1 k1 u0 ub0 d0 db0 dco_prop_dn weight=1
xup1_1 vdd vss n1 k1 u1 ub1 d1 db1 dco_prop_up weight=2
xdn1_1 vdd vss n1 k1 u1 ub1 d1 db1 dco_prop_dn weight=2
xup2_1 vdd vss n1 k1 u2 ub2 d2 db2 dco_prop_up weight=4
xdn2_1 vdd vss n1 k1 u2 ub2 d2 db2 dco_prop_dn weight=4
xup3_1 vdd vss n1 k1 u3 ub3 d3 db3 dco_prop_up weight=8
xdn3_1 vdd vss n1 k1 u3 ub3 d3 db3 dco_prop_dn weight=8
xup4_1 vdd vss n1 k1 u4 ub4 d4 db4 dco_prop_up weight=16
xdn4_1 vdd vss n1 k1 u4 ub4 d4 db4 dco_prop_dn weight=16
* Keeper and units of node 2
Nmp_k2 k2 n1 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k2 k2 n1 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
xup0_2 vdd vss n2 k2 u0 ub0 d0 db0 dco_prop_up weight=1
xdn0_2 vdd vss n2 k2 u0 ub0 d0 db0 dco_prop_dn weight=1
xup1_2 vdd vss n2 k2 u1 ub1 d1 db1 dco_prop_up weight=2
xdn1_2 vdd vss n2 k2 u1 ub1 d1 db1 dco_prop_dn weight=2
xup2_2 vdd vss n2 k2 u2 ub2 d2 db2 dco_prop_up weight=4
xdn2_2 vdd vss n2 k2 u2 ub2 d2 db2 dco_prop_dn weight=4
xup3_2 vdd vss n2 k2 u3 ub3 d3 db3 dco_prop_up weight=8
xdn3_2 vdd vss n2 k2 u3 ub3 d3 db3 dco_prop_dn weight=8
xup4_2 vdd vss n2 k2 u4 ub4 d4 db4 dco_prop_up weight=16
xdn4_2 vdd vss n2 k2 u4 ub4 d4 db4 dco_prop_dn weight=16
* Keeper and units of node 3
Nmp_k3 k3 n2 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k3 k3 n2 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
xup0_3 vdd vss n3 k3 u0 ub0 d0 db0 dco_prop_up weight=1
xdn0_3 vdd vss n3 k3 u0 ub0 d0 db0 dco_prop_dn weight=1
xup1_3 vdd vss n3 k3 u1 ub1 d1 db1 dco_prop_up weight=2
xdn1_3 vdd vss n3 k3 u1 ub1 d1 db1 dco_prop_dn weight=2
xup2_3 vdd vss n3 k3 u2 ub2 d2 db2 dco_prop_up weight=4
xdn2_3 vdd vss n3 k3 u2 ub2 d2 db2 dco_prop_dn weight=4
xup3_3 vdd vss n3 k3 u3 ub3 d3 db3 dco_prop_up weight=8
xdn3_3 vdd vss n3 k3 u3 ub3 d3 db3 dco_prop_dn weight=8
xup4_3 vdd vss n3 k3 u4 ub4 d4 db4 dco_prop_up weight=16
xdn4_3 vdd vss n3 k3 u4 ub4 d4 db4 dco_prop_dn weight=16
* Pad the ring nodes
* The UP plates are sized for K_up/K_dn alone; the pad holds the idle node load the band table was sized for.
Cpad1 n1 vss {20f*cscale} $ interpolated from four runs at band 93, tt, to hold its idle period
Cpad2 n2 vss {20f*cscale} $ interpolated from four runs at band 93, tt, to hold its idle period
Cpad3 n3 vss {20f*cscale} $ interpolated from four runs at band 93, tt, to hold its idle period
* Wire loads
Cw_up1 up1 vss {0.15f*cscale*wscale}
Cw_up2 up2 vss {0.15f*cscale*wscale}
Cw_upb upb vss {0.15f*cscale*wscale}
Cw_dn1 dn1 vss {0.15f*cscale*wscale}
Cw_dn2 dn2 vss {0.15f*cscale*wscale}
Cw_dnb dnb vss {0.15f*cscale*wscale}
Cw_ptb0 ptb0 vss {0.15f*cscale*wscale}
Cw_ptb1 ptb1 vss {0.15f*cscale*wscale}
Cw_ptb2 ptb2 vss {0.15f*cscale*wscale}
Cw_ptb3 ptb3 vss {0.15f*cscale*wscale}
Cw_ptb4 ptb4 vss {0.15f*cscale*wscale}
Cw_u0 u0 vss {0.15f*cscale*wscale}
Cw_ub0 ub0 vss {0.15f*cscale*wscale}
Cw_d0 d0 vss {0.15f*cscale*wscale}
Cw_db0 db0 vss {0.15f*cscale*wscale}
Cw_u1 u1 vss {0.15f*cscale*wscale}
Cw_ub1 ub1 vss {0.15f*cscale*wscale}
Cw_d1 d1 vss {0.15f*cscale*wscale}
Cw_db1 db1 vss {0.15f*cscale*wscale}
Cw_u2 u2 vss {0.15f*cscale*wscale}
Cw_ub2 ub2 vss {0.15f*cscale*wscale}
Cw_d2 d2 vss {0.15f*cscale*wscale}
Cw_db2 db2 vss {0.15f*cscale*wscale}
Cw_u3 u3 vss {0.15f*cscale*wscale}
Cw_ub3 ub3 vss {0.15f*cscale*wscale}
Cw_d3 d3 vss {0.15f*cscale*wscale}
Cw_db3 db3 vss {0.15f*cscale*wscale}
Cw_u4 u4 vss {0.15f*cscale*wscale}
Cw_ub4 ub4 vss {0.15f*cscale*wscale}
Cw_d4 d4 vss {0.15f*cscale*wscale}
Cw_db4 db4 vss {0.15f*cscale*wscale}
Cw_k1 k1 vss {0.15f*cscale*wscale}
Cw_k2 k2 vss {0.15f*cscale*wscale}
Cw_k3 k3 vss {0.15f*cscale*wscale}
.ends
