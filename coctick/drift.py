"""Supply and temperature drift of the ring"""

import math

import numpy as np

# The specification's ranges
SUPPLY_NOMINAL = 0.70
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
TEMPERATURE_ENDS = (-40.0, 105.0)
SUPPLY_STEP = 0.05

# Ramp rate in integral units a reference cycle
# The track gain moves the integral by at most 1/1024 unit a cycle, and a ramp at that rate holds every sign
# on one side, which the logic takes for a slew. At 0.4 of it the mean net count of a 256-cycle window is about
# 100, yet runs of signs at tt reached the slew limit of 160 (logic bench, fitted tt tables); at 0.25 of it they
# did not, with or without the budgeted noise.
RAMP_RATE = 0.25 / 1024
# Drift of the ramp that the logic bench runs in CI, in integral units: at least one track band step from any
# lock code in 8 to 56 (52 units at most to code 4 or 60), and a second from most
PART_UNITS = 60.0
# Cycles held at each end of the ramp
HOLD_CYCLES = 1000


class DriftError(ValueError):
    pass


class Drift:
    """Ring period against supply and temperature, from a tables "drift" object.

    The object holds the period on one band at integral 32 at three supplies (at the corner's temperature) and at
    two or three temperatures (at the corner's supply); the two lines share the corner's own point. The period
    factor adds the two lines' fractional changes, each interpolated linearly, so it leaves out any interaction of
    supply and temperature, and it scales every band alike.
    """

    def __init__(self, data):
        if not isinstance(data, dict):
            raise DriftError("drift: not an object")
        try:
            self.supplies = np.asarray(data["supply_v"], dtype=float)
            self.supply_periods = np.asarray(data["supply_period_s"], dtype=float)
            self.temperatures = np.asarray(data["temp_c"], dtype=float)
            self.temperature_periods = np.asarray(data["temp_period_s"], dtype=float)
            self.band = int(data["band"])
            self.unit_step_s = float(data["unit_step_s"])
        except (KeyError, TypeError, ValueError) as error:
            raise DriftError(f"drift: {error}") from None
        if self.supplies.shape != (3,) or self.supply_periods.shape != (3,) or np.any(np.diff(self.supplies) <= 0):
            raise DriftError("drift: three ascending supplies with a period each are needed")
        if (self.temperatures.ndim != 1 or self.temperatures.size not in (2, 3)
                or self.temperature_periods.shape != self.temperatures.shape
                or np.any(np.diff(self.temperatures) <= 0)):
            raise DriftError("drift: two or three ascending temperatures with a period each are needed")
        values = np.concatenate([self.supplies, self.supply_periods, self.temperature_periods, [self.unit_step_s]])
        if not np.all(np.isfinite(values)) or np.any(values <= 0) or not np.all(np.isfinite(self.temperatures)):
            raise DriftError("drift: supplies, periods and the unit must be finite and positive")

        # Find the corner's own point on both lines
        self.supply = float(self.supplies[1])
        self.period = float(self.supply_periods[1])
        shared = np.flatnonzero(self.temperature_periods == self.period)
        if shared.size != 1:
            raise DriftError("drift: the corner's own period is not on the temperature line once")
        self.temperature = float(self.temperatures[shared[0]])

    def factor(self, supply, temperature):
        """Period at a supply and temperature over the period at the corner's own point."""
        if not self.supplies[0] - 1e-9 <= supply <= self.supplies[-1] + 1e-9:
            raise DriftError(f"drift: supply {supply:g} V outside the fitted {self.supplies[0]:g} to "
                             f"{self.supplies[-1]:g} V")
        if not self.temperatures[0] - 1e-9 <= temperature <= self.temperatures[-1] + 1e-9:
            raise DriftError(f"drift: temperature {temperature:g} C outside the fitted {self.temperatures[0]:g} to "
                             f"{self.temperatures[-1]:g} C")
        by_supply = np.interp(supply, self.supplies, self.supply_periods) / self.period - 1.0
        by_temperature = np.interp(temperature, self.temperatures, self.temperature_periods) / self.period - 1.0
        return 1.0 + by_supply + by_temperature

    def units(self, factor_change):
        """A change of the period factor in integral units of the drift band."""
        return factor_change * self.period / self.unit_step_s


def supply_end(drift):
    """Supplies of the 5 % ramp that stay in the specification's range: up from the low end, down from the high."""
    supply = drift.supply
    if supply <= SUPPLY_LOW + 1e-9:
        return [supply * (1 + SUPPLY_STEP)]
    if supply >= SUPPLY_HIGH - 1e-9:
        return [supply * (1 - SUPPLY_STEP)]
    return [supply * (1 - SUPPLY_STEP), supply * (1 + SUPPLY_STEP)]


def ramp_plan(drift, rate=RAMP_RATE):
    """The ramp across 5 % of supply and the whole temperature range whose period change is largest.

    Returns {"start": (supply, temperature), "end": (supply, temperature), "units": drift in integral units of the
    drift band, "cycles": ramp length}. The supply starts at the corner's own and moves 5 % inside the
    specification's range; the temperature runs from one end of the range to the other, in the direction that adds
    to the supply's change.
    """
    best = None
    for end_supply in supply_end(drift):
        for cold_first in (True, False):
            temperatures = TEMPERATURE_ENDS if cold_first else TEMPERATURE_ENDS[::-1]
            start = (drift.supply, temperatures[0])
            end = (end_supply, temperatures[1])
            change = drift.factor(*end) - drift.factor(*start)
            if best is None or abs(change) > abs(best["change"]):
                best = {"start": start, "end": end, "change": change}
    units = drift.units(best["change"])
    cycles = int(math.ceil(abs(units) / rate))
    return {"start": best["start"], "end": best["end"], "units": units, "cycles": cycles,
            "factor_start": drift.factor(*best["start"]), "factor_end": drift.factor(*best["end"])}


def part(plan, drift, units=PART_UNITS):
    """The first stretch of a plan that drifts by the given integral units, at the plan's rate."""
    if not 0 < units:
        raise DriftError(f"drift: a part of {units} units")
    if units >= abs(plan["units"]):
        return dict(plan)
    share = units / abs(plan["units"])
    cycles = max(1, int(round(plan["cycles"] * share)))
    end = conditions_at(plan, cycles)
    return dict(plan, end=end, cycles=cycles, units=plan["units"] * share, factor_end=drift.factor(*end))


def conditions_at(plan, cycle):
    """(supply, temperature) at a cycle of the ramp: the start before it, the end after it."""
    share = min(max(cycle / plan["cycles"], 0.0), 1.0)
    return tuple(start + share * (end - start) for start, end in zip(plan["start"], plan["end"]))


def window_ppm(div_times, ref_period, window=16):
    """Worst mean frequency error in ppm over windows of 16 divider periods."""
    times = np.asarray(div_times, dtype=float)
    if times.ndim != 1 or times.size <= window or not np.all(np.isfinite(times)):
        raise DriftError("drift: too few divider edges for a frequency window")
    spans = times[window:] - times[:-window]
    if np.any(spans <= 0):
        raise DriftError("drift: divider edges out of order")
    return float(np.max(np.abs(window * ref_period / spans - 1.0)) * 1e6)
