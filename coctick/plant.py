"""Per-cycle loop plant"""

import argparse
import json
import math
import sys

import numpy as np

from coctick.drift import Drift

GROUP_FIELDS = ("t0_s", "cap_step_s", "cap_curve_s", "unit_step_s")
PULSE_FIELDS = ("n", "band", "ptrim", "width_s", "up_correction_s", "dn_correction_s", "pair_advance_s")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"corner table: {name} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ValueError(f"corner table: {name} must be a list of {length or 'some'} numbers")
    return [_number(value, name) for value in values]


class CornerTable:
    """DCO, divider, PFD and sampler figures of one corner."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ValueError("corner table: top level is not an object")
        for key in ("groups", "trim_band", "dn_step_s", "up_step_s", "pulse", "sampler_offset_s",
                    "div_delay_s", "pfd_overlap_s", "f_ref_hz"):
            if key not in data:
                raise ValueError(f"corner table: missing {key}")
        self.source = str(data.get("source", ""))
        self.corner = str(data.get("corner", ""))
        self.f_ref_hz = _number(data["f_ref_hz"], "f_ref_hz")

        # Drive groups in drive order
        groups = data["groups"]
        if not isinstance(groups, list) or sorted(g.get("drive") for g in groups) != [0, 1, 2, 3]:
            raise ValueError("corner table: groups must hold drives 0 to 3 once each")
        self.groups = {}
        for group in groups:
            self.groups[group["drive"]] = {key: _number(group.get(key), key) for key in GROUP_FIELDS}

        # Trim steps, one per ptrim bit
        self.trim_band = int(_number(data["trim_band"], "trim_band"))
        if not 0 <= self.trim_band <= 255:
            raise ValueError("corner table: trim_band outside 0..255")
        self.dn_step_s = _numbers(data["dn_step_s"], "dn_step_s", 5)
        self.up_step_s = _numbers(data["up_step_s"], "up_step_s", 5)

        # Pulse responses by N
        self.pulse = {}
        for entry in data["pulse"]:
            missing = [key for key in PULSE_FIELDS if key not in entry]
            if missing:
                raise ValueError(f"corner table: pulse entry lacks {missing}")
            widths = _numbers(entry["width_s"], "width_s")
            up = _numbers(entry["up_correction_s"], "up_correction_s", len(widths))
            dn = _numbers(entry["dn_correction_s"], "dn_correction_s", len(widths))
            if len(widths) < 2 or any(b <= a for a, b in zip(widths, widths[1:])) or widths[0] < 0:
                raise ValueError("corner table: pulse widths must rise from zero or more")
            self.pulse[int(entry["n"])] = {
                "band": int(entry["band"]), "ptrim": int(entry["ptrim"]), "width_s": widths,
                "up_correction_s": up, "dn_correction_s": dn,
                "pair_advance_s": _number(entry["pair_advance_s"], "pair_advance_s")}
        if not self.pulse:
            raise ValueError("corner table: no pulse entry")
        self.sampler_offset_s = _number(data["sampler_offset_s"], "sampler_offset_s")
        self.div_delay_s = _number(data["div_delay_s"], "div_delay_s")
        self.pfd_overlap_s = _number(data["pfd_overlap_s"], "pfd_overlap_s")

        # Supply and temperature drift, where the tables hold it
        self.drift = Drift(data["drift"]) if "drift" in data else None

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(json.load(handle))

    def period(self, band, units):
        """Idle ring period on a band at an integral code (units may be fractional)."""
        if not 0 <= band <= 255:
            raise ValueError(f"band {band} outside 0..255")
        group = self.groups[band >> 6]
        capacitor = band & 63
        period = (group["t0_s"] + group["cap_step_s"] * capacitor
                  + group["cap_curve_s"] * capacitor ** 2 + group["unit_step_s"] * units)
        if period <= 0:
            raise ValueError(f"non-positive period on band {band}")
        return period

    def unit_ratio(self, band):
        return self.groups[band >> 6]["unit_step_s"] / self.groups[self.trim_band >> 6]["unit_step_s"]

    def held_step(self, band, ptrim, steps):
        total = sum(steps[bit] for bit in range(5) if (ptrim >> bit) & 1)
        return self.unit_ratio(band) * total

    def held_dn_step(self, band, ptrim):
        """Period increase with DN held."""
        return self.held_step(band, ptrim, self.dn_step_s)

    def held_up_step(self, band, ptrim):
        """Period change (negative) with UP held."""
        return self.held_step(band, ptrim, self.up_step_s)

    def pulse_entry(self, n):
        nearest = min(self.pulse, key=lambda key: (abs(key - n), key))
        return self.pulse[nearest]

    def correction(self, width, direction, n, band, ptrim, period):
        """Phase correction of one exclusive pulse, positive when it reduces the error."""
        entry = self.pulse_entry(n)
        widths = entry["width_s"]
        values = entry[f"{direction}_correction_s"]

        # Scale with the held DN step when ptrim differs
        measured = sum(self.dn_step_s[bit] for bit in range(5) if (entry["ptrim"] >> bit) & 1)
        if measured <= 0:
            raise ValueError("pulse entry at a ptrim with no DN step")
        scale = sum(self.dn_step_s[bit] for bit in range(5) if (ptrim >> bit) & 1) / measured

        # Interpolate inside the table, from the pair's own advance at zero width below its first width
        own = entry["pair_advance_s"] if direction == "up" else -entry["pair_advance_s"]
        table_widths = ([0.0] if widths[0] > 0 else []) + widths
        table_values = ([own] if widths[0] > 0 else []) + values
        if width <= table_widths[-1]:
            return scale * float(np.interp(width, table_widths, table_values))

        # Extend beyond the table with the held step's slope
        if direction == "dn":
            step = self.held_dn_step(band, ptrim)
            slope = step / (period + step)
        else:
            step = self.held_up_step(band, ptrim)
            slope = period / (period + step) - 1.0
        return scale * table_values[-1] + slope * (width - table_widths[-1])

    def proportional_gain(self, band, units, ptrim):
        """Held-step gains K_dn and K_up (advance per second of pulse) on a band."""
        period = self.period(band, units)
        dn = self.held_dn_step(band, ptrim)
        up = self.held_up_step(band, ptrim)
        return dn / (period + dn), period / (period + up) - 1.0

    def scaled(self, period_scale=1.0, proportional_scale=1.0):
        """Copy with every period (and optionally the proportional steps) scaled."""
        copy = CornerTable.__new__(CornerTable)
        copy.__dict__.update({key: value for key, value in self.__dict__.items()})
        copy.groups = {drive: {key: value * period_scale for key, value in group.items()}
                       for drive, group in self.groups.items()}
        copy.dn_step_s = [value * period_scale * proportional_scale for value in self.dn_step_s]
        copy.up_step_s = [value * period_scale * proportional_scale for value in self.up_step_s]
        copy.pulse = {}
        for n, entry in self.pulse.items():
            copy.pulse[n] = dict(entry)
            for key in ("up_correction_s", "dn_correction_s"):
                copy.pulse[n][key] = [value * proportional_scale for value in entry[key]]
        return copy


def units_from_codes(therm, dith):
    """Integral units switched in: thermometer ones plus the dither unit."""
    return bin(therm).count("1") + (1 if dith else 0)


def period_from_codes(table, band, therm, dith, ptrim, fdn, period_scale=1.0):
    """Ring period for the codes that the logic drives."""
    period = table.period(band, units_from_codes(therm, dith))
    if fdn:
        period += table.held_dn_step(band, ptrim)
    return period * period_scale


def phase_errors(ref_times, div_times, ref_period):
    """Div edge minus ref edge for each ref edge, NaN where no div edge lies within half a period."""
    ref = np.asarray(ref_times, dtype=float)
    div = np.sort(np.asarray(div_times, dtype=float))
    if ref.ndim != 1 or div.ndim != 1 or not np.all(np.isfinite(ref)) or not np.all(np.isfinite(div)):
        raise ValueError("edge times must be finite one-dimensional lists")
    if not ref_period > 0:
        raise ValueError("reference period must be positive")
    errors = np.full(ref.shape, np.nan)
    if div.size == 0:
        return errors
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1) if div.size > 1 else np.zeros(ref.shape, int)
    for position, time in enumerate(ref):
        candidates = [div[index[position]]]
        if div.size > 1:
            candidates.append(div[index[position] - 1])
        nearest = min(candidates, key=lambda edge: abs(edge - time))
        if abs(nearest - time) < ref_period / 2:
            errors[position] = nearest - time
    return errors


def lock_time(ref_times, errors, start_time, ref_period, phase_limit=20e-12, ppm_limit=100.0, window=16):
    """Time from start to the first ref edge after which phase and 16-cycle frequency stay in limits."""
    ref = np.asarray(ref_times, dtype=float)
    error = np.asarray(errors, dtype=float)
    if ref.shape != error.shape or ref.ndim != 1:
        raise ValueError("ref times and errors differ in shape")
    if not ref_period > 0 or window < 1:
        raise ValueError("bad reference period or window")
    div = ref + error

    # Mark each edge that is good in phase and in its window's mean frequency
    good_phase = np.isfinite(error) & (np.abs(error) <= phase_limit)
    good_frequency = np.zeros(ref.shape, bool)
    if ref.size > window:
        span = div[window:] - div[:-window]
        with np.errstate(invalid="ignore"):
            ppm = (window * ref_period / span - 1.0) * 1e6
        good_frequency[window:] = np.isfinite(ppm) & (np.abs(ppm) <= ppm_limit)

    # Find the last bad edge of either kind
    bad_phase = np.flatnonzero(~good_phase)
    bad_frequency = np.flatnonzero(~good_frequency)
    first = 0 if bad_phase.size == 0 else bad_phase[-1] + 1
    if bad_frequency.size:
        first = max(first, bad_frequency[-1] + 1 - window)
    if first >= ref.size or ref.size - first <= window:
        return None
    return ref[first] - start_time


def worst_code(codes, low=8, high=56):
    """Lock code with the least margin to the ends of its range (negative margin is outside)."""
    values = [float(code) for code in codes]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("lock codes must be a non-empty list of numbers")
    return min(values, key=lambda value: min(value - low, high - value))


def share_in_range(codes, low=8, high=56):
    values = [float(code) for code in codes]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("lock codes must be a non-empty list of numbers")
    return sum(low <= value <= high for value in values) / len(values)


class Plant:
    """Ring, dividers, PFD and sampler advanced edge by edge.

    Times are in seconds. The driver asks for the next edge, moves the simulator there and reports
    the logic's outputs back through the handlers below. The PFD's reset overlap moves no plate, so
    only the exclusive width of each pulse enters the correction.
    """

    def __init__(self, table, seed=1, ref_period=None, ring_noise_s=0.0, ref_noise_s=0.0):
        self.table = table
        self.ref_period = ref_period or 1.0 / table.f_ref_hz
        self.random = np.random.default_rng(seed)
        self.ring_noise_s = ring_noise_s
        self.ref_noise_s = ref_noise_s

        # Disturbances set by the bench
        self.period_scale = 1.0
        self.ref_offset = 0.0

        # Reference edges
        self.ref_index = 0
        self.next_ref_rise = self.ref_period
        self.next_ref_fall = self.ref_period * 1.5

        # Ring segment: phase in ring periods since the divider origin
        self.codes = {"band": 0, "therm": 0, "dith": 0, "ptrim": 0, "pen": 0, "fdn": 0,
                      "div_rst": 1, "m": 10}
        self.segment_time = 0.0
        self.segment_phase = 0.0
        self.period = table.period(0, 0)
        self.divider_running = False
        self.released_now = False
        self.next_crossing = None
        self.pending_div_rise = []
        self.pending_div_fall = []
        self.div_high = False
        self.now = 0.0

        # PFD and sampler
        self.pfd_state = "idle"
        self.pfd_since = 0.0
        self.up_correction_applied = 0.0
        self.decision = 0
        self.early = 0

        # Records for measurement
        self.ref_times = []
        self.div_times = []
        self.pair_errors = []
        self.skews = []

    # Ring phase
    def phase_at(self, time):
        return self.segment_phase + (time - self.segment_time) / self.period

    def move_segment(self, time):
        self.segment_phase = self.phase_at(time)
        self.segment_time = time

    def shift_phase(self, time, advance):
        """Advance the ring by a time (negative retards it)."""
        self.move_segment(time)
        self.segment_phase += advance / self.period

    def divide_ratio(self):
        return 2 * self.codes["m"]

    def crossing_time(self):
        if not self.divider_running:
            return None
        target = self.next_crossing * self.divide_ratio()
        return self.segment_time + (target - self.segment_phase) * self.period

    # Event order
    def next_event(self):
        """Earliest pending event as (time, kind)."""
        events = [(self.next_ref_rise, "ref_rise"), (self.next_ref_fall, "ref_fall")]
        crossing = self.crossing_time()
        if crossing is not None:
            events.append((crossing, "crossing"))
        if self.pending_div_rise:
            events.append((self.pending_div_rise[0], "div_rise"))
        if self.pending_div_fall:
            events.append((self.pending_div_fall[0], "div_fall"))
        time, kind = min(events)

        # Clamp an edge that a phase jump moved into the past
        self.now = max(time, self.now)
        return self.now, kind

    def ring_crossing(self, time):
        """The ring reached a multiple of N periods: the divider edge follows after its delay."""
        self.next_crossing += 1
        edge = time + self.table.div_delay_s
        self.pending_div_rise.append(edge)
        self.pending_div_fall.append(edge + self.divide_ratio() / 2 * self.period)

    # Reference edges
    def ref_rise(self, time, ref_enabled, codes):
        """Reference edge: codes read just after it, PFD sees it if its latched enable is high."""
        self.ref_times.append(time)

        # Add ring noise once a reference cycle
        if self.ring_noise_s:
            self.shift_phase(time, self.random.normal(0.0, self.ring_noise_s))

        # Take the new codes
        self.apply_codes(time, codes)

        # Feed the PFD unless it is cleared
        if self.codes["div_rst"] == 0 and ref_enabled and not self.released_now:
            self.pfd_ref_edge(time)

        # Schedule the next reference edges
        self.ref_index += 1
        ideal = (self.ref_index + 1) * self.ref_period + self.ref_offset
        jitter = self.random.normal(0.0, self.ref_noise_s) if self.ref_noise_s else 0.0
        self.next_ref_rise = ideal + jitter
        self.next_ref_fall = time + self.ref_period / 2

    def ref_fall(self, time):
        """Retime the sampler's decision."""
        if self.pfd_state == "up" and time - self.pfd_since > self.table.sampler_offset_s:
            self.early = 1
        elif self.pfd_state == "dn":
            self.early = 0
        else:
            self.early = self.decision
        self.next_ref_fall = math.inf
        return self.early

    def apply_codes(self, time, codes):
        released_before = self.codes["div_rst"] == 0
        self.move_segment(time)
        self.codes = dict(codes)
        self.period = period_from_codes(self.table, codes["band"], codes["therm"], codes["dith"],
                                        codes["ptrim"], codes["fdn"], self.period_scale)
        self.released_now = False

        # Hold the dividers and clear the PFD
        if codes["div_rst"]:
            # The divider reset pulls div_clk low at once
            self.divider_running = False
            self.next_crossing = None
            self.pending_div_rise = []
            self.pending_div_fall = [time] if self.div_high else []
            self.pfd_state = "idle"
            return

        # Restart the dividers after a random wait for the next ring edge
        if not released_before or not self.divider_running:
            skew = self.random.uniform(0.0, 1.0) * self.period
            self.skews.append(skew)
            self.segment_phase = -skew / self.period
            self.next_crossing = 1
            self.divider_running = True
            self.pfd_state = "idle"
            self.released_now = True

    # Divider edges
    def div_rise(self, time, div_enabled):
        self.pending_div_rise.pop(0)
        self.div_high = True
        self.div_times.append(time)
        if div_enabled:
            self.pfd_div_edge(time)

    def div_fall(self, time):
        self.pending_div_fall.pop(0)
        self.div_high = False

    # Tri-state PFD with proportional correction
    def corrections_on(self):
        return self.codes["pen"] == 1 and self.codes["fdn"] == 0

    def correction(self, width, direction):
        return self.table.correction(width, direction, self.divide_ratio(), self.codes["band"],
                                     self.codes["ptrim"], self.period)

    def pfd_ref_edge(self, time):
        if self.pfd_state == "idle":
            self.pfd_state = "up"
            self.pfd_since = time
            self.up_correction_applied = 0.0
            if self.corrections_on():
                self.advance_up_pulse(time)
        elif self.pfd_state == "dn":
            self.finish_pair(time, self.pfd_since - time)
            if self.corrections_on():
                self.shift_phase(time, -self.correction(time - self.pfd_since, "dn"))
        # A second ref edge while UP is high changes nothing

    def advance_up_pulse(self, time):
        """Move the divider edge that ends this UP pulse by the ring's speed-up during it."""
        if self.pending_div_rise:
            return
        crossing = self.crossing_time()
        if crossing is None:
            return

        # Solve elapsed + correction(elapsed) = time the ring still needs
        needed = crossing - time
        low, high = 0.0, max(needed, 0.0)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if middle + self.correction(middle, "up") > needed:
                high = middle
            else:
                low = middle
        self.up_correction_applied = self.correction(high, "up")
        self.shift_phase(time, self.up_correction_applied)

    def pfd_div_edge(self, time):
        if self.pfd_state == "idle":
            self.pfd_state = "dn"
            self.pfd_since = time
        elif self.pfd_state == "up":
            self.finish_pair(time, time - self.pfd_since)
            if self.corrections_on():
                # Add the rest of the pulse, which ran on through the divider delay
                rest = self.correction(time - self.pfd_since, "up") - self.up_correction_applied
                self.shift_phase(time, rest)

    def finish_pair(self, time, error):
        # Add no pair advance here: every tabulated correction already holds it
        self.pfd_state = "idle"
        self.pair_errors.append((time, error))
        self.decision = 1 if error > self.table.sampler_offset_s else 0

    # Measurement
    def true_phase_errors(self):
        """Ref edge times and their phase errors, leaving out edges whose divider edge is still due."""
        last = self.div_times[-1] if self.div_times else -math.inf
        times = [time for time in self.ref_times if time <= last + self.ref_period / 2]
        return np.array(times), phase_errors(times, self.div_times, self.ref_period)


class TrimEndStepPlant(Plant):
    """Plant whose ring period steps once, on the first reference edge after trim releases DN.

    The step stands for a supply or temperature move that lands as trim ends. It scales every period so that the
    band the logic chose would lock `beyond` units past an end of the integral bank (past code 64, or below code 0
    on the slowest band, which has no slower band to step to), so acquire must reach a rail and take its band step.
    """

    def __init__(self, table, beyond=4.0, **options):
        super().__init__(table, **options)
        if not (math.isfinite(beyond) and beyond > 0):
            raise ValueError(f"units beyond the bank must be positive, not {beyond!r}")
        self.beyond = float(beyond)
        self.trimming = False
        self.step = None

    def apply_codes(self, time, codes):
        if self.step is None and codes["fdn"]:
            self.trimming = True
        elif self.step is None and self.trimming:
            # Scale the ring so that the chosen band locks past the bank's end
            band = codes["band"]
            lock_code = -self.beyond if band == 255 else 64.0 + self.beyond
            target = self.ref_period / (2 * codes["m"])
            self.period_scale = target / self.table.period(band, lock_code)
            self.step = {"time": time, "band": band, "ptrim": codes["ptrim"], "lock_code": lock_code,
                         "scale": self.period_scale}
        super().apply_codes(time, codes)


# Fitted group entries
ENTRY_INTEGRAL = 32
CAPACITOR_CODES = 64
ENTRY_FIELD_MAX = 63
BAND_LSB_MAX = 127


def group_periods(table, drive, integral=ENTRY_INTEGRAL):
    """Periods of a drive group's capacitor codes at one integral code, checked to rise with the code."""
    periods = [table.period(drive * CAPACITOR_CODES + code, integral) for code in range(CAPACITOR_CODES)]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise ValueError(f"corner table: drive group {drive} does not slow with every capacitor code")
    return periods


def nearest_code(periods, target):
    """Index of the period nearest to target; the lower code on a tie."""
    return min(range(len(periods)), key=lambda code: (abs(periods[code] - target), code))


def group_entries(table, integral=ENTRY_INTEGRAL):
    """Group-entry codes, crossing worths and band LSB of a corner.

    Returns {"slower": [3], "faster": [3], "slower_worth": [3], "faster_worth": [3], "band_lsb": units}. Field d is
    the crossing between drive groups d and d + 1 in the table's own period model at one integral code. A step
    across a group end lands on the code of the neighbouring group nearest in frequency to one of that group's own
    mean capacitor steps past the end code, so that it is worth about one band LSB in the units of the group it
    lands in, whose unit differs from the group it leaves (at tt, 33.6 fs in group 0 against 42.8 fs in group 1).
    A crossing's worth is the integral change, in the landing group's units, that keeps the ring's period across
    the step. The band LSB is the mean over the groups of cap_step / unit_step, rounded: the linear part of a
    capacitor step in integral units, the worth of a step inside a group.
    """
    periods = [group_periods(table, drive, integral) for drive in range(4)]
    slower, faster, slower_worth, faster_worth = [], [], [], []
    for drive in range(3):
        fast_group, slow_group = periods[drive], periods[drive + 1]
        fast_unit = table.groups[drive]["unit_step_s"]
        slow_unit = table.groups[drive + 1]["unit_step_s"]

        # Step to the slower group from its fastest neighbour
        target = fast_group[-1] + (slow_group[-1] - slow_group[0]) / (CAPACITOR_CODES - 1)
        if not slow_group[0] <= target <= slow_group[-1]:
            raise ValueError(f"corner table: group {drive + 1} does not reach one step past code 63 of group {drive}")
        code = nearest_code(slow_group, target)
        slower.append(code)
        slower_worth.append(crossing_worth(slow_group[code] - fast_group[-1], slow_unit, drive, "slower"))

        # Step to the faster group from its slowest neighbour
        target = slow_group[0] - (fast_group[-1] - fast_group[0]) / (CAPACITOR_CODES - 1)
        if not fast_group[0] <= target <= fast_group[-1]:
            raise ValueError(f"corner table: group {drive} does not reach one step past code 0 of group {drive + 1}")
        code = nearest_code(fast_group, target)
        faster.append(code)
        faster_worth.append(crossing_worth(slow_group[0] - fast_group[code], fast_unit, drive, "faster"))

    # Average the capacitor step in units
    ratios = [table.groups[drive]["cap_step_s"] / table.groups[drive]["unit_step_s"] for drive in range(4)]
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError(f"corner table: capacitor steps in units {ratios} are not all positive")
    band_lsb = int(round(sum(ratios) / len(ratios)))
    if not 1 <= band_lsb <= BAND_LSB_MAX:
        raise ValueError(f"corner table: band LSB {band_lsb} does not fit the 7-bit register")
    return {"slower": slower, "faster": faster, "slower_worth": slower_worth, "faster_worth": faster_worth,
            "band_lsb": band_lsb}


# Group preference: the integral codes between which band search leaves the target on its band, and the most a
# match may move it. The check then moves a band one code slower where the target lies past code 56, so it takes
# a target anywhere from 8 to about 91 (one band LSB past 56); 22 units either way keep 32 to 67 inside that.
MATCH_CODES = (32.0, 67.0)
MATCH_ERROR_MOST = 22.0
MATCH_DEPTH = 3


def lock_code_on(table, band, period):
    """Integral code (fractional, unbounded) that gives a band a period."""
    group = table.groups[band >> 6]
    capacitor = band & 63
    idle = group["t0_s"] + group["cap_step_s"] * capacitor + group["cap_curve_s"] * capacitor ** 2
    return (period - idle) / group["unit_step_s"]


def group_matches(table):
    """Codes of the neighbouring group that match the codes near each group end, for the search's preference.

    Returns {"slower": [[d0, d1, d2] for depth 0 to 2], "faster": [...]}: "slower" depth k is the code of group
    d + 1 that matches code 63 - k of group d, "faster" depth k the code of group d that matches code k of group
    d + 1. A match is the code whose lock code stays nearest the departure's over integral codes 32 and 67, where
    search leaves the target; its lock code moves by up to half a capacitor step, and by more where the groups'
    units differ. A match that moves it by more than 22 units, or lies within three codes of its own group's ends,
    is written as 0, which the logic takes for no preference.
    """
    found = {"slower": [], "faster": []}
    for direction in found:
        for depth in range(MATCH_DEPTH):
            codes = []
            for drive in range(3):
                if direction == "slower":
                    departure, landing = drive * CAPACITOR_CODES + 63 - depth, (drive + 1) * CAPACITOR_CODES
                else:
                    departure, landing = (drive + 1) * CAPACITOR_CODES + depth, drive * CAPACITOR_CODES
                periods = [table.period(departure, code) for code in MATCH_CODES]

                def error(code):
                    return max(abs(lock_code_on(table, landing + code, period) - integral)
                               for period, integral in zip(periods, MATCH_CODES))

                best = min(range(CAPACITOR_CODES), key=lambda code: (error(code), code))
                keep = error(best) <= MATCH_ERROR_MOST and MATCH_DEPTH <= best <= ENTRY_FIELD_MAX - MATCH_DEPTH - 1
                codes.append(best if keep else 0)
            found[direction].append(codes)
    return found


def crossing_worth(period_step, unit, drive, direction):
    """Whole integral units of one crossing's period step, checked to fit the 7-bit field."""
    worth = int(round(period_step / unit))
    if not 1 <= worth <= BAND_LSB_MAX:
        raise ValueError(f"corner table: {direction} crossing {drive} is worth {period_step / unit:.1f} units, "
                         f"outside 1 to {BAND_LSB_MAX}")
    return worth


def entry_word(codes):
    """Register word of three 6-bit entry fields, field d in byte d."""
    if len(codes) != 3 or not all(isinstance(code, int) and 0 <= code <= ENTRY_FIELD_MAX for code in codes):
        raise ValueError(f"entry codes {codes} are not three codes from 0 to {ENTRY_FIELD_MAX}")
    return sum(code << (8 * field) for field, code in enumerate(codes))


def worth_word(worths):
    """Register word of three 7-bit worth fields, field d in byte d."""
    if len(worths) != 3 or not all(isinstance(worth, int) and 1 <= worth <= BAND_LSB_MAX for worth in worths):
        raise ValueError(f"crossing worths {worths} are not three worths from 1 to {BAND_LSB_MAX}")
    return sum(worth << (8 * field) for field, worth in enumerate(worths))


def entry_registers(table, integral=ENTRY_INTEGRAL):
    """{register name: value} of a corner's fitted group entries, crossing worths and band LSB, as the logic reads
    them."""
    entries = group_entries(table, integral)
    registers = {"GROUP_ENTRY": entry_word(entries["slower"]), "GROUP_ENTRY_FAST": entry_word(entries["faster"]),
                 "GROUP_WORTH": worth_word(entries["slower_worth"]),
                 "GROUP_WORTH_FAST": worth_word(entries["faster_worth"]), "BAND_LSB": entries["band_lsb"]}
    matches = group_matches(table)
    for depth in range(MATCH_DEPTH):
        registers[f"MATCH_SLOW_{depth}"] = entry_word(matches["slower"][depth])
        registers[f"MATCH_FAST_{depth}"] = entry_word(matches["faster"][depth])
    return registers


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coctick.plant", description="Plant figures of a corner table")
    commands = parser.add_subparsers(dest="command", required=True)
    entries_command = commands.add_parser("entries", help="fitted group entries and band LSB as register values")
    entries_command.add_argument("tables", help="corner tables (JSON)")
    entries_command.add_argument("--integral", type=float, default=ENTRY_INTEGRAL)
    arguments = parser.parse_args(arguments)

    # Read the table and find the crossings
    print(f"entries: reading {arguments.tables}", file=sys.stderr, flush=True)
    try:
        table = CornerTable.load(arguments.tables)
        entries = group_entries(table, arguments.integral)
        registers = entry_registers(table, arguments.integral)
    except (OSError, ValueError) as error:
        print(f"entries: failed: {error}", file=sys.stderr)
        return 1
    print(f"entries: corner {table.corner or 'unnamed'}, period model at integral {arguments.integral:g}",
          file=sys.stderr, flush=True)

    # Print the register values
    print("slower entries (groups 0-1, 1-2, 2-3): " + " ".join(str(code) for code in entries["slower"]))
    print("faster entries (groups 0-1, 1-2, 2-3): " + " ".join(str(code) for code in entries["faster"]))
    print("slower crossing worths in units: " + " ".join(str(worth) for worth in entries["slower_worth"]))
    print("faster crossing worths in units: " + " ".join(str(worth) for worth in entries["faster_worth"]))
    print(f"band LSB: {entries['band_lsb']} units")
    matches = group_matches(table)
    for depth in range(MATCH_DEPTH):
        print(f"matches {depth} codes from the end, slower and faster: "
              + " ".join(str(code) for code in matches["slower"][depth]) + ", "
              + " ".join(str(code) for code in matches["faster"][depth]))
    for name, value in registers.items():
        print(f"{name} = {value:#08x}" if name != "BAND_LSB" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
