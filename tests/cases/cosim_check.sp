Control logic co-simulation check
.param vdd=0.7 cscale=1 rscale=1 wscale=1
* Codes compiled into the wrapper, read by scripts/cosim_check.sh
.param ki=2 integ_preset=32768 band_preset=90 ptrim_preset=11 ndiv=9
.param tref=4n step={2**(-ki)} units={integ_preset/1024}
* Mean of the fractions 0, 1/4, 1/2 and 3/4 that ki=2 walks through
.param dith_duty_expected=0.375
vdd vdd 0 {vdd}

* Reference at 250 MHz, rising edges at 2 ns + k*4 ns
vref ref_source 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
rref ref_source ref_clk {50*rscale}
cref ref_clk 0 {1f*cscale*wscale}
* Divider clock, a quarter period after the reference
vdiv div_source 0 pulse(0 {vdd} 3n 20p 20p 1.98n 4n)
rdiv div_source div_clk {50*rscale}
cdiv div_clk 0 {1f*cscale*wscale}
* Reset released at 10 ns
vrst rst_source 0 pwl(0 0 10n 0 10.02n {vdd})
rrst rst_source rst_n {50*rscale}
crst rst_n 0 {1f*cscale*wscale}
* Early until 300 ns, late until 700 ns, early to the end, changing mid-cycle
vearly early_source 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 700n 0 700.02n {vdd})
rearly early_source early {50*rscale}
cearly early 0 {1f*cscale*wscale}

* Bridge the inputs at half supply
aadc [ref_clk div_clk rst_n early] [d_ref_clk d_div_clk d_rst_n d_early] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic, outputs MSB first as the wrapper concatenates them
adut [d_ref_clk d_div_clk d_rst_n d_early] [
+ d_band7 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_therm63 d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56
+ d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50 d_therm49 d_therm48
+ d_therm47 d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41 d_therm40
+ d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32
+ d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24
+ d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16
+ d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_dith d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pen d_fdn
+ d_div_rst d_ref_en d_div_en d_m3 d_m2 d_m1 d_m0 d_status7
+ d_status6 d_status5 d_status4 d_status3 d_status2 d_status1 d_status0
+ ] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["coctick_cosim.vvp"] delay=10e-12

* Bridge the outputs with real edges
adac [
+ d_band7 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_therm63 d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56
+ d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50 d_therm49 d_therm48
+ d_therm47 d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41 d_therm40
+ d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32
+ d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24
+ d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16
+ d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_dith d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pen d_fdn
+ d_div_rst d_ref_en d_div_en d_m3 d_m2 d_m1 d_m0 d_status7
+ d_status6 d_status5 d_status4 d_status3 d_status2 d_status1 d_status0
+ ] [
+ band7 band6 band5 band4 band3 band2 band1 band0
+ therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56
+ therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48
+ therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40
+ therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32
+ therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24
+ therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ dith ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 pen fdn
+ div_rst ref_en div_en m3 m2 m1 m0 status7
+ status6 status5 status4 status3 status2 status1 status0
+ ] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p

* Load each output with its wire
cband7 band7 0 {1f*cscale*wscale}
cband6 band6 0 {1f*cscale*wscale}
cband5 band5 0 {1f*cscale*wscale}
cband4 band4 0 {1f*cscale*wscale}
cband3 band3 0 {1f*cscale*wscale}
cband2 band2 0 {1f*cscale*wscale}
cband1 band1 0 {1f*cscale*wscale}
cband0 band0 0 {1f*cscale*wscale}
ctherm63 therm63 0 {1f*cscale*wscale}
ctherm62 therm62 0 {1f*cscale*wscale}
ctherm61 therm61 0 {1f*cscale*wscale}
ctherm60 therm60 0 {1f*cscale*wscale}
ctherm59 therm59 0 {1f*cscale*wscale}
ctherm58 therm58 0 {1f*cscale*wscale}
ctherm57 therm57 0 {1f*cscale*wscale}
ctherm56 therm56 0 {1f*cscale*wscale}
ctherm55 therm55 0 {1f*cscale*wscale}
ctherm54 therm54 0 {1f*cscale*wscale}
ctherm53 therm53 0 {1f*cscale*wscale}
ctherm52 therm52 0 {1f*cscale*wscale}
ctherm51 therm51 0 {1f*cscale*wscale}
ctherm50 therm50 0 {1f*cscale*wscale}
ctherm49 therm49 0 {1f*cscale*wscale}
ctherm48 therm48 0 {1f*cscale*wscale}
ctherm47 therm47 0 {1f*cscale*wscale}
ctherm46 therm46 0 {1f*cscale*wscale}
ctherm45 therm45 0 {1f*cscale*wscale}
ctherm44 therm44 0 {1f*cscale*wscale}
ctherm43 therm43 0 {1f*cscale*wscale}
ctherm42 therm42 0 {1f*cscale*wscale}
ctherm41 therm41 0 {1f*cscale*wscale}
ctherm40 therm40 0 {1f*cscale*wscale}
ctherm39 therm39 0 {1f*cscale*wscale}
ctherm38 therm38 0 {1f*cscale*wscale}
ctherm37 therm37 0 {1f*cscale*wscale}
ctherm36 therm36 0 {1f*cscale*wscale}
ctherm35 therm35 0 {1f*cscale*wscale}
ctherm34 therm34 0 {1f*cscale*wscale}
ctherm33 therm33 0 {1f*cscale*wscale}
ctherm32 therm32 0 {1f*cscale*wscale}
ctherm31 therm31 0 {1f*cscale*wscale}
ctherm30 therm30 0 {1f*cscale*wscale}
ctherm29 therm29 0 {1f*cscale*wscale}
ctherm28 therm28 0 {1f*cscale*wscale}
ctherm27 therm27 0 {1f*cscale*wscale}
ctherm26 therm26 0 {1f*cscale*wscale}
ctherm25 therm25 0 {1f*cscale*wscale}
ctherm24 therm24 0 {1f*cscale*wscale}
ctherm23 therm23 0 {1f*cscale*wscale}
ctherm22 therm22 0 {1f*cscale*wscale}
ctherm21 therm21 0 {1f*cscale*wscale}
ctherm20 therm20 0 {1f*cscale*wscale}
ctherm19 therm19 0 {1f*cscale*wscale}
ctherm18 therm18 0 {1f*cscale*wscale}
ctherm17 therm17 0 {1f*cscale*wscale}
ctherm16 therm16 0 {1f*cscale*wscale}
ctherm15 therm15 0 {1f*cscale*wscale}
ctherm14 therm14 0 {1f*cscale*wscale}
ctherm13 therm13 0 {1f*cscale*wscale}
ctherm12 therm12 0 {1f*cscale*wscale}
ctherm11 therm11 0 {1f*cscale*wscale}
ctherm10 therm10 0 {1f*cscale*wscale}
ctherm9 therm9 0 {1f*cscale*wscale}
ctherm8 therm8 0 {1f*cscale*wscale}
ctherm7 therm7 0 {1f*cscale*wscale}
ctherm6 therm6 0 {1f*cscale*wscale}
ctherm5 therm5 0 {1f*cscale*wscale}
ctherm4 therm4 0 {1f*cscale*wscale}
ctherm3 therm3 0 {1f*cscale*wscale}
ctherm2 therm2 0 {1f*cscale*wscale}
ctherm1 therm1 0 {1f*cscale*wscale}
ctherm0 therm0 0 {1f*cscale*wscale}
cdith dith 0 {1f*cscale*wscale}
cptrim4 ptrim4 0 {1f*cscale*wscale}
cptrim3 ptrim3 0 {1f*cscale*wscale}
cptrim2 ptrim2 0 {1f*cscale*wscale}
cptrim1 ptrim1 0 {1f*cscale*wscale}
cptrim0 ptrim0 0 {1f*cscale*wscale}
cpen pen 0 {1f*cscale*wscale}
cfdn fdn 0 {1f*cscale*wscale}
cdiv_rst div_rst 0 {1f*cscale*wscale}
cref_en ref_en 0 {1f*cscale*wscale}
cdiv_en div_en 0 {1f*cscale*wscale}
cm3 m3 0 {1f*cscale*wscale}
cm2 m2 0 {1f*cscale*wscale}
cm1 m1 0 {1f*cscale*wscale}
cm0 m0 0 {1f*cscale*wscale}
cstatus7 status7 0 {1f*cscale*wscale}
cstatus6 status6 0 {1f*cscale*wscale}
cstatus5 status5 0 {1f*cscale*wscale}
cstatus4 status4 0 {1f*cscale*wscale}
cstatus3 status3 0 {1f*cscale*wscale}
cstatus2 status2 0 {1f*cscale*wscale}
cstatus1 status1 0 {1f*cscale*wscale}
cstatus0 status0 0 {1f*cscale*wscale}

* Decode the codes
btherm therm_count 0 v=(
+ v(therm0)+v(therm1)+v(therm2)+v(therm3)+v(therm4)+v(therm5)+v(therm6)+v(therm7)+
+ v(therm8)+v(therm9)+v(therm10)+v(therm11)+v(therm12)+v(therm13)+v(therm14)+v(therm15)+
+ v(therm16)+v(therm17)+v(therm18)+v(therm19)+v(therm20)+v(therm21)+v(therm22)+v(therm23)+
+ v(therm24)+v(therm25)+v(therm26)+v(therm27)+v(therm28)+v(therm29)+v(therm30)+v(therm31)+
+ v(therm32)+v(therm33)+v(therm34)+v(therm35)+v(therm36)+v(therm37)+v(therm38)+v(therm39)+
+ v(therm40)+v(therm41)+v(therm42)+v(therm43)+v(therm44)+v(therm45)+v(therm46)+v(therm47)+
+ v(therm48)+v(therm49)+v(therm50)+v(therm51)+v(therm52)+v(therm53)+v(therm54)+v(therm55)+
+ v(therm56)+v(therm57)+v(therm58)+v(therm59)+v(therm60)+v(therm61)+v(therm62)+v(therm63)
+ )/v(vdd)
bband band_code 0 v=(1*v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5)+64*v(band6)+128*v(band7))/v(vdd)
bptrim ptrim_code 0 v=(1*v(ptrim0)+2*v(ptrim1)+4*v(ptrim2)+8*v(ptrim3)+16*v(ptrim4))/v(vdd)
bm m_code 0 v=(1*v(m0)+2*v(m1)+4*v(m2)+8*v(m3))/v(vdd)
bstatus state_code 0 v=(1*v(status0)+2*v(status1)+4*v(status2)+8*v(status3))/v(vdd)

.tran 1p 1u

* Start of tracking, when the divider reset falls
.meas tran t_track when v(div_rst)={vdd/2} fall=1
.meas tran pen_in_track find v(pen) at=299n
.meas tran state_in_track find v(state_code) at=299n
.meas tran band_code find v(band_code) at=299n
.meas tran ptrim_code find v(ptrim_code) at=299n
.meas tran m_code find v(m_code) at=299n
.meas tran band_error param='band_code-band_preset'
.meas tran ptrim_error param='ptrim_code-ptrim_preset'
.meas tran m_error param='m_code-ndiv'
* Integral steps per phase, counted in reference edges
.meas tran steps_down param='floor((299n-t_track)/tref)'
.meas tran integ_after_down find v(therm_count) at=299n
.meas tran integ_expected_down param='floor(max(0,min(64,units-step*steps_down)))'
.meas tran integ_after_up find v(therm_count) at=699n
.meas tran integ_expected_up param='floor(max(0,min(64,units-step*steps_down+step*100)))'
.meas tran integ_after_down2 find v(therm_count) at=999n
.meas tran integ_expected_down2 param='floor(max(0,min(64,units-step*steps_down+step*100-step*75)))'
.meas tran integ_error_down param='integ_after_down-integ_expected_down'
.meas tran integ_error_up param='integ_after_up-integ_expected_up'
.meas tran integ_error_down2 param='integ_after_down2-integ_expected_down2'
* Dither duty over the 100 late cycles
.meas tran dith_average avg v(dith) from=302.5n to=702.5n
.meas tran dith_duty param='dith_average/vdd'
.meas tran dith_duty_error param='dith_duty-dith_duty_expected'
.end
