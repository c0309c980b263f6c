* DCO ring stage
.subckt dco_stage vdd vss in out band7 band6
* Invert drive select
Nmp_b7 b7n band7 vdd vdd pmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmn_b7 b7n band7 vss vss nmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmp_b6 b6n band6 vdd vdd pmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmn_b6 b6n band6 vss vss nmos_rvt l=20n nfin=1 $ control input, speed not critical
* Decode slice A on for d below 3
Nmp_a1 xa b7n vdd vdd pmos_rvt l=20n nfin=2 $ NOR stack, static enable
Nmp_a2 ea_b b6n xa vdd pmos_rvt l=20n nfin=2 $ NOR stack, static enable
Nmn_a1 ea_b b7n vss vss nmos_rvt l=20n nfin=1 $ static enable
Nmn_a2 ea_b b6n vss vss nmos_rvt l=20n nfin=1 $ static enable
Nmp_ea ea ea_b vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Nmn_ea ea ea_b vss vss nmos_rvt l=20n nfin=1 $ static enable
* Decode slice B on for d below 2
Nmp_eb eb_b b7n vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Nmn_eb eb_b b7n vss vss nmos_rvt l=20n nfin=1 $ static enable
* Decode slice C on for d zero
Nmp_c1 ec_b b7n vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Nmp_c2 ec_b b6n vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Nmn_c1 ec_b b7n xc vss nmos_rvt l=20n nfin=2 $ NAND stack, static enable
Nmn_c2 xc b6n vss vss nmos_rvt l=20n nfin=2 $ NAND stack, static enable
Nmp_ec ec ec_b vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Nmn_ec ec ec_b vss vss nmos_rvt l=20n nfin=1 $ static enable
* Base slice always on
Nmp_base out in vdd vdd pmos_rvt l=20n nfin=43 $ weakest drive sets the slowest group; minimum length, twice it misses 6 GHz at ss
Nmn_base out in vss vss nmos_rvt l=20n nfin=43 $ weakest drive sets the slowest group; minimum length, twice it misses 6 GHz at ss
* Slice A enabled by drive select
Nmp_ah pa ea_b vdd vdd pmos_rvt l=20n nfin=32 $ enable at the rail, first drive step
Nmp_ai out in pa vdd pmos_rvt l=20n nfin=32 $ first drive step
Nmn_ai out in na vss nmos_rvt l=20n nfin=32 $ first drive step
Nmn_ah na ea vss vss nmos_rvt l=20n nfin=32 $ enable at the rail, first drive step
* Slice B enabled by drive select
Nmp_bh pb eb_b vdd vdd pmos_rvt l=20n nfin=43 $ enable at the rail, second drive step
Nmp_bi out in pb vdd pmos_rvt l=20n nfin=43 $ second drive step
Nmn_bi out in nb vss nmos_rvt l=20n nfin=43 $ second drive step
Nmn_bh nb b7n vss vss nmos_rvt l=20n nfin=43 $ enable at the rail, second drive step
* Slice C enabled by drive select
Nmp_ch pc ec_b vdd vdd pmos_rvt l=20n nfin=60 $ enable at the rail, third drive step
Nmp_ci out in pc vdd pmos_rvt l=20n nfin=60 $ third drive step
Nmn_ci out in nc vss nmos_rvt l=20n nfin=60 $ third drive step
Nmn_ch nc ec vss vss nmos_rvt l=20n nfin=60 $ enable at the rail, third drive step
* Wire loads
Cw_b7n b7n vss {0.15f*cscale*wscale}
Cw_b6n b6n vss {0.15f*cscale*wscale}
Cw_xa xa vss {0.15f*cscale*wscale}
Cw_ea_b ea_b vss {0.15f*cscale*wscale}
Cw_ea ea vss {0.15f*cscale*wscale}
Cw_eb_b eb_b vss {0.15f*cscale*wscale}
Cw_ec_b ec_b vss {0.15f*cscale*wscale}
Cw_xc xc vss {0.15f*cscale*wscale}
Cw_ec ec vss {0.15f*cscale*wscale}
Cw_pa pa vss {0.15f*cscale*wscale}
Cw_na na vss {0.15f*cscale*wscale}
Cw_pb pb vss {0.15f*cscale*wscale}
Cw_nb nb vss {0.15f*cscale*wscale}
Cw_pc pc vss {0.15f*cscale*wscale}
Cw_nc nc vss {0.15f*cscale*wscale}
.ends
