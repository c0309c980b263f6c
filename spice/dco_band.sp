* DCO band capacitors
.subckt dco_band vdd vss band5 band4 band3 band2 band1 band0 n1 n2 n3
* Invert capacitor bits twice for both switch gates
Nmp_c0 cb0 band0 vdd vdd pmos_rvt l=20n nfin=1 $ drives 6 switch fins, static
Nmn_c0 cb0 band0 vss vss nmos_rvt l=20n nfin=1 $ drives 6 switch fins, static
Nmp_t0 ct0 cb0 vdd vdd pmos_rvt l=20n nfin=1 $ drives 6 switch fins, static
Nmn_t0 ct0 cb0 vss vss nmos_rvt l=20n nfin=1 $ drives 6 switch fins, static
Nmp_c1 cb1 band1 vdd vdd pmos_rvt l=20n nfin=1 $ drives 12 switch fins, static
Nmn_c1 cb1 band1 vss vss nmos_rvt l=20n nfin=1 $ drives 12 switch fins, static
Nmp_t1 ct1 cb1 vdd vdd pmos_rvt l=20n nfin=1 $ drives 12 switch fins, static
Nmn_t1 ct1 cb1 vss vss nmos_rvt l=20n nfin=1 $ drives 12 switch fins, static
Nmp_c2 cb2 band2 vdd vdd pmos_rvt l=20n nfin=2 $ drives 24 switch fins, static
Nmn_c2 cb2 band2 vss vss nmos_rvt l=20n nfin=2 $ drives 24 switch fins, static
Nmp_t2 ct2 cb2 vdd vdd pmos_rvt l=20n nfin=2 $ drives 24 switch fins, static
Nmn_t2 ct2 cb2 vss vss nmos_rvt l=20n nfin=2 $ drives 24 switch fins, static
Nmp_c3 cb3 band3 vdd vdd pmos_rvt l=20n nfin=4 $ drives 48 switch fins, static
Nmn_c3 cb3 band3 vss vss nmos_rvt l=20n nfin=4 $ drives 48 switch fins, static
Nmp_t3 ct3 cb3 vdd vdd pmos_rvt l=20n nfin=4 $ drives 48 switch fins, static
Nmn_t3 ct3 cb3 vss vss nmos_rvt l=20n nfin=4 $ drives 48 switch fins, static
Nmp_c4 cb4 band4 vdd vdd pmos_rvt l=20n nfin=8 $ drives 96 switch fins, static
Nmn_c4 cb4 band4 vss vss nmos_rvt l=20n nfin=8 $ drives 96 switch fins, static
Nmp_t4 ct4 cb4 vdd vdd pmos_rvt l=20n nfin=8 $ drives 96 switch fins, static
Nmn_t4 ct4 cb4 vss vss nmos_rvt l=20n nfin=8 $ drives 96 switch fins, static
Nmp_c5 cb5 band5 vdd vdd pmos_rvt l=20n nfin=16 $ drives 192 switch fins, static
Nmn_c5 cb5 band5 vss vss nmos_rvt l=20n nfin=16 $ drives 192 switch fins, static
Nmp_t5 ct5 cb5 vdd vdd pmos_rvt l=20n nfin=16 $ drives 192 switch fins, static
Nmn_t5 ct5 cb5 vss vss nmos_rvt l=20n nfin=16 $ drives 192 switch fins, static
* The switch sits between node and plate: an open switch leaves the plate floating
* behind it, so the node's load no longer depends on the plate's stored voltage.
* Bit 0 on three nodes
Cb0_1 y0_1 vss {0.824f*cscale} $ 1 band steps less the plate's wire and diffusion
Nmn0_1 n1 ct0 y0_1 vss nmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
Nmp0_1 n1 cb0 y0_1 vdd pmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
Cb0_2 y0_2 vss {0.824f*cscale} $ 1 band steps less the plate's wire and diffusion
Nmn0_2 n2 ct0 y0_2 vss nmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
Nmp0_2 n2 cb0 y0_2 vdd pmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
Cb0_3 y0_3 vss {0.824f*cscale} $ 1 band steps less the plate's wire and diffusion
Nmn0_3 n3 ct0 y0_3 vss nmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
Nmp0_3 n3 cb0 y0_3 vdd pmos_slvt l=20n nfin=1 $ plate follows the node within a few ps
* Bit 1 on three nodes
Cb1_1 y1_1 vss {1.737f*cscale} $ 2 band steps less the plate's wire and diffusion
Nmn1_1 n1 ct1 y1_1 vss nmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
Nmp1_1 n1 cb1 y1_1 vdd pmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
Cb1_2 y1_2 vss {1.737f*cscale} $ 2 band steps less the plate's wire and diffusion
Nmn1_2 n2 ct1 y1_2 vss nmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
Nmp1_2 n2 cb1 y1_2 vdd pmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
Cb1_3 y1_3 vss {1.737f*cscale} $ 2 band steps less the plate's wire and diffusion
Nmn1_3 n3 ct1 y1_3 vss nmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
Nmp1_3 n3 cb1 y1_3 vdd pmos_slvt l=20n nfin=2 $ plate follows the node within a few ps
* Bit 2 on three nodes
Cb2_1 y2_1 vss {3.553f*cscale} $ 4 band steps less the plate's wire and diffusion
Nmn2_1 n1 ct2 y2_1 vss nmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
Nmp2_1 n1 cb2 y2_1 vdd pmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
Cb2_2 y2_2 vss {3.553f*cscale} $ 4 band steps less the plate's wire and diffusion
Nmn2_2 n2 ct2 y2_2 vss nmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
Nmp2_2 n2 cb2 y2_2 vdd pmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
Cb2_3 y2_3 vss {3.553f*cscale} $ 4 band steps less the plate's wire and diffusion
Nmn2_3 n3 ct2 y2_3 vss nmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
Nmp2_3 n3 cb2 y2_3 vdd pmos_slvt l=20n nfin=4 $ plate follows the node within a few ps
* Bit 3 on three nodes
Cb3_1 y3_1 vss {7.180f*cscale} $ 8 band steps less the plate's wire and diffusion
Nmn3_1 n1 ct3 y3_1 vss nmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
Nmp3_1 n1 cb3 y3_1 vdd pmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
Cb3_2 y3_2 vss {7.180f*cscale} $ 8 band steps less the plate's wire and diffusion
Nmn3_2 n2 ct3 y3_2 vss nmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
Nmp3_2 n2 cb3 y3_2 vdd pmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
Cb3_3 y3_3 vss {7.180f*cscale} $ 8 band steps less the plate's wire and diffusion
Nmn3_3 n3 ct3 y3_3 vss nmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
Nmp3_3 n3 cb3 y3_3 vdd pmos_slvt l=20n nfin=8 $ plate follows the node within a few ps
* Bit 4 on three nodes
Cb4_1 y4_1 vss {14.432f*cscale} $ 16 band steps less the plate's wire and diffusion
Nmn4_1 n1 ct4 y4_1 vss nmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
Nmp4_1 n1 cb4 y4_1 vdd pmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
Cb4_2 y4_2 vss {14.432f*cscale} $ 16 band steps less the plate's wire and diffusion
Nmn4_2 n2 ct4 y4_2 vss nmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
Nmp4_2 n2 cb4 y4_2 vdd pmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
Cb4_3 y4_3 vss {14.432f*cscale} $ 16 band steps less the plate's wire and diffusion
Nmn4_3 n3 ct4 y4_3 vss nmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
Nmp4_3 n3 cb4 y4_3 vdd pmos_slvt l=20n nfin=16 $ plate follows the node within a few ps
* Bit 5 on three nodes
Cb5_1 y5_1 vss {28.933f*cscale} $ 32 band steps less the plate's wire and diffusion
Nmn5_1 n1 ct5 y5_1 vss nmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
Nmp5_1 n1 cb5 y5_1 vdd pmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
Cb5_2 y5_2 vss {28.933f*cscale} $ 32 band steps less the plate's wire and diffusion
Nmn5_2 n2 ct5 y5_2 vss nmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
Nmp5_2 n2 cb5 y5_2 vdd pmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
Cb5_3 y5_3 vss {28.933f*cscale} $ 32 band steps less the plate's wire and diffusion
Nmn5_3 n3 ct5 y5_3 vss nmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
Nmp5_3 n3 cb5 y5_3 vdd pmos_slvt l=20n nfin=32 $ plate follows the node within a few ps
* Wire loads
Cw_cb0 cb0 vss {0.15f*cscale*wscale}
Cw_ct0 ct0 vss {0.15f*cscale*wscale}
Cw_cb1 cb1 vss {0.15f*cscale*wscale}
Cw_ct1 ct1 vss {0.15f*cscale*wscale}
Cw_cb2 cb2 vss {0.15f*cscale*wscale}
Cw_ct2 ct2 vss {0.15f*cscale*wscale}
Cw_cb3 cb3 vss {0.15f*cscale*wscale}
Cw_ct3 ct3 vss {0.15f*cscale*wscale}
Cw_cb4 cb4 vss {0.15f*cscale*wscale}
Cw_ct4 ct4 vss {0.15f*cscale*wscale}
Cw_cb5 cb5 vss {0.15f*cscale*wscale}
Cw_ct5 ct5 vss {0.15f*cscale*wscale}
Cw_y0_1 y0_1 vss {0.15f*cscale*wscale}
Cw_y0_2 y0_2 vss {0.15f*cscale*wscale}
Cw_y0_3 y0_3 vss {0.15f*cscale*wscale}
Cw_y1_1 y1_1 vss {0.15f*cscale*wscale}
Cw_y1_2 y1_2 vss {0.15f*cscale*wscale}
Cw_y1_3 y1_3 vss {0.15f*cscale*wscale}
Cw_y2_1 y2_1 vss {0.15f*cscale*wscale}
Cw_y2_2 y2_2 vss {0.15f*cscale*wscale}
Cw_y2_3 y2_3 vss {0.15f*cscale*wscale}
Cw_y3_1 y3_1 vss {0.15f*cscale*wscale}
Cw_y3_2 y3_2 vss {0.15f*cscale*wscale}
Cw_y3_3 y3_3 vss {0.15f*cscale*wscale}
Cw_y4_1 y4_1 vss {0.15f*cscale*wscale}
Cw_y4_2 y4_2 vss {0.15f*cscale*wscale}
Cw_y4_3 y4_3 vss {0.15f*cscale*wscale}
Cw_y5_1 y5_1 vss {0.15f*cscale*wscale}
Cw_y5_2 y5_2 vss {0.15f*cscale*wscale}
Cw_y5_3 y5_3 vss {0.15f*cscale*wscale}
.ends
