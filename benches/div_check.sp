Divider count, first edge, delay and power
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.param fin=12g code3=1 code2=0 code1=0 code0=0 trel=300p
* Supply the load inverter apart so power counts the dividers alone
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
* Drive the clock with 15 ps edges through about a 60-fin ring inverter's resistance
vck ck 0 pulse(0 {vdd} 50p 15p 15p {0.5/fin-15p} {1/fin})
rck ck clk {200*rscale}
* Release reset at trel, hold the division code
vrst rs 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
rrst rs rst {50*rscale}
vm3 m3 0 {code3*vdd}
vm2 m2 0 {code2*vdd}
vm1 m1 0 {code1*vdd}
vm0 m0 0 {code0*vdd}
* Dividers
x1 vdd 0 clk rst q2 div2
x2 vdd 0 q2 m3 m2 m1 m0 rst div_clk divm
* Wire loads between blocks
cw_clk clk 0 {1f*cscale*wscale}
cw_q2 q2 0 {1f*cscale*wscale}
cw_div div_clk 0 {1f*cscale*wscale}
* Load div_clk with about 3 fF of gates
Nmp_load load div_clk vdl vdl pmos_rvt l=20n nfin=14
Nmn_load load div_clk 0 0 nmos_rvt l=20n nfin=14
cw_load load 0 {1f*cscale*wscale}
* Start from zero volts because the reset operating point does not converge at -40 C
.option method=trap
.tran 1p 10n uic
.control
let vh = 0
let results = vector(10)
let delay = 0
let power = 0
* List the cases as input rate and M
compose case_fin values 12e9 12e9 4e9 4e9 5e9
compose case_m values 8 12 8 12 10
let icase = 0
while icase < 5
  let f = case_fin[icase]
  let m = case_m[icase]
  let n = 2*m
  let tout = n/f
  let tstop = 600e-12 + (m + 1)*2/f + 5*tout
  * Run two periods alone for delay and power
  if icase = 4
    let tstop = 600e-12 + (m + 1)*2/f + 2*tout
  end
  alterparam fin = $&f
  let bit3 = floor(m/8)
  let bit2 = floor(m/4) - 2*floor(m/8)
  let bit1 = floor(m/2) - 2*floor(m/4)
  let bit0 = m - 2*floor(m/2)
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  tran 1p $&tstop uic
  let vh = v(vdd)[0]/2
  * Find the release
  meas tran t_release when v(rst)=$&vh fall=1
  * Check six div_clk edges, five whole periods
  let errors = 0
  let last = 0
  let k = 1
  let dk = 0
  let d1 = 0
  let kmax = 6
  if icase = 4
    let kmax = 3
  end
  while k <= kmax
    meas tran dk when v(div_clk)=$&vh rise=$&k
    if dk <= last
      let errors = errors + kmax + 1 - k
      break
    end
    if k = 1
      let d1 = dk
    else
      if abs(dk - last - tout) > 0.5/f
        let errors = errors + 1
      end
    end
    let last = dk
    let k = k + 1
  end
  * Count q2 edges from release to the first div_clk edge
  let j = 1
  let ej = 0
  let elast = 0
  while j < 40
    meas tran ej when v(q2)=$&vh rise=$&j td=$&t_release
    if ej <= elast
      break
    end
    if ej > d1
      break
    end
    let elast = ej
    let j = j + 1
  end
  let results[2*icase] = errors
  let results[2*icase + 1] = j - 2
  * Measure delay and power at 5 GHz
  if icase = 4
    let tclk = 0
    let tfrom = elast - 1/f
    meas tran tclk when v(clk)=$&vh rise=1 td=$&tfrom
    let delay = (d1 - tclk)*1e12
    let tto = d1 + 2*tout
    meas tran iavg avg i(vdd) from=$&d1 to=$&tto
    let power = -iavg*2*vh*1e3
  end
  let icase = icase + 1
end
let errors_16_hi = results[0]
let errors_24_hi = results[2]
let errors_16_lo = results[4]
let errors_24_lo = results[6]
let first_16 = results[1]
let first_24 = results[3]
let first_20 = results[9]
echo "errors_16_hi = $&errors_16_hi"
echo "errors_24_hi = $&errors_24_hi"
echo "errors_16_lo = $&errors_16_lo"
echo "errors_24_lo = $&errors_24_lo"
echo "first_edge_cycles_16 = $&first_16"
echo "first_edge_cycles_24 = $&first_24"
echo "first_edge_cycles_20 = $&first_20"
echo "delay_ps = $&delay"
echo "power_mw = $&power"
.endc
.end
