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

RESULTS_TABLE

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

SIMULATOR_SPEED

## Open items

Everything that is not met or not built stands in `signoff/pending`, which CI prints. The main
parts still to come are the Python loop model and its bench, band search, trim, acquire and lock
detection in the logic, the mismatch bench, the logic's OpenROAD flow, the four planted faults,
the datasheet and the integration guide. The review findings and their status are in the design
review table in the doc folder, and the failures met while designing in the design failures
list beside it.
