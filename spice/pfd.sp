* Tri-state phase frequency detector
.subckt pfd vdd vss ref div clr ref_en div_en pen fdn up dn upp dnp
* Buffer reference clock
Nmp_rb rb ref vdd vdd pmos_rvt l=20n nfin=2 $ small clock load, drives four gates
Nmn_rb rb ref vss vss nmos_rvt l=20n nfin=2 $ equal fins balance rise and fall
Nmp_rbb rbb rb vdd vdd pmos_rvt l=20n nfin=1 $ latch clock only
Nmn_rbb rbb rb vss vss nmos_rvt l=20n nfin=1 $ latch clock only
* Buffer divider clock
Nmp_db db div vdd vdd pmos_rvt l=20n nfin=2 $ mirrors reference side
Nmn_db db div vss vss nmos_rvt l=20n nfin=2 $ mirrors reference side
Nmp_dbb dbb db vdd vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dbb dbb db vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
* Invert control inputs
Nmp_reb reb ref_en vdd vdd pmos_rvt l=20n nfin=1 $ control input, slow
Nmn_reb reb ref_en vss vss nmos_rvt l=20n nfin=1 $ control input, slow
Nmp_deb deb div_en vdd vdd pmos_rvt l=20n nfin=1 $ control input, slow
Nmn_deb deb div_en vss vss nmos_rvt l=20n nfin=1 $ control input, slow
Nmp_clrb clrb clr vdd vdd pmos_rvt l=20n nfin=1 $ control input, slow
Nmn_clrb clrb clr vss vss nmos_rvt l=20n nfin=1 $ control input, slow
Nmp_penb penb pen vdd vdd pmos_rvt l=20n nfin=1 $ control input, slow
Nmn_penb penb pen vss vss nmos_rvt l=20n nfin=1 $ control input, slow
Nmp_peni peni penb vdd vdd pmos_rvt l=20n nfin=2 $ holds both NAND gates steady
Nmn_peni peni penb vss vss nmos_rvt l=20n nfin=2 $ holds both NAND gates steady
Nmp_fdnb fdnb fdn vdd vdd pmos_rvt l=20n nfin=1 $ control input, slow
Nmn_fdnb fdnb fdn vss vss nmos_rvt l=20n nfin=1 $ control input, slow
* Tie upp spare input high through an inverter like fdnb
Nmp_uhi uhi vss vdd vdd pmos_rvt l=20n nfin=1 $ same drive as the fdn inverter
Nmn_uhi uhi vss vss vss nmos_rvt l=20n nfin=1 $ off, matches fdn inverter load
* Latch reference enable while ref is low
Nmp_rl1 rl1 reb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, enable is slow
Nmp_rl2 rl rbb rl1 vdd pmos_rvt l=20n nfin=1 $ opens while ref low
Nmn_rl2 rl rb rl2 vss nmos_rvt l=20n nfin=1 $ opens while ref low
Nmn_rl1 rl2 reb vss vss nmos_rvt l=20n nfin=1 $ minimum, enable is slow
Nmp_rlb rlb rl vdd vdd pmos_rvt l=20n nfin=1 $ feeds gate and keeper
Nmn_rlb rlb rl vss vss nmos_rvt l=20n nfin=1 $ feeds gate and keeper
Nmp_rk1 rk1 rlb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
Nmp_rk2 rl rb rk1 vdd pmos_rvt l=20n nfin=1 $ holds while ref high
Nmn_rk2 rl rbb rk2 vss nmos_rvt l=20n nfin=1 $ holds while ref high
Nmn_rk1 rk2 rlb vss vss nmos_rvt l=20n nfin=1 $ keeper, clocked so it never fights
* Latch divider enable while div is low
Nmp_dl1 dl1 deb vdd vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmp_dl2 dl dbb dl1 vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dl2 dl db dl2 vss nmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dl1 dl2 deb vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
Nmp_dlb dlb dl vdd vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dlb dlb dl vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
Nmp_dk1 dk1 dlb vdd vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmp_dk2 dl db dk1 vdd pmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dk2 dl dbb dk2 vss nmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dk1 dk2 dlb vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
* Gate reference clock with latched enable
Nmp_rg1 rg1 rlb vdd vdd pmos_rvt l=20n nfin=2 $ series pair, drives flop clock
Nmp_rg2 rg rb rg1 vdd pmos_rvt l=20n nfin=2 $ clock input nearest output
Nmn_rg1 rg rb vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
Nmn_rg2 rg rlb vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
* Gate divider clock with latched enable
Nmp_dg1 dg1 dlb vdd vdd pmos_rvt l=20n nfin=2 $ mirrors reference side
Nmp_dg2 dg db dg1 vdd pmos_rvt l=20n nfin=2 $ mirrors reference side
Nmn_dg1 dg db vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
Nmn_dg2 dg dlb vss vss nmos_rvt l=20n nfin=1 $ mirrors reference side
* Precharge up flop while its clock is low
Nmp_ux1 ux1 rst vdd vdd pmos_rvt l=20n nfin=2 $ series pair beats the keeper
Nmp_ux2 ux rg ux1 vdd pmos_rvt l=20n nfin=2 $ series pair beats the keeper
Nmn_ux ux rst vss vss nmos_rvt l=20n nfin=2 $ reset pulls the stored one low
Nmp_uxb uxb ux vdd vdd pmos_rvt l=20n nfin=1 $ keeper sense
Nmn_uxb uxb ux vss vss nmos_rvt l=20n nfin=1 $ keeper sense
Nmp_uxk ux uxb vdd vdd pmos_rvt l=40n nfin=1 $ weak, reset overrides it
Nmn_uxk1 ux uxb uxk vss nmos_rvt l=20n nfin=1 $ holds reset state while clock high
Nmn_uxk2 uxk rg vss vss nmos_rvt l=20n nfin=1 $ off during precharge, so no fight
* Evaluate up flop on clock rise
Nmp_uq uqb ux vdd vdd pmos_rvt l=20n nfin=3 $ clears the output after reset
Nmn_uq1 uqb rg uq1 vss nmos_rvt l=20n nfin=3 $ series pair, fast set
Nmn_uq2 uq1 ux vss vss nmos_rvt l=20n nfin=3 $ series pair, fast set
Nmp_uk uqb upi vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper while clock low
Nmn_uk uqb upi vss vss nmos_rvt l=40n nfin=1 $ weak keeper while clock low
* Drive up
Nmp_up up uqb vdd vdd pmos_rvt l=20n nfin=4 $ drives sampler input and 1 fF wire
Nmn_up up uqb vss vss nmos_rvt l=20n nfin=4 $ drives sampler input and 1 fF wire
* Copy up for internal gates
* Internal gates take their own copy so the sampler's load on up and dn stays out of the reset and pen paths.
Nmp_upi upi uqb vdd vdd pmos_rvt l=20n nfin=2 $ feeds keeper, reset and pen gate
Nmn_upi upi uqb vss vss nmos_rvt l=20n nfin=2 $ feeds keeper, reset and pen gate
* Precharge dn flop while its clock is low
Nmp_dx1 dx1 rst vdd vdd pmos_rvt l=20n nfin=2 $ mirrors up flop
Nmp_dx2 dx dg dx1 vdd pmos_rvt l=20n nfin=2 $ mirrors up flop
Nmn_dx dx rst vss vss nmos_rvt l=20n nfin=2 $ mirrors up flop
Nmp_dxb dxb dx vdd vdd pmos_rvt l=20n nfin=1 $ mirrors up flop
Nmn_dxb dxb dx vss vss nmos_rvt l=20n nfin=1 $ mirrors up flop
Nmp_dxk dx dxb vdd vdd pmos_rvt l=40n nfin=1 $ mirrors up flop
Nmn_dxk1 dx dxb dxk vss nmos_rvt l=20n nfin=1 $ mirrors up flop
Nmn_dxk2 dxk dg vss vss nmos_rvt l=20n nfin=1 $ mirrors up flop
* Evaluate dn flop on clock rise
Nmp_dq dqb dx vdd vdd pmos_rvt l=20n nfin=3 $ mirrors up flop
Nmn_dq1 dqb dg dq1 vss nmos_rvt l=20n nfin=3 $ mirrors up flop
Nmn_dq2 dq1 dx vss vss nmos_rvt l=20n nfin=3 $ mirrors up flop
Nmp_dk dqb dni vdd vdd pmos_rvt l=40n nfin=1 $ mirrors up flop
Nmn_dk dqb dni vss vss nmos_rvt l=40n nfin=1 $ mirrors up flop
* Drive dn
Nmp_dn dn dqb vdd vdd pmos_rvt l=20n nfin=4 $ mirrors up driver
Nmn_dn dn dqb vss vss nmos_rvt l=20n nfin=4 $ mirrors up driver
* Copy dn for internal gates
Nmp_dni dni dqb vdd vdd pmos_rvt l=20n nfin=2 $ mirrors up copy
Nmn_dni dni dqb vss vss nmos_rvt l=20n nfin=2 $ mirrors up copy
* Detect both high
Nmp_r1a r1 upi vdd vdd pmos_rvt l=20n nfin=1 $ small load on up and dn
Nmp_r1b r1 dni vdd vdd pmos_rvt l=20n nfin=1 $ small load on up and dn
Nmn_r1a r1 upi r1n vss nmos_rvt l=20n nfin=1 $ stack order swapped in the twin pair
Nmn_r1b r1n dni vss vss nmos_rvt l=20n nfin=1 $ stack order swapped in the twin pair
Nmn_r1c r1 dni r1m vss nmos_rvt l=20n nfin=1 $ twin stack loads up and dn alike
Nmn_r1d r1m upi vss vss nmos_rvt l=20n nfin=1 $ twin stack loads up and dn alike
* Merge clear into reset
* No delay stage: the loop through the flops alone holds both outputs high 29 ps at ff -40 C, above the
* 25 ps that keeps the dead zone out; a delay stage would add to every corner, twice as much at ss 105 C.
Nmp_rsa rst r1 vdd vdd pmos_rvt l=20n nfin=2 $ drives both flops
Nmp_rsb rst clrb vdd vdd pmos_rvt l=20n nfin=2 $ drives both flops
Nmn_rsa rst r1 rsn vss nmos_rvt l=20n nfin=3 $ series pair, drives both flops
Nmn_rsb rsn clrb vss vss nmos_rvt l=20n nfin=3 $ series pair, drives both flops
* Gate up with pen
Nmp_nua nu upi vdd vdd pmos_rvt l=20n nfin=2 $ fanout 4 into output NAND
Nmp_nub nu peni vdd vdd pmos_rvt l=20n nfin=2 $ fanout 4 into output NAND
Nmn_nua nu upi nun vss nmos_rvt l=20n nfin=3 $ series pair
Nmn_nub nun peni vss vss nmos_rvt l=20n nfin=3 $ series pair
* Gate dn with pen
Nmp_nda nd dni vdd vdd pmos_rvt l=20n nfin=2 $ mirrors up gate
Nmp_ndb nd peni vdd vdd pmos_rvt l=20n nfin=2 $ mirrors up gate
Nmn_nda nd dni ndn vss nmos_rvt l=20n nfin=3 $ mirrors up gate
Nmn_ndb ndn peni vss vss nmos_rvt l=20n nfin=3 $ mirrors up gate
* Drive upp through the same NAND as dnp
Nmp_upa upp nu vdd vdd pmos_rvt l=20n nfin=4 $ drives 4 fF at about 10 ps edges
Nmp_upb upp uhi vdd vdd pmos_rvt l=20n nfin=4 $ off, matches dnp output load
Nmn_upa upp nu upn vss nmos_rvt l=20n nfin=8 $ series pair, drives 4 fF
Nmn_upb upn uhi vss vss nmos_rvt l=20n nfin=8 $ always on, matches dnp timing
* Drive dnp, forced by fdn
Nmp_dpa dnp nd vdd vdd pmos_rvt l=20n nfin=4 $ drives 4 fF at about 10 ps edges
Nmp_dpb dnp fdnb vdd vdd pmos_rvt l=20n nfin=4 $ forces dnp high with fdn
Nmn_dpa dnp nd dpn vss nmos_rvt l=20n nfin=8 $ series pair, drives 4 fF
Nmn_dpb dpn fdnb vss vss nmos_rvt l=20n nfin=8 $ series pair, drives 4 fF
* Wire loads
Cw_rb rb vss {0.15f*cscale*wscale}
Cw_rbb rbb vss {0.15f*cscale*wscale}
Cw_db db vss {0.15f*cscale*wscale}
Cw_dbb dbb vss {0.15f*cscale*wscale}
Cw_reb reb vss {0.15f*cscale*wscale}
Cw_deb deb vss {0.15f*cscale*wscale}
Cw_clrb clrb vss {0.15f*cscale*wscale}
Cw_penb penb vss {0.15f*cscale*wscale}
Cw_peni peni vss {0.15f*cscale*wscale}
Cw_uhi uhi vss {0.15f*cscale*wscale}
Cw_fdnb fdnb vss {0.15f*cscale*wscale}
Cw_rl1 rl1 vss {0.15f*cscale*wscale}
Cw_rl2 rl2 vss {0.15f*cscale*wscale}
Cw_rl rl vss {0.15f*cscale*wscale}
Cw_rlb rlb vss {0.15f*cscale*wscale}
Cw_rk1 rk1 vss {0.15f*cscale*wscale}
Cw_rk2 rk2 vss {0.15f*cscale*wscale}
Cw_dl1 dl1 vss {0.15f*cscale*wscale}
Cw_dl2 dl2 vss {0.15f*cscale*wscale}
Cw_dl dl vss {0.15f*cscale*wscale}
Cw_dlb dlb vss {0.15f*cscale*wscale}
Cw_dk1 dk1 vss {0.15f*cscale*wscale}
Cw_dk2 dk2 vss {0.15f*cscale*wscale}
Cw_rg1 rg1 vss {0.15f*cscale*wscale}
Cw_rg rg vss {0.15f*cscale*wscale}
Cw_dg1 dg1 vss {0.15f*cscale*wscale}
Cw_dg dg vss {0.15f*cscale*wscale}
Cw_ux1 ux1 vss {0.15f*cscale*wscale}
Cw_ux ux vss {0.15f*cscale*wscale}
Cw_uxb uxb vss {0.15f*cscale*wscale}
Cw_uxk uxk vss {0.15f*cscale*wscale}
Cw_upi upi vss {0.15f*cscale*wscale}
Cw_uqb uqb vss {0.15f*cscale*wscale}
Cw_uq1 uq1 vss {0.15f*cscale*wscale}
Cw_dx1 dx1 vss {0.15f*cscale*wscale}
Cw_dx dx vss {0.15f*cscale*wscale}
Cw_dxb dxb vss {0.15f*cscale*wscale}
Cw_dxk dxk vss {0.15f*cscale*wscale}
Cw_dni dni vss {0.15f*cscale*wscale}
Cw_dqb dqb vss {0.15f*cscale*wscale}
Cw_dq1 dq1 vss {0.15f*cscale*wscale}
Cw_r1 r1 vss {0.15f*cscale*wscale}
Cw_r1n r1n vss {0.15f*cscale*wscale}
Cw_r1m r1m vss {0.15f*cscale*wscale}
Cw_rst rst vss {0.15f*cscale*wscale}
Cw_rsn rsn vss {0.15f*cscale*wscale}
Cw_nu nu vss {0.15f*cscale*wscale}
Cw_nun nun vss {0.15f*cscale*wscale}
Cw_nd nd vss {0.15f*cscale*wscale}
Cw_ndn ndn vss {0.15f*cscale*wscale}
Cw_upn upn vss {0.15f*cscale*wscale}
Cw_dpn dpn vss {0.15f*cscale*wscale}
.ends
