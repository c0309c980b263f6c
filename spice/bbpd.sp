* Bang-bang phase sampler
.subckt bbpd vdd vss up dn ref_clk early
* Arbitrate first rising input
Nmp_ua o1 up vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins hold offset sigma near 0.2 ps
Nmp_ub o1 o2 vdd vdd pmos_rvt l=20n nfin=8 $ cross pair matched to inputs
Nmn_ua o1 o2 o1n vss nmos_rvt l=20n nfin=8 $ cross pair matched to inputs
Nmn_ub o1n up vss vss nmos_rvt l=20n nfin=8 $ 8 fins hold offset sigma near 0.2 ps
Nmp_da o2 dn vdd vdd pmos_rvt l=20n nfin=8 $ mirrors up half
Nmp_db o2 o1 vdd vdd pmos_rvt l=20n nfin=8 $ mirrors up half
Nmn_da o2 o1 o2n vss nmos_rvt l=20n nfin=8 $ mirrors up half
Nmn_db o2n dn vss vss nmos_rvt l=20n nfin=8 $ mirrors up half
* Hold decision after reset
Nmp_ea e o1 vdd vdd pmos_rvt l=20n nfin=2 $ set by up winning
Nmp_eb e eb vdd vdd pmos_rvt l=20n nfin=2 $ cross pair
Nmn_ea e eb en vss nmos_rvt l=20n nfin=2 $ cross pair
Nmn_eb en o1 vss vss nmos_rvt l=20n nfin=2 $ set by up winning
Nmp_fa eb o2 vdd vdd pmos_rvt l=20n nfin=2 $ mirrors set half
Nmp_fb eb e vdd vdd pmos_rvt l=20n nfin=2 $ mirrors set half
Nmn_fa eb e fn vss nmos_rvt l=20n nfin=2 $ mirrors set half
Nmn_fb fn o2 vss vss nmos_rvt l=20n nfin=2 $ mirrors set half
* Buffer reference clock
Nmp_ckb ckb ref_clk vdd vdd pmos_rvt l=20n nfin=2 $ small load on reference net
Nmn_ckb ckb ref_clk vss vss nmos_rvt l=20n nfin=2 $ small load on reference net
Nmp_ck ck ckb vdd vdd pmos_rvt l=20n nfin=2 $ drives four clocked devices
Nmn_ck ck ckb vss vss nmos_rvt l=20n nfin=2 $ drives four clocked devices
* Sample decision while ref_clk is high
Nmp_m1 m1 e vdd vdd pmos_rvt l=20n nfin=1 $ retiming is slow, minimum size
Nmp_m2 mb ckb m1 vdd pmos_rvt l=20n nfin=1 $ opens while ref_clk high
Nmn_m2 mb ck m2 vss nmos_rvt l=20n nfin=1 $ opens while ref_clk high
Nmn_m1 m2 e vss vss nmos_rvt l=20n nfin=1 $ retiming is slow, minimum size
Nmp_dummy_e1 md1 eb vdd vdd pmos_rvt l=20n nfin=1 $ matches load of e on eb
Nmn_dummy_e1 md1 eb vss vss nmos_rvt l=20n nfin=1 $ matches load of e on eb
Nmp_m mm mb vdd vdd pmos_rvt l=20n nfin=1 $ master keeper sense
Nmn_m mm mb vss vss nmos_rvt l=20n nfin=1 $ master keeper sense
Nmp_mk1 mk1 mm vdd vdd pmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
Nmp_mk2 mb ck mk1 vdd pmos_rvt l=20n nfin=1 $ holds while ref_clk low
Nmn_mk2 mb ckb mk2 vss nmos_rvt l=20n nfin=1 $ holds while ref_clk low
Nmn_mk1 mk2 mm vss vss nmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
* Release decision on ref_clk fall
Nmp_s1 s1 mb vdd vdd pmos_rvt l=20n nfin=1 $ retiming is slow, minimum size
Nmp_s2 s ck s1 vdd pmos_rvt l=20n nfin=1 $ opens while ref_clk low
Nmn_s2 s ckb s2 vss nmos_rvt l=20n nfin=1 $ opens while ref_clk low
Nmn_s1 s2 mb vss vss nmos_rvt l=20n nfin=1 $ retiming is slow, minimum size
Nmp_sb sb s vdd vdd pmos_rvt l=20n nfin=1 $ slave keeper sense
Nmn_sb sb s vss vss nmos_rvt l=20n nfin=1 $ slave keeper sense
Nmp_sk1 sk1 sb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
Nmp_sk2 s ckb sk1 vdd pmos_rvt l=20n nfin=1 $ holds while ref_clk high
Nmn_sk2 s ck sk2 vss nmos_rvt l=20n nfin=1 $ holds while ref_clk high
Nmn_sk1 sk2 sb vss vss nmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
* Drive early
Nmp_out early sb vdd vdd pmos_rvt l=20n nfin=2 $ drives logic input and 1 fF wire
Nmn_out early sb vss vss nmos_rvt l=20n nfin=2 $ drives logic input and 1 fF wire
* Wire loads
Cw_o1 o1 vss {0.15f*cscale*wscale}
Cw_o2 o2 vss {0.15f*cscale*wscale}
Cw_o1n o1n vss {0.15f*cscale*wscale}
Cw_o2n o2n vss {0.15f*cscale*wscale}
Cw_e e vss {0.15f*cscale*wscale}
Cw_eb eb vss {0.15f*cscale*wscale}
Cw_en en vss {0.15f*cscale*wscale}
Cw_fn fn vss {0.15f*cscale*wscale}
Cw_ckb ckb vss {0.15f*cscale*wscale}
Cw_ck ck vss {0.15f*cscale*wscale}
Cw_m1 m1 vss {0.15f*cscale*wscale}
Cw_m2 m2 vss {0.15f*cscale*wscale}
Cw_md1 md1 vss {0.15f*cscale*wscale}
Cw_mb mb vss {0.15f*cscale*wscale}
Cw_mm mm vss {0.15f*cscale*wscale}
Cw_mk1 mk1 vss {0.15f*cscale*wscale}
Cw_mk2 mk2 vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
Cw_s2 s2 vss {0.15f*cscale*wscale}
Cw_s s vss {0.15f*cscale*wscale}
Cw_sb sb vss {0.15f*cscale*wscale}
Cw_sk1 sk1 vss {0.15f*cscale*wscale}
Cw_sk2 sk2 vss {0.15f*cscale*wscale}
.ends
