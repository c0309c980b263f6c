# coctick integration guide

coctick gives your SoC its core clock, `clk_out`, at 4.0 to 6.0 GHz from a 250 MHz reference, at
N = 16 to 24 (even, N = 2M). It comes in two parts that you place side by side. The analog top level
`coctick` (hand-written SPICE blocks on ASAP7 at 0.7 V) holds the reference buffer, the PFD and
sampler, a ring DCO with its band, integral and proportional banks, the dividers and the output
buffer. The control logic `coctick_ctrl` (SystemVerilog) runs on the buffered reference. It
calibrates the ring from reset (band search and check, proportional trim), closes the loop, trims
the proportional gain in the background, reports lock and loss of lock, and answers an APB-lite
port. Your software writes the ratio and a start, then waits for the lock flag.

Figures below name their run and their source. **Transistors** is the schematic netlist of every
block in the run, nothing extracted from a layout. **Model** is the loop model on the corner's
transistor fits. **RTL** is the logic in Icarus, and "RTL around the plant" is the logic driving the
per-cycle plant built on those fits. **Routed logic** figures are in the coctick datasheet. Random
jitter is a model estimate throughout. Unless a figure says otherwise it comes from the clean-clone
CI run of commit 26f8b11, called the CI run below.

## Ports

### coctick (analog top level)

Control inputs are scalar ports (`band7` to `band0`, `therm63` to `therm0`, `ptrim4` to `ptrim0`,
`m3` to `m0`). Connect each to the `coctick_ctrl` output bit of the same name and index.

| port | direction | width | clock domain | what it does |
|---|---|---|---|---|
| vdd, vss | supply | 1 each | | 0.7 V core supply and ground of every block |
| ref_in | input | 1 | reference | 250 MHz reference into the two-inverter reference buffer |
| clk_out | output | 1 | ring | core clock at the ring frequency, four-stage buffer sized for a 50 fF spine |
| ref_clk | output | 1 | ref_clk | buffered reference, which clocks the PFD, the sampler and `coctick_ctrl` |
| div_clk | output | 1 | div_clk | ring divided by N (div2, then divm), the logic's second clock |
| early | output | 1 | ref_clk, falling edge | sampler sign, high when the reference edge came first (ring slow) |
| band7 to band0 | input | 8 | ref_clk | band code 64·d + c, drive group d = band[7:6] (0 strongest), capacitor code c = band[5:0] |
| therm63 to therm0 | input | 64 | ref_clk | integral thermometer bank, each unit on slows the ring |
| dith | input | 1 | ref_clk | delta-sigma dither unit of the integral |
| ptrim4 to ptrim0 | input | 5 | ref_clk, rising or falling edge | proportional gain code, weights 1 to 16 |
| pen | input | 1 | ref_clk | lets the PFD's pulses onto the proportional array |
| fdn | input | 1 | ref_clk | holds DN on the array for the start-up trim |
| div_rst | input | 1 | ref_clk | resets div2 and divm and clears the PFD |
| ref_en | input | 1 | ref_clk | gates the PFD's reference input, latched while ref_clk is low |
| div_en | input | 1 | div_clk | gates the PFD's divider input, latched while div_clk is low |
| m3 to m0 | input | 4 | ref_clk, static under div_rst | divider ratio M (8 to 12) |

A higher integral code, or a higher capacitor code within one drive group, means a slower ring.
The band code is not monotonic across groups, because code 0 of group d + 1 runs faster than code
63 of group d. A higher `ptrim` code gives a larger step while UP or DN is on.

`clk_out` has no gate of its own. The ring runs whenever the supply is up, and the band search
drives it across bands far outside 4.0 to 6.0 GHz (slowest band 1.19 to 3.22 GHz, fastest band
6.83 to 17.35 GHz over the corners and temperature ends, `dco` bench, transistors). Keep your core
off `clk_out` with your own clock gate or glitch-free switch until STATUS shows lock.

The benches load `clk_out` with a 50 fF spine, and `ref_clk` and `div_clk` with the PFD, the sampler
(ref_clk only), a 1 fF wire and the logic's clock-tree root written as the kit's BUFx4 cell
(coctick/clock_load.py). The logic's timing constraints take each control output to drive one
inverter of its block over a 1 fF wire. No other load has been run, so keep your spine, clock roots
and control wires to these.

### coctick_ctrl (control logic)

| port | direction | width | clock domain | what it does |
|---|---|---|---|---|
| ref_clk | input | 1 | clock | from coctick's ref_clk, clocks every register except the divider side |
| div_clk | input | 1 | clock | from coctick's div_clk, clocks the divider-edge counter and the compare's divider side |
| rst_n | input | 1 | asynchronous | active-low reset, asserted at once and released through a two-flop synchroniser in each domain |
| early | input | 1 | ref_clk, falling edge | sampler sign from coctick |
| psel, penable, pwrite | input | 1 each | ref_clk | APB-lite control |
| paddr | input | 8 | ref_clk | byte address, word-aligned, 0x00 to 0x70 in use |
| pwdata | input | 32 | ref_clk | write data, always taken as a whole word |
| prdata | output | 32 | ref_clk | read data while psel is high in a read of a known address, zero otherwise |
| pready | output | 1 | constant | tied high, no wait states |
| pslverr | output | 1 | ref_clk | high in the access phase for an unknown or unaligned address or a refused write |
| band | output | 8 | ref_clk | to band7 to band0 |
| therm | output | 64 | ref_clk | to therm63 to therm0 |
| dith | output | 1 | ref_clk | to dith |
| ptrim | output | 5 | ref_clk | to ptrim4 to ptrim0, from the rising edge (start-up trim) or the falling edge (background gain trim) |
| pen, fdn, div_rst, ref_en | output | 1 each | ref_clk | to the ports of the same names |
| div_en | output | 1 | div_clk | to div_en, a decode of the divider-side edge count, high outside compares |
| m | output | 4 | ref_clk | to m3 to m0, changed only at a start while div_rst is high |
| status | output | 8 | ref_clk | the STATUS register as wires: [3:0] state, [4] lock, [5] lol, [6] band_fail, [7] trim_fail |

Out of reset the logic drives band 0x80, the integral at 32 units (therm[31:0] on, dith low),
`ptrim` 16, pen and fdn low, div_rst, ref_en and div_en high and m = 10 (RTL, Icarus read-back after
reset, a run made for this guide). The divider is held until you start. If you use `status` bits in
another clock domain, synchronise lock and lol bit by bit. The state field is a multi-bit code and
should be read through APB.

## Registers

The port is APB-lite on ref_clk. Every access completes in its access phase without wait states.
Your APB master must therefore be synchronous to coctick's ref_clk (see Timing closure of the
logic), or reach it through your own clock-crossing bridge. An access to an unused or unaligned
address and a refused write answer with pslverr. Writes to the read-only registers are ignored
without an error. The table comes from rtl/coctick_regs.sv and the reset parameters of
rtl/coctick_ctrl.sv. The reset words were read back from the RTL after reset (Icarus, a run made for
this guide).

| address | register | access | fields (reset value) | reset word |
|---|---|---|---|---|
| 0x00 | CTRL | read, write | [0] run (1), 0 is hold. [1] start, write 1, reads 0. [2] auto_relock (0). [3] cal_bypass (0) | 0x00000001 |
| 0x04 | NDIV | read, write | [3:0] M (10, N = 20). A word outside 8 to 12 is refused and the old value kept | 0x0000000A |
| 0x08 | KI | read, write | [3:0] track gain g (10), a step of 2^-g units a cycle. Any word but 10 is refused | 0x0000000A |
| 0x0C | TRIM_RATIO | read, write | [7:0] W_r (25), [15:8] W_d (20), the start-up trim's compare widths | 0x00001419 |
| 0x10 | BAND_PRESET | read, write | [7:0] band preset (128). [31] override (0) | 0x00000080 |
| 0x14 | PTRIM_PRESET | read, write | [4:0] ptrim preset (16). [31] override (0) | 0x00000010 |
| 0x18 | INTEG_PRESET | read, write | [16:0] integral preset in 7.10 units (32.0). [31] override (0) | 0x00008000 |
| 0x1C | STATUS | read, bit 5 write one to clear | [3:0] state, [4] lock, [5] lol, [6] band_fail, [7] trim_fail | 0x00000000 |
| 0x20 | BAND | read | [7:0] band code in use | 0x00000080 |
| 0x24 | PTRIM | read | [4:0] ptrim in use, the start-up trim's code or the gain trim's once it has stepped | 0x00000010 |
| 0x28 | INTEG | read | [16:0] integral in 7.10 units | 0x00008000 |
| 0x2C | LOCK_CYCLES | read | [23:0] reference cycles from the last start or automatic restart to the lock flag | 0x00000000 |
| 0x30 | DIV_COUNT | read | [9:0] divider edges in the last 256-cycle window (256 in lock) | 0x00000000 |
| 0x34 | GROUP_ENTRY | read, write | [5:0], [13:8], [21:16] capacitor code entered in group 1, 2, 3 when stepping slower from code 63 of group 0, 1, 2 (11, 10, 8) | 0x00080A0B |
| 0x38 | BAND_LSB | read, write | [6:0] worth of one band step inside a group in integral units (35) | 0x00000023 |
| 0x3C | GROUP_ENTRY_FAST | read, write | [5:0], [13:8], [21:16] capacitor code entered in group 0, 1, 2 when stepping faster from code 0 of group 1, 2, 3 (49, 49, 53) | 0x00353131 |
| 0x40 | ACQUIRE | read, write | [3:0] first acquire gain (1). [15:8] dwell, cycles a gain is held (16) | 0x00001001 |
| 0x44 | GAIN_TRIM | read, write | [0] enable (1). [11:4] TARGET in 1/256 (69). [17:12] DEAD in 1/256 (5). [23:20] WINDOW, 2^WINDOW pairs (13). [31:24] QUIET in counts (8). Refused if WINDOW is below 10, TARGET below DEAD or TARGET + DEAD above 255 | 0x08D05451 |
| 0x48 | GAIN_TRIM_STATUS | read | [0] running, [1] settled, [2] at_end, [3] quiet, each of the last window. [12:8] start-up code the trim started from. [31:14] the last window's sum S, signed | 0x00001000 |
| 0x4C | GAIN_TRIM_CYCLES | read | [23:0] reference cycles from the lock flag to the first settled window, 0 until then | 0x00000000 |
| 0x50 | GROUP_WORTH | read, write | [6:0], [14:8], [22:16] worth in integral units of the slower crossing from group 0, 1, 2 (52, 32, 47) | 0x002F2034 |
| 0x54 | GROUP_WORTH_FAST | read, write | [6:0], [14:8], [22:16] worth of the faster crossing into group 0, 1, 2 (28, 47, 23) | 0x00172F1C |
| 0x58 | TRACK_STEPS | read | [7:0] band steps in track and slew recovery since the start, saturating. [26:16] last learnt worth in 1/16 units | 0x00000000 |
| 0x5C, 0x60, 0x64 | MATCH_SLOW_0, _1, _2 | read, write | [5:0], [13:8], [21:16] for code 63, 62, 61 of group 0, 1, 2, the next slower group's matching code, 0 for none | 0x00070909, 0x00060809, 0x00050808 |
| 0x68, 0x6C, 0x70 | MATCH_FAST_0, _1, _2 | read, write | [5:0], [13:8], [21:16] for code 0, 1, 2 of group 1, 2, 3, the next faster group's matching code, 0 for none | 0x00360032, 0x00373433, 0x00393535 |

NDIV and KI judge the whole written word, so a word whose low bits fall in range is still refused.
The KI bounds are the parameters `KI_LEAST` and `KI_MOST` of `coctick_ctrl`, both 10. Each field and
reset value agrees with the register table in the coctick overview, section Control logic.

## Start-up

1. Power the supply with the reference running, hold rst_n low, then release it. The logic waits in
   IDLE with the divider held.
2. Write NDIV. Leave GROUP_ENTRY, GROUP_ENTRY_FAST, GROUP_WORTH, GROUP_WORTH_FAST, BAND_LSB and the
   MATCH registers at their reset values when you do not know the corner (below).
3. Write CTRL = 0x3 (run and start), or 0x7 to add auto-relock. The start clears lol, band_fail and
   trim_fail, loads m and runs SEARCH, CHECK, TRIM, LOAD, ACQUIRE and TRACK.
4. Wait for STATUS lock (bit 4), and only then switch your core onto `clk_out`. band_fail (bit 6)
   means the logic found no band and stopped. trim_fail (bit 7) means the trim ended on an end code
   that still misses, and the logic goes on with that code.
5. The background gain trim starts with the lock flag and moves `ptrim` for some hundreds of
   microseconds afterwards (see below). In the logic bench cases `gain_trim_keeps_lock` (RTL around
   the plant on each corner's fitted tables, CI run) lock held and lol stayed clear through every
   step of a trim from code 31.

The reset values of these registers are the typical corner's, and a start needs no other. Your chip
knows neither its process corner nor its temperature, and the offset between drive groups moves with
both by more than one table allows for. Band search, check and trim therefore decide by frequency
count: a MATCH field only proposes a band near a group end, and the check compares that band at
integral code 8 and returns to the band the search found if the ring is slow there. The other fields
set how far the integral moves on a band step and where a step across a group end lands; a track
step learns its own worth. With every register at its reset value the logic locks at N = 16 to 24
at both temperature ends of every corner (rows reset_start_misses and reset_start_lock, dco bench:
the RTL around a plant on that point's own band table, held steps and pulse curves from transistor
runs; clean-clone CI run of commit c9a1e60, no noise). Every start locked with no band_fail or
trim_fail. At ss, -40 C, N = 18 the preferred band read slow at code 8 and the check returned to the
searched band, which costs 204 check cycles; elsewhere check takes 68 or 134 cycles as below.

| point | lock time at N = 16, 18, 20, 22, 24 (us) | band at N = 16 to 24 | check cycles |
|---|---|---|---|
| tt, 0.70 V, -40 C | 2.424, 2.368, 2.292, 2.292, 2.424 | 148, 134, 106, 93, 83 | 134, 134, 134, 134, 134 |
| tt, 0.70 V, 105 C | 2.332, 2.352, 2.288, 2.084, 2.428 | 136, 108, 94, 82, 73 | 134, 134, 134, 68, 134 |
| ss, 0.665 V, -40 C | 2.444, 2.760, 2.296, 2.180, 2.468 | 77, 65, 35, 24, 16 | 134, 204, 134, 68, 134 |
| ss, 0.665 V, 105 C | 2.216, 2.396, 2.396, 2.208, 2.140 | 69, 40, 28, 18, 10 | 68, 134, 134, 68, 68 |
| ff, 0.735 V, -40 C | 2.332, 2.352, 2.268, 2.036, 2.056 | 218, 200, 179, 163, 150 | 134, 134, 134, 68, 68 |
| ff, 0.735 V, 105 C | 2.216, 2.040, 2.252, 2.284, 2.368 | 200, 178, 161, 147, 136 | 134, 68, 134, 134, 134 |

The crossings that no corner holds (ff at 0.665 V and 105 C, and ss with passives 0.8 and ff with
passives 1.2 times, each at both temperature ends) locked within 2.47 us at every N (the commands of
`make crossings`, design runs; see the verification report, section Crossings).

The model bench writes each corner's own fitted values before its cold starts, to model that corner.
The values below come from the committed case tables (model bench fits of the CI run of commit
cfe6f4f, transistors) through `python3 -m coctick.plant entries`:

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

The table gives each phase's reference cycles (4 ns each) from the start write to the lock flag.
They come from the model bench's cold starts, the RTL around the loop model on each corner's
transistor fits (clean-clone CI run of commit 26f8b11, no noise), before this change's crossing rule,
crossing worths and group preference; the clean-clone CI runs of commit 2d82d1b, with them, and of
commit c9a1e60, with the preferred band's confirming compare, gave the same cycles and lock times at
every corner and N. Each corner's second cold start is
shown, the one on the measured pulse responses that sets the specification's lock_time row. The
first, on pulses made from the held steps, only chooses each N's band and `ptrim`. Start counts the
IDLE and LOAD cycles, the start write included, and lock flag counts the cycles in TRACK before the
flag. Lock time runs from the start to the first reference edge after which every phase error stays
within 20 ps and every 16-cycle mean frequency error within 100 ppm. The forced row is the bench's
cold start at N = 20 whose ring steps as trim ends, so that acquire must take its one band step.

| corner | N | start | search | check | trim | acquire | lock flag | lock time (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 4 | 255 | 134 | 143 | 160 | 257 | 2.264 |
| tt | 18 | 4 | 251 | 68 | 143 | 192 | 257 | 2.096 |
| tt | 20 | 4 | 255 | 68 | 142 | 192 | 257 | 2.176 |
| tt | 22 | 4 | 254 | 68 | 143 | 176 | 257 | 2.088 |
| tt | 24 | 4 | 256 | 68 | 145 | 176 | 257 | 2.088 |
| tt | 20, forced | 4 | 255 | 68 | 142 | 273 | 257 | 2.492 |
| ss | 16 | 4 | 257 | 134 | 147 | 176 | 257 | 2.464 |
| ss | 18 | 4 | 257 | 68 | 144 | 192 | 257 | 2.236 |
| ss | 20 | 4 | 256 | 68 | 146 | 224 | 257 | 2.252 |
| ss | 22 | 4 | 258 | 134 | 141 | 192 | 257 | 2.448 |
| ss | 24 | 4 | 259 | 68 | 142 | 176 | 257 | 2.172 |
| ss | 20, forced | 4 | 256 | 68 | 146 | 289 | 257 | 2.592 |
| ff | 16 | 4 | 250 | 134 | 143 | 160 | 257 | 2.232 |
| ff | 18 | 4 | 254 | 134 | 143 | 160 | 257 | 2.244 |
| ff | 20 | 4 | 250 | 134 | 141 | 192 | 257 | 2.388 |
| ff | 22 | 4 | 254 | 134 | 143 | 160 | 257 | 2.228 |
| ff | 24 | 4 | 254 | 134 | 142 | 160 | 257 | 2.236 |
| ff | 20, forced | 4 | 250 | 134 | 141 | 273 | 257 | 2.668 |

Every start locked with no band_fail or trim_fail, inside the specification's 3.0 us. The lock flag
rose 3.600 to 3.936 us after the start write in the N cold starts and 3.988 to 4.228 us in the
forced ones, since it needs its own quiet 256-cycle window in TRACK. The loop bench's own cold start
at N = 20 gave the same cycles and lock times at every corner (same run). Check takes 68 cycles when
one compare confirms the band and 134 when a result that would move the band is repeated.

The background gain trim settles after the lock flag. Its first settled window came within these
times of the flag, worst over N = 16 to 24 (model, per-cycle loop with the trim from the start-up
trim's code and from three codes either side, same run). At the reset WINDOW a window is 8192 sign
pairs, about 32.8 us.

| corner | estimated noise, from the start-up code | twice that noise, from the start-up code | either level, from three codes either side |
|---|---|---|---|
| tt | 131 us (N = 18 and 20) | 295 us (N = 18) | 360 us |
| ss | 262 us (N = 20) | 229 us (N = 20) | 328 us |
| ff | 197 us (N = 20) | 164 us (N = 20) | 295 us |

With no random noise on the sampler's signs, the first window is quiet and the trim keeps the
start-up code. GAIN_TRIM_STATUS then reports quiet, and GAIN_TRIM_CYCLES stays 0 because it counts
only to a settled window.

## Modes

**Run and hold.** CTRL bit 0 selects run (1) or hold (0). Hold freezes the integral and the gain
trim's window and code, while the proportional path stays on. Lock is judged only in run. Leaving
hold opens a fresh lock window, and hold never restarts the loop by itself. In the logic bench case
`hold_step` (RTL around the plant, nominal tables, CI run) a 0.48 % frequency step taken in hold
cleared the flag after 160 cycles, and after run the flag came back 434 cycles later.

**Start.** A write of CTRL with bit 1 set starts the sequence from SEARCH, or from the presets in
calibration bypass. It clears lol, band_fail and trim_fail, loads m from NDIV while div_rst is high,
reloads the gain trim from the start-up trim's code and restarts LOCK_CYCLES.

**Auto-relock.** With CTRL bit 2 set, in run mode, the logic restarts the sequence by itself after a
loss of lock, after acquire gives up on a rail, and after a new NDIV written once started. An
automatic restart does not clear lol, band_fail or trim_fail, so those bits tell you that a loss
occurred even after the relock has repaired it. A band_fail set by the check (no band reaches the
target) stops the logic even under auto-relock.

**Calibration bypass, presets and overrides.** Write BAND_PRESET, PTRIM_PRESET and INTEG_PRESET,
then CTRL with cal_bypass (bit 3) and start. The logic loads the three presets and enters ACQUIRE,
or TRACK when the integral is overridden or the first acquire gain is KI or finer. In the logic
bench case `bypass_track` a bypass start with a 5-unit integral preset error was within 20 ps and
100 ppm 0.156 us after the start (RTL around the plant, nominal tables, CI run). Without cal_bypass,
each override (bit 31) skips its own part of the calibration.

| override | at a start | in ACQUIRE, REACQUIRE, TRACK and TRACK_STEP |
|---|---|---|
| band | skips search and check, trims on the preset band | holds the preset band and removes every band step: acquire's, track's and slew recovery's |
| ptrim | skips the start-up trim | holds the preset code, though the background gain trim still steps it unless cal_bypass is also set |
| integral | search, check and trim run, then LOAD goes straight to TRACK | holds the integral at the preset, with no slew watch and no gain trim |

**New ratio.** Write NDIV with M = 8 to 12. The divider takes m only at a start, while div_rst is
high. Because lock needs m equal to NDIV, a new value clears the lock flag at once in any state.
Under auto-relock in run mode the loop then restarts by itself. Otherwise write a start, and in hold
the flag stays clear until you do. A relock at the new N takes a cold start (table above).

**Background gain trim.** The start-up trim sets `ptrim` against a held DN step, while in lock each
PFD window lands at one ring phase, where the gain differs. The gain trim (GAIN_TRIM, enabled out of
reset) therefore trims `ptrim` in TRACK from the agreement of successive sampler signs. It runs in
run mode with the lock flag set and the integral free, and not in calibration bypass with the ptrim
override set. Over each window of 2^WINDOW sign pairs it steps `ptrim` one code up when the mean
agreement is above TARGET + DEAD and one code down when it is below TARGET − DEAD, stopping at codes
1 and 31 with at_end set. A window whose two halves agree within QUIET counts steps nothing and
reports quiet. Each step lands on the falling reference edge, away from every PFD window. The reset
TARGET holds for the model's estimated mix of edge and ring noise (see Reference, supply and
temperature). If your reference or supply changes that mix, set TARGET for it. The full rule is in
the coctick overview, section Control logic.

**Reading the state.** STATUS[3:0] gives the state:

| code | state | what the logic does |
|---|---|---|
| 0 | IDLE | waits for a start after reset, divider held |
| 3 | SEARCH | binary search of the 8-bit band code, pen low, integral at 32 |
| 4 | CHECK | checks the band at integral code 43 (and 8 for band 0) and may move one band slower |
| 5 | TRIM | holds DN and sets `ptrim` bit by bit from five compares |
| 1 | LOAD | releases the divider, one cycle (two after a start while m loads) |
| 6 | ACQUIRE | pen high, integral gain ramps from 2^-ACQUIRE[3:0] to 2^-KI, one band step allowed on a rail |
| 2 | TRACK | integral gain 2^-KI, lock and loss of lock judged, gain trim runs once locked; a band step at code 4 or 60 |
| 9 | TRACK_STEP | after a track band step, acquire's gain ramp until the integral settles; the lock flag stays set unless the step misses its worth by more than 6 units |
| 8 | REACQUIRE | slew recovery from TRACK or TRACK_STEP at the acquire gain ramp, with band steps at code 4 or 60 |
| 7 | STOP | after band_fail, divider held and pen low |

Beside STATUS, read BAND, PTRIM and INTEG for the codes in use, LOCK_CYCLES for the time to the flag
and DIV_COUNT for the last window's divider edges.

## Loss of lock

The lock flag is set in TRACK, in run mode, with KI of 4 or more and m equal to NDIV, after a
256-cycle window in which the integral stayed off its limits, moved by no more than half of what 256
steps of the track gain can move it (1/8 unit at KI = 10), and the net count of early against late
signs was 32 or less. The events below then apply.

| event | lock | lol | what follows |
|---|---|---|---|
| slew (net sign count of the last 225 to 256 cycles reaches 208) | cleared | unchanged | REACQUIRE recovers, stepping the band if the integral reaches code 4 or 60, and the flag returns after a fresh window |
| a track band step whose integral travels more than 6 units from the code it was moved to | cleared | unchanged | TRACK_STEP settles, learns the step's worth and the flag returns after a fresh window |
| integral saturated (code 0 or 64) after lock | cleared | set | under auto-relock, a restart. Without it, see below |
| a window's divider count off 256 by 2 or more after lock | cleared | set | as for a saturated integral |
| new NDIV | cleared | unchanged | a restart under auto-relock in run mode, otherwise wait for your start |
| ACQUIRE with no band step left, or REACQUIRE with no band that way, on a rail for one dwell | already clear | unchanged | band_fail and STOP, or a restart under auto-relock |

lol stays armed from the flag through a slew recovery, so a slew past every band still ends in
lol. It stays set until a start or a write of one to STATUS bit 5. band_fail and trim_fail
stay set until a start you write.

Treat a clear lock flag as a clock you cannot use and switch your core off `clk_out`. With
auto-relock, wait for the flag, then write 0x20 to STATUS to clear lol once you have logged it.
Without auto-relock, write CTRL = 0x3 to recalibrate. In the RTL, a loop left on a saturated
integral without auto-relock drops to REACQUIRE once the signs show a slew, gives up after one dwell
on the rail and stops with band_fail set (read from rtl/coctick_sequencer.sv, no logic bench case
follows this path to its end). A relock is a full cold start, so the flag returns about 3.6 to 4.2
us after the restart and the ring is within 20 ps and 100 ppm after 2.088 to 2.668 us (model bench
cold starts above). In the logic bench case `lol_sticky` (RTL around the plant, nominal tables, CI
run) the flag returned 947 cycles (3.79 us) after lol under auto-relock, with lol kept until the
write of one. Every restart also restarts the gain trim from the start-up code.

## Reference, supply and temperature

**Reference.** ref_in is the gate of a CMOS inverter on coctick's own 0.7 V supply, so bring the 250
MHz reference in as a rail-to-rail clock in that domain. Every bench drives it with a 50 % duty
square wave from 0 V to vdd with 20 ps ramps, through 50 Ω and a 1 fF wire (coctick/loop.py,
coctick/fits.py), and no other edge rate or duty has been run. Keep the duty near 50 %. The sampler
releases early on the falling ref_clk edge and the gain trim steps `ptrim` on it, and the timing
constraints below take that edge to lie half a period from the rising one.

The jitter estimate (`model` bench, model estimate on transistor noise sources with BSIM-CMG's
default noise, CI run) gives 0.678, 0.980 and 0.481 ps rms from 1 to 100 MHz at 5.0 GHz at tt, ss
and ff, against the specification's 4.0 ps. It takes the reference source itself as clean. Its
reference-side sources are the device noise of the reference buffer (55.63, 78.47 and 41.27 fs rms
an edge, white, contributing 0.017, 0.024 and 0.014 ps), the PFD and the dividers, which reach
`clk_out` through the closed loop below its bandwidth (coctick/jitter.py). Your reference's own
jitter adds to these and has not been run. The logic bench budgets 0.1 ps rms of reference jitter an
edge beside 0.6 ps rms of ring walk a cycle (RTL around the plant). The gain trim's reset TARGET
assumes the model's mix at N = 20 of 0.52, 0.84 and 0.34 ps rms a cycle of edge noise against 0.37,
0.54 and 0.28 ps of ring walk at tt, ss and ff (model estimate, `signoff sim` runs of the model
bench on commit c6913be, as the coctick overview quotes in its section Control logic). More white
edge noise lowers the signs' agreement, so the trim settles at a smaller gain. With far less edge
noise it settles at a larger one (code 29 to 31 at tt with the logic bench's budget, RTL around the
plant, a design run).

**Supply and temperature.** The specification's range is 0.7 V ±5 % (0.665 to 0.735 V) and -40 to
105 C. CI runs tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, -40 C), and the DCO rows each
process at both temperature ends. Each block's own bench ran once at four further crossings of
process, temperature, supply and passives (verification report, section Crossings). The transistor
blocks together draw 1.77, 1.47 and 2.10 mW at 5.0 GHz in lock at tt, ss and ff (loop bench,
all-transistor unstimulated run, transistors). The logic adds an estimated 1.78 mW at the typical
library with both clocks at 250 MHz and the tool's default switching activity (flow bench, routed
logic, given in the coctick datasheet). The drift cases below ramp the supply and temperature in the
loop model and the logic bench; no transistor bench applies supply noise, and the jitter estimate
holds device noise only.

**Drift tracking.** The transistors move the ring 1.8 to 2.5 % for each 1 % of supply (drift lines
of the committed case tables, transistors), so a 5 % supply ramp and the whole temperature range
move the lock code by 540 to 1389 integral units, 20 to 31 band steps. In track the loop steps its
band at code 4 or 60 and moves the integral by the step's worth on the same edge (README, Control
logic). What you can rely on:

| drift | what the loop does | run |
|---|---|---|
| well under the track gain's 1/1024 unit a cycle (5 % of frequency a millisecond at tt); the cases ramp at a quarter of it | tracks; the lock flag stays set through each band step whose integral settles within 6 units of its worth | model ramp at every corner, logic bench ramps |
| faster, or a step | slew recovery at acquire's gain with band steps; the lock flag clears for a few hundred cycles, lol stays clear | logic bench `supply_step` (RTL around the plant, CI run of commit 2d82d1b): a 1 % supply step cleared the flag for 551 to 640 cycles at tt, ss and ff, with 449 to 635 ps of phase error |
| past every band | the integral rails and lol sets; restart once the drift is back | logic bench `drift_beyond_bands` |

The first step across a band pair uses BAND_LSB or the crossing's GROUP_WORTH; a band whose own line
lies far from its group's fit makes that first step miss. In the model at ff two first steps through
band 151 missed by 8.5 units and cleared the lock flag for 772 cycles in all, with 18.3 ps of phase
error (model on the committed ff tables, design run). A repeat of a step uses its learnt worth.

## Timing closure of the logic

The constraints of `coctick_ctrl` are in flow/coctick_ctrl.sdc, in ps and fF. The flow
(flow/config.mk) synthesises at the kit's slow library and repairs at the slow and fast corners.
Every delay is derated by 5 % each way (0.95 early, 1.05 late), and every clock carries 20 ps of
uncertainty.

| clock | port | period | reason |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | the 250 MHz reference |
| div_clk | div_clk | 920 ps | the fastest divider output over every corner, the `dco` bench's highest fmax of 17.35 GHz (ff, -40 C, transistors) divided by N = 16 |

The two clocks are unrelated, since the ring's phase against ref_clk is free. They are declared as
asynchronous groups with `-allow_paths`, so every path between them stays timed unless an exception
names it, and a crossing added later shows up as a violation. Each crossing and boundary is
constrained as follows.

| path | constraint | reason |
|---|---|---|
| divider count, div_clk to ref_clk (`div_counter.gray` into `gray_meta`) | max delay 460 ps, clock latency ignored, hold false path | The count crosses in Gray code, one bit a div_clk edge. Half a div_clk period keeps a count's bits within one period of each other with half left for the div_clk tree's skew. The synchroniser's hold against ref_clk has no meaning. |
| divider seen flag, div_clk to ref_clk (into `compare.seen_meta`) | false path | One bit through a two-flop synchroniser. |
| div_rst into the div_clk flops' asynchronous clear | false path | The divider holds div_clk still while div_rst is high and for 16 ring periods after it falls, so recovery and removal cannot be violated. |
| compare settings (`compare.compare`, `compare.div_width`) into div_clk | false path | They change only at a launch, while div_rst holds the divider flops cleared and div_clk still. |
| rst_n | false path from the port | It asserts at once and is released through a synchroniser in each domain. |
| early | input delay from the falling ref_clk edge, 200 ps max, 0 min | The sampler releases early on the falling edge. Its clock-to-output delay read 36 to 60 ps at the four crossings (bbpd design bench, verification report, section Crossings), and 200 ps leaves margin for the wire and the reference buffer. |
| APB inputs, prdata, pready, pslverr, status | input and output delays on ref_clk, 1200 ps max, 0 min | Your APB master and status logic may take up to 1200 ps of the 4000 ps cycle on their side of the port. |
| ref_en | output delay on ref_clk, 60 ps max, -30 ps min | The PFD latches each enable while its clock is low. An enable changes just after the rising edge that closes its latch, so it must settle 60 ps before the next rising edge and must not change within 30 ps after this one. |
| div_en | output delay on div_clk, 60 ps max, -30 ps min | The same, against div_clk. |
| band, therm, dith, pen, fdn, m, div_rst | output delay on ref_clk, 3000 ps max, 0 min | The ring codes and divider controls settle within 1 ns of the edge that sets them. |
| ptrim | output delay on ref_clk, 200 ps max, 0 min | In track `ptrim` steps on the falling edge and must settle 200 ps before the rising edge, where the PFD windows sit. |
| inputs and outputs | BUFx2 driving cell on every input except the clocks, 2 fF load on every output | Each output drives one inverter of its block over a 1 fF wire. |

If you implement `coctick_ctrl` in your own flow, keep these constraints and place the logic so that
its outputs reach coctick over wires no longer than the 1 fF that the constraints assume. The flow's
results for the routed logic (setup and hold slack at the slow and fast corners, routing DRC and
antenna markers) are in the coctick datasheet. The flow's `make lvs` fails as installed, so no LVS
of the routed logic is run.
