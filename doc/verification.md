# coctick verification report

This report says what each bench of coctick runs, what it measures and what it finds. Unless a
figure says otherwise it comes from the clean-clone CI run of commit f08b9f6 (empty HOME, 8 cores,
SIGNOFF OPEN), called the CI run below. The clean-clone CI run of commit bfa61c5, which adds only the
machine-wide cap on ngspice runs, gave the same value for every row in 2558 s with 280.0 ngspice CPU
minutes (see Simulator speed). The clean-clone CI run of commit 26f8b11, which adds the background
gain trim, takes the settling run through the product's acquire and measures the `ptrim` step on
transistors, ended SIGNOFF OPEN in 2425 s with 252.3 ngspice CPU minutes; it gave the same value for
every row that change leaves alone, and the figures it changed name it. The clean-clone CI run of
commit 58806d5, which adds the logic's flow bench, ended SIGNOFF OPEN in 2708 s with 266.1 ngspice
CPU minutes and gave the same value as the run of 26f8b11 for every row but the three new flow
rows. The clean-clone CI run of commit 2d82d1b, which adds drift tracking and the gating bench,
ended SIGNOFF OPEN in 2689 s with 262.2 ngspice CPU minutes; it gave the same value as the run of
58806d5 for every row but the two flow slacks, and met the five new rows (gating and the model's
drift case). The clean-clone CI run of commit c9a1e60, which confirms a preferred band in the check
and adds the `dco` bench's cold starts with the reset values, ended SIGNOFF OPEN in 2589 s with 224.2
ngspice CPU minutes; it gave the same value as the run of 2d82d1b for every row but the two flow
slacks, and met the two new rows `reset_start_misses` and `reset_start_lock`.

A design run is a run made outside CI while designing; each one is named where it is quoted. Every
figure names its source: **transistors** (the schematic netlist of every block in the run; nothing
is extracted from a layout), **model** (the loop model on the corner's transistor fits), **model
estimate** (the jitter, from transistor noise sources), **mixed** (the settling run: behavioural DCO
and dividers fitted at the corner, transistor refbuf, pfd and bbpd, the logic co-simulated) or
**RTL** (the logic in Icarus).

| bench | points | what it runs | rows it feeds |
|---|---|---|---|
| `dco` | tt, ss and ff at -40 C and 105 C; ss with wires doubled | scan, band table, pulse sweep with the ptrim step, dividers, drift lines (transistors); the logic's cold starts with its reset values on plant tables from those runs (RTL) | range_low, range_high, band_overlap, int_unit, div_fastest, ptrim_step, reset_start_misses, reset_start_lock, the three wire2x rows |
| `model` | tt, ss, ff | block fits, the per-cycle and z-domain loop with the background gain trim, the logic's cold start, the noise sources, the ring's drift lines and the drift ramp | bandwidth, peaking, jitter, jitter_stretch, lock_time, ki_register, trim_starts_bandwidth, trim_starts_peaking, drift_model_steps, drift_model_lol, drift_model_error |
| `loop` | tt, ss, ff | the same fits, the settling run, the all-transistor pre-run and three hold runs | lock_phase, lock_freq and their typical rows, tr_count, tr_sign, ref_spur, power, model_phase_step, model_int_step, tr_judged, hold_drift, phase_step_can_fail, int_step_can_fail |
| `spe` | tt | the reference path, PFD, sampler and whole divider edge path under threshold mismatch, 32 named seeds | static_phase |
| `logic` | no corner | 96 cases of the logic around the per-cycle plant, and the reset test | logic_bench, logic_reset |
| `gating` | tt, ss, ff | four transistor compares of width 2, the ring 4 % fast and slow | gating_false_edges, gating_wrong_signs |
| `flow` | no corner | the logic through the kit's stock OpenROAD flow on asap7, then each library corner timed on its own | flow_violations, flow_setup, flow_hold |

The corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C, every R and C 1.2 times) and ff (0.735 V,
-40 C, 0.8 times). Each bench runs every deck it reads itself: the `model` and `loop` benches of one
corner make some of the same fit runs, and each counts its own; no run is cached or taken from
another bench.

## The DCO

The `dco` bench runs at every corner at both temperature ends, and at ss with doubled wires:

1. A scan of each drive group's ends and of the range and LSB points, one run a drive group, side
   by side. No run switches the drive select, whose switching stalls ngspice at -40 C.
2. The band table: every band that the scan puts into 4 to 6 GHz and its neighbours, at integral
   codes 0 and 64, one run a drive group at a 6 ps step, with the idle points over `ptrim` on the
   band nearest 5 GHz. The overlap row takes every adjacent pair with a band inside 4 to 6 GHz.
3. Beside the table: the pulse sweep on the band nearest 5 GHz (held DN and UP steps at `ptrim` 31,
   the PFD's reset overlap, the delay from the ring edge that clocks `div2` to the rise of dnp, then
   the pulse response at the trim that the held DN step gives, over the lock phases of N = 16 to 24),
   the dividers at N = 16 and 24 on the fastest band, and the dividers at 6.0 GHz with UP held on the
   whole array (`ptrim` 31), the fastest any trimmed code can drive the ring. The 6.0 GHz case
   takes its band and integral code from the scan's estimate (the band whose code for 6.0 GHz lies
   nearest 32), so that it need not wait for the table; the bench prints the idle frequency that
   the table then gives for that point (`div_top_idle_ghz`, 5.96 to 6.00 GHz in the CI run). Should
   the table put it more than 2 % from 6.0 GHz, the case runs again at the table's own point; that
   path has its unit test and does not fire in the CI run.

With wire loads scaled (the stretch point at ss) the bench runs the scan and the band table alone,
which is all its rows read.

The pulse response drives UP and DN as the PFD does (the leading input high for the exclusive width
plus the overlap, the other for the overlap alone) at widths 0, 1, 2, 5, 10 and 30 ps. Each pulse
lands with its divider-side edge (dnp's rise) at a set phase after the ring node's rise, where the
lock puts it (see The proportional array at the lock phase). The delay from the ring edge to dnp
comes from the model's divider deck run in this bench (div2, divm and the PFD, clocked with the
ring's own edge rate), and with it the lock phase of each N. The sweep aims pulses at each N's lock
phase and at 0.1 of a period below the least and above the largest, seven phases, at a 2 ps step, in
decks of up to four phases side by side. Every pulse moves the ring, so a probe run of the same deck
(the idle head, then a width-0 and a 20 ps pulse pair) gives the ring's rises and how far a pulse of
each direction moves it, and each later pulse is placed on the ring as moved. The kick changes sign
over the phases, so the placement leaves it out, and a deck's later pulses land further from their
plan; the phases are therefore dealt to the decks from both ends of the sweep inwards, so that the
two outermost phases lead their decks. The bench measures where each pulse landed and reads each
width's correction at each N's lock phase between the two pulses that land on either side of it. It
prints, at each N, the correction at 1, 2, 5, 10 and 30 ps for UP and DN, the kick per pulse pair,
K_up and K_dn (the fitted slopes) and their ratio, the spread of the incremental gain from 0.5 to
10 ps about its mean, UP and DN together, and K against the held DN step at the trim code; then the
worst of each over N.

The divider runs use Gear integration, which takes no period from the ring, and count two divided
periods at N = 24 after the first edge. Any other run falls back to Gear at half the step once, and
says so, when the time step collapses; no run falls back in the CI run. Gear lengthens the ring
period by about 0.5 % at a 4 ps step against 0.1 % for trapezoidal steps (idle ring at tt against a
1 ps step, one design run), which only the divider counts see. The divider decks load each divider
output with a 14-fin inverter of their own for the logic's clock input; every other deck that drives
ref_clk or div_clk takes the one clock load model (see The loop model).

Each deck is as short as its figure allows (deck lengths and accuracies from design runs):

| deck | length | what it measures | accuracy it needs |
|---|---|---|---|
| `scan0` to `scan3` | one run a drive group, 5 or 6 segments of 0.35 to 1.2 ns (1.3 periods of the group's slowest band at ss), 0.8 ns settle where the group or capacitor bit 4 or 5 changes, 4 ps (3 ps at ff) | fmax, fmin, group ends, LSB, band placement | about 0.3 %, enough to place a band within one code (the table adds neighbours) |
| `table0` to `table3` | one run a drive group, 1.45 periods a band end after 0.06 ns, 2.2 periods on the idle points, 6 ps | band ends: overlap, integral unit, idle shift, power | neighbouring bands alike to about 0.05 %; at 8 ps neighbours moved apart by up to 0.19 % |
| `dividers0`, `dividers1` | one case a run: 0.3 ns ring start, 0.3 ns reset, then 3.3 times 24 ring periods; Gear at 4 ps (3 ps at ff) | missing or extra divider edges at N = 16 and 24 | every ring edge resolved, 14 steps or more a period at the fastest ring |
| `held` | idle, held DN (window twice as long), held UP, 2.2 periods each | held steps at `ptrim` 31, the trim code of the sweep | frequency to about 0.1 % |
| `pulse_probe` | 0.5 ns and 8 periods of idle head, then four probe pulses, 2 ps | idle period, first rise, drift and dnp lag that plan the pulses | landing within a few hundredths of a period |
| `pulse_0`, `pulse_1` | 7 phases, 12 pulses each, 2 periods apart, 4 phases a deck, 2 ps | UP and DN corrections against width at each lock phase | 0.05 ps a pulse: against a 1.5 ps step, a deck's advances move 0.04 ps rms at 2 ps, 0.13 at 3 ps and 0.26 at 4 ps (ss 105 C, design run) |
| `pfd_overlap` | 4.7 ns, 0.5 ps points, 2 ps maximum step | PFD reset overlap | about 1 ps |

The `dco` bench's figures (transistors, CI run):

| figure | tt -40 C | tt 105 C | ss -40 C | ss 105 C | ff -40 C | ff 105 C | ss, wires doubled |
|---|---|---|---|---|---|---|---|
| fastest band, integral 8 (GHz) | 11.47 | 10.61 | 7.27 | 6.83 | 17.35 | 15.90 | 6.69 |
| slowest band, integral 56 (GHz) | 2.08 | 1.86 | 1.32 | 1.19 | 3.22 | 2.85 | 1.16 |
| least band overlap (%) | 39.2 | 39.1 | 40.8 | 31.5 | 33.9 | 32.6 | 18.9 |
| largest integral unit (%) | 0.0371 | 0.0351 | 0.0405 | 0.0384 | 0.0320 | 0.0307 | 0.0334 |
| divider edges missing or extra | 0 | 0 | 0 | 0 | 0 | 0 | not run |
| PFD reset overlap (ps) | 37.1 | 42.4 | 49.9 | 56.6 | 29.0 | 33.2 | 71.9 |
| idle frequency shift over ptrim 0 to 31 (units) | 0.52 | 0.68 | 0.94 | 0.50 | 0.87 | 0.78 | 0.79 |
| band LSB in integral units | 32.5 | 32.6 | 31.9 | 31.9 | 34.1 | 34.9 | 39.7 |
| DCO power on the 5 GHz band (mW) | 1.63 | 1.51 | 1.37 | 1.24 | 1.87 | 1.73 | 1.26 |

Every point meets the range, overlap, integral-unit and divider rows with wires as drawn. With wires
doubled the least overlap is 18.9 % and the band LSB 39.7 units at ss (see Doubled wire loads).

### Cold starts with the reset values

At each point with wires as drawn the bench then starts the logic from its reset values on a plant
built from its own runs (`coctick/reset_start.py`), so that one register set is judged at both
temperature ends of every corner:

- Each drive group's period is fitted, T = t0 + a c + b c^2 + u i, by least squares over the scan's
  points and the band table's band ends in that group; a group that only the scan reaches (two
  capacitor codes) takes no curve term. The bench prints each group's largest residual, 0.2 to 18.2
  integral units in the CI run (0.2 to 15.3 at the crossings' design runs); it is largest in the groups with many bands in range,
  where the unit's share of the period changes along the group.
- The held DN and UP steps at `ptrim` 31 are shared among the five bits by weight, the proportion
  that the held-step trim assumes. The pulse curves are the sweep's, read at each N's lock phase,
  at the held-step trim's `ptrim`. The divider delay and the PFD's reset overlap are the bench's
  own; the sampler is taken without offset, since the bench has no sampler run and a compare
  judges edges hundreds of picoseconds apart.
- The RTL runs in Icarus around that plant, as in the model bench's cold start, at N = 16 to 24 with
  no register written and no noise. `reset_start_misses` counts the starts that end without lock or
  with band_fail or trim_fail; `reset_start_lock` is the latest lock to 20 ps and 100 ppm.

In the CI run every start locked with no band_fail or trim_fail:

| point | lock time at N = 16, 18, 20, 22, 24 (us) | band at N = 16 to 24 | check cycles |
|---|---|---|---|
| tt, 0.70 V, -40 C | 2.424, 2.368, 2.292, 2.292, 2.424 | 148, 134, 106, 93, 83 | 134, 134, 134, 134, 134 |
| tt, 0.70 V, 105 C | 2.332, 2.352, 2.288, 2.084, 2.428 | 136, 108, 94, 82, 73 | 134, 134, 134, 68, 134 |
| ss, 0.665 V, -40 C | 2.444, 2.760, 2.296, 2.180, 2.468 | 77, 65, 35, 24, 16 | 134, 204, 134, 68, 134 |
| ss, 0.665 V, 105 C | 2.216, 2.396, 2.396, 2.208, 2.140 | 69, 40, 28, 18, 10 | 68, 134, 134, 68, 68 |
| ff, 0.735 V, -40 C | 2.332, 2.352, 2.268, 2.036, 2.056 | 218, 200, 179, 163, 150 | 134, 134, 134, 68, 68 |
| ff, 0.735 V, 105 C | 2.216, 2.040, 2.252, 2.284, 2.368 | 200, 178, 161, 147, 136 | 134, 68, 134, 134, 134 |

At ss, 0.665 V, -40 C and N = 18 the search ends on band 65, and the reset MATCH_FAST_1 field
proposes band 51, which cannot reach 4.5 GHz there: the check reads it slow at code 8 and returns to
band 65, which locks in 2.760 us. The logic bench case `reset_start_ss_cold` runs the same start on
that point's tables, committed as `tests/cases/dco_ss_cold_tables.json`.

![Tuning curves at tt](tuning_tt.png)

Tuning curves at tt from the `dco` bench of the CI run of commit 26f8b11 (transistors), drawn by
`make plots` (`coctick/plots.py`) from that run's band tables: each bar is one band, from integral
code 64 to 0, for the bands that reach into 4 to 6 GHz and their neighbours.

## The proportional array at the lock phase

Each bit of `ptrim` drives one UP unit and one DN unit on each ring node, with weights 1, 2, 4, 8
and 16. An UP unit's plate reaches its keeper through a series pair that conducts only while UP is
high and DN is low, and the node through the parallel complement. A DN unit is the mirror. The
exclusive window of each pulse is therefore formed at the plate switches, and while both inputs are
high (the PFD's reset overlap) every plate stays where it is idle. No gate ahead of the switches
carries a pulse narrower than the overlap, so short phase errors are corrected without a dead zone.
Deselected UP units stay on the node and deselected DN units stay off, so the idle load does not
depend on `ptrim`.

A step of `ptrim` therefore moves no plate of a ring node while no pulse is on, which the background
gain trim relies on when it steps the code in lock. The `dco` bench shows it on transistors in its
shorter pulse deck: after the deck's last pulse, `ptrim` goes to 15, then 16, then back to 15, each
code driven through its own input inverter with a 15 ps edge and held 0.1 ns plus 5.5 ring periods,
and a line fitted through five or more ring rises on each side of a step gives the ring's phase
move. The 15 to 16 steps flip all five bits, more switched weight than any other one-code step. The
largest move, `ptrim_step_phase_ps` (the project's row `ptrim_step`, at most 0.1 ps), was 0.0022 and
0.0045 ps at tt, 0.0031 and 0.0061 ps at ss and 0.0022 and 0.0052 ps at ff, at -40 C and 105 C, with
fit resolutions of 0.0001 to 0.0047 ps (transistors, CI run of commit 26f8b11). The deck's pulses
run before the steps, so every pulse figure is as without them. With a deliberate slip in a copy of
the netlist, the DN select ignoring the DN pulse so that every selected DN unit stays on its node when
idle, the same deck at tt, -40 C slowed the ring until each side of a step held only four rises,
which the bench refuses; read from three rises a side, the steps moved the ring by +8.2 and -8.8 ps
(transistors, a design run on the CI run's netlist).

A node load acts only while an edge is in transit on that node, so a window of a few picoseconds
corrects by an amount that depends on the ring phase at which it lands. In lock every window of one
corner and one N lands at one phase. The divider edge that ends an UP window and starts a DN window
was made by a ring edge t_d earlier (the ring node's rise through `div2`, `divm` and the PFD to the
rise of dnp), and N ring periods fill a reference period, so the window lands frac(t_d·N·f_ref) of a
ring period after the `ring` node's rise: the lock phase. t_d is 131.3 ps at tt, 182.6 ps at ss and
96.9 ps at ff (`model` bench fits, CI run, transistors), so the lock phase moves by 0.05 to 0.09 of
a period from one N to the next, and N = 16 to 24 spans 0.19 (ff) to 0.37 (ss) of a period, more
than the sixth of a period over which the three nodes' sensitivity repeats. The `dco`, `model` and
`loop` benches each measure t_d in their own runs and take the pulse curves at each N's lock phase,
and the unstimulated all-transistor hold run reads the lock phase at N = 20 against the prediction.

The array's budget keeps the bandwidth inside 6 to 14 MHz (K from 0.14 to 0.30 about the trim's aim
of 0.21). The table holds it against the `dco` bench's sweep at the lock phases of N = 16 to 24,
worst over N (transistors, CI run, pulse decks at a 2 ps step):

| item | budget | tt -40 C | tt 105 C | ss -40 C | ss 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|---|
| lock phases of N = 16 to 24 |  | 0.50 to 0.75 | 0.54 to 0.81 | 0.67 to 0.01 | 0.73 to 0.10 | 0.39 to 0.58 | 0.42 to 0.63 |
| gain spread over 0.5 to 10 ps, worst N (%) | 15 | 36 | 30 | 65 | 48 | 29 | 33 |
| K_up/K_dn, worst N | 0.9 to 1.1 | 1.06 | 1.17 | 1.59 | 1.64 | 0.93 | 0.93 |
| kick per pulse pair, worst N (ps) | 0.5 | +0.57 | +0.54 | -0.74 | -0.76 | +0.42 | +0.46 |
| K against the held DN step, worst N | 0.9 to 1.1 | 1.23 | 1.27 | 1.24 | 1.20 | 1.18 | 1.27 |
| trim step at the held-step trim (%) | 7 | 5.9 (code 17) | 6.2 (code 16) | 6.7 (code 15) | 7.1 (code 14) | 5.3 (code 19) | 5.9 (code 17) |
| K_up, K_dn at N = 20 |  | 0.260, 0.245 | 0.287, 0.252 | 0.291, 0.183 | 0.282, 0.207 | 0.238, 0.253 | 0.252, 0.271 |
| kick over the whole sweep, worst (ps) |  | +0.74 | +0.62 | -0.77 | -0.79 | +0.45 | +0.74 |
| landing error, worst (period) |  | 0.052 | 0.077 | 0.036 | 0.049 | 0.064 | 0.085 |

The correction at the lock phase of each N at tt, 105 C, in ps (transistors, CI run):

| N | lock phase | kick | UP at 1, 2, 5, 10, 30 ps | DN at 1, 2, 5, 10, 30 ps | K_up/K_dn | gain spread |
|---|---|---|---|---|---|---|
| 16 | 0.543 | +0.02 | 0.28, 0.57, 1.63, 3.10, 8.29 | 0.21, 0.42, 0.96, 2.21, 7.04 | 1.17 | 26 % |
| 18 | 0.611 | +0.38 | 0.68, 1.04, 2.15, 3.66, 8.85 | -0.18, 0.02, 0.60, 1.88, 7.07 | 1.12 | 30 % |
| 20 | 0.679 | +0.54 | 0.86, 1.24, 2.38, 3.97, 9.19 | -0.26, -0.02, 0.59, 1.76, 7.04 | 1.14 | 24 % |
| 22 | 0.747 | +0.45 | 0.80, 1.20, 2.29, 3.79, 8.77 | -0.12, 0.20, 0.92, 2.05, 6.82 | 1.15 | 24 % |
| 24 | 0.815 | +0.02 | 0.30, 0.67, 1.75, 3.16, 8.34 | 0.27, 0.56, 1.29, 2.44, 7.16 | 1.16 | 18 % |

At the lock phases the array misses its budget at every corner: the gain spread is 29 to 65 %,
K_up/K_dn reaches 1.64 at ss, the worst kick is 0.42 to 0.76 ps, and K sits 18 to 27 % above the
held DN step that the trim measures. Only the trim step keeps to 7 %, except at ss, 105 C (7.1 %).
In lock the errors are a few picoseconds, so the gain near zero sets the loop. The skew between
buffered upp and inverted dnp is not measured by a bench; the bit driver holds its true and inverted
controls within 0.7 ps (design run; Design failures, section "Short DN pulses advanced the
ring"). The shortfall stands in `signoff/pending` as `array-budget`.

## The loop model

The model (`coctick/model.py`) is a sampled loop with one update per reference cycle. Its inputs
come from the transistor fits of `coctick/fits.py`, made at the bench's own corner:

| table entry | deck and length | accuracy it needs |
|---|---|---|
| period of each drive group against capacitor code and integral code | `fit_group0` to `fit_group3`, one deck a group at the DCO bench's setting: 2.5 periods from the start state, then four points (capacitor 0, 32, 63 at integral 32, and integral 16 and 48 at capacitor 32), each 1.5 periods after its code change and timed over 1.5 periods | 0.1 ps, a tenth of a capacitor step: the group runs only steer the logic's band search |
| integral line of the trim band | `fit_trim_unit`: 2.5 periods, then integral 16 and 48 over 4 periods each, 2 periods after the change, loop setting | 0.005 ps a point, about 0.1 unit of the lock code |
| held DN and UP steps of each ptrim bit | `fit_trim_held`: one idle point, then DN and UP held for each bit, 2 periods each (DN 1.35 times as long), chgtol 1e-16 | 0.01 ps, 0.4 % of the smallest step; the steps are differences within one deck, and move 0.2 % or less against the loop setting |
| integral line of another N's band | `fit_band<b>`: integral 16 and 48 over 3 periods each, loop setting | unit step within 1 % |
| phase correction against exclusive pulse width (1 to 20 ps), UP and DN apart, and the advance of a pulse pair | `fit_pulse_n<N>` and its probe `fit_pulse_n<N>_probe`: `coctick.dco.pulse_response` at the band and ptrim of each N, every pulse at that N's lock phase, 12 pulses, 2.5 ps step | about 0.05 ps a pulse; past 20 ps the model and the plant carry the curve on at its slope |
| sampler offset, PFD reset overlap and zero | `fit_sampler_centre`, then `fit_sampler_0`, `fit_sampler_1`: ref_clk through refbuf and div_clk through the divider's own output stage (lifted from divm, its input ramped as `fit_divider` measures sd), into pfd and bbpd; the three-cycle centring deck measures the two paths' skew with the sources aligned, and the sweep puts the divider edge at 17 errors about it (0.5 ps apart within 2 ps of zero, then 3, 5, 7.5 and 10 ps either side), interleaved, 1 ns a compare | offset within 0.25 ps; the zero's line over 10 ps |
| divider delay and the delay on to dnp (t_d) | `fit_divider`: div2, divm and the PFD from reset on a 5 GHz clock whose ramps take a third of its period, as the ring node's own edges do; it runs before the sampler decks | within a picosecond: t_d sets each N's lock phase |

Every deck that drives ref_clk or div_clk loads them with one model (`coctick/clock_load.py`):
ref_clk carries the PFD's reference input inverter, the sampler's clock inverter, the logic's clock
input and a 1 fF wire; div_clk the PFD's divider input inverter, the logic's clock input and a 1 fF
wire. The logic's clock input is the root buffer of its clock tree, written as the kit's BUFx4
cell, and a deck that holds one of the blocks leaves its part out. The `spe` bench's decks, the
fits' sampler and divider decks, the noise bench's decks and the `loop` bench's decks take it; the
`dco` bench's divider decks keep their own load, a 14-fin inverter on each divider output.

From the start state the ring's second period lies within 0.02 ps of the settled one, and after a
code change the period that holds the change is followed by one within 1 ps and then by settled ones
(`model` bench decks at tt, CI run of commit 41347a3), so the trim-band and band decks open each
window two periods after its change. The group decks, which need 0.1 ps, open theirs 1.5 periods
after; their points lie within 0.09 ps of the longer decks of that run at tt, ss and ff. Every
deck of one stage runs at once: the block runs, then the trim band's decks, the cold start, the pulse
responses at the chosen codes with the band lines, and the cold start again. The first cold start
only chooses each N's band and `ptrim`, so it runs on a pulse entry made from the held steps; in the
CI run the second cold start, on the measured pulse responses, kept the same band and `ptrim` at
every N and corner. The fits print the lock phase of each N.

The fitted sampler offset reads -0.76, -1.27 and -0.24 ps at tt, ss and ff with the divider's own
output stage driving div_clk in the fits' sampler deck, against +0.11, +0.07 and +0.12 ps in the CI
run of commit cfe6f4f, whose deck drove div_clk through a copy of the reference buffer (transistors).
The two drivers differ in delay by +4.1, +13.0 and -1.2 ps at tt, ss and ff (the centring deck, CI
run), and the PFD's zero follows each input's edge.

The group runs use the DCO bench's faster setting (trapezoidal steps with ngspice's own tolerances,
4 ps, 3 ps at ff); it puts the ring about 600 ppm slower than the loop setting near 5 GHz (ff, one
design run). Every fit that sets the all-transistor runs' codes keeps the loop setting (abstol 1e-13,
chgtol 1e-18, 4 ps): the chosen band's own line, the trim band's unit and the divider delay. A band's
line takes only points measured at the loop setting, and the loop bench refuses a chosen band that
has none. The pulse responses, which measure phase shifts, not periods, use trapezoidal steps of
2.5 ps with ngspice's own tolerances.

The logic itself chooses the band and `ptrim`: the cocotb bench runs `coctick_ctrl` in Icarus around
the per-cycle plant (`coctick/plant.py`) built on the same tables, from reset through search, check,
trim and acquire, at every N. The `model` bench writes the corner's fitted GROUP_ENTRY,
GROUP_ENTRY_FAST and BAND_LSB before its cold starts, and also runs a cold start with a forced
acquire band step at every corner, printing each phase's cycles against 3 us. Its lock time runs
from the start to the first reference edge after which every phase error stays within 20 ps and
every 16-cycle mean frequency error within 100 ppm; the lock flag's own 256-cycle window follows the
lock time and is not part of it.

In the forced cold start, at N = 20, the plant's ring steps as trim ends (its period scaled by
0.9952, 0.9928 and 0.9913 at tt, ss and ff) so that the chosen band locks at code 68, 4 units past
the bank's end; acquire rails, steps the band once and moves the integral back by the step's worth.
The row's `lock_us` is the worst of the N cold starts and this path, and the forced path sets it at
every corner (model on transistor fits, RTL cold start, CI run):

| corner | band step | integral (units) | start | search | check | trim | acquire | lock_flag | lock time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 98 to 99 | 62 to 27 | 4 | 255 | 68 | 142 | 273 | 257 | 2.492 us |
| ss | 28 to 29 | 62 to 29 | 4 | 256 | 68 | 146 | 289 | 257 | 2.592 us |
| ff | 180 to 181 | 62 to 25 | 4 | 250 | 134 | 141 | 273 | 257 | 2.668 us |

From the start to the end of acquire the forced path runs 742, 763 and 802 cycles (2.97, 3.05 and
3.21 us), while the row's lock time, true lock to 20 ps and 100 ppm, is inside 3 us at every
corner: true lock comes while acquire is still raising its gain.

The per-cycle loop takes each pulse's correction from the measured curves. A DN window ends on the
reference edge, so it is exactly the error. An UP window ends on a divider edge that left the ring
t_div earlier (the divider delay), so while the error is below t_div the window is exactly the error
too: the ring's speed-up during the window cannot shorten it. Only an error beyond t_div lets the
speed-up before the launching ring edge pull the divider edge in. Each tabulated correction already
holds the pulse pair's own kick, so the loop adds none, and the plant counts it once.

The bandwidth and peaking rows describe the loop as it runs. For each N from 16 to 24 and for three
noise levels (none, the jitter estimate's seeded noise at N = 20, and twice that), the per-cycle
loop runs 2^15 cycles after 2000 (fixed seed), and both paths are linearised over that run's own
errors: the proportional gain is the describing gain of the pulse curves over the errors the PFD
saw, -cov(e, P(e))/var(e), and the sign's gain is sqrt(2/π)/σ with σ the spread that the sampler
saw. The z-domain loop then gives bandwidth and peaking. `bw_mhz` is the one with least margin to
either end of 6 to 14 MHz and `peaking_db` the highest, over N and levels; every N and level is
printed (`bw_mhz_n16_none`, `k_n20_estimated`, and so on). The N = 20 noise spectra serve at every N,
an estimate. `ki_least_for_peaking` is the least track gain from which every finer gain up to 10
peaks 2 dB or less at every N and level, and `ki_register_margin` the least gain the KI register
accepts less that one; the project's own row `ki_register` holds it to 0 or more.

The `model` bench's figures (model on transistor fits, CI run):

| figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the logic at N = 16, 18, 20, 22, 24 | 141, 113, 98, 86, 76 | 70, 40, 28, 19, 10 | 218, 201, 180, 164, 151 |
| ptrim chosen by the logic's trim at N = 16, 18, 20, 22, 24 | 10, 12, 11, 10, 9 | 8, 9, 8, 7, 7 | 12, 10, 13, 12, 11 |
| ring edge to dnp (t_d), divider delay | 131.3 ps, 78.0 ps | 182.6 ps, 107.0 ps | 96.9 ps, 58.0 ps |
| lock phase at N = 16 to 24 | 0.525 to 0.788 | 0.731 to 0.096 | 0.387 to 0.581 |
| K over the loop's own errors at the start-up trim's code, N = 16 to 24, no noise | 0.183, 0.141, 0.104, 0.207, 0.192 | 0.181, 0.128, 0.103, 0.147, 0.165 | 0.257, 0.275, 0.414, 0.184, 0.213 |
| the same with the estimated noise | 0.194, 0.146, 0.127, 0.219, 0.195 | 0.166, 0.123, 0.101, 0.136, 0.153 | 0.261, 0.293, 0.387, 0.209, 0.219 |
| the same with twice the noise | 0.201, 0.148, 0.149, 0.210, 0.204 | 0.168, 0.133, 0.112, 0.141, 0.153 | 0.250, 0.287, 0.331, 0.215, 0.211 |
| bandwidth at the start-up trim's code, N = 16 to 24, least and most over the levels (MHz) | 5.33 to 10.03 | 4.45 to 8.52 | 8.73 to 21.99 |
| peaking at the start-up trim's code, highest over N and levels | 1.28 dB | 1.30 dB | 0.54 dB |
| sampler offset | -0.76 ps | -1.27 ps | -0.24 ps |
| PFD reset overlap | 39.1 ps | 55.7 ps | 28.5 ps |
| lock time of the N cold starts, worst N | 2.26 us (N = 16) | 2.46 us (N = 16) | 2.39 us (N = 20) |
| cycles of start, search, check, trim, acquire in the longest of them | 4, 255, 134, 143, 160 | 4, 257, 134, 147, 176 | 4, 250, 134, 141, 192 |
| lock time of the forced acquire band step, which sets `lock_us` | 2.49 us | 2.59 us | 2.67 us |
| least track gain KI whose peaking meets the limit | 10 | 10 | 8 |

At the start-up trim's code the K over the errors the loop sees runs from 0.10 to 0.41 over N and
corners, while the start-up trim, which holds DN, aims every N at one figure: the gain at the lock
phase differs from the phase average. The bandwidth there leaves 6 to 14 MHz at every corner (tt
5.33 MHz at N = 20 with no noise, ss 4.45 MHz at N = 20 with the estimated noise, ff 21.99 MHz at
N = 20 with no noise), which the background gain trim below corrects wherever the signs carry random
noise. The clean-clone CI run of commit 26f8b11 gave the same start-up figures as this table.

### The background gain trim

The rows above are taken after the background gain trim has settled, as the logic runs it (README,
Control logic). The per-cycle loop carries the trim cycle by cycle (`model.TrimRun`): each cycle's
pulse curves are those of the `ptrim` in use, built like every other code's from the N's curve and
the held DN step; the sign seen at reference edge k completes a window on edge k + 1, and a step
reaches the pulses of edge k + 2. A run starts in lock at the lock code, and the trim starts 2000
cycles in, standing for the lock flag's rise once the loop has settled. It has 16 windows to settle:
its first window inside the dead band, or, when no window is, the first of the quiet windows that
end the run. 2000 cycles later the rows' 2^15 cycles begin, linearised as above, each cycle's
correction taken at the code it ran at. Every N and level runs from the start-up trim's code and
from three codes either side; `bw_mhz` and `peaking_db` take the runs from the start-up code, and
the project's rows `trim_starts_bandwidth` and `trim_starts_peaking` every start with the estimated
noise and twice it. The noise arrays are the same seeded estimate, drawn long enough for the trim.

The settings come from a sweep of the model on the fits of `signoff sim` runs of the model bench on
commit c6913be (design runs, model): the mean of s_k·s_(k-1) against the code crossed 69/256 where
every corner and N kept 6 to 14 MHz with both noise levels. With windows of 2^14 pairs one start
still missed (ff, N = 16, 14.08 MHz) and settling from three codes away took up to 180 000 cycles;
with 2^13 pairs every start of both noise levels met the rows and settled within 98 000 cycles. With
no noise the halves of a window agree within 0 to 8 counts, while under the estimated noise a window
of 2^13 pairs meets that by chance in about one window in sixteen (scaled from the logic bench's
windows of 2^10 pairs), which only delays the trim.

With no noise the signs follow the delta-sigma and bang-bang limit cycle, the trim goes quiet on
its first window and the loop keeps the start-up trim's code; its gain over those sub-picosecond
errors comes from the pulse curves between zero and 1 ps, which the fits do not measure, and at
N = 20 it misses the bandwidth row at every corner (in `signoff/pending`).

The trimmed loop at each N (model on transistor fits, clean-clone CI run of commit 26f8b11): the
start-up trim's code and the code the background trim left, K over the loop's own errors, and the
bandwidth in MHz.

| corner, noise | N = 16 | N = 18 | N = 20 | N = 22 | N = 24 |
|---|---|---|---|---|---|
| tt, no noise | 10 to 10, 0.183, 8.58 | 12 to 12, 0.141, 6.77 | 11 to 11, 0.104, 5.33 | 10 to 10, 0.207, 9.75 | 9 to 9, 0.192, 9.07 |
| tt, the estimated noise | 10 to 11, 0.204, 9.30 | 12 to 18, 0.198, 8.93 | 11 to 16, 0.167, 7.48 | 10 to 9, 0.207, 9.43 | 9 to 7, 0.163, 7.33 |
| tt, twice the estimated noise | 10 to 11, 0.218, 9.90 | 12 to 19, 0.220, 9.98 | 11 to 17, 0.220, 9.99 | 10 to 10, 0.216, 9.82 | 9 to 9, 0.202, 9.11 |
| ss, no noise | 8 to 8, 0.181, 8.52 | 9 to 9, 0.128, 6.23 | 8 to 8, 0.103, 5.30 | 7 to 7, 0.147, 7.22 | 7 to 7, 0.165, 7.76 |
| ss, the estimated noise | 8 to 7, 0.146, 6.46 | 9 to 13, 0.190, 8.53 | 8 to 15, 0.192, 8.63 | 7 to 10, 0.188, 8.49 | 7 to 7, 0.153, 6.83 |
| ss, twice the estimated noise | 8 to 9, 0.186, 8.29 | 9 to 13, 0.190, 8.50 | 8 to 14, 0.194, 8.69 | 7 to 10, 0.187, 8.35 | 7 to 9, 0.181, 8.07 |
| ff, no noise | 12 to 12, 0.257, 12.31 | 10 to 10, 0.275, 13.21 | 13 to 13, 0.414, 21.99 | 12 to 12, 0.184, 8.73 | 11 to 11, 0.213, 10.01 |
| ff, the estimated noise | 12 to 13, 0.268, 12.62 | 10 to 7, 0.226, 10.39 | 13 to 8, 0.246, 11.41 | 12 to 12, 0.213, 9.73 | 11 to 11, 0.214, 9.77 |
| ff, twice the estimated noise | 12 to 13, 0.257, 11.95 | 10 to 9, 0.258, 12.04 | 13 to 11, 0.264, 12.38 | 12 to 15, 0.267, 12.53 | 11 to 14, 0.261, 12.18 |

With the estimated noise and twice it the trimmed K runs from 0.163 to 0.220 at tt, 0.146 to 0.194
at ss and 0.213 to 0.268 at ff, and every N meets 6 to 14 MHz; from three codes either side the
worst is 6.68, 6.44 and 13.55 MHz at tt, ss and ff (`trim_starts_bw_mhz`), with peaking of
0.26 dB or less. From the start-up trim's code the trim settled within 295, 262 and
197 us of the lock flag over both noise levels (`trim_settle_us`; 131, 262 and 197 us with the
estimated noise alone), and within 360, 328 and 295 us from every start.
With no noise every N went quiet on its first window and kept the start-up code.

The rows can fail: with the trim's step direction swapped in a copy of the model, 58 of the 105 runs
at tt never settled, so `trim_starts_bw_mhz` would not be printed, and the settled ones gave 5.03 MHz
(model on the tt fits of a `signoff sim` run on commit c6913be, a design run).

## The jitter estimate

ngspice's devices are silent in a transient, so the jitter is an estimate, and every figure of it
says so. ASAP7's model cards carry no noise parameters, so BSIM-CMG's defaults set the thermal and
flicker noise. The `model` bench makes it at each corner for N = 20 (5.0 GHz):

| source | how it is taken | through |
|---|---|---|
| DCO | impulse sensitivity from 24 small charge kicks (0.5 fC, three nodes, eight phases each) in one transient of the DCO at the model's band and lock code, checked by doubled and empty kicks; device noise from `.noise` at 12 frozen bias points through the cycle, flicker device by device (`coctick/noise.py`) | 1 - H, with its images folded by the once-a-cycle compare |
| refbuf, pfd, dividers | `.noise` of each net on the edge path frozen at its own crossing, over the slew there, as input-referred timing noise | H |
| bbpd | at the arbiter's flip, with the PFD's up and dn drivers in its path (below) | the integral path's share of H |
| delta-sigma dither, bang-bang sign, pulse-curve shape | the per-cycle loop run 2^15 cycles with the noise above (fixed seed), less the linear loop on the same noise | taken as run |

H is the model's own closed loop, with the sign linearised at the phase spread that the sampler
sees with noise and the proportional gain the best fit of the measured pulse curves over the errors
seen (`coctick/jitter.py`), the same run as the rows' estimated level at N = 20. Each source is
integrated from 1 to 100 MHz at 5.0 GHz; `jitter_ps` is their root sum of squares.

The sampler's noise is taken at the arbiter's flip: its deck sweeps a ladder of skews 0.25 ps apart
across the flip and traces each of the sampler's two paths from the PFD's up or dn driver through
the arbiter, in the ladder cycle beside the flip that its own input wins. Beside the flip the
arbiter decides slowly, so each arbiter node's timing noise is divided by the race's timing gain,
measured from the sweep as how far the node's fall moves for each second of the winner's lead. At tt
the sampler reads 155 fs rms an edge (model estimate, `model` bench of the CI run); the gain over
one 0.25 ps step is below the local gain nearest the flip, so the estimate errs high.

Contributions to `jitter_ps`, ps rms from 1 to 100 MHz at 5.0 GHz (model estimate, `model` bench of
the CI run of commit 26f8b11, KI = 10). The loop runs at the `ptrim` that the background gain trim
left at N = 20 with the estimated noise (16, 15 and 8 at tt, ss and ff), while the ring's `.noise`
and ISF come from its deck at the start-up trim's code; in the CI run of commit f08b9f6, at the
start-up code, the totals were 0.798, 1.246 and 0.408 ps.

| source | tt | ss | ff |
|---|---|---|---|
| DCO | 0.634 | 0.879 | 0.430 |
| quantisation: delta-sigma, bang-bang, pulse-curve shape | 0.188: 0.160, 0.011, 0.106 | 0.352: 0.338, 0.012, 0.097 | 0.184: 0.182, 0.006, 0.026 |
| pfd | 0.126 | 0.214 | 0.096 |
| dividers | 0.075 | 0.129 | 0.058 |
| refbuf | 0.017 | 0.024 | 0.014 |
| bbpd | 0.002 | 0.002 | 0.001 |
| total (`jitter_ps`) | 0.678 | 0.980 | 0.481 |

The per-cycle run's own jitter at its edges, where the ring's noise folds, agrees with the sum of its
linear part and quantisation within 0.005 ps at every corner (0.680 against 0.682 ps at tt; same
run). Every corner meets the 4.0 ps row and the 3.0 ps stretch row.

![Phase noise by source at tt](phase_noise_tt.png)

Phase noise by source at tt, from the `model` bench of the CI run of commit 26f8b11 at N = 20 and
KI = 10 (model estimate on transistor noise sources), drawn by `make plots`.

## The closed loop

The closed-loop bench (`loop`) runs at every corner in one script:

1. The fits of the `model` bench (see The loop model) with the logic's cold start and the pulse
   response at N = 20 alone: the band, the lock code and the `ptrim` that the logic's own trim
   chose, the integral unit, the pulse curve at N = 20's lock phase and the divider delay.
2. The settling run (mixed): the behavioural DCO and dividers fitted in step 1, with transistor
   refbuf, pfd and bbpd and the logic co-simulated. It goes through the product's own sequence: a
   calibration-bypass start loads the fitted band and `ptrim` and the integral 10 units slow, LOAD
   enters ACQUIRE at the first gain 1 and the gain rises after each dwell that saw the sign turn up
   to KI = 10, where TRACK begins. The reference steps 250 ps early at the first compare after the
   divider is released, so the first compare sees more than 250 ps of phase error. The run sets
   the ACQUIRE dwell to 8 cycles (the reset is 16) to keep CI within its CPU budget; KI, the first
   gain and the sequence are the product's reset values, read from the logic's sources. The run
   stops 30 reference cycles after the status outputs first show TRACK and judges the last 100 ns;
   it fails unless the logic went from LOAD through ACQUIRE one gain step at a time into TRACK at
   gain 10, and the status outputs show TRACK through the whole measured window. The background
   gain trim needs the lock flag, which takes a 256-cycle window in track, so it does not run here.
3. The all-transistor hold runs, beside the settling run: every analog block on transistors and
   the logic co-simulated in hold (integral frozen, proportional path on). The logic loads the
   fitted codes on reference edge 0 (1 ns into the run) and releases the dividers on reference
   edge 1, which these runs bring forward to 2 ns; the ring has settled on the loaded codes 0.8 ns
   after they change.
   - The pre-run runs the same deck at the fitted code with the next reference edge held back
     0.6 ns, up to the first divider edge. Its ring period between the release and that edge gives
     the loop's own lock code: the code at which N ring periods and the model's pair change at
     the PFD's zero make one reference period, with only the ring's period taken from the run.
     The reference edge is then placed on the pre-run's first divider edge, through the buffer's
     delay.
   - Three runs of six compares go side by side from that placed edge. The release edge writes
     the integral with its override, so each ring runs at its written code from compare 0 on:
     the **unstimulated run** at the loop's own lock code, the **phase run** at the same code
     with the reference 20 ps later on compare 0 and 50 ps earlier on compare 1, and the
     **integral run** one unit below it. Up to compare 0 the three runs drive the ring alike; the
     bench fails unless their compare 0 errors agree (0.05 ps, and 0.5 ps beyond the move).
   - The unstimulated run gives the count check, spur and power over its five reference cycles
     (the spur fit also takes the ring edge on either side, so the edges span whole reference
     periods), the drift (its mean error change a compare, held within 0.3 ps by the project's
     row `hold_drift`) and the lock phase: where upp and dnp rise within the ring period after the
     `ring` node's rise. The bench prints dnp's phase (`tr_lock_phase_dnp`) beside the one
     predicted from its own fitted t_d (`fit_lock_phase`) and the gap between them
     (`lock_phase_gap`), and marks a gap above 0.03 of a period in its log.
   - The phase run gives the sign check: every compare whose error exceeds the static phase limit
     (6 ps), which the moves make sure of. A compare's sampled sign is read before the next
     reference edge, so compares 0 to 4 are judged: `tr_judged_cycles` is held to 4 or more by the
     project's own row `tr_judged`.
   - Every run gives the count check, and the phase and integral runs give the model comparisons.

Every co-simulated run boots the logic with a calibration-bypass start from the fitted codes, in
run mode for the settling run and in hold for the hold runs. For the hold runs the co-simulation
wrapper sets the first acquire gain's reset value to KI, so that start goes straight to track and
the runs start as the checks intend; the settling run keeps the product's first gain, so its start
runs acquire first. The hold runs' wrapper also writes
the integral preset with its override on the release edge, set up while the reference is low so
that the reference edge itself takes the write and no extra clock edge reaches the logic.

### Model against transistors

The loop bench predicts each hold run with the model's per-cycle equation, compare by compare:

    e[k+1] = e[k] + g p(e[k] - z) + N T(c[k]) - T_ref - m[k+1] + h[k] (T(c[k-1]) - T(c[k])) / T(c[k-1])

Here `e[k]` is the error at compare `k` (divider edge less reference edge at the PFD's inputs), `p`
the phase change of one pulse pair against the PFD's exclusive window, `g` its gain (1 for the
model, 0, 0.5 and 2 for the variants below), `z` the error at which the PFD's UP and DN windows
balance, `c[k]` the integral code of the ring cycles after compare `k`, `T(c)` the ring period at
that code and `m[k]` the reference's own move at compare `k`. The last term is the code handover:
the code changes `h[k] = t_div + t_switch - e[k]` after the ring edge that makes divider edge `k`,
so the ring runs that long at the code before (for compare 0, the fitted code that every run ran
before its write). The per-cycle loop of the model rows leaves the handover out: it delays the
integral path by under one ring period of the N in a reference period.

| input | where it comes from |
|---|---|
| `p`, N, band, ptrim, integral unit | the bench's own fits at the corner, as for the model rows (pulse curve at N = 20's lock phase) |
| `c[k]` | the codes the logic drove in each run: the thermometer bits around the code and the dither bit, read 0.3 ns after each reference edge; the bench fails unless each run's whole units are those written |
| `T(c)` | the ring's period between the divider's release and compare 0, before any stimulus or pulse, at the code it ran at, moved by the fitted unit for other codes |
| `z` | every hold run's compares: the delay from the rise of `upp` to the rise of `dnp` against the error (slope held within 0.8 to 1.25); the phase run gives both signs |
| `t_div`, `t_switch` | the fitted divider delay; the median delay from a reference edge to a change of the code's bits in the runs |

**Definitions.** A response `r[k]` is a stimulated run's error at compare `k` less the
unstimulated run's, so an error common to both runs (period, zero, kick) cancels; the model's
response is the difference of its two predictions, both started from the unstimulated run's
compare 0 error with each run's own codes and moves. Each response is scored on the correction
the proportional path makes, over compares 1 to 5 (four or more after the stimulus acts):

| figure | correction `C[k]` | score |
|---|---|---|
| `phase_step_err_pct` | `-(m[0] + ... + m[k]) - r[k]`: the response with no proportional path, less the response | largest `abs(C_measured[k] - C_model[k])` in % of the largest `abs(C_measured[k])` |
| `int_step_err_pct` | `k r[1] - r[k]`: the open-loop ramp, less the response | the same |

Beside each, the bench prints the score of the same model with `g` at 0, 0.5 and 2
(`*_err_pct_gain0`, `*_gain_half`, `*_gain2`) and the least of them (`*_least_other_pct`), which
the project's rows `phase_step_can_fail` and `int_step_can_fail` hold above 20 %, so that each
comparison can fail. A score on the response itself could not: in four compares the open-loop
ramp dominates an integral step's response, and the stimulus a phase step's first compare.

**Where the model misses.** From each run's own waveforms the bench splits every compare's error
change into the ring's jump across the pulse (the span between the ring edges that make two
divider edges, less N periods at the period read between the pulses), the period term (N of those
periods less the reference period), the divider delay's change, and the reference interval's own
change, which add up to the error change exactly (the printed residual). It prints the model's
value of each term from the measured error (jump `p(e - z)` with the handover, which falls within
the periods the jump spans; period term `N T(c) - T_ref`; delay change 0) and the largest gap of
each (`split_jump_gap_ps`, `split_period_gap_ps`, `split_delay_gap_ps`).

The `loop` bench's figures (CI run; the settling run is mixed, every other figure transistors or,
where it says model, the model on the bench's own fits):

| figure | tt | ss | ff |
|---|---|---|---|
| band, ptrim and fitted lock code at N = 20 | 98, 11, 46.96 | 28, 8, 41.15 | 180, 13, 15.58 |
| the loop's own lock code from the pre-run, and its gap to the fitted one | 48.21, +1.24 | 42.12, +0.97 | 16.69, +1.12 |
| errors of the unstimulated run's six compares (ps) | -0.04, 0.62, 0.35, 0.12, -0.06, -0.24 | -0.01, -0.34, -0.50, -0.72, -0.83, 0.14 | -0.02, 0.11, 0.20, -0.32, -0.07, 0.13 |
| errors of the phase run (ps) | -20.04, 34.16, 27.84, 22.50, 17.94, 14.22 | -20.03, 31.77, 26.69, 22.23, 18.32, 16.00 | -20.03, 33.97, 28.54, 23.33, 19.42, 16.14 |
| errors of the integral run (ps) | -0.04, -0.24, -1.22, -2.09, -2.83, -3.51 | -0.01, -1.42, -2.60, -3.71, -4.69, -4.52 | -0.02, -0.50, -0.77, -1.51, -1.41, -1.31 |
| drift of the unstimulated run (`hold_drift`, ps a compare) | -0.040 | +0.030 | +0.030 |
| phase step; with the proportional gain at 0, 0.5, 2 times (%) | 1.8; 99.9, 44.6, 64.7 | 2.4; 100.0, 44.5, 66.4 | 4.6; 100.0, 50.2, 67.1 |
| integral step; with the proportional gain at 0, 0.5, 2 times (%) | 15.1; 108.5, 27.1, 36.9 | 36.4; 120.7, 33.4, 145.0 | 1.3; 102.9, 41.1, 40.0 |
| PFD zero in the loop, code switching after the reference edge | -0.73 ps, 19.8 ps | -1.23 ps, 19.5 ps | -0.42 ps, 18.9 ps |
| jump, measured less model: mean and largest (ps) | +0.044, 0.234 | -0.088, 0.201 | -0.074, 0.214 |
| period term, measured less model: mean and largest (ps) | +0.008, 0.062 | +0.016, 0.048 | -0.002, 0.032 |
| divider delay change, measured less model (0): mean and largest (ps) | -0.003, 0.050 | -0.001, 0.032 | -0.001, 0.038 |
| dnp's phase in the unstimulated run, predicted, gap | 0.657, 0.656, +0.000 | 0.921, 0.913, +0.008 | 0.483, 0.484, -0.001 |
| count errors, sign errors in 5 judged cycles | 0, 0 | 0, 0 | 0, 0 |
| spur, power of every transistor block | -50.0 dBc, 1.77 mW | -54.1 dBc, 1.47 mW | -51.8 dBc, 2.10 mW |

The split shows where the model misses: the period term, which the model takes from the ring before
the first compare, is within 0.07 ps a compare at every corner, and the divider's delay moves by
0.05 ps or less. The jump carries the rest: at ss and ff the ring jumps 0.07 to 0.09 ps further a
compare than the pulse curves give, on the mean, and at tt 0.04 ps less far; the largest gap of a
single compare is 0.20 to 0.23 ps. The unstimulated run drifts -0.040 to +0.030 ps a compare, well
inside the 0.3 ps of `hold_drift`. Those misses, a few hundredths of a picosecond on the mean against
an integral step's correction of 0.7 to 1.6 ps over five compares, set the integral-step figure,
which meets 20 % at tt (15.1 %) and ff (1.3 %) and misses it at ss (36.4 %, in `signoff/pending`).
Every variant of the model scores above 20 % at every corner (the least is 27.1 %, at tt with half
the proportional gain), so both comparisons can fail. The phase step, whose correction is 20 to
30 ps, meets its row at every corner.

Between the reference edges, every ring edge of the unstimulated run's five reference periods after
the release (100 ring edges) stays within 0.46 ps (tt), 0.28 ps (ss) and 0.04 ps (ff) of a straight
line through that period's edges, the pulse's own jump included, and single ring periods run from
199.51 to 200.11 ps (tt), so the ring does not saw inside the cycle (waveforms of the CI run of commit
f08b9f6, transistors, read after the run with a scratch script).

The settling run goes through the product's acquire into TRACK at KI = 10 (clean-clone CI run of
commit 26f8b11, mixed; the hold runs' figures above were the same in that run):

| figure | tt | ss | ff |
|---|---|---|---|
| reference edge on which TRACK began, cycles of acquire | 113, 112 | 145, 144 | 113, 112 |
| first error, last error above 20 ps after the release | 299 ps, 71.7 ns | 339 ps, 107.7 ns | 286 ps, 79.7 ns |
| phase and frequency over the last 100 ns, all in TRACK at gain 10 (`lock_phase`, `lock_freq`) | 2.19 ps, 12.4 ppm | 2.11 ps, 9.7 ppm | 2.25 ps, 9.4 ppm |

Between the reference edges of those last 100 ns, every ring edge of the behavioural DCO stays within
0.69 ps (tt), 0.00 ps (ss) and 0.09 ps (ff) of a straight line through its reference period's edges,
and single ring periods run from 199.16 to 200.05 ps, so the ring does not saw inside the cycle; the
largest departure is the pulse's own correction (waveforms of the same run, read after it with a
scratch script).

At KI = 2, in the CI run of commit f08b9f6, the frequency over the last 100 ns had moved with the
bang-bang limit cycle of a quarter unit a step, up to 72.8 ppm at ss.

![Lock transient at tt](lock_tt.png)

Settling run at tt from the `loop` bench of the CI run of commit 26f8b11 (mixed, logic co-simulated
through acquire into TRACK at KI = 10), drawn by `make plots`: phase error at each reference edge and
the integral code.

## The logic bench

The logic bench runs 96 cases of `coctick_ctrl` in Icarus around the per-cycle plant, and the reset
test, which counts output bits unknown after reset. The cases of the gain trim run on every corner's
fitted tables (the model bench's tt tables of the CI run of commit cfe6f4f and its ss and ff tables
of `signoff sim` runs on commit c6913be, in `tests/cases`) with that corner's estimated noise mix,
and so do the drift cases (section Drift tracking); `reset_start_ss_cold` runs on the `dco` bench's
own tables at ss, 0.665 V, -40 C (`tests/cases/dco_ss_cold_tables.json`); every other case runs on the
nominal tables. The
cases of the track gain run in a build of the logic that accepts every gain; every other case runs
the product build. Every case passes in the CI run of commit c9a1e60 but `gain_trim_end_ss_top`, a
listed miss that the bench does not count (`signoff/pending`). The rows below that this change
moved quote that run (RTL around the plant; the gain trim's rows from the CI run of commit
26f8b11):

| cases | what they check | CI run |
|---|---|---|
| `cold_start_n16` to `cold_start_n24` | search, check, trim and acquire from reset at every N | locked in 2.20 to 2.39 us |
| `group_crossing_*` (11 cases) | targets at each drive group's ends and in the overlaps of adjacent groups | locked in 2.16 to 2.54 us |
| `band_step_sweep_slowest`, `band_step_sweep_fastest` | 32 targets at each end of the bands in use, across one acquire band step | every lock code within 8 to 56; worst lock 2.52 us |
| `band_fail`, `trim_fail` | a target beyond the fastest band; a gain the trim cannot reach | band_fail set and stopped; trim_fail set, locked at ptrim 31 in 2.88 us |
| `band0_slow_side` | a target at code 60 of band 0 (code 27.00 of band 1): a search that ends at band 0 checks its slow side first | check from band 0, trim on band 1, locked in 2.36 us at code 26.98 |
| `reset_start_ss_cold_n16` to `_n24` | cold starts with every register at its reset value on the `dco` bench's tables at ss, 0.665 V, -40 C; at N = 18 the reset MATCH field prefers band 51, which cannot reach the target | every N locked in 2.18 to 2.76 us; at N = 18 checked from band 51 and trimmed on band 65 |
| `trim_gain_0.10`, `trim_gain_0.45` | untrimmed K_dn of 0.10 and 0.45 against 0.21 | trimmed K_dn 0.197 and 0.190 |
| `acquire_step_worth_slower`, `acquire_step_worth_faster` | an acquire band step inside a group moves the integral by BAND_LSB (28 here), down on a step to a slower band and up on a step to a faster one | band 93 to 94, integral 62 to 34; band 93 to 92, integral 2.75 to 30.75 |
| `group_end_step_slower_01`, `_12`, `_23`, `group_end_step_faster_01`, `_12`, `_23` | an acquire band step across each group end, both ways, lands on the GROUP_ENTRY or GROUP_ENTRY_FAST code and moves the integral by that crossing's GROUP_WORTH or GROUP_WORTH_FAST field | slower: bands 63 to 86, 127 to 150, 191 to 214, integral 62 to 32 (worth 30); faster: bands 64 to 31, 128 to 95, 192 to 159, integral 2.75 to 49.75 (worth 47) |
| `acquire_rail_gives_up_entry_off`, `_entry_off_relock`, `_no_band` | a target 3 units past the fast rail: acquire takes its one band step, then gives up on the rail after one dwell (24 cycles), once with auto-relock; a rail with no band step at all | band 64 to 32, band_fail and stop after 259 cycles, 24 of them on the rail; under auto-relock locked 1011 cycles after the restart; with no band step, stop after 126 cycles, 24 on the rail |
| `entry_resets` | the reset values of the entry, worth, BAND_LSB, MATCH and ACQUIRE registers | GROUP_ENTRY 0x80A0B, GROUP_ENTRY_FAST 0x353131, GROUP_WORTH 0x2F2034, GROUP_WORTH_FAST 0x172F1C, BAND_LSB 0x23, MATCH_SLOW_0 to _2 0x70909, 0x60809, 0x50808, MATCH_FAST_0 to _2 0x360032, 0x373433, 0x393535, ACQUIRE 0x1001 |
| `long_lock_0.0` to `long_lock_0.5`, `long_lock_noise` | lock held over 10000 cycles at lock codes off the unit grid, and 50000 cycles with the budgeted noise | worst error 4.47 ps with noise; no slew recovery |
| `phase_steps` | reference phase steps in track | settled within 12 cycles |
| `frequency_step`, `frequency_step_within_reach` | a step of 1.92 % against the integral's reach of 0.96 %, with the band held by its override so that no band step takes it up, and one of 0.48 % | lol after 270 cycles; recovery after 205 cycles, within 20 ps after 235, the flag low for 433 cycles and set again after 638, the longest flagged run above 20 ps 202 cycles |
| `frequency_step_flag_0`, `_96`, `_192` | the 1.92 % step 0, 96 and 192 cycles into a lock window, the band held: the flag clears on the running sign count, not at a window end | flag cleared after 206, 212 and 212 cycles; longest flagged run above 20 ps 204, 210 and 210 cycles; lol after 270, 276 and 276 |
| `lol_sticky` | lol stays set over an automatic relock until a write of one to its STATUS bit | lol 271 cycles after a 1.92 % step with the band held; the band freed once the restart trims, relock 1343 cycles later with lol kept; kept on a write of zero, cleared on a write of one; lol again 269 cycles after the step back |
| `lock_flag_truth` | the flag against true lock | true lock at 2.25 us (phase alone 2.16 us), flag at 4.81 us, worst error while flagged 3.00 ps |
| `track_gain_lock_ki3`, `track_gain_lock_ki4` | lock is judged only at a track gain of 4 or more | true lock at 2.28 us in both; at KI 3 no flag in 3000 cycles; at KI 4 the flag is set for 2151 of 3000 cycles from cycle 849; no flagged run above 20 ps |
| `move_bound` | the lock rule's integral-move bound scales with the track gain (128 steps at KI = 10) | a wide swing of 229 steps sets no flag; a narrow swing of 64 steps is flagged for 1287 cycles |
| `ratio_write_*` (9 cases) | a new NDIV written in IDLE, SEARCH, CHECK, TRIM, ACQUIRE, TRACK, TRACK under auto-relock, hold and STOP, and an M outside 8 to 12 | every refused M answered with pslverr; `m` changes once, under div_rst; the lock flag clear 0 cycles after the write; a restart only under auto-relock |
| `hold`, `hold_step` | hold freezes the integral; a 0.48 % step taken in hold, then run | `hold` passed; in `hold_step` the flag cleared after 206 cycles in hold, acquire's gain came 1 cycle after run and the flag again after 434 cycles, with no flagged run above 20 ps after run |
| `reset_mid_search`, `bypass_track` | a reset in search; a bypass start with a 5-unit preset error | passed; locked in 0.16 us |
| `gain_trim_converges_tt`, `_ss`, `_ff` | the gain trim at the reset target, from the start-up code and from three codes either side of where it settles: both ends within one step, or within 15 % of gain | tt 11 to 11, from 8 to 11 and from 14 to 11; ss 8 to 14, from 11 to 14 and from 17 to 16; ff 13 to 6, from 3 to 7 and from 9 to 6; every step a whole number of windows after the lock flag |
| `gain_trim_keeps_lock_tt`, `_ss`, `_ff` | a trim from code 31 keeps lock and lol clear through every step, and no step changes `ptrim` on a rising reference edge in track | 20, 12 and 22 steps, the flag set throughout |
| `gain_trim_end_tt_top`, `_ss_top`, `_ff_top`, `_ff_bottom` | a target past an end of the code range sets at_end and holds the end code | each reached its end code; at_end seen; in the run of commit 2d82d1b the last window at ss read settled at a mean agreement of 15/256, the edge of the dead band (listed miss) |
| `gain_trim_quiet_tt`, `_ss`, `_ff` | with no noise the windows' halves agree and the trim steps nothing | quiet over four windows at mean agreements of 128, 213 and -51 in 1/256 |
| `gain_trim_hold`, `gain_trim_restart`, `gain_trim_bypass_override` | hold freezes the window and the code; a start reloads the start-up code and clears the trim; calibration bypass with the ptrim override keeps it off | window frozen at 342 pairs and decided 683 cycles after run as the frozen count says; `ptrim` back to the start-up code on the start edge; `ptrim` kept over 4096 cycles with the override |

Each rule of the logic has a case that guards it and a planted slip, a patch that breaks that rule
on a copy; the table of slips and the cases that catch them is in the README's section "Logic tests
and their planted slips".

The slew bound is judged every cycle on the running net sign count of the last 225 to 256 cycles;
a count of 208 clears the lock flag and sends track or TRACK_STEP to REACQUIRE. It sits between what
lock, drift and slewing give: the largest net sign count over any 256 cycles in lock is 52 without
noise and 90 with the budgeted noise (116 with twice that), a drift ramp across whole integral codes
reached 163 and 171 with the corner's estimated noise and 188 without it, in design runs of the
logic around the per-cycle plant in the logic bench's set-up, while a frequency error beyond the
integral's reach gives 256. The bound was 160 until the drift ramps showed runs of equal signs at
whole codes (design failures list).

## Drift tracking

The ring's drift lines are transistor runs on the band nearest 5 GHz at integral code 32: the `dco`
bench prints them at each of its points (`drift_supply_low_units`, `drift_supply_high_units`,
`drift_temp_range_units`, `drift_unit_fs`), the `model` bench measures its own for its ramp, and
the committed case tables hold those of `signoff sim` design runs of the design bench
`drift_tables` at each corner (`coctick.drift_tables`, on each table's trim band):

| corner | band | unit | 5 % supply down, up | -40 C to 105 C |
|---|---|---|---|---|
| tt | 98 | 43.30 fs | +523.5, -418.3 units | +410.2 units (188.25 to 206.01 ps, through 199.35 ps at 25 C) |
| ss | 28 | 58.50 fs | +426.3, -345.1 units | +195.4 units |
| ff | 179 | 30.91 fs | +631.5, -502.2 units | +757.8 units |

At the dco bench's tt points (design run) the same lines read +602.8, -474.3 and +474.9 units on
band 107 at -40 C and +450.1, -367.1 and +379.2 units on band 94 at 105 C. A ramp takes the supply
5 % into the specification's range from the corner's own and the temperature from one end to the
other, in the direction that adds to the supply's move: 933.7, 540.4 and 1389.3 units at tt, ss and
ff, at a quarter of the track gain's 1/1024 unit a cycle (3.8, 2.2 and 5.7 million cycles).

| run | tt | ss | ff |
|---|---|---|---|
| model, whole ramp, committed tables (`python3 -m coctick.drift_model`, design run) | 24 band steps, no lol, flag never clear, worst 9.22 ps, 191.7 ppm, net 161 | 20 steps, no lol, flag never clear, 11.47 ps, 234.6 ppm, net 132 | 31 steps, no lol, flag clear 772 cycles on two step misses through band 151, 18.28 ps, 297.4 ppm, net 180 |
| model bench, whole ramp, its own fits and drift lines (CI run of commit 2d82d1b) | 24 steps, no lol, flag never clear, 10.07 ps, 196.0 ppm, net 131 | 20 steps, no lol, flag never clear, 11.47 ps, 234.6 ppm, net 132 | 31 steps, no lol, flag clear 772 cycles, 18.28 ps, 297.4 ppm, net 180 |
| logic bench `drift_ramp`, first 60 units, estimated noise (CI run of commit 2d82d1b) | 2 steps, no lol, flag never clear, 5.24 ps, 108.6 ppm | 2 steps, 7.90 ps, 121.0 ppm | 2 steps, 3.88 ps, 79.7 ppm |
| logic bench `drift_ramp_whole` by `make drift`, whole ramp, estimated noise (design run of the work tree, 1467, 849 and 2169 s) | 24 steps, no lol, flag never clear, 6.37 ps, 167.7 ppm, last learnt 35.19 units | 20 steps, no lol, flag never clear, 8.81 ps, 150.0 ppm | 31 steps, no lol, flag never clear, 6.00 ps, 156.5 ppm |

The model runs the logic's track rules as equations (coctick/drift_model.py, its constants read from
the RTL) over the corner's measured pulse curves and the bands' own measured lines where the tables
hold them, with no noise; the logic bench runs the RTL around the per-cycle plant, whose bands follow
their groups' fits. The 16-cycle frequency error passes 100 ppm for a few windows at each band step,
while acquire's first gain swings the integral by a unit a cycle; the phase error stays within
20 ps. Band 151 of the ff tables has a measured line 7.6 units off its group's fit, so the first
steps into and out of it missed by 8.5 units; the learnt worth serves any repeat.

Other drift cases of the logic bench (design run of the work tree):

| case | what it checks | result |
|---|---|---|
| `supply_step_tt`, `_ss`, `_ff` | a 1 % supply step during lock | no lol; the flag clear for 605, 551 and 640 cycles, 2, 2 and 4 band steps, within 20 ps after 416, 367 and 452 cycles |
| `drift_beyond_bands` | a drift that leaves the slowest band | lol after 10491 cycles; a start once the drift returned locked with lol and band_fail clear |
| `track_step_learnt` | BAND_LSB written 20 against a true worth of 34.92 | the first step missed by 15.75 units and cleared the flag with 12 cycles above 20 ps flagged; learnt 34.88; the repeat step travelled 2.0 units with the flag kept and 4.8 ps |
| `group_preference_tt`, `_ss`, `_ff` | targets at codes 0, 1, 62 and 63 of groups 1 and 2 | every lock code within 8 to 56; at tt a result at band 128 stayed, for want of a match |

The gating bench (transistors, design runs, `signoff sim` at each corner) ran four compares a corner:
no false edge and no wrong sign at tt, ss and ff, 1.9, 1.9 and 2.5 ngspice CPU minutes. With the
PFD's enable latch defeated in a copy (`tests/faults/pfd_enable_unlatched.patch`) it read 6 false
edges and 2 wrong signs at tt.

## The logic flow

The `flow` bench takes `coctick_ctrl` through the kit's stock OpenROAD flow on asap7
(`flow/config.mk`): synthesis at the slow library (`CORNER = WC`), placement, clock trees and
routing repaired at the slow and fast libraries (`CORNERS = slow fast`, a hold margin of 20 ps),
with the constraints of `flow/coctick_ctrl.sdc`. That file holds the 5 % derate, ref_clk at
4000 ps and div_clk at 920 ps, the fastest divider output over every corner (16 periods of the
dco bench's highest fmax, 17.35 GHz at ff and -40 C, CI run of commit 26f8b11). The bench then
loads the routed block with its extracted parasitics in a fresh openroad session for each
library, so that no corner's clock latency leaks into another's, and reads the worst setup and
hold slack of each. It counts the detailed router's DRC markers, cross-checked with the router's
last count, and the nets that `check_antennas` flags on the final block. Power is an estimate at
the typical library with both clocks at 250 MHz, as in lock, and the tool's default switching
activity. The flow's `make lvs` fails as installed, so no LVS of the routed logic is run, and no
other layout check is run on it.

| figure | slow library | fast library |
|---|---|---|
| worst setup slack | 24.9 ps (`early` to the gain trim's code, half a ref_clk cycle) | 387.0 ps |
| worst hold slack | 63.8 ps | 19.9 ps |
| DRC markers, antenna violations | 0, 0 | |
| standard-cell area, utilisation | 1190 um^2, 45 % | |
| power, typical library (estimate) | 1.78 mW | |

These come from the clean-clone CI run of commit 2d82d1b (routed logic), where the flow took 1271 s
on 2 threads beside the other benches. The drift tracking logic (the learnt worths, the crossing
worths, the MATCH registers and the track band step) took the cells from 803 to 1190 um^2 and the
power estimate from 0.884 to 1.78 mW (CI run of commit 58806d5 before it). Its worst setup path is
now `early`, timed from the falling ref_clk edge, through the slew detector and the sequencer's
step decision to the gain trim's code register, within half a ref_clk cycle; the `div_en` decode,
the worst path before this change at 47.5 ps, now has 87.2 ps, the div_clk path to `div_en`.

The setup figure can fail: timed against a copy of the constraints with div_clk at 700 ps in place
of 920 ps, the same routed block read -172.5 ps of setup slack at the slow library (one design run
of the bench's report step on the routed block of the `signoff sim` run). The hold figure fails
with the `flow_one_corner` fault below. No run has shown the violations figure above zero; its
parsing is tested on known reports only.

Every clock crossing is stated in the constraints. The two clocks are declared asynchronous
with `-allow_paths`, so that each path between them stays timed until an exception names it: the
Gray-coded divider count is held to a 460 ps data-path bound, half a div_clk period; the
divider flag's synchroniser, `div_rst`'s recovery and removal at the div_clk flops, and the
compare settings (which change only while `div_rst` holds the divider) are false paths.
`early` is timed from the falling ref_clk edge, and `ref_en` and `div_en` carry output delays of
60 ps before and -30 ps after their own clock's rising edge, where the PFD's latches close.

## Static phase under mismatch

The `spe` bench holds the static phase error under threshold mismatch (15 mV sigma on a minimum
device, one fin at minimum length, scaled with the root of the device's area) over 32 named seeds at
tt. It draws every device of the reference path (refbuf), the PFD, the sampler (bbpd) and the whole
divider edge path (div2 and divm) with `delvtrand` for each seed, loads ref_clk and div_clk with the
one clock load model (see The loop model), and finds each seed's lock point in three parts:

- **Divider path.** Two decks hold every seed's div2 and divm side by side, each with a
  mismatch-free copy, on one ring-like 5 GHz clock at N = 20. A copy's part is its div_clk edge
  less its deck's mismatch-free copy's.
- **Flip.** The sweep decks, side by side and each with a mismatch-free copy, drive ref_clk through
  refbuf and div_clk through the divider's own output stage with the seed's offsets, its input
  ramped as the divider decks measure sd. Each copy's flip is where `early` flips, taken at its own
  detector inputs, and the decks also read where the UP and DN windows balance.
- **Reference path.** Each copy's delay from the reference source to ref_clk.

The loop holds div_clk at the flip after ref_clk, so a seed's lock point is its flip plus its
reference path's change less its divider path's change, referred to the mismatch-free copy's
detector inputs. `offset_3sigma_ps` (the `static_phase` row) is |mean| + 3 sigma of the 32 lock
points.

The `spe` bench's figures at tt (transistors, CI run):

| figure | value |
|---|---|
| `offset_3sigma_ps` (static_phase, at most 6 ps) | 4.870 ps |
| lock points: mean, sigma, worst seed | -0.492 ps, 1.459 ps, 2.848 ps |
| flip at the detector inputs: mean, sigma | -0.801 ps, 1.042 ps |
| reference path part: mean, sigma | -0.002 ps, 0.197 ps |
| divider path part: mean, sigma | +0.310 ps, 1.017 ps |
| window balance: \|mean\| + 3 sigma (`window_3sigma_ps`); mean, sigma | 5.736 ps; +0.052 ps, 1.895 ps |
| mismatch-free lock point, the fits' PFD zero, gap (`lock_point_gap_ps`) | -0.400 ps, -0.645 ps, +0.245 ps |

The divider path's share (sigma 1.02 ps) is as large as the PFD and sampler's flip (1.04 ps). In the
CI run of commit cfe6f4f the bench drew only the divider's output stage under mismatch and read
3.867 ps.

Beside the seeds the bench runs the fits' own sampler sweep, the deck whose PFD zero the `model` and
`loop` benches fit, at the same corner, and prints the mismatch-free copy's lock point beside that
zero: the gap is +0.245 ps at tt in the CI run. The bench flags a gap above 1 ps in its log and in
`lock_point_gap_flagged`; this one is not flagged.

The row holds tt only. Design runs of the same bench at ss and ff (transistors, one run each) read
`offset_3sigma_ps` 6.99 ps at ss (mean -0.889 ps, sigma 2.034 ps) and 3.56 ps at ff. No row judges
them, and at ss the static phase error is above the specification's 6 ps.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; its first lines say that it is
a deliberate test bug.

| fault | slip | caught by | runs |
|---|---|---|---|
| `lol_reset` | the loss-of-lock flag left out of the reset branch | `logic_reset` (logic bench) | every CI run; caught in the CI run and the release run |
| `prop_up_plate` | the UP unit's plate capacitor entered as 0.115 fF a weight in place of 1.15 fF | `bandwidth` (model bench) | with `--release` only; in the release run the catch could not count, as the row misses without it (listed) |
| `pfd_div_buffer` | the pull-down of the PFD's divider clock inverter entered with one fin in place of two | `static_phase` (spe bench) | with `--release` only; caught in the release run |
| `flow_one_corner` | the flow given the slow library corner alone, so that it repairs hold there only | `flow_hold` (flow bench) | with `--release` only; caught in the release run |

The release run (`signoff run signoff/coctick.toml --release` on the clean clone of commit 58806d5,
after its CI run) planted all four. `lol_reset`, `pfd_div_buffer` and `flow_one_corner` were caught.
For `prop_up_plate` signoff counted no catch, because the bandwidth row misses without the patch
too, and it asks for the fault to stand in the list of open items until the row is met. With the
patch the model bench stopped at tt, where the background gain trim did not settle with the
estimated noise at N = 20, and at ss, where the pulse correction no longer grew with width; at ff
the bandwidth read 20.25 MHz, and 15.80 MHz over every trim start.

The trim holds DN, so it cannot see a weak UP side. Each catch of `prop_up_plate` reruns the model
bench at three corners, about 20 minutes on 8 cores with nothing else running, so the fault runs
with `--release` only, and signoff's own check of it has not run. One design run of the patch at tt
gave a bandwidth of 5.31 MHz and a peaking of 2.18 dB against limits of 6 MHz and 2 dB (model on
transistor fits), its bandwidth taken small-signal, not from the loop as it runs as the row takes
it. The bandwidth row misses at every corner without the patch, so a catch by that row shows
nothing until the row is met.

With the `pfd_div_buffer` patch on a copy, the spe bench at tt reads `offset_3sigma_ps` 9.11 ps, its
flip part's mean -4.82 ps (transistors, one design run with the whole divider edge path under
mismatch), against 4.87 ps without it (CI run) and the specification's 6 ps. Each catch reruns the
spe bench, about 12 CPU minutes, so it also runs with `--release` only.

With the `flow_one_corner` change in a scratch copy of the flow settings, the routed block's worst
hold slack at the fast library read -9.4 ps and its worst setup slack at the slow library 52.0 ps
(routed logic, one design run on 2 threads), against 18.4 ps and 47.5 ps with both corners; the
release run's catch read the same -9.4 ps on 4 threads. Each
catch reruns the whole flow, about 10 minutes after every other bench has ended, so it also runs
with `--release` only.

A slip in a scratch copy of the loop bench, starting the unstimulated hold run at the fitted code
instead of the loop's own lock code, drifts -0.894 ps a compare on the tt tables of the CI run of
commit cfe6f4f and fails `hold_drift` (transistors, one design run).

## Doubled wire loads

`make wire2x` runs every row bench with `wscale = 2` at every corner of its rows
(`coctick/wire2x.py`) and tables each row's margin as drawn and with wires doubled; `WIRE2X_DRAWN`
names the sign-off run whose `values.csv` gives the values as drawn. The table below comes from one
such run outside CI on the circuits of commit 1fab08a, against the values of the clean-clone CI run
of that commit (the same values as the CI run of cfe6f4f); its `dco` points at tt and ff ran with a
pulse-sweep margin of 0.05 of a period and without the wrapped-phase plan, neither of which a row
reads. Margin is the distance inside the limit, positive when met, at the worst point (transistors;
the model rows are the model on transistor fits):

| row | limit | value, wires as drawn | value, wires doubled | margin as drawn | margin doubled | margin moved | status |
|---|---|---|---|---|---|---|---|
| tr_judged | >= 4 cycles | 5 (tt 25 C) | 5 (tt 25 C) | +1 | +1 | +0 | met with wires doubled |
| hold_drift | -0.3 to 0.3 ps | -0.2835 (ss 105 C) | -0.386 (ss 105 C) | +0.01653 | -0.08595 | -0.1025 | missed with wires doubled |
| phase_step_can_fail | >= 20 % | 44.33 (ss 105 C) | 43.85 (tt 25 C) | +24.33 | +23.85 | -0.4807 | met with wires doubled |
| int_step_can_fail | >= 20 % | 7.441 (tt 25 C) | 27.88 (tt 25 C) | -12.56 | +7.877 | +20.44 | met with wires doubled |
| ki_register | >= 0 gains | 0 (ss 105 C) | missing | +0 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| range_low | <= 4 GHz | 3.219 (ff -40 C) | 3.166 (ff -40 C) | +0.7812 | +0.834 | +0.05278 | met with wires doubled |
| range_high | >= 6 GHz | 6.827 (ss 105 C) | 6.687 (ss 105 C) | +0.8275 | +0.6865 | -0.1409 | met with wires doubled |
| band_overlap | >= 20 % | 31.49 (ss 105 C) | 16.32 (ff 105 C) | +11.49 | -3.677 | -15.17 | missed with wires doubled |
| int_unit | <= 0.05 % | 0.04053 (ss -40 C) | 0.03696 (ss -40 C) | +0.009468 | +0.01304 | +0.003571 | met with wires doubled |
| div_fastest | <= 0 edges | 0 (tt -40 C) | 0 (tt -40 C) | +0 | +0 | +0 | met with wires doubled |
| bandwidth | 6 to 14 MHz | 20.3 (ff -40 C) | missing | -6.3 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| peaking | <= 2 dB | 1.177 (ss 105 C) | missing | +0.8227 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| jitter | <= 4 ps | 1.117 (ss 105 C) | missing | +2.883 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| jitter_stretch (stretch) | <= 3 ps | 1.117 (ss 105 C) | missing | +1.883 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| lock_time | <= 3 us | 2.44 (ss 105 C) | missing | +0.56 | missing | missing | not run to a value: the model bench failed with doubled wires at tt and ff (below) |
| lock_phase_typ | <= 20 ps | 4.142 (tt 25 C) | 3.196 (tt 25 C) | +15.86 | +16.8 | +0.9462 | met with wires doubled |
| lock_freq_typ | <= 100 ppm | 33.87 (tt 25 C) | 3.167 (tt 25 C) | +66.13 | +96.83 | +30.7 | met with wires doubled |
| lock_phase | <= 20 ps | 4.619 (ss 105 C) | 4.752 (ss 105 C) | +15.38 | +15.25 | -0.133 | met with wires doubled |
| lock_freq | <= 100 ppm | 33.87 (tt 25 C) | 89.72 (ss 105 C) | +66.13 | +10.28 | -55.85 | met with wires doubled |
| tr_count | <= 0 cycles | 0 (tt 25 C) | 0 (tt 25 C) | +0 | +0 | +0 | met with wires doubled |
| tr_sign | <= 0 cycles | 0 (tt 25 C) | 0 (tt 25 C) | +0 | +0 | +0 | met with wires doubled |
| ref_spur | <= -35 dBc | -48.87 (tt 25 C) | -57.78 (tt 25 C) | +13.87 | +22.78 | +8.908 | met with wires doubled |
| power | <= 20 mW | 1.771 (tt 25 C) | 1.783 (tt 25 C) | +18.23 | +18.22 | -0.01139 | met with wires doubled |
| model_phase_step | <= 20 % | 4.652 (ff -40 C) | 4.435 (ff -40 C) | +15.35 | +15.57 | +0.2172 | met with wires doubled |
| model_int_step | <= 20 % | 33.91 (ss 105 C) | 43.28 (tt 25 C) | -13.91 | -23.28 | -9.373 | missed with wires doubled |
| static_phase | <= 6 ps | 3.867 (tt 25 C) | 5.218 (tt 25 C) | +2.133 | +0.7816 | -1.351 | met with wires doubled |
| range_high_wire2x (stretch) | >= 6 GHz | 6.827 (ss 105 C) | 6.687 (ss 105 C) | +0.8275 | +0.6865 | -0.1409 | met with wires doubled |
| range_low_wire2x (stretch) | <= 4 GHz | 1.188 (ss 105 C) | 1.164 (ss 105 C) | +2.812 | +2.836 | +0.02412 | met with wires doubled |
| band_overlap_wire2x (stretch) | >= 20 % | 31.49 (ss 105 C) | 18.92 (ss 105 C) | +11.49 | -1.082 | -12.58 | missed with wires doubled |

Not met or not run with doubled wires:
- The `model` bench fails at tt and ff, so the model rows hold only ss (bandwidth 5.71 MHz,
  peaking 0.91 dB, jitter 1.13 ps, lock time 2.50 us, `ki_register` margin 1). At tt the logic's
  cold start chooses band 139 for N = 16, whose own measured line needs integral code -7.9; at ff
  the block-noise divider deck's time step collapses at its 2 ps step.
- band_overlap reads 16.3 % at ff, 105 C and 18.9 % at ss, 105 C (`overlap-wire2x` in
  `signoff/pending`).
- hold_drift reads -0.386 ps a compare at ss, over its 0.3 ps, and model_int_step 43.3 % at tt
  (5.7 % at ss and ff); lock_freq reads 89.7 ppm at ss, inside 100 ppm (with the settling run then
  tracking at KI = 2; the doubled-wire table has not been run since).

## Crossings

Each block's design bench ran once, outside CI, at four crossings of process, temperature, supply
and passives (`signoff sim` with `--corner` and `--at`, transistors): A is ss at -40 C; B is ff at
105 C and 0.665 V; C is ss with cscale = rscale = 0.8; D is ff with cscale = rscale = 1.2. Every
block works at every crossing. tt figures are given for comparison where they were run.

| bench, figures | A | B | C | D |
|---|---|---|---|---|
| refbuf_check: delay, edge (ps), power (uW); tt 17.7, 9.6 | 21.6, 12.8, 1.25 | 16.4, 8.1, 1.10 | 21.3, 12.2, 0.99 | 14.9, 7.5, 1.67 |
| pfd_check: reset overlap (ps), every flag 1 | 52.6 | 39.7 | 53.6 | 33.7 |
| pfd_check: width error range (ps) | -0.09 to 0.32 | -0.29 to 0.36 | -0.16 to 0.43 | -0.21 to 0.19 |
| bbpd_check: clock to early (ps), offset -0.01 ps and every flag 1 | 59.6 | 38.3 | 54.1 | 36.3 |
| outbuf_check: duty at 4, 5, 6 GHz (%), edge (ps) | 50.5, 50.6, 50.8, 32.4 | 50.3, 50.4, 50.5, 17.2 | 50.2, 50.2, 50.2, 28.0 | 50.8, 51.0, 51.2, 17.7 |
| div_check: errors, delay (ps) | 0, 93.6 | 0, 67.8 | 0, 92.7 | 0, 58.6 |
| dco_check: frequency at band 96 (GHz), power (mW); tt 5.10 | 3.41, 1.07 | 6.30, 1.62 | 4.12, 0.98 | 6.51, 2.56 |

`outbuf_check` starts from zero volts, which it needs for an operating point at ss, -40 C, and
`dco_check` counts ring rises over 4.6 ns, long enough for the slow ring at ss; the outbuf figure at
A and the dco_check figures at A and C come from copies of the decks with those two settings. The
`div_check` figures are of a divider output stage of 1 and 3 fins; the drawn stage adds one fin
pair of load to the count loop's `sd` node, which the `dco` bench's divider cases cover at every
corner in CI.

The `dco` bench's cold starts with the reset values (see The DCO) ran at the same crossings, A by
`signoff sim signoff/coctick.toml dco --corner ss --at temp=-40` and B to D by the three
`signoff sim` commands of `make crossings`, side by side, each at the points that the bench's temperature rows give (design runs on the work tree
of the reset-value start change, RTL around a plant on each point's own transistor runs). Every
start locked with no band_fail or trim_fail; A is also a CI point of rows `reset_start_misses` and
`reset_start_lock`.

| crossing | lock time at N = 16, 18, 20, 22, 24 (us) | band at N = 16 to 24 | check cycles |
|---|---|---|---|
| A: ss, 0.665 V, -40 C | 2.444, 2.760, 2.296, 2.180, 2.468 | 77, 65, 35, 24, 16 | 134, 204, 134, 68, 134 |
| B: ff, 0.665 V, 105 C | 2.068, 2.224, 2.076, 2.328, 2.264 | 170, 152, 137, 116, 103 | 68, 134, 68, 134, 134 |
| C: ss, passives 0.8, -40 C | 2.468, 2.280, 2.304, 2.332, 2.288 | 112, 95, 81, 70, 46 | 134 at every N |
| C: ss, passives 0.8, 105 C | 2.300, 2.332, 2.232, 2.308, 2.332 | 100, 84, 71, 49, 37 | 134, 134, 68, 134, 134 |
| D: ff, passives 1.2, -40 C | 2.112, 2.344, 2.036, 2.172, 2.268 | 173, 157, 143, 132, 106 | 68, 134, 68, 68, 134 |
| D: ff, passives 1.2, 105 C | 2.328, 2.308, 2.180, 2.292, 2.288 | 158, 143, 131, 105, 94 | 134, 134, 68, 134, 134 |

At A, N = 18 is the start whose preferred band 51 read slow at code 8 and returned to band 65 (204
check cycles: the confirmation and two slow-side compares).

## Simulator speed

The times below were read on this project's 8-core machine, one ngspice thread a run. They set the
form of the loop check and of CI. Every bench prints `ngspice_runs` and `ngspice_cpu_min`, the CPU
time of the ngspice runs it made itself; no bench reads another bench's runs.

The CI budget allows 300 ngspice CPU minutes. Every ngspice run first takes one of a machine-wide set
of slots, one a core (`COCTICK_NGSPICE_SLOTS` sets another count), and its own time-out starts once it
has one: without the cap about 37 runs shared the 8 cores and the same deck's CPU time grew by up to
40 %, and the CI run of commit f08b9f6 took 2597 s and 302.3 CPU minutes. With the cap, the CI run of
commit bfa61c5 took 2558 s, the CI run of commit 26f8b11 2425 s and the CI run of commit 58806d5,
which adds the flow bench, 2708 s:

| bench | points | ngspice CPU time, run of 58806d5 (min) | run of 26f8b11 (min) | run of bfa61c5 (min) |
|---|---|---|---|---|
| `dco` | tt -40 C, tt 105 C, ss -40 C, ss 105 C, ff -40 C, ff 105 C | 12.7, 12.9, 12.6, 13.0, 14.5, 14.0 | 12.2, 13.8, 12.5, 13.3, 15.8, 15.0 | 15.6, 16.4, 16.2, 15.4, 17.8, 18.0 |
| `dco` | ss 105 C, wires doubled (scan and table) | 3.8 | 3.7 | 3.9 |
| `model` | tt, ss, ff | 11.9, 11.1, 13.9 | 12.1, 11.5, 13.1 | 14.4, 13.9, 15.1 |
| `loop` | tt, ss, ff | 44.6, 36.1, 53.1 | 38.8, 33.3, 46.8 | 41.4, 32.3, 47.4 |
| `spe` | tt | 11.6 | 10.4 | 12.1 |
| all | | 266.1 | 252.3 | 280.0 |

The clean-clone CI run of commit c9a1e60 took 2589 s and 224.2 ngspice CPU minutes: `dco` 11.8,
11.0, 11.5, 10.8, 12.5, 12.2 and 3.2 (wires doubled) at tt, ss and ff at -40 C and 105 C, `model`
10.6, 9.9, 11.8, `loop` 32.8, 28.4, 42.9, `spe` 8.7 and `gating` 1.9, 1.8, 2.4 at tt, ss and ff. Its
decks are those of the run of commit 2d82d1b; the `dco` bench's cold starts run in Icarus and add no
ngspice time. The flow ran on 2 threads for 1539 s.

The clean-clone CI run of commit 2d82d1b, which adds the drift lines to the `dco` and `model`
benches and the `gating` bench, took 2689 s and 262.2 ngspice CPU minutes: `dco` 14.0, 14.2, 13.5,
13.7, 15.1, 15.2 and 3.3 (wires doubled), `model` 13.2, 11.8, 13.4, `loop` 38.7, 32.3, 47.2, `spe`
10.0 and `gating` 2.1, 2.0, 2.6 at tt, ss and ff. The flow ran on 2 threads for 1271 s. The run
before it, of commit 0edfac9, took 302.7 minutes with the flow on 4 threads and a third logic bench
lane beside the benches (`loop` 49.8, 40.6, 60.3 on the same decks).

In the run of 58806d5 the flow bench ran its 4 threads for 899 s beside the `loop` benches, whose
unchanged decks took 15 CPU minutes more than in the run of 26f8b11; the flow's own CPU time is not
ngspice time and is not counted in the table.

The run of 26f8b11 added the `ptrim` step to one pulse deck of each `dco` point (18 to 28 s of CPU a
point at tt in a design run) and a settling run about 1.5 times as long as before, yet used less CPU
in all: the same decks ran faster than in the run of bfa61c5, about the 10 % by which runs vary.

The same deck's CPU time still varies between runs on this machine by about 10 % (the `dco` bench's
first scan deck at tt, -40 C took 19 to 26 s of CPU in four CI runs).
signoff runs eight benches at a time in the order of the specification's rows, so the `loop` benches
start once the `dco` points end; the `loop` bench at ff ends last. CI is CPU-bound, so a machine
with fewer cores takes about the run's ngspice CPU minutes over its cores.

| run | simulated | ngspice CPU time at tt in the CI run | rate |
|---|---|---|---|
| `loop` fits at N = 20: groups, divider, sampler with its centring deck, trim band, pulse curve | 12 decks | 268 s | |
| settling run: behavioural DCO and dividers, transistor refbuf, pfd and bbpd, logic co-simulated | to 30 cycles after TRACK begins: 143 cycles at tt, about 570 ns (90 cycles, 370 ns at KI = 2) | 407 s in the run of 26f8b11 (313 s at KI = 2) | |
| all-transistor pre-run, to the first divider edge | 6.55 ns | 142 s | 2.8 ns a minute |
| all-transistor hold runs, three side by side | 26.5 ns each | 678 to 691 s | 2.3 ns a minute |

Each hold run's length is set by its figures: the release on reference edge 1 (brought forward to
2 ns), the first divider edge about 4.3 ns later, and six compares, the least that judges five
compares after the integral step acts; the phase and integral scores need four or more.

The time-step setting of the loop runs and of the fits that feed them comes from a comparison on
the all-transistor deck at tt over 6 ns, ring free-running, band 128, integral 32, ptrim 16 (design
runs; wall times are noisy because the machine was loaded, the iteration counts are not):

| setting | wall | steps accepted, rejected | iterations | ring period against a 1 ps step |
|---|---|---|---|---|
| 1 ps, abstol 1e-13, chgtol 1e-18 | 236 s | 6323, 281 | 19984 | reference |
| 2 ps, abstol 1e-13, chgtol 1e-18 | 169 s | 3562, 548 | 12918 | +164 ppm |
| 4 ps, abstol 1e-13, chgtol 1e-18 (chosen) | 155 s | 2770, 919 | 12121 | +405 ppm |
| 4 ps, abstol 1e-13, chgtol 1e-16 | 96 s | 1738, 219 | 7165 | +926 ppm |
| 4 ps, abstol 1e-12, chgtol 1e-15 | 59 s | 1555, 55 | 5777 | +916 ppm |
| 6 ps, abstol 1e-12, chgtol 1e-15 | 102 s | 1102, 75 | 4584 | +2100 ppm |

Looser settings stop the all-transistor run in design runs: chgtol 1e-16 at ff at its first compare
(10.45 ns), and Gear integration with ngspice's default tolerances at ff (8.10 ns). So the loop runs
and the fits that set their codes keep abstol 1e-13 and chgtol 1e-18 (see The loop model for the
group runs). XSPICE devices cut ngspice's time-step tolerance `trtol` from 7 to 1, which makes the
co-simulated runs 2.2 times slower; the loop decks set `xtrtol=7` to keep the analog tolerance.

The DCO bench's settings come from a comparison on the DCO alone at tt (band 94, integral 32,
ptrim 16, idle ring over 3.8 ns; design runs, two to five side by side, so the wall times are
rough):

| setting | wall | ring period against a 1 ps step |
|---|---|---|
| trapezoidal, abstol 1e-13, chgtol 1e-18, 1 ps | 115 s | reference (193.50 ps) |
| trapezoidal, abstol 1e-13, chgtol 1e-18, 4 ps (the loop setting) | 66 s | +578 ppm |
| trapezoidal, default tolerances, 4 ps | 28 s | +1270 ppm |
| trapezoidal, default tolerances, 6 ps (band table) | 28 s | +2960 ppm |
| Gear, default tolerances, 2 ps | 76 s | +1210 ppm |
| Gear, default tolerances, 3 ps | 54 s | +2750 ppm |
| Gear, default tolerances, 4 ps (divider runs) | 30 s | +4830 ppm |
| trapezoidal with xmu = 0.4, loop tolerances, 4 ps | 70 s | -7300 ppm |

An all-transistor settle from 250 ps of phase error needs about 15 cycles to settle and 25 more to
judge, about 160 ns or over an hour a corner, which is more than the 30 minutes a corner that the
specification allows. The two-run form therefore stands: the settling run gives the lock figures,
and the all-transistor hold runs give count, sign, spur, power and the model comparisons.
