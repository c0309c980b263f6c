* Divide-by-M counter
.subckt divm vdd vss clk m3 m2 m1 m0 rst div_clk
* Buffer reset and code
Nmp_rb rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmn_rb rstb rst vss vss nmos_rvt l=20n nfin=1 $ control input, speed not critical
Nmp_ri rsti rstb vdd vdd pmos_rvt l=20n nfin=2 $ drives ten clear gates
Nmn_ri rsti rstb vss vss nmos_rvt l=20n nfin=2 $ drives ten clear gates
Nmp_mb0 mb0 m0 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mb0 mb0 m0 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mi0 mi0 mb0 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mi0 mi0 mb0 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mb1 mb1 m1 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mb1 mb1 m1 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mi1 mi1 mb1 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mi1 mi1 mb1 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mb2 mb2 m2 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mb2 mb2 m2 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mi2 mi2 mb2 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mi2 mi2 mb2 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mb3 mb3 m3 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mb3 mb3 m3 vss vss nmos_rvt l=20n nfin=1 $ static code input
Nmp_mi3 mi3 mb3 vdd vdd pmos_rvt l=20n nfin=1 $ static code input
Nmn_mi3 mi3 mb3 vss vss nmos_rvt l=20n nfin=1 $ static code input
* Buffer clock
Nmp_ckb ckb clk vdd vdd pmos_rvt l=20n nfin=4 $ drives five flops, under 0.5 fF on q2
Nmn_ckb ckb clk vss vss nmos_rvt l=20n nfin=4 $ drives five flops, under 0.5 fF on q2
Nmp_ck ck ckb vdd vdd pmos_rvt l=20n nfin=4 $ drives five flops
Nmn_ck ck ckb vss vss nmos_rvt l=20n nfin=4 $ drives five flops
* Compare count with code
* The compare feeds only the terminal-count flop; the count loads from that flop's
* output one cycle later, which keeps the compare out of the load path.
Nmp_eq0_a1 eq0_p s0 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq0_a2 eq0_p mb0 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq0_b1 eq0 z0 eq0_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq0_b2 eq0 mi0 eq0_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq0_a1 eq0 s0 eq0_na vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq0_a2 eq0_na mb0 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq0_b1 eq0 z0 eq0_nb vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq0_b2 eq0_nb mi0 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq1_a1 eq1_p s1 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq1_a2 eq1_p mb1 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq1_b1 eq1 z1 eq1_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq1_b2 eq1 mi1 eq1_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq1_a1 eq1 s1 eq1_na vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq1_a2 eq1_na mb1 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq1_b1 eq1 z1 eq1_nb vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq1_b2 eq1_nb mi1 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq2_a1 eq2_p s2 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq2_a2 eq2_p mb2 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq2_b1 eq2 z2 eq2_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq2_b2 eq2 mi2 eq2_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq2_a1 eq2 s2 eq2_na vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq2_a2 eq2_na mb2 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq2_b1 eq2 z2 eq2_nb vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq2_b2 eq2_nb mi2 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq3_a1 eq3_p s3 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq3_a2 eq3_p mb3 vdd vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq3_b1 eq3 z3 eq3_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_eq3_b2 eq3 mi3 eq3_p vdd pmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq3_a1 eq3 s3 eq3_na vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq3_a2 eq3_na mb3 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq3_b1 eq3 z3 eq3_nb vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmn_eq3_b2 eq3_nb mi3 vss vss nmos_rvt l=20n nfin=2 $ count equals code bit, stacked
Nmp_t01_a t01 eq0 vdd vdd pmos_rvt l=20n nfin=2 $ terminal count
Nmp_t01_b t01 eq1 vdd vdd pmos_rvt l=20n nfin=2 $ terminal count
Nmn_t01_a t01 eq0 t01_n1 vss nmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmn_t01_b t01_n1 eq1 vss vss nmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmp_t23_a t23 eq2 vdd vdd pmos_rvt l=20n nfin=2 $ terminal count
Nmp_t23_b t23 eq3 vdd vdd pmos_rvt l=20n nfin=2 $ terminal count
Nmn_t23_a t23 eq2 t23_n1 vss nmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmn_t23_b t23_n1 eq3 vss vss nmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmp_tc_a tc_p1 t01 vdd vdd pmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmp_tc_b tc t23 tc_p1 vdd pmos_rvt l=20n nfin=2 $ terminal count, stacked
Nmn_tc_a tc t01 vss vss nmos_rvt l=20n nfin=1 $ terminal count
Nmn_tc_b tc t23 vss vss nmos_rvt l=20n nfin=1 $ terminal count
* Count up or load two
* Reset clears the count to 0, two states before the cycle 2..M+1, so the first div_clk
* edge follows the M-th q2 edge after the first one.
Nmp_n0_a n0_p1 sd vdd vdd pmos_rvt l=20n nfin=2 $ next bit 0, stacked
Nmp_n0_b n0 s0 n0_p1 vdd pmos_rvt l=20n nfin=2 $ next bit 0, stacked
Nmn_n0_a n0 sd vss vss nmos_rvt l=20n nfin=1 $ next bit 0
Nmn_n0_b n0 s0 vss vss nmos_rvt l=20n nfin=1 $ next bit 0
Nmp_x1_a1 x1_p s1 vdd vdd pmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmp_x1_a2 x1_p z0 vdd vdd pmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmp_x1_b1 x1 z1 x1_p vdd pmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmp_x1_b2 x1 s0 x1_p vdd pmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmn_x1_a1 x1 s1 x1_na vss nmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmn_x1_a2 x1_na z0 vss vss nmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmn_x1_b1 x1 z1 x1_nb vss nmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmn_x1_b2 x1_nb s0 vss vss nmos_rvt l=20n nfin=2 $ bit 1 toggle, stacked
Nmp_n1_a n1 zd vdd vdd pmos_rvt l=20n nfin=2 $ next bit 1
Nmp_n1_b n1 x1 vdd vdd pmos_rvt l=20n nfin=2 $ next bit 1
Nmn_n1_a n1 zd n1_n1 vss nmos_rvt l=20n nfin=2 $ next bit 1, stacked
Nmn_n1_b n1_n1 x1 vss vss nmos_rvt l=20n nfin=2 $ next bit 1, stacked
Nmp_c2b_a c2b s0 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 2
Nmp_c2b_b c2b s1 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 2
Nmn_c2b_a c2b s0 c2b_n1 vss nmos_rvt l=20n nfin=2 $ carry into bit 2, stacked
Nmn_c2b_b c2b_n1 s1 vss vss nmos_rvt l=20n nfin=2 $ carry into bit 2, stacked
Nmp_c2_a c2_p1 z0 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 2, stacked
Nmp_c2_b c2 z1 c2_p1 vdd pmos_rvt l=20n nfin=2 $ carry into bit 2, stacked
Nmn_c2_a c2 z0 vss vss nmos_rvt l=20n nfin=1 $ carry into bit 2
Nmn_c2_b c2 z1 vss vss nmos_rvt l=20n nfin=1 $ carry into bit 2
Nmp_x2_a1 x2_p s2 vdd vdd pmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmp_x2_a2 x2_p c2b vdd vdd pmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmp_x2_b1 x2 z2 x2_p vdd pmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmp_x2_b2 x2 c2 x2_p vdd pmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmn_x2_a1 x2 s2 x2_na vss nmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmn_x2_a2 x2_na c2b vss vss nmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmn_x2_b1 x2 z2 x2_nb vss nmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmn_x2_b2 x2_nb c2 vss vss nmos_rvt l=20n nfin=2 $ bit 2 toggle, stacked
Nmp_n2_a n2_p1 sd vdd vdd pmos_rvt l=20n nfin=2 $ next bit 2, stacked
Nmp_n2_b n2 x2 n2_p1 vdd pmos_rvt l=20n nfin=2 $ next bit 2, stacked
Nmn_n2_a n2 sd vss vss nmos_rvt l=20n nfin=1 $ next bit 2
Nmn_n2_b n2 x2 vss vss nmos_rvt l=20n nfin=1 $ next bit 2
Nmp_c3b_a c3b s0 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 3
Nmp_c3b_b c3b s1 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 3
Nmp_c3b_c c3b s2 vdd vdd pmos_rvt l=20n nfin=2 $ carry into bit 3
Nmn_c3b_a c3b s0 c3b_n1 vss nmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmn_c3b_b c3b_n1 s1 c3b_n2 vss nmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmn_c3b_c c3b_n2 s2 vss vss nmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmp_c3_a c3_p1 z0 vdd vdd pmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmp_c3_b c3_p2 z1 c3_p1 vdd pmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmp_c3_c c3 z2 c3_p2 vdd pmos_rvt l=20n nfin=3 $ carry into bit 3, stacked
Nmn_c3_a c3 z0 vss vss nmos_rvt l=20n nfin=1 $ carry into bit 3
Nmn_c3_b c3 z1 vss vss nmos_rvt l=20n nfin=1 $ carry into bit 3
Nmn_c3_c c3 z2 vss vss nmos_rvt l=20n nfin=1 $ carry into bit 3
Nmp_x3_a1 x3_p s3 vdd vdd pmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmp_x3_a2 x3_p c3b vdd vdd pmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmp_x3_b1 x3 z3 x3_p vdd pmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmp_x3_b2 x3 c3 x3_p vdd pmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmn_x3_a1 x3 s3 x3_na vss nmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmn_x3_a2 x3_na c3b vss vss nmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmn_x3_b1 x3 z3 x3_nb vss nmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmn_x3_b2 x3_nb c3 vss vss nmos_rvt l=20n nfin=2 $ bit 3 toggle, stacked
Nmp_n3_a n3_p1 sd vdd vdd pmos_rvt l=20n nfin=2 $ next bit 3, stacked
Nmp_n3_b n3 x3 n3_p1 vdd pmos_rvt l=20n nfin=2 $ next bit 3, stacked
Nmn_n3_a n3 sd vss vss nmos_rvt l=20n nfin=1 $ next bit 3
Nmn_n3_b n3 x3 vss vss nmos_rvt l=20n nfin=1 $ next bit 3
* Latch count bit 0 while q2 low
Nmn_tm0 mx0 ckb n0 vss nmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_tm0 mx0 ck n0 vdd pmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_m0 my0 mx0 vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmn_m0 my0 mx0 vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmp_fm0a fm0_p my0 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fm0b mx0 ckb fm0_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm0b mx0 ck fm0_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm0a fm0_n my0 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Pass count bit 0 on q2 rising, clear in reset
Nmn_ts0 z0 ck my0 vss nmos_rvt l=20n nfin=2 $ drives 5 gates on the complement
Nmp_ts0 z0 ckb my0 vdd pmos_rvt l=20n nfin=2 $ drives 5 gates on the complement
Nmp_nq0r nq0_p rsti vdd vdd pmos_rvt l=20n nfin=3 $ drives 5 gates, stacked
Nmp_nq0z s0 z0 nq0_p vdd pmos_rvt l=20n nfin=3 $ drives 5 gates, stacked
Nmn_nq0z s0 z0 vss vss nmos_rvt l=20n nfin=2 $ drives 5 gates
Nmn_nq0r s0 rsti vss vss nmos_rvt l=20n nfin=1 $ clears the state in reset
Nmp_fs0a fs0_p s0 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fs0b z0 ck fs0_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs0b z0 ckb fs0_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs0a fs0_n s0 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Latch count bit 1 while q2 low
Nmn_tm1 mx1 ckb n1 vss nmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_tm1 mx1 ck n1 vdd pmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_m1 my1 mx1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmn_m1 my1 mx1 vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmp_fm1a fm1_p my1 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fm1b mx1 ckb fm1_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm1b mx1 ck fm1_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm1a fm1_n my1 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Pass count bit 1 on q2 rising, clear in reset
Nmn_ts1 z1 ck my1 vss nmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_ts1 z1 ckb my1 vdd pmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_nq1r nq1_p rsti vdd vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmp_nq1z s1 z1 nq1_p vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmn_nq1z s1 z1 vss vss nmos_rvt l=20n nfin=2 $ drives 4 gates
Nmn_nq1r s1 rsti vss vss nmos_rvt l=20n nfin=1 $ clears the state in reset
Nmp_fs1a fs1_p s1 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fs1b z1 ck fs1_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs1b z1 ckb fs1_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs1a fs1_n s1 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Latch count bit 2 while q2 low
Nmn_tm2 mx2 ckb n2 vss nmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_tm2 mx2 ck n2 vdd pmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_m2 my2 mx2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmn_m2 my2 mx2 vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmp_fm2a fm2_p my2 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fm2b mx2 ckb fm2_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm2b mx2 ck fm2_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm2a fm2_n my2 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Pass count bit 2 on q2 rising, clear in reset
Nmn_ts2 z2 ck my2 vss nmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_ts2 z2 ckb my2 vdd pmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_nq2r nq2_p rsti vdd vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmp_nq2z s2 z2 nq2_p vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmn_nq2z s2 z2 vss vss nmos_rvt l=20n nfin=2 $ drives 4 gates
Nmn_nq2r s2 rsti vss vss nmos_rvt l=20n nfin=1 $ clears the state in reset
Nmp_fs2a fs2_p s2 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fs2b z2 ck fs2_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs2b z2 ckb fs2_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs2a fs2_n s2 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Latch count bit 3 while q2 low
Nmn_tm3 mx3 ckb n3 vss nmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_tm3 mx3 ck n3 vdd pmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_m3 my3 mx3 vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmn_m3 my3 mx3 vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmp_fm3a fm3_p my3 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fm3b mx3 ckb fm3_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm3b mx3 ck fm3_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fm3a fm3_n my3 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Pass count bit 3 on q2 rising, clear in reset
Nmn_ts3 z3 ck my3 vss nmos_rvt l=20n nfin=2 $ drives 2 gates on the complement
Nmp_ts3 z3 ckb my3 vdd pmos_rvt l=20n nfin=2 $ drives 2 gates on the complement
Nmp_nq3r nq3_p rsti vdd vdd pmos_rvt l=20n nfin=3 $ drives 2 gates, stacked
Nmp_nq3z s3 z3 nq3_p vdd pmos_rvt l=20n nfin=3 $ drives 2 gates, stacked
Nmn_nq3z s3 z3 vss vss nmos_rvt l=20n nfin=2 $ drives 2 gates
Nmn_nq3r s3 rsti vss vss nmos_rvt l=20n nfin=1 $ clears the state in reset
Nmp_fs3a fs3_p s3 vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fs3b z3 ck fs3_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs3b z3 ckb fs3_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fs3a fs3_n s3 vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Latch terminal count while q2 low
Nmn_tmd mxd ckb tc vss nmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_tmd mxd ck tc vdd pmos_rvt l=20n nfin=1 $ passes d while q2 low
Nmp_md myd mxd vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmn_md myd mxd vss vss nmos_rvt l=20n nfin=2 $ drives the slave pass gate
Nmp_fmda fmd_p myd vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fmdb mxd ckb fmd_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fmdb mxd ck fmd_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fmda fmd_n myd vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Pass terminal count on q2 rising, clear in reset
Nmn_tsd zd ck myd vss nmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_tsd zd ckb myd vdd pmos_rvt l=20n nfin=2 $ drives 4 gates on the complement
Nmp_nqdr nqd_p rsti vdd vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmp_nqdz sd zd nqd_p vdd pmos_rvt l=20n nfin=3 $ drives 4 gates, stacked
Nmn_nqdz sd zd vss vss nmos_rvt l=20n nfin=2 $ drives 4 gates
Nmn_nqdr sd rsti vss vss nmos_rvt l=20n nfin=1 $ clears the state in reset
Nmp_fsda fsd_p sd vdd vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmp_fsdb zd ck fsd_p vdd pmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fsdb zd ckb fsd_n vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
Nmn_fsda fsd_n sd vss vss nmos_rvt l=20n nfin=1 $ clocked keeper, minimum size
* Drive div_clk
* The PFD's zero follows the edge rate of each input, so div_clk gets an edge as sharp as
* ref_clk's: with 1 and 3 fins the divider's slower edge put the zero 2.5 ps early at tt.
Nmp_ob ob sd vdd vdd pmos_rvt l=20n nfin=2 $ drives the output stage; one fin pair more on sd, which the count loop drives
Nmn_ob ob sd vss vss nmos_rvt l=20n nfin=2 $ drives the output stage; one fin pair more on sd, which the count loop drives
Nmp_o div_clk ob vdd vdd pmos_rvt l=20n nfin=12 $ matches ref_clk's edge at the PFD; zero within 0.7 ps at tt
Nmn_o div_clk ob vss vss nmos_rvt l=20n nfin=12 $ matches ref_clk's edge at the PFD; zero within 0.7 ps at tt
* Add wire loads
Cw_rstb rstb vss {0.15f*cscale*wscale}
Cw_rsti rsti vss {0.15f*cscale*wscale}
Cw_mb0 mb0 vss {0.15f*cscale*wscale}
Cw_mi0 mi0 vss {0.15f*cscale*wscale}
Cw_mb1 mb1 vss {0.15f*cscale*wscale}
Cw_mi1 mi1 vss {0.15f*cscale*wscale}
Cw_mb2 mb2 vss {0.15f*cscale*wscale}
Cw_mi2 mi2 vss {0.15f*cscale*wscale}
Cw_mb3 mb3 vss {0.15f*cscale*wscale}
Cw_mi3 mi3 vss {0.15f*cscale*wscale}
Cw_ckb ckb vss {0.15f*cscale*wscale}
Cw_ck ck vss {0.15f*cscale*wscale}
Cw_eq0 eq0 vss {0.15f*cscale*wscale}
Cw_eq0_p eq0_p vss {0.15f*cscale*wscale}
Cw_eq0_na eq0_na vss {0.15f*cscale*wscale}
Cw_eq0_nb eq0_nb vss {0.15f*cscale*wscale}
Cw_eq1 eq1 vss {0.15f*cscale*wscale}
Cw_eq1_p eq1_p vss {0.15f*cscale*wscale}
Cw_eq1_na eq1_na vss {0.15f*cscale*wscale}
Cw_eq1_nb eq1_nb vss {0.15f*cscale*wscale}
Cw_eq2 eq2 vss {0.15f*cscale*wscale}
Cw_eq2_p eq2_p vss {0.15f*cscale*wscale}
Cw_eq2_na eq2_na vss {0.15f*cscale*wscale}
Cw_eq2_nb eq2_nb vss {0.15f*cscale*wscale}
Cw_eq3 eq3 vss {0.15f*cscale*wscale}
Cw_eq3_p eq3_p vss {0.15f*cscale*wscale}
Cw_eq3_na eq3_na vss {0.15f*cscale*wscale}
Cw_eq3_nb eq3_nb vss {0.15f*cscale*wscale}
Cw_t01 t01 vss {0.15f*cscale*wscale}
Cw_t23 t23 vss {0.15f*cscale*wscale}
Cw_tc tc vss {0.15f*cscale*wscale}
Cw_t01_n1 t01_n1 vss {0.15f*cscale*wscale}
Cw_t23_n1 t23_n1 vss {0.15f*cscale*wscale}
Cw_tc_p1 tc_p1 vss {0.15f*cscale*wscale}
Cw_n0 n0 vss {0.15f*cscale*wscale}
Cw_n1 n1 vss {0.15f*cscale*wscale}
Cw_n2 n2 vss {0.15f*cscale*wscale}
Cw_n3 n3 vss {0.15f*cscale*wscale}
Cw_x1 x1 vss {0.15f*cscale*wscale}
Cw_x2 x2 vss {0.15f*cscale*wscale}
Cw_x3 x3 vss {0.15f*cscale*wscale}
Cw_c2 c2 vss {0.15f*cscale*wscale}
Cw_c2b c2b vss {0.15f*cscale*wscale}
Cw_c3 c3 vss {0.15f*cscale*wscale}
Cw_c3b c3b vss {0.15f*cscale*wscale}
Cw_n0_p1 n0_p1 vss {0.15f*cscale*wscale}
Cw_x1_p x1_p vss {0.15f*cscale*wscale}
Cw_x1_na x1_na vss {0.15f*cscale*wscale}
Cw_x1_nb x1_nb vss {0.15f*cscale*wscale}
Cw_n1_n1 n1_n1 vss {0.15f*cscale*wscale}
Cw_c2b_n1 c2b_n1 vss {0.15f*cscale*wscale}
Cw_c2_p1 c2_p1 vss {0.15f*cscale*wscale}
Cw_x2_p x2_p vss {0.15f*cscale*wscale}
Cw_x2_na x2_na vss {0.15f*cscale*wscale}
Cw_x2_nb x2_nb vss {0.15f*cscale*wscale}
Cw_n2_p1 n2_p1 vss {0.15f*cscale*wscale}
Cw_c3b_n1 c3b_n1 vss {0.15f*cscale*wscale}
Cw_c3b_n2 c3b_n2 vss {0.15f*cscale*wscale}
Cw_c3_p1 c3_p1 vss {0.15f*cscale*wscale}
Cw_c3_p2 c3_p2 vss {0.15f*cscale*wscale}
Cw_x3_p x3_p vss {0.15f*cscale*wscale}
Cw_x3_na x3_na vss {0.15f*cscale*wscale}
Cw_x3_nb x3_nb vss {0.15f*cscale*wscale}
Cw_n3_p1 n3_p1 vss {0.15f*cscale*wscale}
Cw_mx0 mx0 vss {0.15f*cscale*wscale}
Cw_my0 my0 vss {0.15f*cscale*wscale}
Cw_z0 z0 vss {0.15f*cscale*wscale}
Cw_s0 s0 vss {0.15f*cscale*wscale}
Cw_fm0_p fm0_p vss {0.15f*cscale*wscale}
Cw_fm0_n fm0_n vss {0.15f*cscale*wscale}
Cw_fs0_p fs0_p vss {0.15f*cscale*wscale}
Cw_fs0_n fs0_n vss {0.15f*cscale*wscale}
Cw_nq0_p nq0_p vss {0.15f*cscale*wscale}
Cw_mx1 mx1 vss {0.15f*cscale*wscale}
Cw_my1 my1 vss {0.15f*cscale*wscale}
Cw_z1 z1 vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
Cw_fm1_p fm1_p vss {0.15f*cscale*wscale}
Cw_fm1_n fm1_n vss {0.15f*cscale*wscale}
Cw_fs1_p fs1_p vss {0.15f*cscale*wscale}
Cw_fs1_n fs1_n vss {0.15f*cscale*wscale}
Cw_nq1_p nq1_p vss {0.15f*cscale*wscale}
Cw_mx2 mx2 vss {0.15f*cscale*wscale}
Cw_my2 my2 vss {0.15f*cscale*wscale}
Cw_z2 z2 vss {0.15f*cscale*wscale}
Cw_s2 s2 vss {0.15f*cscale*wscale}
Cw_fm2_p fm2_p vss {0.15f*cscale*wscale}
Cw_fm2_n fm2_n vss {0.15f*cscale*wscale}
Cw_fs2_p fs2_p vss {0.15f*cscale*wscale}
Cw_fs2_n fs2_n vss {0.15f*cscale*wscale}
Cw_nq2_p nq2_p vss {0.15f*cscale*wscale}
Cw_mx3 mx3 vss {0.15f*cscale*wscale}
Cw_my3 my3 vss {0.15f*cscale*wscale}
Cw_z3 z3 vss {0.15f*cscale*wscale}
Cw_s3 s3 vss {0.15f*cscale*wscale}
Cw_fm3_p fm3_p vss {0.15f*cscale*wscale}
Cw_fm3_n fm3_n vss {0.15f*cscale*wscale}
Cw_fs3_p fs3_p vss {0.15f*cscale*wscale}
Cw_fs3_n fs3_n vss {0.15f*cscale*wscale}
Cw_nq3_p nq3_p vss {0.15f*cscale*wscale}
Cw_mxd mxd vss {0.15f*cscale*wscale}
Cw_myd myd vss {0.15f*cscale*wscale}
Cw_zd zd vss {0.15f*cscale*wscale}
Cw_sd sd vss {0.15f*cscale*wscale}
Cw_fmd_p fmd_p vss {0.15f*cscale*wscale}
Cw_fmd_n fmd_n vss {0.15f*cscale*wscale}
Cw_fsd_p fsd_p vss {0.15f*cscale*wscale}
Cw_fsd_n fsd_n vss {0.15f*cscale*wscale}
Cw_nqd_p nqd_p vss {0.15f*cscale*wscale}
Cw_ob ob vss {0.15f*cscale*wscale}
.ends
