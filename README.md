# coctick

coctick is a hybrid ring PLL that makes the 4.0 to 6.0 GHz core clock of a many-core SoC from a
250 MHz reference, on the ASAP7 predictive 7 nm FinFET kit at 0.7 V. Its proportional path acts
on the ring itself: the tri-state PFD's UP and DN pulses switch capacitor units on the three ring
nodes, so a pulse of width t_e moves the phase by about K·t_e in the same cycle. Each unit's plate
moves between its ring node and a keeper, an inverter driven like the node, so a unit that comes
back to the node brings no stale charge. The integral path is digital: a sampler takes the sign of
the phase error, and logic at the reference rate accumulates it into a 64-unit thermometer bank
with one delta-sigma dither unit.

The IP is delivered as hand-written SPICE blocks for ngspice 45, SystemVerilog control logic, and
the benches and scripts that characterise it. The Python loop model, the datasheet and the
integration guide are not built yet (see Open items).

## Block diagram

```
 ref_in ─►[refbuf]─ ref_clk ─►[pfd]── upp, dnp ──►[dco]── ring ─┬─►[outbuf]──► clk_out (50 fF spine)
                      │         ▲  └── up, dn ──►[bbpd]         │
                      │         │                  │ early      │
                      └─────────┼─────────►[coctick_ctrl]       │
                                │                  │ band therm dith ptrim   → dco
                                │                  │ pen fdn div_rst ref_en div_en → pfd
                                │                  │ m div_rst               → div2, divm
                                └─ div_clk ─[divm ÷8..12]◄─ q2 ─[div2 ÷2]◄──┘
```

| block | file | what it is |
|---|---|---|
| refbuf | `spice/refbuf.sp` | two-inverter reference buffer |
| pfd | `spice/pfd.sp` | tri-state PFD with gated, latched inputs, reset overlap of 44 to 91 ps over corners, pen and fdn gating of upp and dnp |
| bbpd | `spice/bbpd.sp` | cross-coupled NAND arbiter on up and dn, retimed on the falling ref_clk edge |
| dco_stage | `spice/dco_stage.sp` | ring inverter with a 2-bit drive select (band[7:6]) |
| dco_band | `spice/dco_band.sp` | 6-bit binary capacitor bank (band[5:0]) on the three nodes |
| dco_integral | `spice/dco_integral.sp` | 64 thermometer units and one dither unit on each node, capacitive-divider units |
| dco_prop | `spice/dco_prop.sp` | UP and DN arrays of binary units selected by ptrim[4:0], with keepers |
| dco | `spice/dco.sp` | the DCO level: three stages and three banks (not a cell) |
| div2 | `spice/div2.sp` | TSPC divide-by-2 with reset |
| divm | `spice/divm.sp` | synchronous divide-by-8 to 12, first edge M q2 cycles after reset |
| outbuf | `spice/outbuf.sp` | four-stage buffer into the 50 fF clock spine |
| coctick | `spice/coctick.sp` | top level with the 1 fF wires between blocks (not a cell) |
| coctick_ctrl | `rtl/coctick_ctrl.sv` | control logic: integral path, run and hold, presets, first registers |

The band code is 64·d + c, with d = band[7:6] the drive select (0 is the strongest) and c =
band[5:0] the capacitor code. A higher band, integral or ptrim code always means a slower ring.

## Results

The table gives each row of the specification with its worst value over the corners that the
row covers. The DCO rows come from the `dco` bench at the three corners and both temperature ends.
The loop rows come from the `loop` bench: the lock rows from the settling run and the other rows
from the all-transistor run (see How the loop is checked). Every block was simulated from its
SPICE netlist; nothing is extracted from a layout. The figures were read from `signoff sim` runs of
each bench at each corner, and the clean-clone CI run of `signoff run` gave the same figures. "Not built" rows stand in `signoff/pending` with their reason.

| row | limit | value | corner | run | source |
|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.23 GHz | ff, -40 C | dco bench | transistors |
| range_high | at least 6.0 GHz | 6.57 GHz | ss, 105 C | dco bench | transistors |
| band_overlap | at least 20 % | 21.9 % | ff, -40 C | dco bench | transistors |
| int_unit | at most 0.05 % | 0.0446 % | ss, 105 C | dco bench | transistors |
| div_fastest | 0 edges | 0 | every corner, both temperatures | dco bench | transistors |
| bandwidth | 6 to 14 MHz | not built |  | model bench | model |
| peaking | at most 2 dB | not built |  | model bench | model |
| jitter | at most 4.0 ps | not built |  | model bench | model estimate |
| lock_time | at most 3.0 us | not built |  | model bench | model |
| lock_phase_typ | at most 20 ps | 3.41 ps | tt | settling run | behavioural DCO and dividers, transistor refbuf, pfd, bbpd |
| lock_freq_typ | at most 100 ppm | 29.7 ppm | tt | settling run | behavioural DCO and dividers, transistor refbuf, pfd, bbpd |
| lock_phase | at most 20 ps | 4.59 ps | ss (tt 3.41, ff 3.10) | settling run | behavioural DCO and dividers, transistor refbuf, pfd, bbpd |
| lock_freq | at most 100 ppm | 33.3 ppm | ss (tt 29.7, ff 29.1) | settling run | behavioural DCO and dividers, transistor refbuf, pfd, bbpd |
| tr_count | 0 cycles | 0 | every corner | all-transistor run | transistors |
| tr_sign | 0 cycles | 0 (4, 9 and 7 cycles judged at tt, ss, ff) | every corner | all-transistor run | transistors |
| ref_spur | at most -35 dBc | -28.7 dBc, missed | ss (tt -45.7, ff -33.4) | all-transistor run | transistors |
| power | at most 20 mW | 1.78 mW | tt | all-transistor run | transistors |
| model_phase_step | at most 20 % | not built |  | loop bench | model against transistors |
| model_int_step | at most 20 % | not built |  | loop bench | model against transistors |
| static_phase | at most 6 ps | not built |  | spe bench | transistors |
| logic_bench | 0 cases | not built |  | logic bench | RTL |
| logic_reset | 0 bits | 0 | none (Icarus) | logic bench | RTL |
| flow_violations | 0 | not built |  | flow bench | routed logic |
| flow_setup | at least 0 ns | not built |  | flow bench | routed logic |
| flow_hold | at least 0 ns | not built |  | flow bench | routed logic |
| jitter_stretch (stretch) | at most 3.0 ps | not built |  | model bench | model estimate |
| range_high_wire2x (stretch) | at least 6.0 GHz | 6.38 GHz | ss, wires doubled | dco bench | transistors |
| range_low_wire2x (stretch) | at most 4.0 GHz | 1.12 GHz | ss, wires doubled | dco bench | transistors |
| band_overlap_wire2x (stretch) | at least 20 % | 29.7 % | ss, wires doubled | dco bench | transistors |

The loop bench also prints its fits and more figures of its own:

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| band that gives 5.0 GHz near integral 32 | 93 | 23 | 179 | transistors, fit |
| lock integral code | 35.5 | 24.6 | 36.8 | transistors, fit |
| ptrim chosen for K = 0.21 | 16 | 11 | 21 | transistors, fit |
| single-pulse gain K_up and K_dn at that ptrim | 0.44, 0.14 | 0.25, 0.19 | 0.37, 0.19 | transistors, fit |
| phase advance left by each pulse pair | 0.3 ps | 11.2 ps | 0.3 ps | transistors, fit |
| PFD reset overlap | 60.5 ps | 89.0 ps | 42.5 ps | transistors, fit |
| first phase error of the settling run | 259 ps | 324 ps | 250 ps | settling run |
| time from release to the last error above 20 ps | 35.7 ns | 43.7 ns | 39.7 ns | settling run |
| first phase error of the all-transistor run | 165 ps | 211 ps | 235 ps | all-transistor run |

The all-transistor run starts from the lock codes, but its dividers restart at the release, so the
first divider edge comes up to one DCO period plus the restart delay late (165 to 235 ps). Its ten
cycles therefore show the correction of that error. The sign check judges only cycles whose error
at the detector's input nodes is larger than the specification's static phase error (6 ps),
because the detector's zero may lie anywhere inside it; at tt the loop settled about 3.5 ps from
the 50 % crossings. The spur is taken over the last five reference periods of the run.

The `dco` bench's own figures:

| figure | tt -40 C | tt 105 C | ss 105 C | ff -40 C | source |
|---|---|---|---|---|---|
| idle frequency shift over ptrim 0 to 31 (units) | 0.51 | 0.59 | 0.47 | 1.38 | transistors |
| band LSB in integral units | 33.2 | 33.5 | 39.3 | 34.7 | transistors |
| band LSB with doubled wires (units) | | | 40.6 | | transistors |
| DCO power on the 5 GHz band (mW) | 1.66 | 1.51 | 1.25 | 1.79 | transistors |
| single-pulse gain K_up, K_dn at ptrim 25 and 28 | 0.52, 0.15 | 0.75, 0.13 | | | transistors |
| kick per pulse pair, UP and DN fits (ps) | 0.45, -2.90 | -0.78, -3.53 | | | transistors |
| worst deviation of the pulse gain from linear | 503 % | 563 % | | | transistors |

The single-pulse gain is not yet linear in the pulse width, and the array kicks the ring at each
pulse pair when the ptrim code uses its largest bit. This is the main open fault of the DCO, and
it sets the reference spur at ss and ff. The proportional design does correct with the right
sign at every corner.

![Tuning curves at tt](doc/tuning_tt.png)

Tuning curves at tt from the `dco` bench (transistors): each bar is one band, from integral code
64 to 0, for the bands that reach into 4 to 6 GHz.

![Lock transient at tt](doc/lock_tt.png)

Settling run at tt (behavioural DCO and dividers fitted at tt, transistor refbuf, pfd and bbpd,
logic co-simulated): phase error at each reference edge and the integral code. `make plots`
redraws both from the last sign-off run.

## Set up and run

On a fresh machine with the project's tool image, run from the project folder:

```
make setup     # Debian packages and the Python environment in build/venv
make loop      # the closed-loop bench at the typical corner
```

The test command is `make test`. It runs the measurement and model tests (pytest), the logic
tests in Icarus and the logic co-simulated in ngspice.

`signoff` is a required tool. `make signoff` runs `signoff run signoff/coctick.toml`, which runs
every bench at the corners of the specification and holds each figure to its limit. Only a run
that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item
listed in `signoff/pending`, the one list of what is not met or not built.

| tool | used for |
|---|---|
| ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT` | every circuit simulation |
| Icarus Verilog 13 with ngspice's `ivlng` shim | logic tests and the co-simulated logic (d_cosim) |
| Yosys with `read_slang` | synthesis check of the logic |
| signoff | sign-off of the whole configuration |
| Python 3.11 with numpy, scipy, control, cocotb, pytest, matplotlib | benches, measurements, tests |

## How the loop is checked

The closed-loop bench (`loop`) runs at every corner in one script:

1. Fits on transistors: the band and integral code that give 5.0 GHz, the period step of one
   integral unit, the PFD's reset overlap, the single-pulse gain of UP and DN pulses (and the
   phase advance that each pulse pair leaves), the ptrim that gives K = 0.21, and the divider delay.
2. The settling run: the behavioural DCO and dividers fitted in step 1, with transistor refbuf, pfd
   and bbpd and the logic co-simulated. It starts from preset codes with the integral 10 units
   slow, and the reference steps 250 ps early at the first compare after the divider is released,
   so the first compare sees more than 250 ps of phase error. It runs 90 reference cycles and
   judges the last 100 ns.
3. The all-transistor run: every analog block on transistors and the logic co-simulated, started
   from the lock codes of step 1, ten reference cycles after the divider release. It gives the
   cycle count, the sign of each proportional correction and sampled sign, the reference spur
   and the power.

## Simulator speed

The times below were read from runs on this project's 8-core machine, one ngspice thread a run.
They set the form of the loop check.

| run | simulated | time | rate |
|---|---|---|---|
| DCO alone, all banks (about 650 devices), 4 ps steps, KLU | 10 ns | about 50 s | about 12 ns a minute |
| one band point of the DCO bench | 2 ns | 10 to 16 s | |
| settling run: behavioural DCO and dividers, transistor refbuf, pfd and bbpd, logic co-simulated | 90 reference cycles, about 390 ns | 6 to 8 min | about 50 ns a minute |
| all-transistor loop with the logic co-simulated, 4 ps steps | 3 ns before the divider release | 51 s | 3.5 ns a minute |
| all-transistor loop, whole run | 10 reference cycles after the release, 69.5 ns | about 33 min | about 2 ns a minute |

An all-transistor settle from 250 ps of phase error needs about 15 cycles to settle and 25 more
to judge, about 160 ns or 80 minutes at tt, which is more than the 30 minutes a corner that the
specification allows. The two-run form therefore stands: the settling run gives the lock figures,
and the all-transistor run gives count, sign, spur and power. XSPICE devices cut ngspice's
time-step tolerance `trtol` from 7 to 1, which made the co-simulated runs 2.2 times slower; the
loop decks set `xtrtol=7` to keep the analog tolerance.

CI's wall time on a clean clone with an empty HOME was 4161 s (69 minutes) on 8 cores: about a
minute for set-up and tests, and 68 minutes for `signoff run`, which ended SIGNOFF OPEN. Most of it
is the three loop runs (fit about 15 minutes while the seven `dco` runs share the cores, settling
run 8, all-transistor run 38 to 45). That is over the 30-minute aim; the all-transistor run is the
part to shorten.

## Open items

Everything that is not met or not built stands in `signoff/pending`, which CI prints. The main
parts still to come are the Python loop model and its bench, band search, trim, acquire and lock
detection in the logic, the mismatch bench, the logic's OpenROAD flow, the four planted faults,
the datasheet and the integration guide. The review findings and their status are in the design
review table in the doc folder, and the failures met while designing in the design failures
list beside it.
