Design review
=============

The plan was reviewed before design by reading it against the specification; nothing was
simulated in that review. Each finding below names the failing case, how severe it is, the fix
that the design carries, and the test or run that covers it. Status says what has been run in
this project so far. Where a part is not built yet, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A divider held in reset across a reference edge leaves the PFD holding the older edge,
       so a compare pairs the wrong edges and a DCO a few percent fast reads slow.
     - blocker
     - ``div_rst`` also drives ``pfd.clr``; compares open ``ref_en`` and ``div_en`` for the
       W-th edges only.
     - One compare window on transistors at every corner, DCO 0.5, 2 and 4 % off, PFD left in
       UP and in DN beforehand.
     - Clear path and compare logic built; the compare window is exercised in the logic bench
       and Icarus tests. The ``gating`` bench runs one transistor compare of width 2 at every
       corner with the ring 4 % fast and 4 % slow and the PFD left in UP and in DN: every
       compare read the right way with no false edge (design runs of the work tree of the drift
       tracking change, rows ``gating_false_edges`` and ``gating_wrong_signs``). The 0.5 % and
       2 % offsets are not run (listed as ``review-case-compare-offsets``).
   * - R2
     - A sign-only binary search ends up to one band step from the target, beyond the
       integral's reach, on about one target in three.
     - blocker
     - Nearer-band check 24 units toward the target, ``div2`` with reset, W growing to 64,
       a band step when acquire reaches code 2 or 62.
     - RTL cold start against the model, target swept over one band step, every corner.
     - Built. Logic bench sweeps at the slowest and fastest bands in use lock every target with
       the integral in 8 to 56 (nominal tables); not yet swept on each corner's fitted tables.
   * - R3
     - Trim changed the idle load, moving the band after the search by up to 37 units.
     - blocker
     - Deselected UP units stay on the node and deselected DN units stay off it.
     - ``dco`` bench figure ``idle_shift_units`` over ptrim 0 to 31; model cold start with
       ptrim preset 0 and 31 (not built yet).
     - CI run: 0.50 to 0.94 units over the corners and both temperature ends (0.79 with doubled
       wires); the model cold start with ptrim presets is not run yet.
   * - R4
     - One sign per cycle carries no magnitude, so trim could not resolve K.
     - blocker
     - Divider-edge counter on ``div_clk``; trim compares W_r reference edges against W_d
       divider edges with DN held.
     - cocotb trim against the model with untrimmed K of 0.10 and 0.45.
     - Built. Logic bench: untrimmed K of 0.45 trims to 0.190 and 0.10 to 0.197.
   * - R5
     - With UP held the dividers run near 7.6 GHz at ss and faster still during trim.
     - major
     - Trim holds DN only; the divider row also covers 6.0 GHz with UP held.
     - ``dco`` bench ``div_errors`` at the fastest band and at 6.0 GHz with UP held.
     - No divider error at any corner or temperature (fastest band up to 16.1 GHz at ff).
   * - R6
     - A unit switched open keeps its charge and gives it back, cancelling short pulses.
     - major
     - Each unit's plate moves between the ring node and a keeper that follows the node.
     - ``dco`` bench pulse sweep at every corner and both temperature ends, UP and DN, 0 to 30 ps,
       two ring phases; the hold-mode phase-step comparison comes with the model.
     - Correction against width measured at every point in the CI run: no dead zone, but 44 to
       58 % from a straight line (listed). Hold-mode comparison built in the ``loop`` bench at every
       corner (see the README's Model against transistors): the phase step is met; the integral step
       misses (listed as ``model_int_step`` with three attempts), because the loop's pulses land at
       one ring phase while the fits average two.
   * - R7
     - Runs of equal signs are normal in lock and tripped loss of lock.
     - major
     - Loss of lock only on a saturated integral or a divider-count error, armed in lock.
     - 1 ms model run in lock; logic-bench cases near whole codes.
     - Built. Logic bench: 10 000 cycles at codes n + 0, 0.02, 0.05 and 0.5 and a 50 000-cycle
       run with noise give no lol and no slew recovery; a frequency step beyond the integral's
       reach sets lol after 314 cycles through slew recovery (CI run). The 1 ms run is not made.
   * - R8
     - Range met only with the integral on a rail leaves acquire swinging past the rail.
     - major
     - Range rows measured 8 units short of each end; the band check tests codes 8 and 56.
     - ``dco`` bench ``fmin_ghz`` and ``fmax_ghz``; model cold starts at ss N = 24 and ff N = 16.
     - Range figures measured; model cold starts lock at every N and corner in the CI run.
   * - R9
     - Seven band bits cannot span the corners.
     - major
     - A 2-bit drive select with 6 capacitor bits.
     - ``dco`` bench at ss for the fastest band and at ff for the slowest band.
     - Met: fmax 6.57 GHz at ss 105 C, fmin 3.23 GHz at ff -40 C.
   * - R10
     - A full band table and the loop fits take about 41 minutes of CI on 8 cores.
     - major
     - Only bands reaching into 4 to 6 GHz are measured, all band points of a corner run in one
       ngspice process, step responses of 15 cycles or less.
     - Simulator speed and CI wall time recorded in the README.
     - Recorded.
   * - R11
     - A 0.03 % unit is smaller than its own switched-node wire load, so doubled wires open gaps.
     - minor
     - Capacitive-divider unit, whose switched-node wire load adds to the large capacitor and
       barely moves the unit; LSB-to-unit ratio sized for doubled wires.
     - ``dco`` bench ``lsb_unit_ratio`` at both wire scales; stretch rows ``*_wire2x``.
     - CI run: ratio 31.9 to 34.9 over the corners, but 39.7 at ss with doubled wires (above 34); the
       doubled-wire overlap is 18.9 %, below the stretch row's 20 % (both listed). ``make wire2x``
       tables every row's margin with doubled wires (README). A dummy stub on each band bit, meant to
       keep one plate wire on the node in either state, read 16.5 % at ss, 105 C, so the bank was
       kept; the resize stays open.

A second reading of the plan against the specification, also without simulation, gave five more
cases. They are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - With an 8-bit capacitor band, every idle UP unit stays on the node, and the array sized
       for the trimmed gain on the slowest band exceeds the load that lets the fastest band reach
       6 GHz at ss.
     - major
     - The 2-bit drive select is used, so the capacitance on a node varies by about 2x over the
       bands instead of 4.5x, and the idle UP load is budgeted into the fastest band.
     - ``dco`` bench ``fmax_ghz`` at ss with the idle UP array on the node; held DN at ptrim 31
       on the slowest band at ff.
     - Fixed: fmax 6.57 GHz at ss 105 C with every idle UP unit on the node.
   * - S2
     - A supply or temperature drift after lock moves a ring by about 1 %, more than the
       integral's span, and saturates the integral in track.
     - major
     - In track, step the band before the integral nears an end and move the integral back by
       that step on the same edge; add a model case with a supply and temperature ramp.
     - Model run with a ramp.
     - Built (see R18). The transistors move the ring 1.8 to 2.5 % for each 1 % of supply, twice
       the plan's figure, so a 5 % supply ramp and the temperature range move it by 540 to 1389
       integral units, 20 to 31 band steps.
   * - S3
     - An enable launched on its clock's rising edge reaches the gated PFD input while the clock is
       high and makes a false edge, which reverses a band-search decision.
     - major
     - The PFD latches each enable while its own clock is low, so an enable that changes while the
       clock is high never makes an edge.
     - ``pfd_check`` case with both enables rising while their clocks are high; a transistor
       compare with a fast and a slow DCO.
     - Latch built and its bench case passes at tt, ss and ff. The ``gating`` bench (transistor
       reference buffer, PFD, sampler and dividers, the logic's controls from flops timed 30 ps,
       60 ps and 3 ns after their own clocks) shows no false edge and no wrong sign at tt, ss and
       ff; with the latch defeated in a copy (``tests/faults/pfd_enable_unlatched.patch``, a
       release fault) it read 6 false edges and 2 wrong signs at tt.
   * - S4
     - At W = 4 the restart skew is up to 1.56 % at ff near the slow end, five bands, more than the
       check and acquire can recover.
     - major
     - Use W = 16 for the first four search steps too.
     - Cold starts swept over start phase and band position.
     - Built: W = 16 for the first six steps.
   * - S5
     - With g = 8 the integral can move at most one unit in 256 cycles, so lock is flagged even with
       a 95 ps phase error or a saturated integral.
     - major
     - Set lock only when the net early-late count over the window is small, the integral is off
       its limits and the loop is in run mode.
     - Lock flag tested against the true phase error.
     - Built; the logic bench case ``lock_flag_truth`` passes in the CI run.

A review of the first loop, read from its netlists, decks and waveforms, gave eleven more cases.
Their status comes from the runs of this project named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R12
     - In every PFD reset overlap both arrays swapped plates, and their unequal charge and timing
       advanced the ring by 8.5 to 13.6 ps a cycle at ss, which set a -28.7 dBc spur.
     - blocker
     - No plate moves in the overlap: the exclusive window is formed at the plate switches
       (``dco_prop_up``, ``dco_prop_dn``), and both-high leaves every plate idle.
     - ``kick_ps`` and ``kick_worst_ps`` of the ``dco`` bench at every corner and both
       temperature ends; ``ref_spur`` at every corner.
     - No plate moves in the overlap. CI run's ``dco`` bench: kick per pulse pair -0.09 to 0.51 ps
       mean over two ring phases, 0.58 to 0.85 ps at the worst phase (above the 0.5 ps aim,
       listed); ref_spur met at every corner (figures in the README).
   * - R13
     - A gate that decodes up and not dn carries a pulse as wide as the phase error (about 5 ps in
       lock), which a chain sized for 25 ps pulses swallows: a dead zone.
     - blocker
     - Series switches driven by buffered upp and buffered inverted dnp form the window at the
       plate; every gate ahead of the switches carries the whole pulse.
     - Correction against width from 0 to 30 ps, UP and DN, in the ``dco`` bench at every corner
       and both temperature ends.
     - No dead zone: a 2 ps pulse corrects 0.1 to 1.2 ps at every point in the CI run's ``dco``
       bench. The gain per width deviates 44 to 58 % from a straight line there; the shortfall is
       now measured at each N's lock phase and listed as ``array-budget`` (see R23).
   * - R14
     - The all-transistor run restarted its dividers at the release, so its first error was 165 to
       235 ps and a run truly in lock would have judged no cycle.
     - major
     - Release on reference edge 1 (brought forward to 3 ns), place the reference from a pre-run of
       the same deck and the fitted divider delay; two runs of five compares side by side: the quiet
       run gives spur and power over four undisturbed cycles, the steps run moves the reference
       +20 ps on its first compare and -50 ps on its second for the sign check.
     - ``loop`` bench ``tr_first_error_ps`` below 10 ps and the project's row ``tr_judged`` (4
       cycles or more), every corner.
     - CI run: first error 2.7 ps at tt, 5.0 ps at ss and 1.5 ps at ff; tr_judged 4 at every
       corner, with no count or sign error.
   * - R15
     - CI took 69 minutes, and the command benches ran the system Python without scipy or control.
     - major
     - The venv first on PATH in the CI script; release at 3 ns; the settling and all-transistor
       runs side by side, the all-transistor check as two runs of five compares; fit runs shared
       between the model and loop benches; run priorities that put the all-transistor runs first.
     - CI wall time in the README.
     - CI on a clean clone passed in 3001 s (50.0 minutes) on 8 cores in the change before. With the
       hold runs, the jitter estimate and the spe bench it ran 3855 s (64.3 minutes), over the limit,
       and the ``model`` bench timed out at tt and ss (time-out raised since; listed as ``ci-time``).
   * - R16
     - ptrim was scaled linearly from a probe, while K is not linear in ptrim, so K_dn landed at
       0.14 to 0.19.
     - major
     - ptrim comes from the logic's own trim (cold start in the cocotb bench against the corner's
       fitted DCO); the model takes the measured correction against width, UP and DN apart.
     - ``model`` bench ``bw_mhz`` and ``peaking_db``, worst over N = 16 to 24, every corner.
     - CI run: bandwidth 6.9 to 8.6 MHz and peaking 1.1 to 1.7 dB, worst over N at each corner,
       with KI = 9.
   * - R17
     - Band codes are not monotonic across drive groups, so a single step at a group's end moved
       the wrong way by 7 %.
     - major
     - Single band steps go in frequency order and cross groups at the capacitor code nearest in
       frequency (GROUP_ENTRY and GROUP_ENTRY_FAST registers).
     - Logic bench ``group_crossing`` cases at each group end and in the overlaps; Icarus loop
       test of every group crossing.
     - Built in the logic; the logic bench's group-crossing cases pass on the nominal tables.
       A crossing now lands on the neighbouring group's code nearest one of that group's own
       capacitor steps past the end, and its worth comes from GROUP_WORTH and GROUP_WORTH_FAST
       (12 to 52 units where BAND_LSB is 33 to 37). The case ``group_preference`` runs searches
       at each group end on every corner's fitted tables; band search moves a result within
       three codes of a group end to the neighbouring group's MATCH code where one holds the
       target within 22 units (design runs of the work tree of the drift tracking change).
   * - R18
     - A track-mode band step cannot be compensated from the check, which learns no step size.
     - major
     - Step's worth from a register, stored per band pair, acquire's gain until settled.
     - Model case with a supply and temperature ramp across a band step.
     - Built: TRACK_STEP at code 4 or 60, worth from the learnt table, then GROUP_WORTH at a group
       end, then BAND_LSB; acquire's gain until settled; a step whose integral travels more than
       6 units clears the lock flag. Model (``model`` bench rows ``drift_model_*``, and
       ``python3 -m coctick.drift_model`` on the committed tables): 24, 20 and 31 band steps at
       tt, ss and ff with no loss of lock, worst phase error 9.2, 11.5 and 18.3 ps; at ff two
       first steps through band 151, whose measured line lies 7.6 units off its group's fit,
       missed by 8.5 units and cleared the lock flag for 772 cycles in all; the model bench of the
       clean-clone CI run of commit 2d82d1b, on its own fits and drift lines, gave the same steps
       and 10.1, 11.5 and 18.3 ps (rows ``drift_model_steps``, ``drift_model_lol`` and
       ``drift_model_error`` met). Logic bench: the
       first 60 units of each corner's ramp in CI (``drift_ramp``); the whole ramp by
       ``make drift`` (a design run of the work tree: 24, 20 and 31 band steps, no loss of lock,
       the flag never clear, worst 6.4, 8.8 and 6.0 ps); a 1 % supply step (``supply_step``), a
       drift past every band (``drift_beyond_bands``) and a learnt worth
       (``track_step_learnt``).
   * - R19
     - Every compare leans toward "ring slow" by up to one DCO period of restart skew, so a check
       at code 56 passed bands that lock at 57 to 62.
     - major
     - The check tests code 43 (13 inside 56) and repeats a compare that would move the band.
     - Logic bench ``band_step_sweep`` with one-sided skew at the slowest and fastest bands in use.
     - Both sweeps put every lock code in 8 to 56 (worst 13.5) on the nominal tables.
   * - R20
     - At g = 2 the bang-bang limit cycle alone moves the integral 3 to 4.5 units in 256 cycles,
       so lock would never set.
     - minor
     - Lock is evaluated only in track with g of 4 or more.
     - Logic bench ``lock_flag_truth``; Icarus loop test ``no_lock_at_gain_2``.
     - Passes in the CI run (flag 3.72 us, worst error while flagged 4.0 ps); no lock at KI = 2.
   * - R21
     - The search windows add to 224 cycles, so cold start has less margin than planned.
     - minor
     - Search and check leave at most one acquire band step.
     - ``model`` bench ``lock_us`` worst over N, with each phase's cycle count.
     - CI run: lock_us 2.28 to 2.52 us worst over N, with each phase's cycles printed.
   * - R22
     - ``dco_integral`` repeated one unit 65 times by hand, and ``dco_prop`` its units per node.
     - minor
     - One cell a unit: ``dco_int_unit``, ``dco_prop_up``, ``dco_prop_dn`` and ``dco_prop_drive``.
     - Read; the integral rewrite was compared device by device (975 devices, same connectivity)
       and gave identical ``dco`` bench figures at tt.
     - Fixed.

A review of the margins work read the loop model and the proportional array against a clean-clone
CI run at every corner. The six cases below concern the proportional path at the lock phase; their
status comes from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R23
     - At tt, -40 C a DN window of 2 ps corrected 0.20 ps and one of 10 ps 1.96 ps, while UP
       corrected 0.97 and 3.53 ps: DN soft near zero, UP steep, so the loop's gain in lock left
       6 to 14 MHz at tt and ff.
     - blocker
     - Units that switch in a time short against the window, by the same mechanism on both sides.
     - ``dco`` bench sweep at each N's lock phase, every corner and both temperature ends: gain
       spread from 0.5 to 10 ps and K_up/K_dn.
     - Not met. Three redesigns at tt (balanced plate paths, make-before-break handover at two
       offsets) missed the spread and the ratio (design failures list), so the array is as before;
       listed as ``array-budget``. ``dco`` bench in the CI run at the six points: gain spread 22 to
       124 %, K_up/K_dn up to 1.61.
   * - R24
     - The model solved width + correction(width) = error for UP windows and took the kick out of
       the window, though the divider edge that ends a window below the divider delay left the ring
       before it began; the plant counted the kick twice.
     - major
     - UP window equal to the error below the divider delay, closed on the ring's speed-up only
       beyond it; no kick added; the plant counts it once.
     - ``tests/test_model.py`` (straight curve with a kick, below and above the delay, factor-2,
       sign and old-closure slips fail) and ``tests/test_plant.py`` (fails with the kick counted
       twice).
     - Fixed; the tests pass.
   * - R25
     - The bandwidth and peaking rows took the small-signal slope and the sign linearised at the
       noiseless spread, a loop that does not run.
     - blocker
     - Both paths linearised over the per-cycle loop's own errors at no noise, the estimated noise
       and twice it; each row the worst over N = 16 to 24 and the levels; KI refused where the
       peaking misses.
     - ``model`` bench, every corner: every N and level printed; ``ki_register`` row;
       ``tests/rtl/coctick_regs_tb.sv``.
     - Built. ``model`` bench, CI run of commit f08b9f6: bandwidth 5.33, 4.45 and 21.99 MHz at tt,
       ss and ff (listed); peaking 1.28, 1.30 and 0.54 dB at KI = 10 (met); ``ki_register`` margin
       0, 0, 2. Since commit 26f8b11 the rows are taken after the background gain trim (R40).
   * - R26
     - The model comparisons were judged on the compare that carries the stimulus (a model with no
       proportional path scored 4.9 % against 3.6 %) and charged every per-cycle model error to
       the integral step; the quiet runs drifted 1.1 to 1.5 ps a cycle.
     - blocker
     - Three hold runs a corner from one placed edge, started at the loop's own lock code; each
       response is a stimulated run less the unstimulated one, judged over compares 1 to 5 on the
       proportional path's correction; the same model with its proportional gain at 0, 0.5 and 2
       times is scored beside it.
     - ``loop`` bench hold runs, every corner: ``phase_step_err_pct``, ``int_step_err_pct``, the
       ``*_gain0``, ``*_gain_half`` and ``*_gain2`` scores, the project's rows ``hold_drift``,
       ``phase_step_can_fail`` and ``int_step_can_fail``, and each compare's error change split into
       jump, period and divider delay against the model.
     - Built. CI run of commit f08b9f6: phase step 1.8, 2.4 and 4.6 % at tt, ss and ff (met), with
       the scaled models at 44 % or more; integral step 15.1 % at tt and 1.3 % at ff (met) and
       36.4 % at ss (listed); the scaled models score 27 % or more on it (met); drift 0.03 to 0.04 ps
       a compare (met), and -0.894 ps at tt with the runs started at the fitted code by a deliberate
       slip in a scratch copy on an earlier run's tables (the row fails). Three attempts at the
       integral step are in the design failures list and ``signoff/pending``.
   * - R27
     - The fits' pulses landed at 0, 1/12, 1/6 and 1/4 of a period from wherever the ring started,
       while in lock every window lands at one phase.
     - major
     - The fits place every pulse's divider-side edge at the N's lock phase, measure where it
       landed, and allow for the ring's movement by earlier pulses.
     - ``model`` and ``loop`` bench fits (``fit_pulse_n*`` print the landing), ``dco`` bench sweep.
     - Built. Fit pulses landed within 0.005 to 0.053 of a period of their phase in the ``model``
       bench design runs.
   * - R28
     - The ``loop`` bench copied the ``model`` bench's fit decks through a run cache, so one
       bench's figures came from another's runs.
     - major
     - No shared runs and no run priorities; the ``loop`` bench runs only the fits its N = 20
       point needs; each fit and table deck shortened to what its figure needs.
     - Read: ``coctick/ngspice.py`` runs every deck in its own bench folder
       (``tests/test_ngspice.py`` runs one deck in two folders and counts two runs); CI time.
     - Built. No bench reads another's runs; the CI run's ngspice CPU time and wall time are in the
       README's simulator-speed section.
   * - R29
     - NDIV took any value and applied it at once: a start locked at N = 26 or 14 with STATUS
       healthy, and a write in lock reached the running divider while the flag stayed set.
     - major
     - NDIV refuses M outside 8 to 12 with pslverr and keeps the old value; ``m`` loads from
       NDIV only on a start, inside the cycles that hold ``div_rst``; lock requires ``m`` equal to
       NDIV, so a new ratio clears the flag at once and restarts under auto-relock in run mode.
     - Logic bench ``ratio_write`` in nine states (IDLE, search, check, trim, acquire, track,
       track with auto-relock, hold, stop); slips ``ndiv_range``, ``ratio_at_once``,
       ``ratio_start_edge``, ``ratio_lock``, ``ratio_no_relock``, ``ratio_hold_restart``.
     - Built. CI run of commit f08b9f6: every state refused 0 to 7 and 13 to 15, ``m`` changed
       once and only under ``div_rst``, the flag cleared on the write; each slip made
       ``ratio_write`` fail (``make slips``, commit b206e3c).
   * - R30
     - Acquire could wait on a rail for ever with no flag, and a search that ended at band 0
       never checked its slow side.
     - major
     - A rail held for one dwell with no band step left, or none that way, sets ``band_fail``
       and stops, or restarts under auto-relock; a band-0 result is checked at code 43 before
       code 8. Group entries land one capacitor step past the group end, so every step is worth
       about one band LSB.
     - Logic bench ``acquire_rail_gives_up`` (entry one code off, the same with auto-relock, band
       0), ``band0_slow_side``, ``group_end_step``; slips ``give_up_never``,
       ``give_up_no_relock``, ``band_fail_auto_clear``, ``band0_fast_only``.
     - Built. CI run of commit f08b9f6: STOP after 24 cycles on the rail at a dwell of 24; a
       band-0 search moved to band 1 and locked; each slip made its case fail.
   * - R31
     - Two logic tests passed with the rule they test removed, none crossed a group end, and no
       bench wrote the entry registers or a corner's fitted entries.
     - major
     - Cases at KI = 3 and 4 in one set-up; a forced single step across each group end both
       ways, the band checked against the entry register; the bench writes GROUP_ENTRY,
       GROUP_ENTRY_FAST, BAND_LSB and ACQUIRE; the ``model`` bench's cold starts write the
       corner's fitted entries; every guarded rule has a slip of its own on a copy.
     - ``make slips`` (24 slips, ``tests/slips``), ``track_gain_lock``, ``group_end_step``,
       ``entry_resets``; ``model`` bench cold starts.
     - Built. Every slip made its guarding case fail (commit b206e3c, listed in the README);
       ``slew_keeps_lock`` fails ``frequency_step_within_reach`` but not
       ``frequency_step_flag``; the rule that the flag is judged afresh after a slew has no slip
       of its own.
   * - R32
     - The mismatch bench left most of the divider's edge path without mismatch, and each bench
       loaded ``ref_clk`` and ``div_clk`` differently.
     - major
     - Each seed draws refbuf, pfd, bbpd, div2 and divm with ``delvtrand``; the lock point adds
       the flip, the reference path and the divider path; one load model for both clocks in the
       spe, fit, noise and loop decks; the bench prints its lock point beside the fits' PFD zero.
     - ``spe`` bench at tt (the row's corner); design runs at ss and ff.
     - Built. CI run of commit f08b9f6: ``static_phase`` 4.87 ps (met), gap 0.25 ps (not
       flagged). Design runs read 6.99 ps at ss and 3.56 ps at ff, not judged by the row. The
       ``dco`` bench's divider deck keeps its own logic load.
   * - R33
     - Synthesised to the slow Liberty with both clocks and no placement, the worst slack was
       -209 ps, every path crossing between ``ref_clk`` and ``div_clk``.
     - major
     - An SDC that says why each crossing is safe: asynchronous clock groups, a bound on the
       Gray-coded count, the ``div_rst`` recovery exception, ``early`` from the falling
       ``ref_clk`` edge, and output delays with a minimum side on ``div_en`` and ``ref_en``.
     - The ``flow`` bench's setup and hold slack, each corner timed in its own session with the
       5 % derate; the planted fault ``flow_one_corner`` (release runs).
     - Built. The clock groups carry ``-allow_paths``, because OpenSTA's asynchronous groups
       cut the Gray count's max delay too, so each crossing is excepted by name. CI run of
       commit 58806d5: worst setup slack 47.5 ps at the slow library (the ``div_en`` decode at
       the 920 ps div_clk), worst hold slack 18.4 ps at the fast library, no DRC marker or
       antenna violation (routed logic). CI run of commit 2d82d1b, with the drift tracking
       logic: 24.9 ps (``early`` to the gain trim's code in half a ref_clk cycle) and 19.9 ps,
       no DRC marker or antenna violation.
   * - R34
     - The lock flag stayed set over a slewing loop for 235 to 299 cycles with the error above
       20 ps, and the entry registers reset 12 to 27 codes from every fitted corner.
     - major
     - The flag clears on REACQUIRE or when the net sign count of the last 225 to 256 cycles
       reaches 160, judged every cycle; leaving hold opens a fresh window; the entry registers
       and BAND_LSB reset to the fitted tt corner's values.
     - Logic bench ``frequency_step_flag`` at 0, 96 and 192 cycles into a window,
       ``frequency_step_within_reach``, ``hold_step``, ``entry_resets``; ``tests/test_plant.py``
       compares the reset values with the generator on the fitted tt tables.
     - Built. CI run of commit f08b9f6: flag cleared 159 to 165 cycles after a step beyond reach,
       longest flagged run above 20 ps 163 cycles (one window is 256); in hold the flag cleared
       after 160 cycles and acquire's gain came one cycle after run.
   * - R38
     - A write after trim but before lock was in neither lock nor calibration, so the loop locked
       at the old ratio with NDIV reading the new one.
     - major
     - ``m`` loads only at a start and lock requires ``m`` equal to NDIV (as R29).
     - Logic bench ``ratio_write`` in every state, acquire among them.
     - Built; as R29.
   * - R39
     - Cold start had no margin for the acquire band step it allows.
     - major
     - The step moves the integral by BAND_LSB, at most once, and does not restart acquire's
       gain; the ``model`` bench forces the path at every corner and prints each phase's cycles.
     - ``model`` bench, every corner: a cold start at N = 20 whose ring steps as trim ends so the
       chosen band locks 4 units past the bank; ``lock_us`` is the worst of it and every N.
     - Built. CI run of commit f08b9f6: the forced path took one band step and locked in 2.49,
       2.59 and 2.67 us at tt, ss and ff (model); start to the end of acquire ran 742, 763 and
       802 cycles (2.97, 3.05 and 3.21 us), inside the row, which counts true lock.
   * - R35
     - The lock phase moves with N by more than the sixth of a period over which the nodes
       repeat, so one N's curve says nothing of the worst N.
     - blocker
     - Each bench predicts every N's phase from t_d that it measures itself (ring edge to dnp,
       clocked at the ring's edge rate); the quiet run reads N = 20; the ``dco`` bench sweeps the
       phase in steps of 0.05 of a period over N = 16 to 24.
     - ``loop`` bench ``lock_phase_gap``, every corner; ``dco`` bench lock-phase figures.
     - Built. CI run of commit f08b9f6: gap +0.000 at tt, +0.008 at ss and -0.001 at ff; a tt design run
       read 0.043 before the divider fit took the ring's edge rate.
   * - R36
     - Scored on r(k), the integral step's first compares are mostly the open-loop ramp: a
       half-gain model scored 9 % and a model with no proportional path 19 % at K = 0.14.
     - blocker
     - Score the correction k r(1) - r(k); the unstimulated hold run doubles as the quiet run, so a
       corner keeps three runs.
     - ``loop`` bench, every corner, with the 0, 0.5 and 2 times scores printed;
       ``tests/test_hold.py`` (known answers at gains 0, 1 and 2, both orders, garbled input).
     - Built; ``tests/test_hold.py`` passes. CI run of commit f08b9f6: the 0, 0.5 and 2 times
       scores are printed at every corner; the least of them is 27.1 % at tt, 33.4 % at ss and
       40.0 % at ff (met).
   * - R37
     - The array's tolerances compounded to K from 0.11 to 0.34, and g = 4 peaked by 11 dB with the
       estimated noise.
     - major
     - A budget whose product keeps 0.67 to 1.43 of K: trim steps 7 %, lock phase within 10 %,
       ratio 0.9 to 1.1, incremental gain within 15 %, skew 0.5 ps; KI refused below the least gain
       that meets the peaking.
     - ``dco`` bench budget figures; ``model`` bench ``ki_least_for_peaking`` and ``ki_register``.
     - Budget measured, not met (``array-budget``); KI resets to 10 and the register refuses
       every other gain, the least whose peaking meets the limit at ss.
   * - R40
     - The start-up trim aims every N at the phase average of a held DN step, while the loop runs at
       each N's lock phase: at tt with the estimated noise K over the loop's own errors was 0.13 at
       N = 20 and 0.19 to 0.22 at N = 16, 22 and 24, and 0.39 at N = 20 at ff.
     - blocker
     - A background gain trim in track (``coctick_gain_trim``) steps ``ptrim`` from the agreement of
       successive sampler signs, s_k s_(k-1), over windows of 2^13 cycles, toward a target of 69/256
       with a dead band of 5/256; a window whose halves agree within 8 counts shows no random noise
       and steps nothing. The target, dead band and window were chosen on the model at every
       corner's fits, N = 16 to 24 and three noise levels, from the start-up code and three codes
       either side.
     - ``model`` bench, every corner: the per-cycle loop with the trim as the logic runs it, rows
       ``bandwidth`` and ``peaking`` after it settles and the project's rows
       ``trim_starts_bandwidth`` and ``trim_starts_peaking`` over every start; logic bench
       ``gain_trim_*`` cases at every corner's fitted tables, each rule with a slip in
       ``tests/slips``; ``dco`` bench row ``ptrim_step`` (the step's phase kick on transistors).
     - Built. CI run of commit 26f8b11: with the estimated noise and twice it the trimmed loop
       keeps 6.44 to 13.55 MHz and 0.26 dB or less at every corner, N and start (model) and
       settles within 295 us of the lock flag; with no noise the trim freezes at the start-up code
       and N = 20 misses at every corner (5.33, 5.30 and 21.99 MHz, ``coctick:spec:bandwidth``);
       ``ptrim_step`` reads 0.0061 ps at most; the 16 trim cases pass and each of the eight slips
       fails its case.
   * - R41
     - The settling run tracked at KI = 2, a gain that the KI register refuses; ``lock_freq`` at ss
       read 72.8 ppm from the KI = 2 limit cycle.
     - major
     - The settling run goes through the product's own sequence: presets in calibration bypass,
       ACQUIRE from the first gain 1 up to KI = 10, then TRACK. It sets the ACQUIRE dwell to 8
       cycles (reset 16) to keep CI inside its CPU budget, stops 30 cycles after TRACK begins and
       fails unless the measured window lies wholly in TRACK at gain 10.
     - ``loop`` bench settling run, every corner (rows ``lock_phase``, ``lock_freq`` and their
       typical rows); ``tests/test_loop.py`` and ``tests/test_cosim.py`` (the sequence and window
       checks, the wrapper in Icarus).
     - Built. CI run of commit 26f8b11: TRACK began on edges 113, 145 and 113 at tt, ss and ff;
       ``lock_phase`` 2.19, 2.11 and 2.25 ps and ``lock_freq`` 12.4, 9.7 and 9.4 ppm (mixed), against
       72.8 ppm at ss at KI = 2.
   * - R42
     - Reset values at ss, -40 C, N = 18: MATCH moves band 65 to unreachable band 51;
       band_fail.
     - major
     - The check compares a preferred band at code 8 first.
     - ``dco`` rows ``reset_start_*``; case ``reset_start_ss_cold``.
     - Built; CI run of c9a1e60: all lock, 2.76 us worst.
