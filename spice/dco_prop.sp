* DCO proportional array
.subckt dco_prop vdd vss ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 upp dnp n1 n2 n3
* Invert pulse and trim inputs
Nmp_up up1 upp vdd vdd pmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmn_up up1 upp vss vss nmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmp_dn dn1 dnp vdd vdd pmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmn_dn dn1 dnp vss vss nmos_slvt l=20n nfin=4 $ own input inverter, first of a fanout-4 chain
Nmp_pt0 ptb0 ptrim0 vdd vdd pmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmn_pt0 ptb0 ptrim0 vss vss nmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmp_pt1 ptb1 ptrim1 vdd vdd pmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmn_pt1 ptb1 ptrim1 vss vss nmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmp_pt2 ptb2 ptrim2 vdd vdd pmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmn_pt2 ptb2 ptrim2 vss vss nmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmp_pt3 ptb3 ptrim3 vdd vdd pmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmn_pt3 ptb3 ptrim3 vss vss nmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmp_pt4 ptb4 ptrim4 vdd vdd pmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
Nmn_pt4 ptb4 ptrim4 vss vss nmos_rvt l=20n nfin=2 $ static trim, drives the NOR trim gates
* Buffer pulse inputs
* The buffered pulse must swing the whole array within a few ps, because the PFD's
* pulses are 25 ps long; a slower path leaves the switches half on and shorts node to keeper.
* The NORs switch plates onto the node before they switch others off it: in a crossover
* the node would otherwise lose load for a few ps behind the switch resistance and the
* ring would jump ahead on every pulse. The 2/3 strength nulls that jump at 5 GHz, tt.
Nmp_up2 up2 up1 vdd vdd pmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmn_up2 up2 up1 vss vss nmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmp_up3 upb up2 vdd vdd pmos_slvt l=20n nfin=64 $ drives about 250 NOR fins in under 5 ps
Nmn_up3 upb up2 vss vss nmos_slvt l=20n nfin=64 $ drives about 250 NOR fins in under 5 ps
Nmp_dn2 dn2 dn1 vdd vdd pmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmn_dn2 dn2 dn1 vss vss nmos_slvt l=20n nfin=16 $ fanout 4 from the input inverter
Nmp_dn3 dnb dn2 vdd vdd pmos_slvt l=20n nfin=64 $ drives about 250 NOR fins in under 5 ps
Nmn_dn3 dnb dn2 vss vss nmos_slvt l=20n nfin=64 $ drives about 250 NOR fins in under 5 ps
* Select UP bit 0
Nmp_a01 ax0 upb vdd vdd pmos_slvt l=20n nfin=4 $ NOR stack, slow rise, so UP plates leave the node last
Nmp_a02 a0 ptb0 ax0 vdd pmos_slvt l=20n nfin=4 $ NOR stack, trim on the inner input
Nmn_a01 a0 upb vss vss nmos_slvt l=20n nfin=3 $ fast fall, so UP plates rejoin the node first
Nmn_a02 a0 ptb0 vss vss nmos_slvt l=20n nfin=3 $ drives 16 fins
Nmp_a0b a0b a0 vdd vdd pmos_slvt l=20n nfin=2 $ drives 12 transmission-gate fins at fanout 6
Nmn_a0b a0b a0 vss vss nmos_slvt l=20n nfin=2 $ drives 12 transmission-gate fins at fanout 6
* Select DN bit 0
Nmp_b01 bx0 dnb vdd vdd pmos_slvt l=20n nfin=6 $ NOR stack, fast rise, so DN plates join the node first
Nmp_b02 b0 ptb0 bx0 vdd pmos_slvt l=20n nfin=6 $ NOR stack, trim on the inner input
Nmn_b01 b0 dnb vss vss nmos_slvt l=20n nfin=2 $ slow fall, so DN plates leave the node last
Nmn_b02 b0 ptb0 vss vss nmos_slvt l=20n nfin=2 $ drives 16 fins
Nmp_b0b b0b b0 vdd vdd pmos_slvt l=20n nfin=2 $ drives 12 transmission-gate fins at fanout 6
Nmn_b0b b0b b0 vss vss nmos_slvt l=20n nfin=2 $ drives 12 transmission-gate fins at fanout 6
* Select UP bit 1
Nmp_a11 ax1 upb vdd vdd pmos_slvt l=20n nfin=7 $ NOR stack, slow rise, so UP plates leave the node last
Nmp_a12 a1 ptb1 ax1 vdd pmos_slvt l=20n nfin=7 $ NOR stack, trim on the inner input
Nmn_a11 a1 upb vss vss nmos_slvt l=20n nfin=5 $ fast fall, so UP plates rejoin the node first
Nmn_a12 a1 ptb1 vss vss nmos_slvt l=20n nfin=5 $ drives 32 fins
Nmp_a1b a1b a1 vdd vdd pmos_slvt l=20n nfin=4 $ drives 24 transmission-gate fins at fanout 6
Nmn_a1b a1b a1 vss vss nmos_slvt l=20n nfin=4 $ drives 24 transmission-gate fins at fanout 6
* Select DN bit 1
Nmp_b11 bx1 dnb vdd vdd pmos_slvt l=20n nfin=10 $ NOR stack, fast rise, so DN plates join the node first
Nmp_b12 b1 ptb1 bx1 vdd pmos_slvt l=20n nfin=10 $ NOR stack, trim on the inner input
Nmn_b11 b1 dnb vss vss nmos_slvt l=20n nfin=3 $ slow fall, so DN plates leave the node last
Nmn_b12 b1 ptb1 vss vss nmos_slvt l=20n nfin=3 $ drives 32 fins
Nmp_b1b b1b b1 vdd vdd pmos_slvt l=20n nfin=4 $ drives 24 transmission-gate fins at fanout 6
Nmn_b1b b1b b1 vss vss nmos_slvt l=20n nfin=4 $ drives 24 transmission-gate fins at fanout 6
* Select UP bit 2
Nmp_a21 ax2 upb vdd vdd pmos_slvt l=20n nfin=15 $ NOR stack, slow rise, so UP plates leave the node last
Nmp_a22 a2 ptb2 ax2 vdd pmos_slvt l=20n nfin=15 $ NOR stack, trim on the inner input
Nmn_a21 a2 upb vss vss nmos_slvt l=20n nfin=11 $ fast fall, so UP plates rejoin the node first
Nmn_a22 a2 ptb2 vss vss nmos_slvt l=20n nfin=11 $ drives 64 fins
Nmp_a2b a2b a2 vdd vdd pmos_slvt l=20n nfin=8 $ drives 48 transmission-gate fins at fanout 6
Nmn_a2b a2b a2 vss vss nmos_slvt l=20n nfin=8 $ drives 48 transmission-gate fins at fanout 6
* Select DN bit 2
Nmp_b21 bx2 dnb vdd vdd pmos_slvt l=20n nfin=22 $ NOR stack, fast rise, so DN plates join the node first
Nmp_b22 b2 ptb2 bx2 vdd pmos_slvt l=20n nfin=22 $ NOR stack, trim on the inner input
Nmn_b21 b2 dnb vss vss nmos_slvt l=20n nfin=7 $ slow fall, so DN plates leave the node last
Nmn_b22 b2 ptb2 vss vss nmos_slvt l=20n nfin=7 $ drives 64 fins
Nmp_b2b b2b b2 vdd vdd pmos_slvt l=20n nfin=8 $ drives 48 transmission-gate fins at fanout 6
Nmn_b2b b2b b2 vss vss nmos_slvt l=20n nfin=8 $ drives 48 transmission-gate fins at fanout 6
* Select UP bit 3
Nmp_a31 ax3 upb vdd vdd pmos_slvt l=20n nfin=28 $ NOR stack, slow rise, so UP plates leave the node last
Nmp_a32 a3 ptb3 ax3 vdd pmos_slvt l=20n nfin=28 $ NOR stack, trim on the inner input
Nmn_a31 a3 upb vss vss nmos_slvt l=20n nfin=21 $ fast fall, so UP plates rejoin the node first
Nmn_a32 a3 ptb3 vss vss nmos_slvt l=20n nfin=21 $ drives 128 fins
Nmp_a3b a3b a3 vdd vdd pmos_slvt l=20n nfin=16 $ drives 96 transmission-gate fins at fanout 6
Nmn_a3b a3b a3 vss vss nmos_slvt l=20n nfin=16 $ drives 96 transmission-gate fins at fanout 6
* Select DN bit 3
Nmp_b31 bx3 dnb vdd vdd pmos_slvt l=20n nfin=42 $ NOR stack, fast rise, so DN plates join the node first
Nmp_b32 b3 ptb3 bx3 vdd pmos_slvt l=20n nfin=42 $ NOR stack, trim on the inner input
Nmn_b31 b3 dnb vss vss nmos_slvt l=20n nfin=14 $ slow fall, so DN plates leave the node last
Nmn_b32 b3 ptb3 vss vss nmos_slvt l=20n nfin=14 $ drives 128 fins
Nmp_b3b b3b b3 vdd vdd pmos_slvt l=20n nfin=16 $ drives 96 transmission-gate fins at fanout 6
Nmn_b3b b3b b3 vss vss nmos_slvt l=20n nfin=16 $ drives 96 transmission-gate fins at fanout 6
* Select UP bit 4
Nmp_a41 ax4 upb vdd vdd pmos_slvt l=20n nfin=57 $ NOR stack, slow rise, so UP plates leave the node last
Nmp_a42 a4 ptb4 ax4 vdd pmos_slvt l=20n nfin=57 $ NOR stack, trim on the inner input
Nmn_a41 a4 upb vss vss nmos_slvt l=20n nfin=43 $ fast fall, so UP plates rejoin the node first
Nmn_a42 a4 ptb4 vss vss nmos_slvt l=20n nfin=43 $ drives 256 fins
Nmp_a4b a4b a4 vdd vdd pmos_slvt l=20n nfin=32 $ drives 192 transmission-gate fins at fanout 6
Nmn_a4b a4b a4 vss vss nmos_slvt l=20n nfin=32 $ drives 192 transmission-gate fins at fanout 6
* Select DN bit 4
Nmp_b41 bx4 dnb vdd vdd pmos_slvt l=20n nfin=86 $ NOR stack, fast rise, so DN plates join the node first
Nmp_b42 b4 ptb4 bx4 vdd pmos_slvt l=20n nfin=86 $ NOR stack, trim on the inner input
Nmn_b41 b4 dnb vss vss nmos_slvt l=20n nfin=29 $ slow fall, so DN plates leave the node last
Nmn_b42 b4 ptb4 vss vss nmos_slvt l=20n nfin=29 $ drives 256 fins
Nmp_b4b b4b b4 vdd vdd pmos_slvt l=20n nfin=32 $ drives 192 transmission-gate fins at fanout 6
Nmn_b4b b4b b4 vss vss nmos_slvt l=20n nfin=32 $ drives 192 transmission-gate fins at fanout 6
* Keeper of node 1
Nmp_k1 k1 n3 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k1 k1 n3 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Cpu0_1 pu0_1 vss {2.40f*cscale} $ UP weight 1
Nmn_u0_1n n1 a0b pu0_1 vss nmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmp_u0_1n n1 a0 pu0_1 vdd pmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmn_u0_1k k1 a0 pu0_1 vss nmos_slvt l=20n nfin=2 $ plate on keeper during UP
Nmp_u0_1k k1 a0b pu0_1 vdd pmos_slvt l=20n nfin=2 $ plate on keeper during UP
Cpd0_1 pd0_1 vss {2.40f*cscale} $ DN weight 1
Nmn_d0_1n n1 b0 pd0_1 vss nmos_slvt l=20n nfin=2 $ plate on node during DN
Nmp_d0_1n n1 b0b pd0_1 vdd pmos_slvt l=20n nfin=2 $ plate on node during DN
Nmn_d0_1k k1 b0b pd0_1 vss nmos_slvt l=20n nfin=2 $ plate on keeper while idle
Nmp_d0_1k k1 b0 pd0_1 vdd pmos_slvt l=20n nfin=2 $ plate on keeper while idle
Cpu1_1 pu1_1 vss {4.80f*cscale} $ UP weight 2
Nmn_u1_1n n1 a1b pu1_1 vss nmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmp_u1_1n n1 a1 pu1_1 vdd pmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmn_u1_1k k1 a1 pu1_1 vss nmos_slvt l=20n nfin=4 $ plate on keeper during UP
Nmp_u1_1k k1 a1b pu1_1 vdd pmos_slvt l=20n nfin=4 $ plate on keeper during UP
Cpd1_1 pd1_1 vss {4.80f*cscale} $ DN weight 2
Nmn_d1_1n n1 b1 pd1_1 vss nmos_slvt l=20n nfin=4 $ plate on node during DN
Nmp_d1_1n n1 b1b pd1_1 vdd pmos_slvt l=20n nfin=4 $ plate on node during DN
Nmn_d1_1k k1 b1b pd1_1 vss nmos_slvt l=20n nfin=4 $ plate on keeper while idle
Nmp_d1_1k k1 b1 pd1_1 vdd pmos_slvt l=20n nfin=4 $ plate on keeper while idle
Cpu2_1 pu2_1 vss {9.60f*cscale} $ UP weight 4
Nmn_u2_1n n1 a2b pu2_1 vss nmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmp_u2_1n n1 a2 pu2_1 vdd pmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmn_u2_1k k1 a2 pu2_1 vss nmos_slvt l=20n nfin=8 $ plate on keeper during UP
Nmp_u2_1k k1 a2b pu2_1 vdd pmos_slvt l=20n nfin=8 $ plate on keeper during UP
Cpd2_1 pd2_1 vss {9.60f*cscale} $ DN weight 4
Nmn_d2_1n n1 b2 pd2_1 vss nmos_slvt l=20n nfin=8 $ plate on node during DN
Nmp_d2_1n n1 b2b pd2_1 vdd pmos_slvt l=20n nfin=8 $ plate on node during DN
Nmn_d2_1k k1 b2b pd2_1 vss nmos_slvt l=20n nfin=8 $ plate on keeper while idle
Nmp_d2_1k k1 b2 pd2_1 vdd pmos_slvt l=20n nfin=8 $ plate on keeper while idle
Cpu3_1 pu3_1 vss {19.20f*cscale} $ UP weight 8
Nmn_u3_1n n1 a3b pu3_1 vss nmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmp_u3_1n n1 a3 pu3_1 vdd pmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmn_u3_1k k1 a3 pu3_1 vss nmos_slvt l=20n nfin=16 $ plate on keeper during UP
Nmp_u3_1k k1 a3b pu3_1 vdd pmos_slvt l=20n nfin=16 $ plate on keeper during UP
Cpd3_1 pd3_1 vss {19.20f*cscale} $ DN weight 8
Nmn_d3_1n n1 b3 pd3_1 vss nmos_slvt l=20n nfin=16 $ plate on node during DN
Nmp_d3_1n n1 b3b pd3_1 vdd pmos_slvt l=20n nfin=16 $ plate on node during DN
Nmn_d3_1k k1 b3b pd3_1 vss nmos_slvt l=20n nfin=16 $ plate on keeper while idle
Nmp_d3_1k k1 b3 pd3_1 vdd pmos_slvt l=20n nfin=16 $ plate on keeper while idle
Cpu4_1 pu4_1 vss {38.40f*cscale} $ UP weight 16
Nmn_u4_1n n1 a4b pu4_1 vss nmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmp_u4_1n n1 a4 pu4_1 vdd pmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmn_u4_1k k1 a4 pu4_1 vss nmos_slvt l=20n nfin=32 $ plate on keeper during UP
Nmp_u4_1k k1 a4b pu4_1 vdd pmos_slvt l=20n nfin=32 $ plate on keeper during UP
Cpd4_1 pd4_1 vss {38.40f*cscale} $ DN weight 16
Nmn_d4_1n n1 b4 pd4_1 vss nmos_slvt l=20n nfin=32 $ plate on node during DN
Nmp_d4_1n n1 b4b pd4_1 vdd pmos_slvt l=20n nfin=32 $ plate on node during DN
Nmn_d4_1k k1 b4b pd4_1 vss nmos_slvt l=20n nfin=32 $ plate on keeper while idle
Nmp_d4_1k k1 b4 pd4_1 vdd pmos_slvt l=20n nfin=32 $ plate on keeper while idle
* Keeper of node 2
Nmp_k2 k2 n1 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k2 k2 n1 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Cpu0_2 pu0_2 vss {2.40f*cscale} $ UP weight 1
Nmn_u0_2n n2 a0b pu0_2 vss nmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmp_u0_2n n2 a0 pu0_2 vdd pmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmn_u0_2k k2 a0 pu0_2 vss nmos_slvt l=20n nfin=2 $ plate on keeper during UP
Nmp_u0_2k k2 a0b pu0_2 vdd pmos_slvt l=20n nfin=2 $ plate on keeper during UP
Cpd0_2 pd0_2 vss {2.40f*cscale} $ DN weight 1
Nmn_d0_2n n2 b0 pd0_2 vss nmos_slvt l=20n nfin=2 $ plate on node during DN
Nmp_d0_2n n2 b0b pd0_2 vdd pmos_slvt l=20n nfin=2 $ plate on node during DN
Nmn_d0_2k k2 b0b pd0_2 vss nmos_slvt l=20n nfin=2 $ plate on keeper while idle
Nmp_d0_2k k2 b0 pd0_2 vdd pmos_slvt l=20n nfin=2 $ plate on keeper while idle
Cpu1_2 pu1_2 vss {4.80f*cscale} $ UP weight 2
Nmn_u1_2n n2 a1b pu1_2 vss nmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmp_u1_2n n2 a1 pu1_2 vdd pmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmn_u1_2k k2 a1 pu1_2 vss nmos_slvt l=20n nfin=4 $ plate on keeper during UP
Nmp_u1_2k k2 a1b pu1_2 vdd pmos_slvt l=20n nfin=4 $ plate on keeper during UP
Cpd1_2 pd1_2 vss {4.80f*cscale} $ DN weight 2
Nmn_d1_2n n2 b1 pd1_2 vss nmos_slvt l=20n nfin=4 $ plate on node during DN
Nmp_d1_2n n2 b1b pd1_2 vdd pmos_slvt l=20n nfin=4 $ plate on node during DN
Nmn_d1_2k k2 b1b pd1_2 vss nmos_slvt l=20n nfin=4 $ plate on keeper while idle
Nmp_d1_2k k2 b1 pd1_2 vdd pmos_slvt l=20n nfin=4 $ plate on keeper while idle
Cpu2_2 pu2_2 vss {9.60f*cscale} $ UP weight 4
Nmn_u2_2n n2 a2b pu2_2 vss nmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmp_u2_2n n2 a2 pu2_2 vdd pmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmn_u2_2k k2 a2 pu2_2 vss nmos_slvt l=20n nfin=8 $ plate on keeper during UP
Nmp_u2_2k k2 a2b pu2_2 vdd pmos_slvt l=20n nfin=8 $ plate on keeper during UP
Cpd2_2 pd2_2 vss {9.60f*cscale} $ DN weight 4
Nmn_d2_2n n2 b2 pd2_2 vss nmos_slvt l=20n nfin=8 $ plate on node during DN
Nmp_d2_2n n2 b2b pd2_2 vdd pmos_slvt l=20n nfin=8 $ plate on node during DN
Nmn_d2_2k k2 b2b pd2_2 vss nmos_slvt l=20n nfin=8 $ plate on keeper while idle
Nmp_d2_2k k2 b2 pd2_2 vdd pmos_slvt l=20n nfin=8 $ plate on keeper while idle
Cpu3_2 pu3_2 vss {19.20f*cscale} $ UP weight 8
Nmn_u3_2n n2 a3b pu3_2 vss nmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmp_u3_2n n2 a3 pu3_2 vdd pmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmn_u3_2k k2 a3 pu3_2 vss nmos_slvt l=20n nfin=16 $ plate on keeper during UP
Nmp_u3_2k k2 a3b pu3_2 vdd pmos_slvt l=20n nfin=16 $ plate on keeper during UP
Cpd3_2 pd3_2 vss {19.20f*cscale} $ DN weight 8
Nmn_d3_2n n2 b3 pd3_2 vss nmos_slvt l=20n nfin=16 $ plate on node during DN
Nmp_d3_2n n2 b3b pd3_2 vdd pmos_slvt l=20n nfin=16 $ plate on node during DN
Nmn_d3_2k k2 b3b pd3_2 vss nmos_slvt l=20n nfin=16 $ plate on keeper while idle
Nmp_d3_2k k2 b3 pd3_2 vdd pmos_slvt l=20n nfin=16 $ plate on keeper while idle
Cpu4_2 pu4_2 vss {38.40f*cscale} $ UP weight 16
Nmn_u4_2n n2 a4b pu4_2 vss nmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmp_u4_2n n2 a4 pu4_2 vdd pmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmn_u4_2k k2 a4 pu4_2 vss nmos_slvt l=20n nfin=32 $ plate on keeper during UP
Nmp_u4_2k k2 a4b pu4_2 vdd pmos_slvt l=20n nfin=32 $ plate on keeper during UP
Cpd4_2 pd4_2 vss {38.40f*cscale} $ DN weight 16
Nmn_d4_2n n2 b4 pd4_2 vss nmos_slvt l=20n nfin=32 $ plate on node during DN
Nmp_d4_2n n2 b4b pd4_2 vdd pmos_slvt l=20n nfin=32 $ plate on node during DN
Nmn_d4_2k k2 b4b pd4_2 vss nmos_slvt l=20n nfin=32 $ plate on keeper while idle
Nmp_d4_2k k2 b4 pd4_2 vdd pmos_slvt l=20n nfin=32 $ plate on keeper while idle
* Keeper of node 3
Nmp_k3 k3 n2 vdd vdd pmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Nmn_k3 k3 n2 vss vss nmos_rvt l=20n nfin=34 $ follows the node edge with the idle DN load
Cpu0_3 pu0_3 vss {2.40f*cscale} $ UP weight 1
Nmn_u0_3n n3 a0b pu0_3 vss nmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmp_u0_3n n3 a0 pu0_3 vdd pmos_slvt l=20n nfin=2 $ plate on node while idle, RC under 10 ps
Nmn_u0_3k k3 a0 pu0_3 vss nmos_slvt l=20n nfin=2 $ plate on keeper during UP
Nmp_u0_3k k3 a0b pu0_3 vdd pmos_slvt l=20n nfin=2 $ plate on keeper during UP
Cpd0_3 pd0_3 vss {2.40f*cscale} $ DN weight 1
Nmn_d0_3n n3 b0 pd0_3 vss nmos_slvt l=20n nfin=2 $ plate on node during DN
Nmp_d0_3n n3 b0b pd0_3 vdd pmos_slvt l=20n nfin=2 $ plate on node during DN
Nmn_d0_3k k3 b0b pd0_3 vss nmos_slvt l=20n nfin=2 $ plate on keeper while idle
Nmp_d0_3k k3 b0 pd0_3 vdd pmos_slvt l=20n nfin=2 $ plate on keeper while idle
Cpu1_3 pu1_3 vss {4.80f*cscale} $ UP weight 2
Nmn_u1_3n n3 a1b pu1_3 vss nmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmp_u1_3n n3 a1 pu1_3 vdd pmos_slvt l=20n nfin=4 $ plate on node while idle, RC under 10 ps
Nmn_u1_3k k3 a1 pu1_3 vss nmos_slvt l=20n nfin=4 $ plate on keeper during UP
Nmp_u1_3k k3 a1b pu1_3 vdd pmos_slvt l=20n nfin=4 $ plate on keeper during UP
Cpd1_3 pd1_3 vss {4.80f*cscale} $ DN weight 2
Nmn_d1_3n n3 b1 pd1_3 vss nmos_slvt l=20n nfin=4 $ plate on node during DN
Nmp_d1_3n n3 b1b pd1_3 vdd pmos_slvt l=20n nfin=4 $ plate on node during DN
Nmn_d1_3k k3 b1b pd1_3 vss nmos_slvt l=20n nfin=4 $ plate on keeper while idle
Nmp_d1_3k k3 b1 pd1_3 vdd pmos_slvt l=20n nfin=4 $ plate on keeper while idle
Cpu2_3 pu2_3 vss {9.60f*cscale} $ UP weight 4
Nmn_u2_3n n3 a2b pu2_3 vss nmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmp_u2_3n n3 a2 pu2_3 vdd pmos_slvt l=20n nfin=8 $ plate on node while idle, RC under 10 ps
Nmn_u2_3k k3 a2 pu2_3 vss nmos_slvt l=20n nfin=8 $ plate on keeper during UP
Nmp_u2_3k k3 a2b pu2_3 vdd pmos_slvt l=20n nfin=8 $ plate on keeper during UP
Cpd2_3 pd2_3 vss {9.60f*cscale} $ DN weight 4
Nmn_d2_3n n3 b2 pd2_3 vss nmos_slvt l=20n nfin=8 $ plate on node during DN
Nmp_d2_3n n3 b2b pd2_3 vdd pmos_slvt l=20n nfin=8 $ plate on node during DN
Nmn_d2_3k k3 b2b pd2_3 vss nmos_slvt l=20n nfin=8 $ plate on keeper while idle
Nmp_d2_3k k3 b2 pd2_3 vdd pmos_slvt l=20n nfin=8 $ plate on keeper while idle
Cpu3_3 pu3_3 vss {19.20f*cscale} $ UP weight 8
Nmn_u3_3n n3 a3b pu3_3 vss nmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmp_u3_3n n3 a3 pu3_3 vdd pmos_slvt l=20n nfin=16 $ plate on node while idle, RC under 10 ps
Nmn_u3_3k k3 a3 pu3_3 vss nmos_slvt l=20n nfin=16 $ plate on keeper during UP
Nmp_u3_3k k3 a3b pu3_3 vdd pmos_slvt l=20n nfin=16 $ plate on keeper during UP
Cpd3_3 pd3_3 vss {19.20f*cscale} $ DN weight 8
Nmn_d3_3n n3 b3 pd3_3 vss nmos_slvt l=20n nfin=16 $ plate on node during DN
Nmp_d3_3n n3 b3b pd3_3 vdd pmos_slvt l=20n nfin=16 $ plate on node during DN
Nmn_d3_3k k3 b3b pd3_3 vss nmos_slvt l=20n nfin=16 $ plate on keeper while idle
Nmp_d3_3k k3 b3 pd3_3 vdd pmos_slvt l=20n nfin=16 $ plate on keeper while idle
Cpu4_3 pu4_3 vss {38.40f*cscale} $ UP weight 16
Nmn_u4_3n n3 a4b pu4_3 vss nmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmp_u4_3n n3 a4 pu4_3 vdd pmos_slvt l=20n nfin=32 $ plate on node while idle, RC under 10 ps
Nmn_u4_3k k3 a4 pu4_3 vss nmos_slvt l=20n nfin=32 $ plate on keeper during UP
Nmp_u4_3k k3 a4b pu4_3 vdd pmos_slvt l=20n nfin=32 $ plate on keeper during UP
Cpd4_3 pd4_3 vss {38.40f*cscale} $ DN weight 16
Nmn_d4_3n n3 b4 pd4_3 vss nmos_slvt l=20n nfin=32 $ plate on node during DN
Nmp_d4_3n n3 b4b pd4_3 vdd pmos_slvt l=20n nfin=32 $ plate on node during DN
Nmn_d4_3k k3 b4b pd4_3 vss nmos_slvt l=20n nfin=32 $ plate on keeper while idle
Nmp_d4_3k k3 b4 pd4_3 vdd pmos_slvt l=20n nfin=32 $ plate on keeper while idle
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
Cw_ax0 ax0 vss {0.15f*cscale*wscale}
Cw_a0 a0 vss {0.15f*cscale*wscale}
Cw_a0b a0b vss {0.15f*cscale*wscale}
Cw_bx0 bx0 vss {0.15f*cscale*wscale}
Cw_b0 b0 vss {0.15f*cscale*wscale}
Cw_b0b b0b vss {0.15f*cscale*wscale}
Cw_ax1 ax1 vss {0.15f*cscale*wscale}
Cw_a1 a1 vss {0.15f*cscale*wscale}
Cw_a1b a1b vss {0.15f*cscale*wscale}
Cw_bx1 bx1 vss {0.15f*cscale*wscale}
Cw_b1 b1 vss {0.15f*cscale*wscale}
Cw_b1b b1b vss {0.15f*cscale*wscale}
Cw_ax2 ax2 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_a2b a2b vss {0.15f*cscale*wscale}
Cw_bx2 bx2 vss {0.15f*cscale*wscale}
Cw_b2 b2 vss {0.15f*cscale*wscale}
Cw_b2b b2b vss {0.15f*cscale*wscale}
Cw_ax3 ax3 vss {0.15f*cscale*wscale}
Cw_a3 a3 vss {0.15f*cscale*wscale}
Cw_a3b a3b vss {0.15f*cscale*wscale}
Cw_bx3 bx3 vss {0.15f*cscale*wscale}
Cw_b3 b3 vss {0.15f*cscale*wscale}
Cw_b3b b3b vss {0.15f*cscale*wscale}
Cw_ax4 ax4 vss {0.15f*cscale*wscale}
Cw_a4 a4 vss {0.15f*cscale*wscale}
Cw_a4b a4b vss {0.15f*cscale*wscale}
Cw_bx4 bx4 vss {0.15f*cscale*wscale}
Cw_b4 b4 vss {0.15f*cscale*wscale}
Cw_b4b b4b vss {0.15f*cscale*wscale}
Cw_k1 k1 vss {0.15f*cscale*wscale}
Cw_pu0_1 pu0_1 vss {0.15f*cscale*wscale}
Cw_pd0_1 pd0_1 vss {0.15f*cscale*wscale}
Cw_pu1_1 pu1_1 vss {0.15f*cscale*wscale}
Cw_pd1_1 pd1_1 vss {0.15f*cscale*wscale}
Cw_pu2_1 pu2_1 vss {0.15f*cscale*wscale}
Cw_pd2_1 pd2_1 vss {0.15f*cscale*wscale}
Cw_pu3_1 pu3_1 vss {0.15f*cscale*wscale}
Cw_pd3_1 pd3_1 vss {0.15f*cscale*wscale}
Cw_pu4_1 pu4_1 vss {0.15f*cscale*wscale}
Cw_pd4_1 pd4_1 vss {0.15f*cscale*wscale}
Cw_k2 k2 vss {0.15f*cscale*wscale}
Cw_pu0_2 pu0_2 vss {0.15f*cscale*wscale}
Cw_pd0_2 pd0_2 vss {0.15f*cscale*wscale}
Cw_pu1_2 pu1_2 vss {0.15f*cscale*wscale}
Cw_pd1_2 pd1_2 vss {0.15f*cscale*wscale}
Cw_pu2_2 pu2_2 vss {0.15f*cscale*wscale}
Cw_pd2_2 pd2_2 vss {0.15f*cscale*wscale}
Cw_pu3_2 pu3_2 vss {0.15f*cscale*wscale}
Cw_pd3_2 pd3_2 vss {0.15f*cscale*wscale}
Cw_pu4_2 pu4_2 vss {0.15f*cscale*wscale}
Cw_pd4_2 pd4_2 vss {0.15f*cscale*wscale}
Cw_k3 k3 vss {0.15f*cscale*wscale}
Cw_pu0_3 pu0_3 vss {0.15f*cscale*wscale}
Cw_pd0_3 pd0_3 vss {0.15f*cscale*wscale}
Cw_pu1_3 pu1_3 vss {0.15f*cscale*wscale}
Cw_pd1_3 pd1_3 vss {0.15f*cscale*wscale}
Cw_pu2_3 pu2_3 vss {0.15f*cscale*wscale}
Cw_pd2_3 pd2_3 vss {0.15f*cscale*wscale}
Cw_pu3_3 pu3_3 vss {0.15f*cscale*wscale}
Cw_pd3_3 pd3_3 vss {0.15f*cscale*wscale}
Cw_pu4_3 pu4_3 vss {0.15f*cscale*wscale}
Cw_pd4_3 pd4_3 vss {0.15f*cscale*wscale}
.ends
