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
     - Clear path built in ``spice/coctick.sp``; compare logic and run not built yet.
   * - R2
     - A sign-only binary search ends up to one band step from the target, beyond the
       integral's reach, on about one target in three.
     - blocker
     - Nearer-band check 24 units toward the target, ``div2`` with reset, W growing to 64,
       a band step when acquire reaches code 2 or 62.
     - RTL cold start against the model, target swept over one band step, every corner.
     - ``div2`` reset built; search, check and acquire not built yet.
   * - R3
     - Trim changed the idle load, moving the band after the search by up to 37 units.
     - blocker
     - Deselected UP units stay on the node and deselected DN units stay off it.
     - ``dco`` bench figure ``idle_shift_units`` over ptrim 0 to 31; model cold start with
       ptrim preset 0 and 31 (not built yet).
     - Bench figure 0.37 to 0.77 units at tt, ss and ff 105 C, 1.38 units at ff -40 C (open,
       listed); model run not built yet.
   * - R4
     - One sign per cycle carries no magnitude, so trim could not resolve K.
     - blocker
     - Divider-edge counter on ``div_clk``; trim compares W_r reference edges against W_d
       divider edges with DN held.
     - cocotb trim against the model with untrimmed K of 0.10 and 0.45.
     - Counter and its crossing built in RTL; trim not built yet.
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
     - ``dco`` bench single-pulse gain at tt, UP and DN, 2 to 30 ps, six ring phases; the
       hold-mode phase-step comparison comes with the model.
     - Gain table measured at tt: not linear (spread over 500 %, a kick of up to 3.5 ps per pulse
       pair at ptrim codes that use bit 4). Open and listed; other corners and the comparison not
       built yet.
   * - R7
     - Runs of equal signs are normal in lock and tripped loss of lock.
     - major
     - Loss of lock only on a saturated integral or a divider-count error, armed in lock.
     - 1 ms model run in lock; logic-bench cases near whole codes.
     - Not built yet.
   * - R8
     - Range met only with the integral on a rail leaves acquire swinging past the rail.
     - major
     - Range rows measured 8 units short of each end; the band check tests codes 8 and 56.
     - ``dco`` bench ``fmin_ghz`` and ``fmax_ghz``; model cold starts at ss N = 24 and ff N = 16.
     - Range figures measured; model runs not built yet.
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
     - Ratio 33.2 to 35.1 at tt and ff but 39.3 at ss and 40.6 at ss with doubled wires (open,
       listed); the doubled-wire overlap is still 29.7 %.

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
     - Not built yet (listed).
   * - S3
     - An enable launched on its clock's rising edge reaches the gated PFD input while the clock is
       high and makes a false edge, which reverses a band-search decision.
     - major
     - The PFD latches each enable while its own clock is low, so an enable that changes while the
       clock is high never makes an edge.
     - ``pfd_check`` case with both enables rising while their clocks are high; a transistor
       compare with a fast and a slow DCO.
     - Latch built and its bench case passes at tt, ss and ff; the compare run is not built yet
       (listed).
   * - S4
     - At W = 4 the restart skew is up to 1.56 % at ff near the slow end, five bands, more than the
       check and acquire can recover.
     - major
     - Use W = 16 for the first four search steps too.
     - Cold starts swept over start phase and band position.
     - Not built yet (listed).
   * - S5
     - With g = 8 the integral can move at most one unit in 256 cycles, so lock is flagged even with
       a 95 ps phase error or a saturated integral.
     - major
     - Set lock only when the net early-late count over the window is small, the integral is off
       its limits and the loop is in run mode.
     - Lock flag tested against the true phase error.
     - Not built yet (listed).
