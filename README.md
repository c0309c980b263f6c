# coctick

coctick is a hybrid ring PLL that makes the 4.0 to 6.0 GHz core clock of a many-core SoC from a
250 MHz reference (N = 16 to 24), on the ASAP7 predictive 7 nm FinFET kit at 0.7 V.

- **Proportional path, on the ring.** The tri-state PFD's UP and DN pulses switch capacitor units on
  the three ring nodes, so a pulse of width t_e moves the phase by about K·t_e in the same cycle. Each
  unit's plate moves between its ring node and a keeper, an inverter driven like the node, so a unit
  that comes back to the node brings no stale charge. `ptrim` (5 bits, weights 1 to 16) sets K.
- **Integral path, digital.** A sampler takes the sign of the phase error, and logic at the reference
  rate accumulates it into a 64-unit thermometer bank on the ring with one delta-sigma dither unit.
- **Band.** An 8-bit band code, 64·d + c, picks the drive group d = band[7:6] (0 is the strongest) and
  the capacitor code c = band[5:0]. A higher integral code, or a higher capacitor code within one
  drive group, means a slower ring. The band code is not monotonic across groups, because code 0 of
  group d + 1 runs faster than code 63 of group d. A higher `ptrim` code gives a larger step while
  UP or DN is on.

You get hand-written SPICE blocks for ngspice 45, the SystemVerilog start-up and control logic, a
Python loop model fitted to the transistor benches at each corner, and the benches and scripts that
characterise it. How each figure is measured is in the verification report in the doc folder.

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
| pfd | `spice/pfd.sp` | tri-state PFD with gated, latched inputs, reset overlap of 29 to 57 ps over corners (`dco` bench, CI run of commit f08b9f6, transistors), pen and fdn gating of upp and dnp |
| bbpd | `spice/bbpd.sp` | cross-coupled NAND arbiter on up and dn, retimed on the falling ref_clk edge |
| dco_stage | `spice/dco_stage.sp` | ring inverter with a 2-bit drive select (band[7:6]) |
| dco_band | `spice/dco_band.sp` | 6-bit binary capacitor bank (band[5:0]) on the three nodes |
| dco_int_unit | `spice/dco_int_unit.sp` | one integral unit: code inverter and a switched capacitive divider on each ring node |
| dco_integral | `spice/dco_integral.sp` | 64 thermometer units and one dither unit, each a `dco_int_unit` |
| dco_prop_up | `spice/dco_prop_up.sp` | one UP unit: its plate goes to the keeper only while UP alone is high |
| dco_prop_dn | `spice/dco_prop_dn.sp` | one DN unit: its plate goes to the node only while DN alone is high |
| dco_prop_drive | `spice/dco_prop_drive.sp` | one bit's driver: ptrim gating of both pulses, true and inverted controls within 0.7 ps (a design run, transistors) |
| dco_prop | `spice/dco_prop.sp` | input chains, keepers, five bit drivers and binary UP and DN units (weights 1 to 16) on each node |
| dco | `spice/dco.sp` | the DCO level: three stages and three banks (not a cell) |
| div2 | `spice/div2.sp` | TSPC divide-by-2 with reset |
| divm | `spice/divm.sp` | synchronous divide-by-8 to 12, first edge M q2 cycles after reset |
| outbuf | `spice/outbuf.sp` | four-stage buffer into the 50 fF clock spine |
| coctick | `spice/coctick.sp` | top level with the 1 fF wires between blocks (not a cell) |
| coctick_ctrl | `rtl/coctick_ctrl.sv` and the modules it instantiates | control logic: compare engine, band search and check, trim, acquire, track, background gain trim, lock and loss of lock, run and hold, presets and overrides, registers |

## Control logic

`coctick_ctrl` runs on ref_clk; only the divider-edge counter and the compare engine's divider side
(`div_en`) run on div_clk. Its APB port answers in the access phase without wait states. A compare
asserts `div_rst` (which also clears the PFD), releases it on a reference edge, and opens `ref_en`
for the W_r-th reference edge alone and `div_en` for the W_d-th divider edge alone; `early` then says
which came first. STATUS[3:0] reports the state:

| code | state | what happens |
|---|---|---|
| 0 | IDLE | after reset, waiting for a start |
| 3 | SEARCH | binary search on the 8-bit band code with pen low and the integral at 32: compares of 16 edges for the first six bits, 64 for the last two |
| 4 | CHECK | compares of 64 edges with the integral at code 43, 13 units inside the slow end 56; a result that would move the band is repeated, and the move goes one band slower in frequency order (with no slower band, code 56 is tried before band_fail); a search that ends at band 0 first checks its slow side at code 43, moving to band 1 if the ring is fast there, then its fast side at code 8; a preferred band (group preference, below) first gets one compare at code 8, and returns to the searched band if the ring is slow there |
| 5 | TRIM | fdn high (DN held on the array); five compares of W_r reference edges against W_d divider edges set `ptrim` bit by bit from 16; an end code gets one more compare at a ratio one divider edge beyond (the low end at code 1), and sets trim_fail if it still misses |
| 1 | LOAD | divider released one reference cycle later, two after a start while `m` loads (in calibration bypass, the presets are loaded first); then ACQUIRE, or TRACK when the integral is overridden or the first acquire gain is KI or finer |
| 6 | ACQUIRE | pen high; the integral gain starts at 2^-ACQUIRE[3:0] and grows one step after each dwell that saw the sign turn, up to 2^-KI; on a rail (code 2 or 62), one band step in frequency order (below) |
| 2 | TRACK | integral gain 2^-KI; lock and loss of lock judged over 256-cycle windows; at code 4 or 60, a track band step (below) |
| 9 | TRACK_STEP | after a track band step: acquire's gain ramp from the first acquire gain back to KI; the lock flag stays set unless the integral travels more than 6 units from the code it was moved to; on the return to TRACK the integral's settled change is learnt for that band and direction |
| 8 | REACQUIRE | slew recovery from TRACK or TRACK_STEP: a net count of 208 or more signs one way over the last 225 to 256 cycles, judged every cycle, drops the gain to the first acquire gain, which grows back to KI as in ACQUIRE; at code 4 or 60 it steps the band as track does |
| 7 | STOP | after band_fail: divider held, pen low |

**Acquire band step.** On a rail, acquire steps the band once toward the target and moves the
integral back by the step's worth (it does not return to 32). A step across a group end lands on the
GROUP_ENTRY or GROUP_ENTRY_FAST code, the neighbouring group's code nearest in frequency to one of
its own capacitor steps past the end. A rail with no band step left, or no band in that direction,
held for one dwell, sets band_fail and stops, or restarts the sequence under auto_relock.

**Step worth.** Every band step (acquire, track and slew recovery) moves the integral, on the same
edge, by the step's worth: the settled change learnt for that band and direction when one of the
four learnt entries holds it, else the crossing's GROUP_WORTH or GROUP_WORTH_FAST field at a group
end, else BAND_LSB. A step to a slower band moves the integral down. Learnt worths last until reset.

**Track band step.** A supply or temperature drift carries the lock code: the transistors move the
ring 1.8 to 2.5 % for each 1 % of supply, so a 5 % supply ramp and the temperature range move it by
540 to 1389 integral units (drift lines of the committed case tables, design runs of the design bench
`drift_tables`, transistors). In TRACK, when the
integral reaches code 4 or 60 and a band lies that way, the band steps once toward the middle in
frequency order, the integral moves by the step's worth and TRACK_STEP runs acquire's gain until the
integral settles. The track gain follows a drift of at most 1/1024 unit a cycle; a faster drift
slews, and slew recovery steps the band too, so a 1 % supply step cleared the lock flag for 551 to 640
cycles and never set lol (logic bench `supply_step`, RTL around the plant, CI run of commit 2d82d1b). A drift past every band still rails the
integral and sets lol. TRACK_STEPS counts the steps and shows the last learnt worth.

**Group preference.** A search result within three codes of a group end moves to the neighbouring
group's MATCH code before the check, where the MATCH field holds one: the code that keeps the target
within 22 units of the same integral code at the corner the field was fitted for. Where no code
does, the field is 0 and the band stays. The offset between drive groups moves with process and
temperature by more than a field allows for, so the check first compares the preferred band at
integral code 8. If the ring is slow there, the target lies past the bank's fast end, and the band
returns to the one the search found, which holds the target by its own compares. This costs one
compare (67 cycles, 0.27 us) on every start that takes a preference.

**Lock.** The flag is judged in TRACK, in run mode, with KI of 4 or more and the divider's `m`
equal to NDIV. A 256-cycle window sets it when the integral stayed off its limits, moved by no more
than half the most that 256 steps of the gain in use can move it (8 units at g = 4, 1/8 unit at
g = 10), so the bound can fail at the gain in use, and the net count of early against late signs is 32 or less. The flag clears at
once when the loop slews (it enters REACQUIRE, or the net sign count of the last 225 to 256 cycles
reaches the slew bound of 160)
and is judged afresh after; leaving hold opens a fresh lock window.

**Loss of lock.** lol is armed in lock and stays armed through the slew recovery that clears the
flag; it fires on a saturated integral or a window whose divider count is off by 2 or more, and runs
of equal signs never trip it. lol stays set until a start
or until you write one to STATUS bit 5; an automatic relock does not clear it, so lol with lock set
means a loss that relock has since repaired. band_fail and trim_fail likewise stay set over an
automatic restart until a start you write. Hold freezes the integral and never relocks by itself;
with auto_relock in run mode, a loss of lock restarts the sequence.

**Ratio.** `m` is loaded from NDIV only at a start, while div_rst is asserted. Because lock needs
`m` equal to NDIV, writing a new ratio clears the lock flag at once in any state; with auto_relock
in run mode the loop then restarts, and in hold the flag stays clear until you start again.

**Gain trim.** The start-up trim sets `ptrim` against a held DN step, the average over the ring's
phase, while in lock every PFD window of one N lands at one ring phase, where the gain differs. The
background gain trim (`coctick_gain_trim`) therefore trims `ptrim` in TRACK from the sampler's own
signs. It runs in run mode with the lock flag set and the integral free, and not in calibration
bypass with the ptrim override set. Each reference edge takes the sign s_k of `early`; the first
sign after the trim starts or resumes only becomes the previous sign. Over a window of
2^WINDOW pairs the trim sums s_k·s_(k-1) into S and keeps the sum of the first half. At the end of
the window, in this order:

- If the two halves' sums differ by QUIET or less, the signs show no random noise and nothing steps
  (status quiet). Without noise they follow the delta-sigma and bang-bang limit cycle, which says
  nothing of the gain.
- If S·256 > (TARGET + DEAD)·2^WINDOW, the error decays too slowly and `ptrim` steps up one code; at
  31 it stays and sets at_end.
- If S·256 < (TARGET − DEAD)·2^WINDOW, `ptrim` steps down one code; at 1 it stays and sets at_end.
- Otherwise the window is settled.

The next window starts at once. A step changes `ptrim` on the falling reference edge, away from
every PFD window, so the second rising edge after the decision is the first to see it. Hold, a
clear lock flag or a cleared enable freezes the window and the code; every start reloads the
start-up trim's code and clears the trim.

| address | register | access | fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | read, write | [0] run (1), 0 is hold; [1] start: write 1, reads 0; [2] auto_relock (0); [3] cal_bypass (0) |
| 0x04 | NDIV | read, write | [3:0] M (10, so N = 20), N = 2M; a write outside 8 to 12 answers with pslverr and keeps the old value |
| 0x08 | KI | read, write | [3:0] track gain g (10), a step of 2^-g units a cycle; a write of any value but 10 answers with pslverr and keeps the old value |
| 0x0C | TRIM_RATIO | read, write | [7:0] W_r (25), [15:8] W_d (20) |
| 0x10 | BAND_PRESET | read, write | [7:0] band preset (128); [31] override (0): skips search and check |
| 0x14 | PTRIM_PRESET | read, write | [4:0] ptrim preset (16); [31] override (0): skips trim |
| 0x18 | INTEG_PRESET | read, write | [16:0] integral preset in 7.10 units (32.0); [31] override (0): holds the integral |
| 0x1C | STATUS | read; bit 5 write one to clear | [3:0] state, [4] lock, [5] lol, [6] band_fail, [7] trim_fail |
| 0x20 | BAND | read | [7:0] band code in use |
| 0x24 | PTRIM | read | [4:0] ptrim in use: the start-up trim's code, or the gain trim's once it has stepped |
| 0x28 | INTEG | read | [16:0] integral in 7.10 units |
| 0x2C | LOCK_CYCLES | read | [23:0] reference cycles from the start to the lock flag |
| 0x30 | DIV_COUNT | read | [9:0] divider edges in the last 256-cycle window |
| 0x34 | GROUP_ENTRY | read, write | [5:0], [13:8], [21:16]: capacitor code entered in group 1, 2, 3 when stepping slower from code 63 of group 0, 1, 2 (11, 10, 8) |
| 0x38 | BAND_LSB | read, write | [6:0] worth of one band step inside a group in integral units (35) |
| 0x3C | GROUP_ENTRY_FAST | read, write | [5:0], [13:8], [21:16]: capacitor code entered in group 0, 1, 2 when stepping faster from code 0 of group 1, 2, 3 (49, 49, 53) |
| 0x40 | ACQUIRE | read, write | [3:0] first acquire gain (1); [15:8] dwell, cycles a gain is held (16) |
| 0x44 | GAIN_TRIM | read, write | [0] enable (1); [11:4] TARGET, the window's mean of s_k·s_(k-1) in 1/256 (69); [17:12] DEAD, half-width of the dead band in 1/256 (5); [23:20] WINDOW, 2^WINDOW pairs a window (13); [31:24] QUIET, counts (8); a write with WINDOW below 10, TARGET below DEAD or TARGET + DEAD above 255 answers with pslverr and keeps the old value |
| 0x48 | GAIN_TRIM_STATUS | read | [0] running, [1] settled, [2] at_end, [3] quiet, each of the last window; [12:8] the start-up trim's code that the gain trim started from; [31:14] the last window's S, signed |
| 0x4C | GAIN_TRIM_CYCLES | read | [23:0] reference cycles from the lock flag to the first settled window (0 until then) |
| 0x50 | GROUP_WORTH | read, write | [6:0], [14:8], [22:16]: worth in integral units of the slower crossing from group 0, 1, 2 (52, 32, 47) |
| 0x54 | GROUP_WORTH_FAST | read, write | [6:0], [14:8], [22:16]: worth of the faster crossing into group 0, 1, 2 (28, 47, 23) |
| 0x58 | TRACK_STEPS | read | [7:0] band steps in track and slew recovery since the start, saturating; [26:16] the last learnt worth in 1/16 units |
| 0x5C, 0x60, 0x64 | MATCH_SLOW_0, _1, _2 | read, write | [5:0], [13:8], [21:16]: for code 63, 62, 61 of group 0, 1, 2, the matching code of the next slower group, or 0 for none (tt: 9 9 7, 9 8 6, 8 8 5) |
| 0x68, 0x6C, 0x70 | MATCH_FAST_0, _1, _2 | read, write | [5:0], [13:8], [21:16]: for code 0, 1, 2 of group 1, 2, 3, the matching code of the next faster group, or 0 for none (tt: 50 0 54, 51 52 55, 53 53 57) |

An unused or unaligned address answers with pslverr, and NDIV and KI judge the whole written word.
KI accepts only the track gains whose closed loop peaks by 2 dB or less at every corner, N and noise
level of the model bench (least such gain 10 at tt and ss, 8 at ff; model on transistor fits, CI
run of commit f08b9f6), and the accumulator steps no finer than 10, so 10 alone is accepted. The
bounds are the parameters `KI_LEAST` and `KI_MOST` of `coctick_ctrl`.

GAIN_TRIM's reset values (the `GAIN_*_RESET` parameters of `coctick_ctrl`) were chosen on the loop
model at every corner's fits, N = 16 to 24 and three noise levels, with the trim started from the
start-up trim's code and from three codes either side. The signs agree less as the white noise of
the edges that the PFD and sampler compare grows against the ring's own noise, so TARGET holds for
the model's estimated noise: at N = 20 that is 0.52, 0.84 and 0.34 ps rms a cycle of edge noise
against 0.37, 0.54 and 0.28 ps of ring walk at tt, ss and ff (model estimate, `signoff sim` runs of
the model bench on commit c6913be). With far less edge noise the trim
settles at a larger gain: the logic bench's plant with the budgeted 0.6 ps of ring walk and 0.1 ps of
reference jitter trimmed to code 29 to 31 at tt (RTL around the plant, a design run). If your
reference or supply adds noise of another mix, set TARGET for it.

The reset values of GROUP_ENTRY, GROUP_ENTRY_FAST, GROUP_WORTH, GROUP_WORTH_FAST, BAND_LSB and the six
MATCH registers are the fitted typical corner's, and a start needs no other: a chip knows neither its
process corner nor its temperature, and with every register at its reset value the logic locks at
N = 16 to 24 at both temperature ends of every corner (rows reset_start_misses and reset_start_lock
below). Band search, check and trim decide by frequency count; the MATCH fields only propose a band
that the check confirms, the other fields set how far the integral moves on a band step and where a
step across a group end lands, and each track step learns its own worth. The model bench writes
each corner's own fitted values before its starts, to model that corner; `python3 -m coctick.plant
entries TABLES` prints them from a model bench's corner tables. The values below come from the
committed case tables, the model bench's fits in the CI run of commit cfe6f4f (transistors):

| corner | GROUP_ENTRY | GROUP_ENTRY_FAST | GROUP_WORTH | GROUP_WORTH_FAST | BAND_LSB |
|---|---|---|---|---|---|
| tt | 11, 10, 8 (0x00080A0B) | 49, 49, 53 (0x00353131) | 52, 32, 47 (0x002F2034) | 28, 47, 23 (0x00172F1C) | 35 |
| ss | 12, 12, 10 (0x000A0C0C) | 47, 47, 49 (0x00312F2F) | 27, 28, 33 (0x00211C1B) | 23, 19, 45 (0x002D1317) | 33 |
| ff | 8, 7, 4 (0x00040708) | 52, 53, 58 (0x003A3534) | 33, 35, 32 (0x00202321) | 37, 53, 21 (0x00153525) | 37 |

| corner | MATCH_SLOW_0 | MATCH_SLOW_1 | MATCH_SLOW_2 | MATCH_FAST_0 | MATCH_FAST_1 | MATCH_FAST_2 |
|---|---|---|---|---|---|---|
| tt | 0x00070909 | 0x00060809 | 0x00050808 | 0x00360032 | 0x00373433 | 0x00393535 |
| ss | 0x00090B0B | 0x00080A0A | 0x00070A0A | 0x00003030 | 0x00343131 | 0x00350033 |
| ff | 0x00030607 | 0x00000506 | 0x00000506 | 0x003B3735 | 0x00003837 | 0x00003938 |

**Start-up.**
1. Release `rst_n`; the logic waits in IDLE with the divider held.
2. Write NDIV. Leave GROUP_ENTRY, GROUP_ENTRY_FAST, GROUP_WORTH, GROUP_WORTH_FAST, BAND_LSB and the
   MATCH registers at their reset values when you do not know the corner.
3. Write CTRL = 0x3 (run and start), or 0x7 to add auto_relock. The start clears lol, loads `m` and
   runs SEARCH, CHECK, TRIM, LOAD, ACQUIRE and TRACK.
4. Poll STATUS for lock (bit 4), band_fail (bit 6) or trim_fail (bit 7). The model bench's cold
   starts, a forced acquire band step among them, lock within 2.67 us at every corner and N
   (lock_time row below), and with every register at its reset value the `dco` bench's lock within
   2.76 us at both temperature ends of every corner (reset_start_lock row, CI run of commit
   c9a1e60); the flag follows after its own quiet 256-cycle window at the track gain.
   In the logic bench case `lock_flag_truth` (nominal tables, budgeted noise, RTL around the plant,
   CI run of commit f08b9f6) true lock came at 2.25 us and the flag at 4.81 us.
5. The gain trim starts with the lock flag and settles within 295 us of it at every corner
   and N with the estimated noise and twice it, 262 us with the estimated noise alone (model, CI run
   of commit 26f8b11); GAIN_TRIM_STATUS bit 1 reports a
   settled window and GAIN_TRIM_CYCLES the cycles it took. The bandwidth rows below hold after it.
6. To change N, write NDIV and start again.

For calibration bypass, write the three presets, then CTRL with cal_bypass and start; the logic
loads them and enters ACQUIRE (TRACK when the integral is overridden).

## Logic flow

`make flow` takes `coctick_ctrl` through the kit's stock OpenROAD flow on asap7 into `build/flow`,
with the settings of `flow/config.mk` and the constraints of `flow/coctick_ctrl.sdc`, then times the
routed block at the slow and the fast library, each in a session of its own, with a 5 % derate. The
same script is the sign-off's `flow` bench. The constraints state every clock crossing between
ref_clk and div_clk, and the integration guide lists each with its reason in its section Timing
closure of the logic. The flow's `make lvs` fails as installed, so no LVS of the routed logic is run.

## Results

Every row of the specification, from the clean-clone CI run of commit c9a1e60 (SIGNOFF OPEN); every row
it shares with the run of commit 2d82d1b has the same value but the two flow slacks. Each
cell holds the corner's worst value; the DCO rows run at both temperature ends and name the worse.
Sources: **transistors** is the schematic netlist of every block in the run, nothing extracted from
a layout; **model** is the loop model on that corner's transistor fits; **mixed** is the settling
run (behavioural DCO and dividers fitted at the corner, transistor refbuf, pfd and bbpd, the logic
co-simulated); **RTL** is the logic in Icarus. Rows not met or not built stand in `signoff/pending`.

| row | figure | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|---|
| range_low | `dco.fmin_ghz` | at most 4.0 GHz | 2.08 (-40 C) | 1.32 (-40 C) | 3.22 (-40 C) | dco bench | transistors |
| range_high | `dco.fmax_ghz` | at least 6.0 GHz | 10.6 (105 C) | 6.83 (105 C) | 15.9 (105 C) | dco bench | transistors |
| band_overlap | `dco.overlap_min_pct` | at least 20 % | 39.1 (105 C) | 31.5 (105 C) | 32.6 (105 C) | dco bench | transistors |
| int_unit | `dco.int_unit_max_pct` | at most 0.05 % | 0.0371 (-40 C) | 0.0405 (-40 C) | 0.0320 (-40 C) | dco bench | transistors |
| div_fastest | `dco.div_errors` | 0 edges | 0 | 0 | 0 | dco bench | transistors |
| bandwidth | `model.bw_mhz` | 6 to 14 MHz | 5.33, not met | 5.30, not met | 22.0, not met | model bench | model, after the gain trim |
| peaking | `model.peaking_db` | at most 2 dB | 1.28 | 1.30 | 0.536 | model bench | model, after the gain trim |
| jitter | `model.jitter_ps` | at most 4.0 ps | 0.678 | 0.980 | 0.481 | model bench | model estimate on transistor noise |
| jitter_stretch (stretch) | `model.jitter_ps` | at most 3.0 ps | 0.678 | 0.980 | 0.481 | model bench | model estimate on transistor noise |
| lock_time | `model.lock_us` | at most 3.0 us | 2.49 | 2.59 | 2.67 | model bench cold starts | model (RTL around the plant) |
| lock_phase_typ | `loop.lock_phase_ps` | at most 20 ps | 2.19 | | | settling run | mixed |
| lock_freq_typ | `loop.lock_freq_ppm` | at most 100 ppm | 12.4 | | | settling run | mixed |
| lock_phase | `loop.lock_phase_ps` | at most 20 ps | 2.19 | 2.11 | 2.25 | settling run | mixed |
| lock_freq | `loop.lock_freq_ppm` | at most 100 ppm | 12.4 | 9.69 | 9.38 | settling run | mixed |
| tr_count | `loop.tr_count_errors` | 0 cycles | 0 | 0 | 0 | all-transistor hold runs | transistors |
| tr_sign | `loop.tr_sign_errors` | 0 cycles | 0 | 0 | 0 | all-transistor phase run | transistors |
| ref_spur | `loop.ref_spur_dbc` | at most -35 dBc | -50.0 | -54.1 | -51.8 | all-transistor unstimulated run | transistors |
| power | `loop.power_mw` | at most 20 mW | 1.77 | | | all-transistor unstimulated run | transistors |
| model_phase_step | `loop.phase_step_err_pct` | at most 20 % | 1.84 | 2.41 | 4.57 | all-transistor phase and unstimulated runs | model against transistors |
| model_int_step | `loop.int_step_err_pct` | at most 20 % | 15.1 | 36.4, not met | 1.31 | all-transistor integral and unstimulated runs | model against transistors |
| static_phase | `spe.offset_3sigma_ps` | at most 6 ps | 4.87 | | | spe bench, 32 seeds | transistors |
| logic_bench | `logic.failures` | 0 cases | 0 of 96 (one listed miss not counted) | | | logic bench | RTL around the plant on nominal and fitted tables |
| logic_reset | `logic.reset_unknowns` | 0 bits | 0 | | | logic bench | RTL |
| flow_violations | `flow.violations` | 0 markers | 0 | | | flow bench | routed logic |
| flow_setup | `flow.setup_slack_ns` | at least 0 ns | 0.0798 (slow library) | | | flow bench | routed logic |
| flow_hold | `flow.hold_slack_ns` | at least 0 ns | 0.0186 (fast library) | | | flow bench | routed logic |
| range_high_wire2x (stretch) | `dco.fmax_ghz` | at least 6.0 GHz | | 6.69 (wires doubled) | | dco bench | transistors |
| range_low_wire2x (stretch) | `dco.fmin_ghz` | at most 4.0 GHz | | 1.16 (wires doubled) | | dco bench | transistors |
| band_overlap_wire2x (stretch) | `dco.overlap_min_pct` | at least 20 % | | 18.9 (wires doubled), not met | | dco bench | transistors |
| tr_judged (own) | `loop.tr_judged_cycles` | at least 4 cycles | 5 | 5 | 5 | all-transistor phase run | transistors |
| hold_drift (own) | `loop.hold_drift_ps` | -0.3 to 0.3 ps | -0.040 | 0.030 | 0.030 | all-transistor unstimulated run | transistors |
| phase_step_can_fail (own) | `loop.phase_step_least_other_pct` | at least 20 % | 44.6 | 44.5 | 50.2 | all-transistor hold runs | scaled models against transistors |
| int_step_can_fail (own) | `loop.int_step_least_other_pct` | at least 20 % | 27.1 | 33.4 | 40.0 | all-transistor hold runs | scaled models against transistors |
| ki_register (own) | `model.ki_register_margin` | at least 0 gains | 0 | 0 | 2 | model bench | RTL parameter against the model |
| trim_starts_bandwidth (own) | `model.trim_starts_bw_mhz` | 6 to 14 MHz | 6.68 | 6.44 | 13.6 | model bench | model, after the gain trim from every start |
| trim_starts_peaking (own) | `model.trim_starts_peaking_db` | at most 2 dB | 0.262 | 0.248 | 0.153 | model bench | model, after the gain trim from every start |
| ptrim_step (own) | `dco.ptrim_step_phase_ps` | at most 0.1 ps | 0.0045 (105 C) | 0.0061 (105 C) | 0.0052 (105 C) | dco bench | transistors |
| gating_false_edges (own) | `gating.gating_false_edges` | at most 0 edges | 0 | 0 | 0 | gating bench, four compares | transistors |
| gating_wrong_signs (own) | `gating.gating_wrong_signs` | at most 0 compares | 0 | 0 | 0 | gating bench, four compares | transistors |
| drift_model_steps (own) | `model.drift_band_steps` | at least 1 step | 24 | 20 | 31 | model bench, supply and temperature ramp | model on transistor drift lines |
| drift_model_lol (own) | `model.drift_lol_cycles` | at most 0 cycles | 0 | 0 | 0 | model bench, supply and temperature ramp | model on transistor drift lines |
| drift_model_error (own) | `model.drift_worst_error_ps` | at most 20 ps | 10.1 | 11.5 | 18.3 | model bench, supply and temperature ramp | model on transistor drift lines |
| reset_start_misses (own) | `dco.reset_start_misses` | at most 0 starts | 0 (-40 C and 105 C) | 0 (-40 C and 105 C) | 0 (-40 C and 105 C) | dco bench, cold starts with the reset values | RTL around a plant from the bench's transistor runs |
| reset_start_lock (own) | `dco.reset_start_lock_us` | at most 3.0 us | 2.43 (105 C) | 2.76 (-40 C) | 2.37 (105 C) | dco bench, cold starts with the reset values | RTL around a plant from the bench's transistor runs |

The corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C, passives 1.2 times) and ff (0.735 V, -40 C,
passives 0.8 times); the DCO rows also run each process at -40 C and 105 C. Rows marked (own) are the
project's own checks on its benches. Empty cells are corners the row does not cover.

## Set up, run and test

On a fresh machine with the project's tool image, from the project folder:

```
make setup   # Debian packages and the Python environment in build/venv
make loop    # the first run: the loop locking at the typical corner, about 10 minutes on 8 cores
```

`make loop` runs the loop bench's fits and its settling run at tt and tells you whether the loop
locks. While it runs it prints each line of the bench's log as it is written, and the elapsed time
after every 30 s without news (the settling run is one ngspice deck of about 7 minutes that prints
nothing until it ends). At the end it prints the settling run's largest phase and frequency errors
over the last 100 ns against the 20 ps and 100 ppm that define lock, lists the items still open in
`signoff/pending`, says where the figures and logs are (`build/first_run`), and names the full
sign-off runs with their times. Its exit status follows the lock: 0 when the loop locked, 1 when it
did not, and 2 when the run failed or a figure could not be read. The figures come from the
settling run (behavioural DCO and dividers fitted at tt, transistor refbuf, pfd and bbpd, the logic
co-simulated). On 8 cores it took 9 min 20 s at a load of 0 to 1 and 10 min 33 s at a load of 2 to 4
(design runs), and both locked with 2.19 ps and 12.4 ppm.

The full runs take longer. `signoff sim signoff/coctick.toml loop --corner tt` runs the whole loop
bench at tt, the all-transistor hold runs included (937 s and 45.4 ngspice CPU minutes on 8 cores at
a load of 3 to 4, a design run); `make dco` runs the DCO bench at tt, `make logic-bench` the logic
bench and `make flow` the logic's flow (about 10 minutes on 4 threads). `make datasheet` regenerates
the datasheet's tables from the last sign-off run. `make drift` runs the logic bench's whole supply
and temperature ramp at every corner's fitted tables, 2.2 to 5.7 million reference cycles a corner in
one process each; CI runs the first 60 integral units of each ramp.

The test command, which CI calls, runs the measurement and model tests (pytest), the logic tests in
Icarus and the logic co-simulated in ngspice, three suites side by side:

```
make -j3 --output-sync=target test
```

Every ngspice run of every bench takes one of a machine-wide set of slots, one a core, so benches
running side by side never load the cores past one run each; set `COCTICK_NGSPICE_SLOTS` to allow
another count.

`signoff` is a required tool. `make signoff` runs `signoff run signoff/coctick.toml`, which runs
every bench at the corners of the specification and holds each figure to its limit. Only a run that
ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item listed in
`signoff/pending`. CI runs set-up, the synthesis check, the tests and the sign-off, then prints
`signoff/pending`. The clean-clone CI run of commit c9a1e60 (empty HOME, 8 cores) ended SIGNOFF OPEN in
2589 s (43.2 minutes) with 224.2 ngspice CPU minutes, against CI's limits of 60 minutes and 300 CPU
minutes; the flow bench ran its 2 threads for 26 minutes beside the other benches. The run of commit
2d82d1b ran the same decks in 2689 s and 262.2 CPU minutes, since a deck's CPU time grows with the
machine's load; the run of commit 0edfac9 before that, with the flow on 4 threads and a third logic
bench lane for the drift ramps, took 302.7 CPU minutes (design failures list).

`signoff run signoff/coctick.toml --release` ran once, on the clean clone of commit 58806d5 after its
CI run, in 3410 s; it has not run on the drift tracking change. It ended SIGNOFF FAIL, as it must while `signoff/pending` holds anything: the bandwidth and
model_int_step rows miss as listed, every other binding row was met, and each of its 105 values
equals the CI run's. Of the
four planted faults, `lol_reset`, `pfd_div_buffer` and `flow_one_corner` were caught. signoff
counted no catch for `prop_up_plate`, because its row, bandwidth, misses without the patch too, so
that fault now stands in `signoff/pending` until the row is met.

The datasheet in the doc folder lists every row with its run and source, the power with the logic's
share and the area, in tables generated from that CI run by `make datasheet`. The integration guide
beside it gives the ports, the register map, the start-up timing, the modes, loss of lock, what the
reference and supply must provide and the logic's timing constraints.

## Tools

| tool | used for |
|---|---|
| ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT` | every circuit simulation |
| Icarus Verilog 13 with ngspice's `ivlng` shim | logic tests and the co-simulated logic (d_cosim) |
| Yosys with `read_slang` | synthesis check of the logic |
| OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (asap7 platform) | the logic's flow |
| signoff | sign-off of the whole configuration |
| Python 3.11 with numpy, scipy, control, cocotb, pytest, matplotlib | benches, measurements, tests |

`make tools` checks that each is on the path and that the ASAP7 models are found.

## Logic tests and their planted slips

Each rule of the control logic has a test case that guards it. A planted slip is a patch that breaks
one rule on a copy of the project; the guarding case must fail with it and pass without it.

`make slips` applies each patch in `tests/slips/` to a copy of `rtl/` and `tests/` under `build/slips/`, runs
its guarding cases there (logic bench, Icarus around the per-cycle plant on the nominal tables, the
gain trim's and the drift tracking's cases on the corners' fitted tables; the KI slip in the build
that accepts every gain) and tables the result. It is not part of CI. Every row below with a patch
in `tests/slips/` is its run on the work tree of the reset-value start change (a design run): all 42
slips, `group_preference_off` made again against that change's check and `preferred_unconfirmed`
new for its rule. Every slip made its guarding case fail.

| rule | patch | guarding case | result |
|---|---|---|---|
| a search that ends at band 0 checks its slow side at code 43 | `band0_fast_only` | `band0_slow_side` | failed: `band0_slow_side` |
| band_fail stays set over an automatic restart until software starts again | `band_fail_auto_clear` | `acquire_rail_gives_up` | failed: `acquire_rail_gives_up` |
| every single band step moves in frequency order, crossing a group end at the entry code | `code_order` | `group_end_step` | failed: `group_end_step` (6 variants) |
| GROUP_ENTRY field d serves the crossing between groups d and d + 1 | `entry_fields_swapped` | `group_end_step` | failed: `group_end_step` (2 variants) |
| GROUP_ENTRY, GROUP_ENTRY_FAST, GROUP_WORTH, GROUP_WORTH_FAST, MATCH_SLOW_k, MATCH_FAST_k and BAND_LSB reset to the fitted typical corner | `entry_resets_old` | `entry_resets` | failed: `entry_resets` |
| acquire on a rail with no band step left sets band_fail after one dwell and stops | `give_up_never` | `acquire_rail_gives_up` | failed: `acquire_rail_gives_up` (3 variants) |
| a give-up on a rail restarts the loop under auto-relock | `give_up_no_relock` | `acquire_rail_gives_up` | failed: `acquire_rail_gives_up` |
| a step taken in hold reaches acquire's gain within one window of run | `hold_whole_window` | `hold_step` | failed: `hold_step` |
| lock is judged only at a track gain of 4 or more | `lock_any_gain` | `track_gain_lock` | failed: `track_gain_lock` |
| lol stays set over an automatic restart | `lol_auto_clear` | `lol_sticky` | failed: `lol_sticky` |
| lol stays armed from lock through the slew recovery that clears the flag | `lol_lock_only` | `frequency_step`, `frequency_step_flag` | failed: `frequency_step`, `frequency_step_flag` (3 variants) |
| lol is cleared by a write of one to its STATUS bit | `lol_no_w1c` | `lol_sticky` | failed: `lol_sticky` |
| the lock rule's integral-move bound scales with the track gain | `move_bound_fixed` | `move_bound` | failed: `move_bound` |
| NDIV outside M = 8 to 12 answers with pslverr and keeps the old value | `ndiv_range` | `ratio_write` | failed: `ratio_write` (9 variants) |
| m is loaded from NDIV only at a start, while div_rst is asserted | `ratio_at_once` | `ratio_write` | failed: `ratio_write` (9 variants) |
| in hold a new ratio leaves the flag clear until software starts again | `ratio_hold_restart` | `ratio_write` | failed: `ratio_write` |
| lock requires m equal to NDIV, so a new ratio clears lock at once | `ratio_lock` | `ratio_write` | failed: `ratio_write` (2 variants) |
| a new ratio restarts the loop under auto-relock in run mode | `ratio_no_relock` | `ratio_write` | failed: `ratio_write` |
| m is loaded from NDIV only at a start, while div_rst is asserted | `ratio_start_edge` | `ratio_write` | failed: `ratio_write` (7 variants) |
| the lock flag clears when the loop slews | `slew_keeps_lock` | `frequency_step_flag`, `frequency_step_within_reach` | failed: `frequency_step_within_reach`, `frequency_step_flag` (3 variants) |
| the slew is judged on the running sign count every cycle, not only at a window end | `slew_window_end` | `frequency_step_flag` | failed: `frequency_step_flag` (2 variants) |
| acquire takes its band step at most once | `step_not_once` | `acquire_rail_gives_up` | failed: `acquire_rail_gives_up` (2 variants) |
| an acquire band step moves the integral by the step's stored worth, not back to 32 | `step_to_middle` | `acquire_step_worth`, `group_end_step` | failed: `acquire_step_worth` (2 variants), `group_end_step` (3 faster variants) |
| the integral moves down by the worth on a step to a slower band and up on a step to a faster one | `step_worth_sign` | `acquire_step_worth`, `supply_step` | failed: `acquire_step_worth` (2 variants), `supply_step` (3 variants) |
| a mean agreement above the target steps ptrim up, one below it steps ptrim down | `gain_trim_direction` | `gain_trim_converges` | failed: `gain_trim_converges` (3 variants) |
| hold freezes the gain trim's window and code with the integral | `gain_trim_in_hold` | `gain_trim_hold` | failed: `gain_trim_hold` |
| a window asking to step past an end of the ptrim range sets at_end | `gain_trim_no_end` | `gain_trim_end` | failed: `gain_trim_end` (4 variants) |
| a window whose halves agree within QUIET steps nothing and reports quiet | `gain_trim_no_quiet` | `gain_trim_quiet` | failed: `gain_trim_quiet` (3 variants) |
| every start reloads the gain trim from the start-up trim's code with its state cleared | `gain_trim_no_reload` | `gain_trim_restart` | failed: `gain_trim_restart` |
| a gain trim step changes ptrim on the falling reference edge | `gain_trim_rising_edge` | `gain_trim_keeps_lock` | failed: `gain_trim_keeps_lock` (3 variants) |
| calibration bypass with the ptrim override keeps the gain trim off | `gain_trim_with_override` | `gain_trim_bypass_override` | failed: `gain_trim_bypass_override` |
| the gain trim runs only with the lock flag set, starting at its rise | `gain_trim_without_lock` | `gain_trim_keeps_lock`, `gain_trim_converges` | failed: both (6 variants) |
| in track the band steps toward the middle when the integral reaches code 4 or 60 | `track_step_never` | `drift_ramp` | failed: `drift_ramp` (3 variants) |
| slew recovery steps the band toward the middle when the integral reaches code 4 or 60 | `recovery_step_never` | `supply_step` | failed: `supply_step` (3 variants) |
| a track band step moves the integral back by the step's worth on the same edge | `track_step_integral_kept` | `track_step_learnt` | failed: `track_step_learnt` |
| a band step moves the integral by the settled change learnt for its band and direction when one is stored | `learnt_worth_unused` | `track_step_learnt` | failed: `track_step_learnt` |
| integral travel above 6 units from the loaded code while a track band step settles clears the lock flag | `step_miss_keeps_lock` | `track_step_learnt` | failed: `track_step_learnt` |
| TRACK_STEP runs acquire's gain ramp from ACQUIRE's gain up to KI | `track_step_track_gain` | `track_step_learnt` | failed: `track_step_learnt` |
| a band step across a group end with no learnt worth moves the integral by its GROUP_WORTH or GROUP_WORTH_FAST field | `crossing_worth_band_lsb` | `group_end_step` | failed: `group_end_step` (6 variants) |
| a search result within three codes of a group end moves to the neighbouring group's MATCH code when the field holds one from 3 to 59 | `group_preference_off` | `group_preference` | failed: `group_preference` (3 variants) |
| MATCH_SLOW_k and MATCH_FAST_k serve the search results k codes from a group end (codes 63 - k and k) | `match_depth_reversed` | `group_preference` | failed: `group_preference` (3 variants) |
| a preferred band that reads slow at integral code 8 gives way to the searched band | `preferred_unconfirmed` | `reset_start_ss_cold` | failed: `reset_start_ss_cold` (N = 18) |
| KI refuses every gain but 10 | the refusal taken out (a copy, by hand) | `coctick_regs_tb` | failed (one run in an earlier change, not repeated on this one) |
| lol resets | `tests/faults/lol_reset.patch` | reset test (`logic_reset` row) | caught by the sign-off's fault check in CI |

With `slew_keeps_lock`, `frequency_step_flag` passed in earlier runs: a slew past the integral's
reach rails the integral and lol cleared the flag within one window anyway, so
`frequency_step_within_reach` is the case that guards the rule. In this run lol cleared it 270 to
276 cycles after the step, over flagged runs of 268 to 274 cycles above 20 ps, past the case's
bound of one window (256 cycles), so `frequency_step_flag` failed too. With `step_to_middle`, the three
slower `group_end_step` variants pass: on the nominal tables the slower crossing worth of 30 takes
the integral from 62 to code 32 itself, so only the faster variants and `acquire_step_worth` tell
the step from a load of 32. One part of a rule has no slip of its own: that the lock flag is judged afresh after a slew. No case
of the per-cycle plant shows it apart from the clearing itself.

## Open items

`signoff/pending` is the one list of what is not met or not built, with the reason and the attempts
for each unmet row; CI prints it. In short:
- Not met: bandwidth with no random noise at N = 20 (the background gain trim meets it with the
  estimated noise and twice it), the hold-mode integral step against the model at ss
  (model_int_step), and the stretch band overlap with doubled wires.
- The planted fault `prop_up_plate` can show no catch while its row, bandwidth, misses without it;
  its row starts with `tool:` because signoff asks for it at a release but would flag it in every
  other run.
- Open in the design: the proportional array's budget, the band LSB with doubled wires and the
  model bench with doubled wires.
- Not run: R1's transistor compare at 0.5 % and 2 % ring offsets (the gating bench runs 4 %).
- A listed miss: the logic bench case `gain_trim_end` at ss, whose target lies on the dead band's
  edge rather than past it.

The review findings and their status are in the Design review in the doc folder, and the failures
met while designing in the Design failures list beside it.
