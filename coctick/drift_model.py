"""Loop model under supply and temperature drift"""

import argparse
import copy
import json
import math
import re
import sys
import time
from pathlib import Path

from coctick import drift as drifting
from coctick import fits, model
from coctick.plant import CornerTable, entry_registers

# Logic state codes, as STATUS reads them
TRACK, STOP, REACQUIRE, TRACK_STEP = 2, 7, 8, 9
STATE_NAMES = {TRACK: "track", STOP: "stop", REACQUIRE: "reacquire", TRACK_STEP: "track_step"}

# Integral codes in 7.10
FRACTION_BITS = model.FRACTION_BITS
UNIT = 1 << FRACTION_BITS
TOP = model.TOP
MIDDLE = 32 * UNIT

# Constants of the logic, read from its source so that the model follows it
RTL = Path(__file__).resolve().parents[1] / "rtl"
LOCALPARAM = r"localparam\s+(?:logic\s*\[[^\]]*\]|int)\s*{name}\s*=\s*(?:\d+'d)?(\d+)(?:\s*<<\s*(\d+))?\s*;"


def rtl_constant(module, name):
    """Value of a localparam NAME = [W'd]N [<< S] in rtl/MODULE.sv; raise unless it is there once."""
    found = re.findall(LOCALPARAM.format(name=re.escape(name)), (RTL / f"{module}.sv").read_text())
    if len(found) != 1:
        raise DriftModelError(f"rtl/{module}.sv holds {len(found)} localparam {name}, not one")
    value, shift = found[0]
    return int(value) << int(shift or 0)


class DriftModelError(ValueError):
    pass


# Sequencer
TRACK_LOW = rtl_constant("coctick_sequencer", "TRACK_LOW")
TRACK_HIGH = rtl_constant("coctick_sequencer", "TRACK_HIGH")
# Rails of the acquire states, on the integer code
RAIL_LOW = rtl_constant("coctick_sequencer", "RAIL_LOW")
RAIL_HIGH = rtl_constant("coctick_sequencer", "RAIL_HIGH")
STEP_MISS_LIMIT = rtl_constant("coctick_sequencer", "STEP_MISS_LIMIT")
# ACQUIRE_GAIN and ACQUIRE_DWELL reset values
ACQUIRE_GAIN = 1
ACQUIRE_DWELL = 16
LEARNT = rtl_constant("coctick_sequencer", "LEARNT")
GAIN_MOST = rtl_constant("coctick_lock", "GAIN_MOST")

# Lock detector
WINDOW = 256
BLOCK = 32
BLOCKS = rtl_constant("coctick_lock", "BLOCKS")
SIGN_LIMIT = rtl_constant("coctick_lock", "SIGN_LIMIT")
SLEW_LIMIT = rtl_constant("coctick_lock", "SLEW_LIMIT")
MOVE_LIMIT_G1 = 64 * UNIT
EDGE_ERROR_LIMIT = 2

# Proportional correction tabulated on a grid of phase errors; wider errors call model.proportional itself
TABLE_STEP_S = 0.1e-12
TABLE_REACH_S = 250e-12
# Cycles between the drift factors taken from drift.factor
# The factor is piecewise linear along a ramp, so a straight line between them is exact except in the stride
# that holds a line's knee, where it is within 1e-6 (a few thousandths of a unit).
FACTOR_STRIDE = 64
DRIFT_N = 20
PROGRESS_STEPS = 10


def log(message):
    """Report a step on stderr."""
    print(f"drift_model: {message}", file=sys.stderr, flush=True)


def at_conditions(tables, scale):
    """Copy of the tables with every ring period, band line and held step scaled, as the drift scales them."""
    if not (math.isfinite(scale) and scale > 0):
        raise DriftModelError(f"period scale {scale!r} is not finite and positive")
    scaled = copy.deepcopy(tables)
    for group in scaled["groups"]:
        for key in ("t0_s", "cap_step_s", "cap_curve_s", "unit_step_s"):
            group[key] *= scale
    for key in ("points", "group_points"):
        for point in scaled.get(key, []):
            point[2] *= scale
    for key in ("dn_step_s", "up_step_s"):
        scaled[key] = [value * scale for value in scaled[key]]
    return scaled


def check_plan(plan, drift):
    """(ramp cycles, start factor, end factor) of a ramp plan; raise unless it is one that drift covers."""
    if not isinstance(plan, dict):
        raise DriftModelError("drift plan: not an object")
    try:
        ends = [tuple(float(value) for value in plan[key]) for key in ("start", "end")]
        cycles = plan["cycles"]
    except (KeyError, TypeError, ValueError) as error:
        raise DriftModelError(f"drift plan: {error!r}") from None
    if any(len(end) != 2 or not all(math.isfinite(value) for value in end) for end in ends):
        raise DriftModelError("drift plan: start and end must each be a finite (supply, temperature)")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise DriftModelError(f"drift plan: {cycles!r} ramp cycles, a whole number of one or more needed")
    return cycles, drift.factor(*ends[0]), drift.factor(*ends[1])


class Registers:
    """The fitted step registers as the logic reads them: group entry codes, crossing worths and BAND_LSB."""

    def __init__(self, tables):
        words = entry_registers(CornerTable(tables))
        self.slow_codes = [(words["GROUP_ENTRY"] >> (8 * field)) & 63 for field in range(3)]
        self.fast_codes = [(words["GROUP_ENTRY_FAST"] >> (8 * field)) & 63 for field in range(3)]
        self.worth_slow = [(words["GROUP_WORTH"] >> (8 * field)) & 127 for field in range(3)]
        self.worth_fast = [(words["GROUP_WORTH_FAST"] >> (8 * field)) & 127 for field in range(3)]
        self.band_lsb = int(words["BAND_LSB"])

    def step_band(self, band, slower):
        """Band one step away in frequency order, or None at the end of the range."""
        drive, capacitor = band >> 6, band & 63
        if slower:
            if capacitor != 63:
                return band + 1
            return None if drive == 3 else ((drive + 1) << 6) | self.slow_codes[drive]
        if capacitor != 0:
            return band - 1
        return None if drive == 0 else ((drive - 1) << 6) | self.fast_codes[drive - 1]

    def fitted_worth(self, band, slower):
        """Fitted worth of a step in 7.10: the crossing's at a group end, else BAND_LSB."""
        drive, capacitor = band >> 6, band & 63
        if slower and capacitor == 63 and drive != 3:
            return self.worth_slow[drive] << FRACTION_BITS
        if not slower and capacitor == 0 and drive != 0:
            return self.worth_fast[drive - 1] << FRACTION_BITS
        return self.band_lsb << FRACTION_BITS


def nearest_start(tables, factor, n=DRIFT_N, period_scale=1.0):
    """(band, ptrim) of a start at a period factor without a cold start: the band nearest in frequency at integral
    32, and the ptrim of the tables' pulse entry at N, which the fits' own cold start chose."""
    target = 1 / (n * float(tables["f_ref_hz"]))

    def distance(band):
        period0, unit = fits.band_line(tables, band)
        return abs((period0 + 32 * unit) * factor * period_scale - target)

    band = min(range(256), key=distance)
    entry = min(tables["pulse"], key=lambda item: (abs(item["n"] - n), item["n"]))
    return band, int(entry["ptrim"])


def coldstart_start(tables, factor, folder, n=DRIFT_N):
    """(band, ptrim, integral) that the logic's cold start chooses at N on the tables scaled by a period factor.

    The scaled tables are written to folder, and the cold start runs in Icarus around the plant on them.
    """
    from coctick import coldstart

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tables_drift_start.json"
    scaled = at_conditions(tables, factor)
    path.write_text(json.dumps(scaled, indent=1) + "\n")
    try:
        result = coldstart.run(path, [n], folder / "coldstart")[n]
    except (RuntimeError, OSError) as error:
        raise DriftModelError(f"cold start at the drift start: {error}") from None
    if not result.get("locked"):
        raise DriftModelError(f"the cold start at period factor {factor:.5f} did not lock")
    return int(result["band"]), int(result["ptrim"]), float(result["integral"])


class DriftLoop:
    """The per-cycle loop at one N with the logic's track, track band step, slew recovery and lock rules.

    Each reference cycle the phase error changes by the proportional correction of the pulse pair plus N ring
    periods less the reference period, as in model.per_cycle. The ring period is the tables' band line at the band
    in use and the dithered integral code, times the drift factor at that cycle's supply and temperature, times
    period_scale. The logic registers the sign on the next reference edge, so the code and band it loads drive the
    ring from the cycle after. Each of the logic's registers below keeps its RTL name and updates as the RTL does.

    Simplifications against the RTL:
    - The pulse curves are those of the start band's Loop (model.build at the start band and ptrim, on the tables
      at the start's conditions) and are held across band steps and the drift; the divider delay and sampler
      offset are held at the corner's fit too.
    - The background gain trim is not run, so ptrim stays at its start code. No noise is added, and with no
      noise the trim's windows read quiet and leave ptrim where it is.
    - The run starts in lock, in TRACK with the lock flag set and armed, on the start band at its lock code with
      the pair's correction at the sampler's offset, and with no signs in the slew detector's blocks.
    - The divider count check of lol takes the edge error of a window from the phase error's change over it,
      round(-change / T).
    - A STOP (a dwell on a rail with no band that way) opens the loop; the run ends there and the cycles left
      count as lol (when set) and lock flag clear.
    - Run mode throughout, no override and no auto-relock, so lol stays set once it fires.
    """

    def __init__(self, tables, band, ptrim, factor, n=DRIFT_N, period_scale=1.0, ki=model.KI_TRACK):
        if "drift" not in tables:
            raise DriftModelError("the tables hold no drift object")
        self.drift = drifting.Drift(tables["drift"])
        self.tables = tables
        self.n = int(n)
        self.period_scale = float(period_scale)
        self.registers = Registers(tables)
        # Build the curves on the tables at the start's conditions, where the start band holds lock
        try:
            self.loop = model.build(at_conditions(tables, self.period_scale * factor), self.n, band, ptrim, ki=ki)
        except model.ModelError as error:
            raise DriftModelError(f"start on band {band} at period factor {factor:.5f}: {error}") from None
        self.ki = self.loop.ki
        self.f_ref = self.loop.f_ref
        self.lines = {}
        self.up_table, self.dn_table = self.tabulate()

        # Start in lock at the band's lock code, with the error at the sampler's offset
        # The code is the one at which N periods and the pulse pair's correction at that error add up to the
        # reference period; the bare lock code leaves the pair's advance (about half a unit at tt) for the
        # integral to make up, and its one-sided signs read as a slew.
        period0, unit = self.line(band)
        self.error = float(self.loop.sampler_offset_s)
        ring = (1 / self.f_ref - model.proportional(self.loop, self.error)) / (self.n * factor * self.period_scale)
        lock_code = (ring - period0) / unit
        if not 0 <= lock_code <= 64:
            raise DriftModelError(f"band {band} needs integral code {lock_code:.1f} at period factor {factor:.5f}")
        self.band = band
        self.integ = min(max(int(round(lock_code * UNIT)), 0), TOP)
        self.residue = 0
        self.code = self.integ >> FRACTION_BITS
        self.state = TRACK
        self.acquire_step = self.ki
        self.dwell_count = 0
        self.reversal = False
        self.last_early = False
        self.rail_count = 0
        self.step_origin = self.step_loaded = MIDDLE
        self.step_key = (False, 0)
        self.learnt = []  # [key, worth in 1/16 unit] in entry order
        self.learnt_next = 0
        self.was_track = self.was_tracking = True
        self.window_count = 0
        self.window_valid = True
        self.integ_low = self.integ_high = self.integ
        self.sign_net = 0
        self.window_mark = self.error
        self.block_net = 0
        self.recent_net = 0
        self.history = [0] * BLOCKS
        self.oldest = 0
        self.lock = self.armed = True
        self.lol = False
        # Errors of the last 16 edges, for the frequency windows
        self.recent_errors = [0.0] * 16
        self.edges = 0
        self.cycle = 0
        self.steps = []

    def line(self, band):
        """(period at code 0, period per unit) of a band's line, cached."""
        if band not in self.lines:
            self.lines[band] = fits.band_line(self.tables, band)
        return self.lines[band]

    def tabulate(self):
        """model.proportional on a grid of UP errors (0 and up) and of DN errors (just below 0 and down)."""
        count = int(round(TABLE_REACH_S / TABLE_STEP_S))
        grid = [index * TABLE_STEP_S for index in range(count + 1)]
        up = model.corrections(self.loop, grid).tolist()
        # Take the DN curve's own value at zero width, which the UP branch would give at exactly 0
        dn = model.corrections(self.loop, [-max(width, 1e-18) for width in grid]).tolist()
        return up, dn

    def worth(self, band, slower):
        """Worth of the step about to be taken in 7.10: the learnt one for this band and direction first."""
        for key, worth in self.learnt:
            if key == (slower, band):
                return worth << 6
        return self.registers.fitted_worth(band, slower)

    def store(self, change):
        """Keep a settled step change for step_key, in place of its own entry or the oldest."""
        worth = max(1, change >> 6)
        for entry in self.learnt:
            if entry[0] == self.step_key:
                entry[1] = worth
                return
        if len(self.learnt) < LEARNT:
            self.learnt.append([self.step_key, worth])
        else:
            self.learnt[self.learnt_next] = [self.step_key, worth]
        self.learnt_next = (self.learnt_next + 1) % LEARNT

    def factors(self, plan, hold, total):
        """drift.factor times period_scale at every FACTOR_STRIDE-th cycle of a run and one stride past its end."""
        return [float(self.drift.factor(*drifting.conditions_at(plan, index * FACTOR_STRIDE - hold)))
                * self.period_scale for index in range(total // FACTOR_STRIDE + 2)]

    def run(self, plan, hold=drifting.HOLD_CYCLES, report=None, trace=None):
        """Hold at the plan's start, ramp and hold at its end; return the figures of this run.

        report, when given, takes a progress line ten times a run and a line at each band step. trace, when given,
        is a list that takes each cycle's (phase error, integral in 7.10, band, state, recent net before the edge).
        Cycles in the figures count from the loop's start, so a second run goes on from the first.
        """
        ramp, factor_start, factor_end = check_plan(plan, self.drift)
        if isinstance(hold, bool) or not isinstance(hold, int) or hold < 0:
            raise DriftModelError(f"hold of {hold!r} cycles")
        total = ramp + 2 * hold
        factors = self.factors(plan, hold, total)
        began = time.monotonic()

        # Constants of the cycle
        registers, loop, n, ki = self.registers, self.loop, self.n, self.ki
        period_ref = 1 / self.f_ref
        offset = loop.sampler_offset_s
        up_table, dn_table = self.up_table, self.dn_table
        last_index = len(up_table) - 1
        inverse = 1 / TABLE_STEP_S
        proportional = model.proportional
        move_limit = MOVE_LIMIT_G1 >> (min(ki, GAIN_MOST) - 1)
        report_every = max(1, total // PROGRESS_STEPS)
        first_cycle = self.cycle

        # Registers into locals
        band, integ, residue, code, error = self.band, self.integ, self.residue, self.code, self.error
        state, acquire_step, dwell_count = self.state, self.acquire_step, self.dwell_count
        reversal, last_early, rail_count = self.reversal, self.last_early, self.rail_count
        step_origin, step_loaded = self.step_origin, self.step_loaded
        was_track, was_tracking = self.was_track, self.was_tracking
        window_count, window_valid = self.window_count, self.window_valid
        integ_low, integ_high, sign_net, window_mark = self.integ_low, self.integ_high, self.sign_net, self.window_mark
        block_net, recent_net, history, oldest = self.block_net, self.recent_net, self.history, self.oldest
        lock, armed, lol = self.lock, self.armed, self.lol
        recent_errors, edges = self.recent_errors, self.edges
        period0, unit = self.line(band)
        ring0, ring_unit = n * period0, n * unit

        # Figures of this run; the band steps of every run go on one list
        steps, clears = self.steps, []
        first_step = len(steps)
        lol_cycles = clear_cycles = slew_cycles = 0
        lol_first = stopped = None
        worst_error = 0.0
        worst_error_cycle = change_low_cycle = change_high_cycle = first_cycle
        change_low = change_high = 0.0
        net_most = travel_most = step_travel = 0

        factor_next = factor_at = 0
        factor_base = factor_slope = 0.0
        k = 0
        for k in range(total):
            # Drift factor of this cycle
            if k == factor_next:
                index = k // FACTOR_STRIDE
                factor_base = factors[index]
                factor_slope = (factors[index + 1] - factor_base) / FACTOR_STRIDE
                factor_at = k
                factor_next = k + FACTOR_STRIDE
            factor = factor_base + factor_slope * (k - factor_at)

            # Phase error at this reference edge and its change over 16 cycles
            e = error
            if trace is not None:
                trace.append((e, integ, band, state, recent_net))
            if e > worst_error or -e > worst_error:
                worst_error = e if e > 0 else -e
                worst_error_cycle = first_cycle + k
            change = e - recent_errors[edges & 15]
            recent_errors[edges & 15] = e
            if edges >= 16:
                if change > change_high:
                    change_high, change_high_cycle = change, first_cycle + k
                elif change < change_low:
                    change_low, change_low_cycle = change, first_cycle + k
            edges += 1
            early = e > offset

            # Correct the phase in this cycle and run the ring to the next divider edge
            if e >= 0:
                x = e * inverse
                i = int(x)
                if i < last_index:
                    low = up_table[i]
                    correction = low + (up_table[i + 1] - low) * (x - i)
                else:
                    correction = proportional(loop, e)
            else:
                x = -e * inverse
                i = int(x)
                if i < last_index:
                    low = dn_table[i]
                    correction = low + (dn_table[i + 1] - low) * (x - i)
                else:
                    correction = proportional(loop, e)
            error = e + correction + (ring0 + ring_unit * code) * factor - period_ref

            # Logic edge: each register takes its next value from this cycle's registers and sign
            sign = 1 if early else -1
            tracking = state == TRACK or state == TRACK_STEP
            track_entry = state == TRACK and not was_track
            resume = tracking and not was_tracking
            qualified = state == TRACK
            on_rail = integ == 0 or integ >= TOP
            recent_now = recent_net + sign
            recent_size = recent_now if recent_now >= 0 else -recent_now
            if recent_size > net_most:
                net_most = recent_size
            slew_now = recent_size >= SLEW_LIMIT
            slewing = slew_now and tracking
            step_miss = False
            if state == TRACK_STEP:
                travel = integ - step_loaded if integ > step_loaded else step_loaded - integ
                if travel > step_travel:
                    step_travel = travel
                    if travel > travel_most:
                        travel_most = travel
                step_miss = travel > STEP_MISS_LIMIT
            track_edge = integ <= TRACK_LOW or integ >= TRACK_HIGH
            gain = ki if state == TRACK else acquire_step

            # Sequencer
            state_next = state
            target = None
            stored = False
            if state == TRACK:
                if slewing:
                    # Drop to acquire's gain and ramp back
                    state_next, acquire_step, dwell_count, reversal, rail_count = REACQUIRE, ACQUIRE_GAIN, 0, False, 0
                elif track_edge:
                    slower = integ >= MIDDLE
                    target = registers.step_band(band, slower)
                    if target is not None:
                        # Step toward the middle; the gain ramps from acquire's first gain
                        state_next = TRACK_STEP if ACQUIRE_GAIN < ki else TRACK
                        acquire_step, dwell_count, reversal, rail_count = ACQUIRE_GAIN, 0, False, 0
            elif state == REACQUIRE or state == TRACK_STEP:
                slower = integ >= MIDDLE
                toward = registers.step_band(band, slower)
                units = integ >> FRACTION_BITS
                rail_next = rail_count + 1 if (units <= RAIL_LOW or units >= RAIL_HIGH) and toward is None else 0
                if state == TRACK_STEP and slewing:
                    # Recover from a step that left a slew as from any slew
                    state_next, acquire_step, dwell_count, reversal, rail_count = REACQUIRE, ACQUIRE_GAIN, 0, False, 0
                    steps[-1].update(travel=step_travel / UNIT, outcome="slew")
                elif track_edge and toward is not None:
                    # Step toward the middle and ramp the gain again
                    target = toward
                    acquire_step = ACQUIRE_GAIN
                    dwell_count, reversal, rail_count = 0, False, rail_next
                elif rail_next >= ACQUIRE_DWELL:
                    # Give up after a dwell on a rail that no band step can leave
                    state_next, rail_count = STOP, rail_next
                else:
                    # Raise the gain after a dwell that saw the sign turn
                    rail_count = rail_next
                    turned = reversal or early != last_early
                    dwell_count += 1
                    reversal = turned
                    if dwell_count >= ACQUIRE_DWELL:
                        dwell_count, reversal = 0, False
                        if turned:
                            acquire_step += 1
                            if acquire_step >= ki:
                                state_next = TRACK
                                stored = state == TRACK_STEP

            # Lock flag and lol, judged on the window that ends on this edge
            window_end = window_count == WINDOW - 1
            block_end = (window_count & (BLOCK - 1)) == BLOCK - 1
            low_now = integ if integ < integ_low else integ_low
            high_now = integ if integ > integ_high else integ_high
            net_now = sign_net + sign
            if armed and (on_rail or (window_end and abs(round((window_mark - e) / period_ref)) >= EDGE_ERROR_LIMIT)):
                lock = armed = False
                lol = True
                if lol_first is None:
                    lol_first = first_cycle + k
            elif lock:
                if slew_now or state == REACQUIRE or step_miss:
                    lock = False
                    clears.append((first_cycle + k, "a slew" if slew_now else "a step miss" if step_miss
                                   else STATE_NAMES[state]))
            elif (window_end and window_valid and qualified and not on_rail and not slew_now
                  and high_now - low_now <= move_limit and -SIGN_LIMIT <= net_now <= SIGN_LIMIT):
                lock = armed = True

            # Open a window afresh or carry it on
            if track_entry or resume or window_end:
                window_count = 0
                window_valid = qualified and not on_rail and not slew_now
                integ_low = integ_high = integ
                sign_net = 0
                window_mark = e
            else:
                window_count += 1
                window_valid = window_valid and qualified and not on_rail and not slew_now
                integ_low, integ_high, sign_net = low_now, high_now, net_now

            # Retire the oldest block at a block's end; forget every block on entry to track
            if track_entry:
                block_net = recent_net = 0
                history = [0] * BLOCKS
                oldest = 0
            elif block_end:
                recent_net = recent_now - history[oldest]
                history[oldest] = block_net + sign
                oldest = (oldest + 1) % BLOCKS
                block_net = 0
            else:
                block_net += sign
                recent_net = recent_now
            was_track, was_tracking = state == TRACK, tracking

            # Load the integral with a band step, or step it
            if target is not None:
                if state == TRACK_STEP:
                    steps[-1].update(travel=step_travel / UNIT, outcome="stepped on")
                worth = self.worth(band, slower)
                load = (integ - worth if integ > worth else 0) if slower else min(integ + worth, TOP)
                steps.append(dict(cycle=first_cycle + k, band_from=band, band_to=target, integral_before=integ / UNIT,
                                  integral_after=load / UNIT, worth=worth / UNIT, state=STATE_NAMES[state]))
                if report is not None:
                    supply, temperature = drifting.conditions_at(plan, k - hold)
                    report(f"band {band} to {target} at cycle {first_cycle + k} in {STATE_NAMES[state]}, integral "
                           f"{integ / UNIT:.3f} to {load / UNIT:.3f} (worth {worth / UNIT:.4g}), {supply:.4f} V "
                           f"{temperature:.1f} C")
                step_origin, step_loaded, self.step_key = integ, load, (slower, band)
                step_travel = 0
                integ = load
                band = target
                period0, unit = self.line(band)
                ring0, ring_unit = n * period0, n * unit
            else:
                if stored:
                    # Keep the settled change of the track step for its band and direction
                    change = integ - step_origin if integ > step_origin else step_origin - integ
                    self.store(change)
                    steps[-1].update(travel=step_travel / UNIT, outcome="settled", change=change / UNIT,
                                     settle_cycles=first_cycle + k - steps[-1]["cycle"])
                step = UNIT >> (gain if gain < GAIN_MOST else GAIN_MOST)
                if early:
                    integ = integ - step if integ > step else 0
                else:
                    integ = integ + step if TOP - integ > step else TOP
            total_fraction = residue + (integ & (UNIT - 1))
            residue = total_fraction & (UNIT - 1)
            code = (integ >> FRACTION_BITS) + (total_fraction >> FRACTION_BITS)
            last_early = early
            state = state_next

            # Count the flags as the logic shows them after this edge
            lol_cycles += lol
            clear_cycles += not lock
            slew_cycles += state == REACQUIRE
            if state == STOP:
                stopped = first_cycle + k
                break
            if report is not None and (k + 1) % report_every == 0:
                report(f"{100 * (k + 1) / total:.0f} % of {total} cycles: band {band}, integral {integ / UNIT:.3f}, "
                       f"{STATE_NAMES[state]}, lock {int(lock)}, lol {int(lol)}, {len(steps)} band steps")

        # Count the cycles after a stop as the open loop shows them
        run_cycles = k + 1 if total else 0
        if stopped is not None:
            left = total - run_cycles
            lol_cycles += left if lol else 0
            clear_cycles += left

        # Registers back
        self.band, self.integ, self.residue, self.code, self.error = band, integ, residue, code, error
        self.state, self.acquire_step, self.dwell_count = state, acquire_step, dwell_count
        self.reversal, self.last_early, self.rail_count = reversal, last_early, rail_count
        self.step_origin, self.step_loaded = step_origin, step_loaded
        self.was_track, self.was_tracking = was_track, was_tracking
        self.window_count, self.window_valid = window_count, window_valid
        self.integ_low, self.integ_high, self.sign_net, self.window_mark = integ_low, integ_high, sign_net, window_mark
        self.block_net, self.recent_net, self.history, self.oldest = block_net, recent_net, history, oldest
        self.lock, self.armed, self.lol = lock, armed, lol
        self.edges = edges
        self.cycle = first_cycle + run_cycles

        wall = time.monotonic() - began
        window = 16 * period_ref
        slow_ppm = abs(window / (window + change_high) - 1.0) * 1e6
        fast_ppm = abs(window / (window + change_low) - 1.0) * 1e6
        worst_ppm, worst_ppm_cycle = max((slow_ppm, change_high_cycle), (fast_ppm, change_low_cycle))
        learnt = [(key, worth / 16) for key, worth in self.learnt]
        return dict(cycles=total, run_cycles=run_cycles, units=float(plan.get("units", float("nan"))),
                    factor_start=factor_start, factor_end=factor_end, band_steps=steps[first_step:],
                    lol_cycles=lol_cycles, lol_first=lol_first, lock_clear_cycles=clear_cycles, lock_clears=clears,
                    slew_cycles=slew_cycles, worst_error_s=worst_error, worst_error_cycle=worst_error_cycle,
                    worst_ppm=worst_ppm, worst_ppm_cycle=worst_ppm_cycle, net_most=net_most,
                    travel_most=travel_most / UNIT, stopped=stopped, band_end=band, integral_end=integ / UNIT,
                    state_end=STATE_NAMES[state], lock_end=lock, learnt=learnt, wall_s=wall,
                    us_per_cycle=wall / run_cycles * 1e6)


def ramp(tables, band, ptrim, n=DRIFT_N, plan=None, hold=drifting.HOLD_CYCLES, report=None):
    """The loop's figures over a plan (by default the tables' ramp_plan), started in lock on band and ptrim."""
    if "drift" not in tables:
        raise DriftModelError("the tables hold no drift object")
    drift = drifting.Drift(tables["drift"])
    plan = drifting.ramp_plan(drift) if plan is None else plan
    _, factor_start, _ = check_plan(plan, drift)
    loop = DriftLoop(tables, band, ptrim, factor_start, n=n)
    if report is not None:
        report(f"N = {n}: {plan['start'][0]:.4f} V {plan['start'][1]:g} C to {plan['end'][0]:.4f} V "
               f"{plan['end'][1]:g} C over {plan['cycles']} cycles with {hold} held at each end, "
               f"{float(plan.get('units', float('nan'))):+.1f} units of band {drift.band}; start in lock on band "
               f"{band}, ptrim {ptrim}, integral {loop.integ / UNIT:.3f} (period factor {factor_start:.5f})")
    return loop.run(plan, hold=hold, report=report)


def figures(found):
    """{name: value} of a ramp's figures, as the model bench prints them."""
    return {"drift_band_steps": len(found["band_steps"]), "drift_lol_cycles": found["lol_cycles"],
            "drift_lock_clear_cycles": found["lock_clear_cycles"],
            "drift_worst_error_ps": found["worst_error_s"] * 1e12, "drift_worst_ppm": found["worst_ppm"],
            "drift_net_most": found["net_most"], "drift_cycles": found["cycles"], "drift_units": found["units"]}


def describe(found):
    """One line of a ramp's figures besides the printed ones."""
    stopped = "" if found["stopped"] is None else f", stopped at cycle {found['stopped']}"
    clears = ", ".join(f"{reason} at {cycle}" for cycle, reason in found["lock_clears"][:8]) or "none"
    if len(found["lock_clears"]) > 8:
        clears += ", ..."
    return (f"{len(found['band_steps'])} band steps to band {found['band_end']} at integral "
            f"{found['integral_end']:.3f} ({found['state_end']}, lock {int(found['lock_end'])}); lol for "
            f"{found['lol_cycles']} cycles (first at {found['lol_first']}), lock flag clear "
            f"{found['lock_clear_cycles']} cycles in {len(found['lock_clears'])} clears ({clears}), "
            f"{found['slew_cycles']} cycles in slew recovery{stopped}; worst phase error "
            f"{found['worst_error_s'] * 1e12:.2f} ps (cycle {found['worst_error_cycle']}), worst "
            f"16-cycle frequency error {found['worst_ppm']:.1f} ppm (window ending at cycle "
            f"{found['worst_ppm_cycle']}), largest recent net {found['net_most']}, largest step travel "
            f"{found['travel_most']:.3f} units; {found['run_cycles']} cycles in {found['wall_s']:.1f} s "
            f"({found['us_per_cycle']:.2f} us a cycle)")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coctick.drift_model",
                                     description="Loop model over the tables' supply and temperature ramp")
    parser.add_argument("tables", help="corner tables with a drift object (JSON)")
    parser.add_argument("--n", type=int, default=DRIFT_N)
    parser.add_argument("--start", choices=("coldstart", "nearest"), default="coldstart",
                        help="start band and ptrim from the logic's cold start at the ramp's start (Icarus), or "
                             "the band nearest in frequency and the pulse entry's ptrim")
    parser.add_argument("--folder", default="build/drift_model", help="folder of the cold start's runs")
    arguments = parser.parse_args(arguments)

    try:
        tables = json.loads(Path(arguments.tables).read_text())
        if not isinstance(tables, dict) or "drift" not in tables:
            raise DriftModelError("the tables hold no drift object")
        fits.check_tables(tables)
        drift = drifting.Drift(tables["drift"])
        plan = drifting.ramp_plan(drift)
        _, factor_start, _ = check_plan(plan, drift)
        corner = tables.get("corner", "unnamed")
        log(f"{arguments.tables}: corner {corner}, ramp over {plan['cycles']} cycles, period factor "
            f"{factor_start:.5f} at the start")
        if arguments.start == "coldstart":
            folder = Path(arguments.folder) / str(corner)
            band, ptrim, integral = coldstart_start(tables, factor_start, folder, arguments.n)
            log(f"the logic's cold start at the ramp's start chose band {band}, ptrim {ptrim} (integral "
                f"{integral:.2f}), in {folder}")
        else:
            band, ptrim = nearest_start(tables, factor_start, arguments.n)
            log(f"start on band {band}, the band nearest in frequency at integral 32, and the pulse entry's ptrim "
                f"{ptrim}")
        found = ramp(tables, band, ptrim, n=arguments.n, plan=plan, report=log)
    except (OSError, json.JSONDecodeError, fits.FitError, model.ModelError, ValueError) as error:
        print(f"drift_model: failed: {error}", file=sys.stderr)
        return 1
    log(describe(found))
    for name, value in figures(found).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
