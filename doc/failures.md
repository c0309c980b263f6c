# Design failures

Each entry is a failure met while designing coctick: what was seen, why, and what changed.

## Ring did not oscillate
- Symptom: the first DCO netlist gave a flat ring node.
- Cause: stage 1 took its input from a net named `n3` that did not exist; the third node is the port `ring`.
- Fix: stage 1 takes its input from `ring`.

## Drive group 1 too slow, drive steps uneven
- Symptom: group d = 1 ran slower than group 2.
- Cause: one slice's NMOS enable was wired to a net that nothing drove.
- Fix: the slice is enabled from the buffered band7 complement.

## Integral unit under half its design value
- Symptom: the unit measured 0.015 % where 0.035 % was designed.
- Cause: a 1-fin rvt switch could not hold the 2.3 fF plate (about 25 ps time constant against a 100 ps half period).
- Fix: a 4-fin slvt switch.

## Transmission gates too resistive
- Symptom: the proportional array gave half the expected frequency shift.
- Cause: a 1-fin rvt transmission gate measures about 16 kOhm at mid-rail.
- Fix: slvt gates of 2 fins per weight (about 5.4 kOhm per fin pair).

## Band and DN windows too short
- Symptom: the band scan failed with a window holding fewer than 3 rising edges, and the held-DN segment at ss with only 1.
- Cause: measurement windows sized for the fast bands.
- Fix: longer windows and a two-edge minimum.

## Wide d_cosim ports hang Icarus
- Symptom: a d_cosim with a 40-bit output port stalled after the operating point, while 32 bits ran in 0.6 s.
- Cause: ngspice's Icarus shim keeps one 32-bit value per port.
- Fix: every port of the co-simulation wrapper is 32 bits or fewer, so its 95 outputs come as three ports.

## Test-bench reset never fired
- Symptom: divider-domain flops stayed unknown in the logic test.
- Cause: a reset declared with an initial value sets it before time 0, so its negative edge never happens.
- Fix: the reset is declared without a value and driven low in the initial block.

## Behavioural divider lost counts in long runs
- Symptom: after 1 us the behavioural divider edge came 1.94 ns late while the ring phase was exact.
- Cause: the reset clamp used a tanh switch whose tail leaked about ten counts per microsecond.
- Fix: a smoothstep of a clipped ramp, exactly zero once reset is released.

## Behavioural divider glitched when reset returned
- Symptom: a spurious rising edge during a re-asserted reset.
- Cause: as the clamp pulled the count to zero, the output swept through half-counts.
- Fix: the output is forced low before the clamp starts.

## Settling run stopped with "timestep too small"
- Symptom: the closed loop with transistor PFD and sampler stopped at 33 ns, while both PFD outputs fell together; with the sampler replaced by a source it ran.
- Cause: the sampler's cross-coupled arbiter resolving from both inputs at once met ngspice's default charge and current tolerances.
- Fix: the loop decks set `abstol=1e-13 chgtol=1e-18`; the default trap method stays.

## PFD bench stopped at the operating point
- Symptom: "Transient op failed, timestep too small" with nine PFD instances in one deck.
- Cause: the keepers and set-reset latches have no unique DC state, so gmin and source stepping fail.
- Fix: the PFD and sampler benches start with `uic`.

## Sampler bench read early inverted
- Symptom: `early` was 0 with UP leading by 5 ps.
- Cause: a bench error; the DN source started at the UP time less the skew, so a positive skew made DN lead.
- Fix: the DN source starts at the UP time plus the skew.

## upp and dnp widths grew with pulse width
- Symptom: a 0.70 ps width error at 20 ps skew at tt.
- Cause: weak pen-gating NANDs (1-fin PMOS driving about 9 fins) made their output delay depend on the pulse width.
- Fix: the NANDs were upsized to 2/3 and 4/8 fins, which brought the error to 0.30 ps at tt.

## PFD reset loaded UP and DN unequally
- Symptom: the upp and dnp stage added 0.37 ps at zero skew at ss.
- Cause: the reset NAND put up at the top of its stack and dn at the bottom.
- Fix: twin stacks with both input orders in parallel.

## upp and dnp rise delays differed
- Symptom: 0.2 ps between the upp and dnp rise delays at ss.
- Cause (likely, not isolated): the sampler loads up and dn unequally while it decides.
- Fix: internal copies of up and dn feed the keeper, reset and pen gates, and the rise delays matched within 0.001 ps.

## Dividers had no operating point at -40 C
- Symptom: "Transient op failed, timestep too small" with NaN on every node at -40 C whenever rst was high.
- Cause: many divider nodes are defined only by leakage, and Newton does not converge on them.
- Fix: every deck that holds the dividers starts from zero volts with reset held (`uic`).

## divm divided by 2M at ss
- Symptom: with N = 16 at a 12 GHz input, div_clk came every 32 input cycles while q2 was right.
- Cause: the compare also selected the load, a path of four gate levels with a fanout of five that missed setup at a 167 ps q2 period.
- Fix: the load comes from the registered terminal count one cycle later (load value 2), with parallel carry gates, which raised the ss limit from 11 to 16 GHz input.

## Divider bench counted false errors
- Symptom: the bench's loop reported errors where a measure had found no edge and kept its old value.
- Fix: the bench measures exactly the edges that must exist and checks that each edge time increases, so a missing edge voids the run.

## Band table depended on history
- Symptom: band overlap of -16 % and -93 % at the step from band 128 to 129, and an idle shift over ptrim of 1.3 to 18.8 units that changed from run to run.
- Cause: a band capacitor that switched off left its plate floating behind a series capacitor, and the switch to vdd clamped it on every cycle, so the frequency drifted for nanoseconds. Also, the bench measured 60 to 150 ps after a drive-group change, while the weak drive-select enables take about 0.35 ns to settle.
- Fix: a transmission gate between the node and the plate with the capacitor from the plate to ground, so an open switch leaves the stored charge behind it; the bench waits 0.8 ns after a drive-group change.

## Proportional control too slow for short pulses
- Symptom: a constant 6.5 ps advance for every UP or DN pulse pair.
- Cause: each 4-fin input inverter drove about 75 fins of gates, so during a 25 ps pulse the switch controls reached only 0.48 V and both switches of a unit sat half on.
- Fix: a fanout-4 buffer chain and NOR stages sized for their load.

## Proportional array kicks the ring at changeover
- Symptom: with no width difference and both inputs high for 25 to 400 ps, the ring still advanced 2.15 ps per pulse pair at ptrim 14, and twice that at ptrim 28; holding both high gives the idle frequency within 0.005 %.
- Cause: the node-side switches of the UP and DN units change over at the same instant, and while both are part-way open the node briefly loses load. Larger node switches remove the kick but cost 14 to 21 % of fmax.
- Fix (partial): the array joins plates to the node before it removes others (UP NORs with 2/3-strength pull-ups, DN NORs with 2/3-strength pull-downs). This nulls the kick at ptrim codes of bits 1 to 3 only; codes using bit 4 still leave about 3 ps. Still open.

## DCO runs stopped with "timestep too small"
- Symptom: held-step, pulse and divider runs of the DCO bench stopped at 2.5 to 6 ps maximum steps at some corners.
- Fix: the bench reruns a failed point at 3/4 and then 1/2 of the step.

## Series-pair array slowed the ring
- Symptom: the first array with the window formed at the plate switches ran 10 % slower on band 93 at tt.
- Cause: a series pair plus its parallel complement doubled the drain fins on each ring node.
- Fix: node-side devices of one fin a weight.

## Smaller UP plates sped the ring up
- Symptom: halving the UP plate made the ring about 25 % faster on band 93.
- Cause: the idle UP plates are a large share of the node load.
- Fix: a fixed 20 fF pad on each node.

## Short DN pulses advanced the ring
- Symptom: 2 to 5 ps DN pulses advanced the ring, and every window ran one inverter delay long.
- Cause: a transmission gate conducts while either gate is on, and the true and inverted controls came one inverter apart.
- Fix: a pass gate in the inverted path, so both controls cross within 0.7 ps.

## Pass gate wired as source followers
- Symptom: a 0.2 to 0.5 V swing into the inverted driver, found while reading the netlist before any array run.
- Fix: gate and source of the pass gate put the right way round.

## Pulse plan missed the phase-dependent kick
- Symptom: the kick per pulse pair read near zero at every phase.
- Cause: pulses spaced by sixths of a period land on repeats of a three-stage ring's transitions.
- Fix: pulse phases spread over a third of a period.

## PFD reset overlap of 42 to 89 ps
- Cause: two long-channel delay inverters in the reset path.
- Fix: removed; the overlap is now 28.9 ps at ff -40 C and 56.6 ps at ss 105 C, above the 25 ps floor.

## Bands read short after a capacitor carry
- Symptom: after a carry into capacitor bit 4 or 5 a band read its span 20 % short (overlap 18.5 % at ff -40 C) or its unit share 40 % high.
- Cause: the 60 ps settle before the measurement was too short.
- Fix: 0.8 ns settle after such a carry.

## No measured band reached 6.0 GHz at ff -40 C
- Symptom: the dco bench stopped because the fastest table band ran at 5.994 GHz at integral 0.
- Fix: the divider case falls back to the fastest measured band at integral 0.

## Time step collapsed at a PFD compare
- Symptom: "timestep too small" in the all-transistor run at chgtol 1e-15 (tt) and 1e-16 (ff) while upp and dnp were both high, with the first loop's array.
- Fix: the loop runs and the fits that feed them keep abstol 1e-13 and chgtol 1e-18 at a 4 ps step.

## Loop deck ring faster than the fit deck
- Symptom: the ring ran 218 ppm faster in the loop deck than in the DCO fit deck at the same codes.
- Cause: the dividers and output buffer load the ring differently from the fit's inverter.
- Fix: the all-transistor run takes the ring's period from its own pre-run, not from the fit.

## Peaking from the bang-bang integral
- Symptom: the model gave 15 to 52 dB of peaking and 22 to 24 MHz of bandwidth with a track gain of KI = 4.
- Cause: the noiseless per-cycle loop settles to a 0.3 to 0.9 ps phase spread, at which the linearised sign gain makes the integral path as strong as the proportional one.
- Fix: KI resets to 9, the least track gain whose peaking meets the limit at every corner in the model.

## Lock flag against a noisy frequency criterion
- Symptom: with KI = 4 the logic bench case `lock_flag_truth` failed: the flag set at 3.40 us, while the case's true lock (every 16-cycle mean frequency error within 100 ppm) comes at 5.68 us.
- Cause: with the budgeted noise, 0.13 % of 16-cycle windows exceed 100 ppm even deep in lock; the phase error alone is within 20 ps from 2.24 us and stays within 4.7 ps while flagged.
- Status: with KI = 9 the case passes in the CI run (true lock 2.27 us, flag 3.72 us, worst error while flagged 4.0 ps); the frequency criterion is unchanged, so a noisier ring can fail it again.

## Slow integral slew at KI = 9
- Symptom: the logic bench cases `bypass_track` and `frequency_step` fail with KI = 9: the integral moves 1/512 unit a cycle, so a 4-unit preset error is not taken up in the case's run, and a frequency step beyond the integral's reach takes about 16 000 cycles to saturate the integral and set lol.
- Fix: calibration bypass now runs acquire's growing gain before track, and a track window whose net sign count is 160 or more one way hands the integral back to acquire's gain (REACQUIRE) until the signs turn again. Both cases pass without a change to their limits or run lengths: `bypass_track` locks in 0.19 us, and `frequency_step` sets lol after 314 cycles (logic in Icarus around the per-cycle plant).

## Divider case stalls the dco bench at ff -40 C
- Symptom: the dco bench at ff, -40 C did not finish in the CI run; every DCO row lost that point. In the CI run on record the bench also ran past its 40 minutes at tt, -40 C.
- Cause: two faults. The band table measured only the bands that the scan's estimate put inside 4-6 GHz, so at ff, -40 C no measured band reached 6.0 GHz and the divider case fell back to band 151 at integral 0. That deck and the band table at tt, -40 C (at the step from code 127 to 128) stopped the time step ("trouble with node band7"). A static control input, 200 ohm into about 1 fF, is far stiffer than the step, and trapezoidal integration rings on it; a finer trapezoidal step only crawls (the band table at 4.5 ps took 9 minutes against 6).
- Fix: the table measures the neighbours of every band in range, so a band reaching 6.0 GHz is always measured, and judges every pair with a band in range. The scan and the table run one drive group a run, so no run switches the drive select. The divider runs use Gear integration, which damps the stiff nodes: the ff, -40 C case that stalled with trapezoidal steps ran in 429 s with Gear, beside other runs. Other dco runs fall back to Gear when the time step collapses.
- Tried: trapezoidal integration with xmu = 0.4 also ran the divider case, but it moved the ring period by -0.73 % against a 1 ps step, more than twenty integral units, so it is not used.

## Sign check judged the detector's own zero
- Symptom: the CI run counted one wrong sign at ss, at compare 4 with -6.5 ps measured, before any reference move.
- Cause: at ss the PFD's zero lay about 7 ps from the crossings of its input nodes, with the divider's old 1- and 3-fin output stage driving div_clk (next entry), and the loop rested near it; the PFD and the sampler agreed with each other. With the stage of 2 and 12 fins the fits put the zero at -0.64, -1.08 and -0.38 ps at tt, ss and ff (model bench fits, CI run of commit f08b9f6).
- Fix: the sign check judges the compares from the first reference move on (five at every corner in the CI run's waveforms, none wrong).

## Looser tolerances stall the all-transistor run again
- Symptom: with chgtol 1e-16 in place of 1e-18 the all-transistor run at ff stopped at 10.45 ns ("timestep too small", cause unrecorded), at its first PFD compare, with the repaired array as with the first one. Gear integration with ngspice's default tolerances stopped the same deck at 8.10 ns, also with the cause unrecorded. Gear is not the cure here: the stall is not the trapezoidal ringing of the DCO bench.
- Tried: abstol 1e-12 with chgtol 1e-18 finished the ss deck (34 minutes beside three other runs); the tt and ff decks had not finished after 47 minutes, nor had the tt deck at the committed setting run beside them, so no gain was shown and the setting was kept.
- Status: the loop runs and the fits that set their codes keep abstol 1e-13 and chgtol 1e-18 (the group runs, which only steer the band search, later moved to the DCO bench's setting), and the all-transistor runs stay the longest part of CI.

## Bypass start no longer started the loop runs in lock
- Symptom: after calibration bypass began to run acquire, the co-simulated loop runs, which boot with a bypass start from the fitted codes, would have started with an integral step of half a unit a cycle.
- Fix: the co-simulation wrapper sets the first acquire gain's reset value to KI, so its bypass start goes straight to track as the runs intend.

## Loop bench ran the fits again in the CI run
- Symptom: in the first CI run with shared fit runs, the loop bench at tt started 18 minutes in and ran every fit deck again, though the model bench had run the same decks.
- Cause: the key of a shared deck took in the include lines themselves, and each bench includes the corner's header and cells from its own run folder.
- Fix: an include line enters the key through its file's contents only; the test hands the second bench equal files in its own folder.

## DCO runs timed out at lower priority
- Symptom: in a CI run on a clean clone the six `dco` runs were still counting dividers at their 40-minute time-out, and the loop run at ff could not start until they were killed, 40 minutes in.
- Cause: the DCO bench had lowered its own priority (nice 5) so that the fits would go first. It still held its sign-off slot while it waited for cores.
- Fix: the DCO bench runs at normal priority, and its time-out is 60 minutes.

## CI ran 93 minutes, its end set by one all-transistor run
- Symptom: the clean-clone CI run of the last change passed in 5556 s, over the 60-minute limit. Its end was the all-transistor run at ff.
- Cause: signoff starts the loop benches only when the six `dco` runs and the `model` runs at tt and ss free their slots, after 23 to 37 minutes of a fully loaded machine; the loop bench at ff then waits for its corner's fits and runs one deck of ten compares, 49.5 ns. That deck on a nearly idle machine had run 40 minutes at ff (after a 5.6 ns pre-run of 275 s) without finishing when it was stopped, so it is slow at ff by itself, not only under load. ngspice's CPU time per run (now in every bench's log) put the whole of CI at about 450 CPU minutes.
- Fix: the ten compares run as two runs of five side by side (quiet: spur and power; steps: sign check), and the reference cycle before the release is 2 ns in place of 4 ns, so each run is 23.5 ns and the pre-run 3.6 ns. The group runs, which only steer the band search, run at the DCO bench's faster setting (9 in place of 22 CPU minutes a corner); a pulse response is two decks in place of three, each paying the idle head once, and takes its period from the fits in place of an idle run. The fit runs yield to the all-transistor runs except at ff, whose loop bench starts last; the stretch point with doubled wires runs only the scan and the table, at the lowest priority. The divider restart fit runs beside the block fits.
- Tried: reltol 2e-3 and 4e-3 on a fit deck ran 25 and 45 % faster but moved the ring period by +870 and +2450 ppm against the loop setting (ff, group 0), two to six integral units, so the setting stays. Trapezoidal steps of 3 and 4 ps on the 6 GHz divider case at ff, -40 C stopped on "timestep too small" (singular matrix at the divider's stacked nodes), as did Gear at 4 ps, so the divider runs keep Gear at 3 ps there.
- Also tried: a settling run of 72 reference cycles in place of 90. At ss its lock_freq read 71.7 ppm (13.9 ppm with 90 cycles in the run before), so it went back to 90; the final CI run then read 83.1 ppm at ss with 90 cycles. The figure moves with the phase of the bang-bang limit cycle at the settling run's KI = 2, not with the run's length (listed as `settle-ki`).
- Result: the first CI run with the two runs passed in 3613 s; running the 6.0 GHz divider case beside the band table (from the scan's estimate, which the table puts at 5.96 to 6.00 GHz) and each pulse response as two decks brought the next to 3001 s, with about 347 CPU minutes of ngspice.

## Hold-mode prediction drifted away from the transistors
- Symptom: the first hold run at tt (design run) read -7.3, -8.0, -8.5 ps over its first three compares, while the model predicted -7.3, -7.5, -7.7 ps; the integral step missed by 176 % of its response.
- Cause: the model took the ring's period from the span before the divider's release, 199.903 ps at code 46, while the ring with the divider running ran at about 199.93 ps at that code (about 130 ppm slower); the sampler fit also put the PFD's zero at +0.07 ps, while the loop's compares put it at -4.2 ps, so every predicted correction was too large.
- Fix: the prediction takes the ring period between the release and compare 0 of the hold run itself, before any stimulus, and the PFD's zero from the run-mode compares beside it. The integral step is predicted from the last compare before it acts. The misses that remain are listed (model_int_step).

## The divider's weak output stage moved the lock point
- Symptom: the first run of the spe bench at tt read offset_3sigma 6.01 ps against the specification's 6 ps: mean -2.52 ps, sigma 1.16 ps over 32 seeds. The mismatch-free copy flipped at -2.51 ps, so the mean was the circuit's own; the loop runs put the PFD's zero 2.3 to 7.2 ps early.
- Cause: div_clk came from a 1-fin and a 3-fin inverter, ref_clk from the reference buffer's 24-fin stage; the PFD's input stages switch later on the slower edge.
- Fix: the divider's output stage is 2 and 12 fins. The mismatch-free flip moved from -2.51 ps to -0.62 ps (4 and 16 fins gave -0.08 ps but load the count loop's node with three fin pairs more), and the spe bench, which then drew only the divider's output stage under mismatch, read 3.89 ps at tt (design run). Over the whole divider edge path it reads 4.87 ps (CI run of commit f08b9f6).

## Divider case at ff, -40 C collapsed its time step after the output stage grew
- Symptom: with the larger divider output stage the dco bench at ff, -40 C stopped in its divider case ("timestep too small", trouble with node band7) at Gear 3 ps and 2.25 ps.
- Cause: the stiff static control inputs ring in the integration, as before; the changed matrix tipped the last setting over.
- Fix: the fall-back list takes Gear at half the bench's step last; the deck ran through at 1.5 ps with Gear and with trapezoidal steps.

## Dummy plate stubs did not hold the band step with doubled wires
- Symptom: a band bank with a dummy stub on each bit (a 1-fin gate that closes onto a replica of the plate's route while the bit is off) read a least overlap of 16.5 % at ss, 105 C with doubled wires, against 18.9 % without the stubs; the steps that turn bit 4 or 5 on grew to 48 to 49 units.
- Cause: not found. The stubs did take the wire out of the bit-0 steps (39.2 to 34.3 units at ss, 105 C), but the step from code 15 to 16 grew from 37.8 units as drawn to 52.6 with doubled wires.
- Status: the bank is as before; band_overlap_wire2x stays listed.

## Model bench timed out in the CI run
- Symptom: in the clean-clone CI run of this change the `model` bench at tt and ss was stopped at its 40-minute time-out while it took the ring's noise, so the run gave no bandwidth, peaking, lock time or jitter there; CI took 3855 s in all.
- Cause: the fits yield to the all-transistor runs (priority 5) on a machine the hold runs, the jitter estimate and the spe bench had filled further, and the ring noise follows the fits; fits and cold start alone took 34.5 minutes.
- Fix: the bench's time-out is 70 minutes. CI's length itself is still over the limit (listed as `ci-time`).

## Pulse response collapsed its time step with doubled wires
- Symptom: with doubled wires at ff, -40 C the `model` and `loop` benches stopped in a fit's pulse response ("timestep too small").
- Fix: the pulse response runs again with Gear when the trapezoidal step collapses. With it the `model` bench passed the fits there and then stopped because the chosen band needs integral code 74.3 (listed); the `loop` bench was not rerun.

## Balanced proportional units stayed soft near zero
- Symptom: units whose plate sees one gate's resistance in every state (UP: series pair to the keeper through a mid node, one 2-fin gate to the node and a 4-fin gate from mid to the node while both are high; DN the mirror; plates 0.85 and 1.1 fF a weight, 8-fin drivers, 42/40-fin keepers, 9.2 fF pads) gave, at ptrim 22, phases 0.53, 0.67 and 0.80 (scratch design runs at tt, transistors), an incremental gain from 0.5 to 10 ps of 0.04 to 0.21 for UP and 0.05 to 0.22 for DN (0.28 and 0.26 at 30 ps), K_up/K_dn 1.27, 1.08 and 1.29, and a kick of -0.10, +0.42 and -0.24 ps. Drive skew was 0.42 ps at worst, the keepers followed their nodes within 1.2 ps, and the idle period at band 98, integral 47 read 199.64 ps against 199.91 ps for the present array.
- Cause: not found. A smoothed dead zone of about 3.5 ps sits on both sides at all three phases, and it stays with twice the switches and drivers, with drive edges twice as fast, and with the complement edges leading by about 1 ps, so it is neither the plate's time constant nor the drive edges nor a gap at the handovers. The UP plate is also too large against DN.
- Fix: none yet; the array is as before.

## Make-before-break plate handover left the array soft at phase 0.50
- Symptom: the balanced units with the plate handed over make-before-break (the keeper path's switches take u early and d late, the node path's u late and d early, from tied-on pass gates in the bit driver: late copies 2.5 to 3.1 ps behind the early ones, complements within 0.46 ps on rising and 0.98 ps on falling edges, UP and DN edges within 0.03 ps, scratch skew run a2 with the array alone; plates 0.85 and 1.1 fF a weight, 42/40-fin keepers, 9.2 fF pads) gave, at ptrim 22 and landed phases 0.50, 0.62 and 0.75 (scratch design run a2 at tt, transistors), an incremental gain from 0.5 to 10 ps of 0.085 to 0.188 (mean 0.133, ±41 %), 0.163 to 0.223 (±17 %) and 0.173 to 0.224 (±18 %) for UP, and 0.105 to 0.202 (±36 %), 0.119 to 0.166 (±19 %) and 0.179 to 0.209 (±10 %) for DN; 0.27 to 0.29 for UP and 0.22 to 0.23 for DN at 30 ps. The fitted K_up/K_dn read 1.27, 1.25 and 1.23 (ratio of the 0.5 to 10 ps means 0.90, 1.41, 0.96), the kick -0.10, +0.02 and -0.03 ps, and the idle period 199.72 ps against 199.99 ps for the present array.
- Cause: in the present array (scratch run h1_base: ptrim 11, phase 0.68, 27 ps from dnp to the switch edge) a unit's plate stood 93 to 114 mV above the falling node n2 when the DN plate joined and 170 to 212 mV when the UP plate rejoined, 6 to 13 ps of the node's slew; the UP plate's excess over its width-0 lag was -0.5 to +1.1 ps at 2 to 10 ps, so the charge handed back at the window's ends explains at most about 1 ps of the softness there. In the balanced units of the entry before (ptrim 22, same phase, scratch run h1_w1) the UP plate rejoined 1.4, 3.5 and 6.5 ps later than its width-0 lag after windows of 2, 5 and 10 ps, and its traces show every plate standing still for about 4 to 6 ps at each switch edge, even at width 0, while the node moves on: a 2 ps UP window never brought the plate onto the keeper. The keeper itself fell behind the node by up to 90 mV in a 10 ps UP window. Correction against phase at 2 ps (scratch run h2_base, present array, ptrim 11, landed phases 0.50 to 0.85 in steps near 0.02) never fell to zero: UP 0.39 to 0.57 ps and DN 0.20 to 0.44 ps less the kick, and at every phase from 0.40 to 1.00 one node stood between 0.1 and 0.6 V, so no phase of the window lacks a node in transit. With the make-before-break handover the softness went at 0.75 and mostly at 0.62, but not at 0.50. A probe of this array there (scratch run h1_a2, switch edge 29 ps after dnp, n1 rising through 0.32 V) showed the plates no longer standing still at the edges, the UP plate rejoining 0.3, 1.5 and 3.4 ps later than its width-0 lag after 2, 5 and 10 ps, and the keeper rising up to 93 mV above the node within 4 ps of a switch edge (55 mV at width 0); what keeps 0.50 soft was not found. DN stays soft at 0.62 and the UP plate is too large at 30 ps.
- Fix: none; the array is as before (next entry).

## Wider handover offsets weakened short UP windows
- Symptom: the handover of the entry above with late copies 4.1 to 4.6 ps behind the early ones (1-fin delay gates; complements within 1.06 ps, scratch skew run a3), UP plates of 0.78 fF a weight and 11.4 fF pads gave, at ptrim 22 and landed phases 0.50, 0.62 and 0.76 (scratch design run a3 at tt, transistors), an incremental gain from 0.5 to 10 ps of 0.099 to 0.159 (±24 %), 0.145 to 0.192 (±20 %) and 0.120 to 0.169 (±24 %) for UP, and 0.182 to 0.249 (±20 %), 0.142 to 0.177 (±12 %) and 0.135 to 0.167 (±12 %) for DN; 0.24 to 0.26 for UP and 0.21 to 0.22 for DN at 30 ps. The fitted K_up/K_dn read 1.15, 1.27 and 1.15 (ratio of the 0.5 to 10 ps means 0.63, 1.01, 0.89), the kick +0.07, +0.01 and +0.06 ps, and the idle period 200.16 ps.
- Cause: not measured directly; by the skew run's edge times the node path's own edges are offset too (u late, d early), so the node is freed for about the offset less than the UP window and loaded for about the offset more than the DN window. At 0.76 the switch edge lands as n3 leaves 0.1 V (scratch run h1_a3). The wider offset made DN steep at 0.5 ps at phase 0.50 (0.249) and UP soft at 0.5 ps at 0.76 (0.120, against 0.191 with the narrower offset).
- Fix: none; the array is as before.

## Swept pulses drifted off their lock phase
- Symptom: the first fine phase sweep of the `dco` bench (tt, 105 C, 32 pulses a deck two periods apart, design run) landed its divider-side edges up to 0.17 of a period after the phase each was planned for, late by 0.02 to 0.12 on average.
- Cause: every pulse moves the ring, by its kick (up to 0.8 ps) and by the difference of its UP and DN corrections, and the plan took each pulse's ring rise from the idle train alone.
- Fix: a probe run of the same deck (idle head, then a width-0 and a 20 ps pulse pair) gives the first rise, the kick and K_up and K_dn, and each planned rise moves by the advance expected from the pulses before it. Each pulse's landing phase is measured from dnp against the unpulsed ring, and the sweep reads each curve at each pulse's own landing phase. The same tt sweep then landed within 0.05 of its plan (0.03 or less at six of eight phases, scratch design run).

## Lock phase predicted 0.04 of a period early
- Symptom: the `loop` bench at tt (design run) read dnp rising 0.665 of a period after the ring's rise in the quiet all-transistor run, against 0.622 predicted from the fitted delays (124.4 ps from ring edge to dnp).
- Cause: the divider fit clocked div2 with 15 ps edges, while the ring node's own edges take 40.5 ps from 20 to 80 % at 5 GHz (same run); div2 answered 9.2 ps later in the loop (79.6 ps against 70.4 ps). The PFD's share agreed (53.6 ps in the loop, 54.0 ps in the fit).
- Fix: the divider fit drives its clock with ramps of a third of the period. It then gave 132.8 ps from ring edge to dnp at tt (scratch design run), 0.664 of a period at N = 20.

## Track gain 9 peaked past the limit at ss
- Symptom: with the peaking row taken over the loop's own errors, the `model` bench at ss gave 2.04 dB at N = 18 with no noise at KI = 9, and `ki_least_for_peaking` 10 (design run, model on transistor fits).
- Cause: the noiseless limit cycle is small, so the sign's linearised gain is large and the integral path peaks; the pulse curves at ss's lock phases give a low proportional gain (0.12 to 0.18) to damp it.
- Fix: KI resets to 10 and the register refuses every other gain; the model tracks at 10. The ss peaking then read 1.18 dB (CI run).

## Bandwidth left 6 to 14 MHz with the loop as it runs
- Symptom: with both paths linearised over the per-cycle loop's own errors at three noise levels, the `model` bench read 5.83 MHz at ss (N = 20, twice the noise) and 22.57 MHz at ff (N = 20, no noise); tt read 13.30 MHz (CI run, model on transistor fits).
- Cause: the gain over the loop's errors at each N's lock phase runs from 0.12 to 0.20 at ss and 0.21 to 0.42 at ff, while the trim aims every N at one held DN step, a phase average; the array's correction is neither straight nor symmetric at those phases.
- Fix: none yet; three redesigns of the units (entries above) missed the array's budget, and the row is listed.

## Integral step missed on the code's handover
- Symptom: with each response taken as a stimulated hold run less the unstimulated one and scored on the correction k r(1) - r(k), the integral step read 26.3 % at tt, 41.2 % at ss and 18.2 % at ff (scratch runs of the three hold runs on the tables of the last CI run, model on transistor fits).
- Cause: the integral code changes about 20 ps after the reference edge, which comes the divider's delay after the ring edge that makes the divider edge, so the ring still runs about 0.7 of a period at the code before; the model ran all N periods at the new code. The first response r(1) came out 0.03 ps large, and the score multiplies it by k.
- Fix: the hold prediction carries the handover, the fitted divider delay plus the logic's switching delay read from the runs' code bits, less the error. The same runs then read 18.1 % at tt, 21.7 % at ss and 14.3 % at ff.

## Pulse sweep failed with doubled wires at ss
- Symptom: `make wire2x` stopped the `dco` bench at ss with doubled wires: at -40 C a pulse's interval held no ring edge ("no edge between 16.70 and 16.75 ns"), and at 105 C the largest lock phase, 1.430 of a period, lay outside the curves ("outside the up pulses of 10 ps").
- Cause: with doubled wires t_d grows to 218 to 238 ps, so the lock phases of N = 16 to 24 run past a period's end; a pulse aimed just past 0 after one aimed near 1 came almost a period early and crowded the pulse before it. The outer pulses also landed up to 0.069 of a period short of their aim, more than the sweep's margin of 0.05.
- Fix: the pulse plan takes a phase that drops by more than half a period as a period later, and the sweep's margin is 0.1 of a period. The divider fit also waits a whole period for dnp's rise, which came 101 ps after the divider edge at ss 105 C with doubled wires, past the half period it had allowed.

## Integral step still missed, and could not fail at tt
- Symptom: with the shortened fits of the same change the integral step read 33.8 % at tt and 33.9 % at ss (11.7 % at ff), and at tt the model with half its proportional gain scored 7.4 %, so the comparison could not fail there (CI run, transistors against the model). Hold runs at a 2 ps step instead of 4 ps gave 6.7 % at tt but 29.6 % at ss (scratch runs on the earlier tables).
- Cause: the score multiplies an error in the first response r(1) by k. At tt the unstimulated run's code jumped two units at the first compare and the integral run's one, and the ring's jump moved about three times as much as the handover gives; the period term's scatter of 0.06 to 0.10 ps a compare at 4 ps adds to it; and around zero error the loop corrects with about 0.7 of the model's gain. The integral step's correction is only about 0.8 ps over five compares.
- Fix: none yet; the row and the half-gain score are listed. Next: measure the handover and the small-width gain from the PFD's own pulses.

## Divider decks collapsed at the first divided edge
- Symptom: in the CI run before this change the `dco` bench reran its divider decks at falling Gear steps after collapsed time steps, three to five times a point; design runs of this change placed the collapse exactly at the first div16 edge at tt, ss and ff at -40 C, with trapezoidal and with Gear steps.
- Cause: the logic-load inverters on div16 and div24 drove outputs with no capacitance at all; ngspice named band7 in its message, which was a wrong lead.
- Fix: a 1 fF wire load on each of those outputs, Gear from the start for the counting decks, and one fall-back at half the step that says when it fires; none fired in the design runs or the CI run of this change.

## Acquire could not step faster across a group end
- Symptom: on the nominal tables a faster acquire band step from code 0 of a drive group never reached a lock code past the fast rail, so the crossing failed every time; on the fitted tt tables the 1-2 pair reached about 1.5 units past the rail (logic bench set-up and the tables, design runs).
- Cause: each group entry was the first code at or past the group end's frequency, so a step across the end was worth anything from 0 to a whole capacitor code of the neighbouring group; a step worth almost nothing leaves the target beyond the rail.
- Fix: each entry is the neighbouring group's code nearest in frequency to one more capacitor step past the end, so every step is worth about one band LSB (16.5 to 47.9 units on the fitted corners against a BAND_LSB of 33 to 37), and the integral moves by BAND_LSB on every step. The faster entries moved by one code at every corner; the logic bench's six crossings lock with the table's own entries.

## A start moved the transistor runs' release
- Symptom: with `m` loaded one edge after a start, inside the cycles that hold `div_rst`, a start released the divider one reference edge later, on edge 2, where the `loop` bench's decks expect edge 1 (read from the logic, before any run).
- Cause: the co-simulation wrapper took the start itself on reference edge 0.
- Fix: the wrapper takes the start on one more boot pulse before the reference starts, so `m` loads on edge 0 and the release stays on edge 1; the `loop` bench at tt then ran every row (design run).

## Lock bound of an eighth blocked lock in noise
- Symptom: with the lock rule's integral-move bound at an eighth of the most the gain in use can move the integral in a window, only 2 % of locked windows passed in the logic bench's noise case, and a quarter blocked lock in the Icarus ring model, whose windows moved up to 95 steps at g = 10 (design runs).
- Cause: in lock with the budgeted noise the integral moves by up to 85 steps of 2^-10 in a window, more than an eighth (32 steps) and close to a quarter (64).
- Fix: the bound is half the most the gain can move (128 steps at g = 10, 8 units at g = 4); the `move_bound` case shows a 229-step swing never sets lock and a 64-step swing does.

## Sampler fit failed at ss with the divider's own stage
- Symptom: once the fits' sampler deck drove div_clk through the divider's output stage instead of a copy of the reference buffer, the ss fit found no flip in its sweep (design run).
- Cause: the two drivers' delays differ by -1 to +13 ps over the corners, more than the sweep's span around its nominal centre.
- Fix: a 3-cycle deck first finds the skew that centres the sweep. At tt the fitted PFD zero moved from +0.08 to -0.64 ps and the sampler offset from +0.11 to -0.76 ps, nearer the -0.97 ps zero that earlier all-transistor loop runs measured at tt.

## A zero divider ratio hung the plant
- Symptom: a planted slip that let `m` reach 0 grew one Icarus process to 20 GB before it was stopped (slip run, design run).
- Cause: the per-cycle plant's divider loops for ever at one time when `m` is 0.
- Fix: the cocotb bench stops on a ratio outside 8 to 12 before the plant runs it.

## CI's ngspice CPU time passed 300 minutes
- Symptom: the clean-clone CI run of commit f08b9f6 ended SIGNOFF OPEN in 2597 s but took 302.3 ngspice CPU minutes (dco 113.1, model 48.2, loop 129.1, spe 11.9), over the 300 CI may use; the run before, on the same code, took 290.8.
- Cause: signoff runs eight benches at once and each runs its decks side by side, so about 37 runs shared the 8 cores; the same deck's CPU time grew with the load (the `dco` bench's first scan deck at tt, -40 C took 19, 21 and 26 s of CPU in three CI runs of unchanged decks).
- Fix: every ngspice run first takes one of a machine-wide set of slots, one a core (`COCTICK_NGSPICE_SLOTS` sets another count), and its own time-out starts once it has one.

## The gain trim's target sent the logic bench to the top code
- Symptom: with the model's target of 69/256, the logic bench's plant with the budgeted noise (ring walk 0.6 ps, reference 0.1 ps a cycle) trimmed to ptrim 29 to 31 at tt and to the top end at ss (logic bench, design runs).
- Cause: the agreement of successive signs falls as white edge noise grows against the ring's own walk, so one target gives a larger K where edge noise is small; the budgeted plant has almost none, while the model's estimated noise at N = 20 carries 0.52, 0.84 and 0.34 ps of PFD and sampler noise against 0.37, 0.54 and 0.28 ps of ring walk at tt, ss and ff.
- Fix: the trim cases run each corner's estimated mix; the target stands for that estimate and is a register field, and the integration notes say so.

## Noise-free windows stepped the gain trim
- Symptom: with no random noise the trim ran to ptrim 21 at tt N = 16 (18.95 MHz) and down to 4.20 MHz with 2.40 dB of peaking at tt N = 20, and 75 of 105 noise-free runs never settled (model, design runs).
- Cause: without noise the signs follow the delta-sigma and bang-bang limit cycle, whose agreement has nothing to do with K and can even be negative.
- Fix: a window whose two halves agree within QUIET counts steps nothing. With the trim starting at the run's first cycle, one or two steps still came before the limit cycle formed (ff N = 20 stepped to 24.34 MHz), so the trim starts at the lock flag, as the logic does.

## The latch check could not fail
- Symptom: a latch planted in a copy of the gain trim passed `make rtl` (review of the Makefile).
- Cause: make turned `$$$$_DLATCH` into the shell's process ID, so `select -assert-none` looked for cell types that never exist.
- Fix: the recipe passes `\$$_DLATCH*` and the like, so Yosys sees `$_DLATCH*`; the planted latch then fails the check.

## Tests in seconds could not fail
- Symptom: `found == pytest.approx(0.4e-12)` passed anything from -0.6 to 1.4 ps (review of the tests).
- Cause: pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, larger than the picosecond values it compared.
- Fix: 115 comparisons carry `abs=0` or an explicit small tolerance; a factor of 2 planted in the pulse figures and the period jitter and a swapped sign in the lock shift now fail them. One expected value was rough: the 100 ppm lock figures' window ends at edge 58, not 59, because the fast divider's edge 59 comes before reference edge 59.

## The product's acquire made the settling run too long for CI
- Symptom: through ACQUIRE at its reset dwell of 16 cycles, track began on edges 145, 177 and 161 at tt, ss and ff, and the settling run took about 17 more ngspice CPU minutes over the corners than at KI = 2, which left CI's 300 minutes no margin (scratch runs on the model bench's fits).
- Cause: the gain rises one step a dwell, nine steps from the first gain to KI.
- Fix: the settling run writes a dwell of 8; track began on edge 113 at tt and ff. Its track gain, first gain and sequence are the product's.

## Asynchronous clock groups hid the Gray count's bound
- Symptom: with `set_clock_groups -asynchronous` between ref_clk and div_clk, a `set_max_delay` on the Gray-coded count into its synchroniser never appeared in OpenSTA's reports (synthesised netlist at the slow library, a design run).
- Cause: OpenSTA cuts every path between asynchronous groups, and the cut takes precedence over a max delay on the same paths.
- Fix: the groups are declared with `-allow_paths`, so every crossing stays timed until an exception names it: the Gray count's max delay, the flag's synchroniser, the `div_rst` recovery exception and the compare settings. A crossing added later fails timing instead of passing unseen.

## The flow bench timed a corner from the wrong library list
- Symptom: the first `signoff sim` run of the flow bench stopped after routing: the slow corner's Liberty files were not the five it expected (a design run).
- Cause: the bench found each corner's files by a pattern over the platform's library folder, which also holds single-corner flip-flop libraries marked FAKE.
- Fix: the bench asks the flow's own Makefile for the platform's WC, BC and TC lists. It takes them from the platform and not from the design's corner settings, so a slip in those settings cannot drop a corner from the timing.

## Group crossings were worth far from one band LSB
- Symptom: on the fitted tables a step across a group end was worth 12 to 61 integral units where BAND_LSB is 33 to 37, and a faster crossing from code 4 worth 61 units would have left the integral past its top (`python3 -m coctick.plant entries` on the committed tables, before this change).
- Cause: the entry code aimed at one of the departing group's capacitor steps past the end, but the integral after the step counts in the landing group's units, which differ by about 1.3 times between neighbouring groups.
- Fix: the entry aims at one of the landing group's own steps past the end, which keeps every crossing's worth at 12 to 53 units, and the fitted worth of each crossing goes in GROUP_WORTH and GROUP_WORTH_FAST for the first step across it.

## The group preference moved a target out of the check's reach
- Symptom: with a preference that shifted a search result at a group end by the same number of codes in the neighbouring group, a target at code 32 of band 129 locked on band 115 at code 58.3, outside 8 to 56 (logic bench case `group_preference`, fitted tt tables, a design run).
- Cause: the search left the target at code 67 of band 128; a capacitor code of group 2 is worth 1.34 codes of group 1 and the entry is rounded, so the translated band put the target near code 93, past what the check's single slower move can bring back.
- Fix: the fits name, for each code within three of a group end, the neighbouring group's code that holds the target nearest the same integral code over the codes 32 to 67 where search leaves it (MATCH registers); a match that moves the target by more than 22 units is written as 0 and leaves the band where search put it.

## Drift ramps tripped the slew detector at whole codes
- Symptom: a ramp at 0.25/1024 unit a cycle, which the track gain follows with a quarter of its signs to spare, sent the loop to slew recovery each time the integral crossed a whole code at ff without noise, and once or twice at tt and ss with the corner's estimated noise; once cleared, the lock flag could not set again while the ramp went on (logic bench cases `drift_ramp`, fitted tables, design runs).
- Cause: near a whole code the first-order dither of the integral's fraction switches a unit in only once every many cycles, so the phase error rests on one side and the signs run one way; the recent net count reached 163 and 171 with the estimated noise and 188 without it, against a slew limit of 160.
- Fix: the slew limit is 208, 232 or more of 256 signs one way; a frequency step past the integral's reach still gives 256, and the cases that watch the flag over such a step still see it clear within a window.

## A track step's settling at a fixed gain of 4 hid a miss
- Symptom: with the settling ramp of TRACK_STEP starting at g = 4, a step whose worth was 15 units off held the phase error above 20 ps with the lock flag set for 176 cycles and went into slew recovery, which stores no worth (logic bench case `track_step_learnt`, a design run).
- Cause: at 1/16 unit a cycle the integral needs 96 cycles to travel the 6 units that mark a miss.
- Fix: TRACK_STEP starts from acquire's first gain, as the review asked; the same miss now clears the flag within 16 cycles and the settled change is learnt (34.88 units against a true 34.92).

## CI's ngspice CPU time passed 300 minutes again with the drift cases
- Symptom: the clean-clone CI run of commit 0edfac9 ended SIGNOFF OPEN in 3075 s but took 302.7 ngspice CPU minutes (dco 86.8, model 43.9, loop 150.7, spe 12.0, gating 9.3), over the 300 CI may use.
- Cause: the drift lines added about 6.4 minutes of decks (dco and model benches) and the gating bench 9.3, and the loop bench's unchanged decks took 16.8 minutes more than in the run of commit 58806d5 beside the flow's four threads and the logic bench's third lane of drift ramps.
- Fix: the flow runs on two threads and the logic bench's drift ramps run their first 60 units in one of two lanes; `make drift` runs the whole ramps outside CI.

## The gating bench timed out in CI waiting for ngspice slots
- Symptom: the clean-clone CI run of commit 2bf45ed, a change to documents only over the green run of commit 2d82d1b, ended SIGNOFF FAIL in 2926 s: the gating bench at tt had not finished after its 10 minutes, and the two gating rows gave no value there.
- Cause: its first deck ran in 53 s, then its other three waited for machine-wide ngspice slots held by the loop bench's all-transistor hold runs, about 14 minutes each; in the two runs before, the bench had found slots free.
- Fix: the bench may take 40 minutes; CI passed on the landing of commit 3d5f5c6 in 3171 s.

## A start with the reset values ended in band_fail at the slow corner when cold
- Symptom: at ss, 0.665 V, -40 C and N = 18, with every register at its reset value, the search ended on band 65, group preference moved it to band 51, acquire railed, stepped once to band 50 and set band_fail; every other N there locked (dco bench at ss -40 C and logic bench case `reset_start_ss_cold` on its tables, design runs).
- Cause: the MATCH fields come from the typical corner's fits, where band 51 gives band 65's frequency at codes 32 and 67 within 8 to 18 integral units of the same code; on the ss -40 C tables it needs a code 111 to 124 units lower, below the bank's end, so band 51's fastest setting lay below 4.5 GHz; the check compared only the slow side at code 43, which a band too slow passes. No bench had started the logic at a corner other than the one its registers were fitted for, nor at the crossings of process and temperature.
- Fix: the check first compares a preferred band at integral code 8 and returns to the searched band when the ring is slow there; the same start locks on band 65 in 2.76 us. The dco bench now starts the logic from its reset values on each point's own ring at both temperature ends of every corner.
