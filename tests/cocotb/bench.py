# Cocotb harness around the plant
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from coctick.plant import Plant, lock_time

ROOT = Path(__file__).resolve().parents[2]

ADDRESS = {"CTRL": 0x00, "NDIV": 0x04, "KI": 0x08, "TRIM_RATIO": 0x0C, "BAND_PRESET": 0x10,
           "PTRIM_PRESET": 0x14, "INTEG_PRESET": 0x18, "STATUS": 0x1C, "BAND": 0x20, "PTRIM": 0x24,
           "INTEG": 0x28, "LOCK_CYCLES": 0x2C, "DIV_COUNT": 0x30, "GROUP_ENTRY": 0x34, "BAND_LSB": 0x38,
           "GROUP_ENTRY_FAST": 0x3C, "ACQUIRE": 0x40, "GAIN_TRIM": 0x44, "GAIN_TRIM_STATUS": 0x48,
           "GAIN_TRIM_CYCLES": 0x4C, "GROUP_WORTH": 0x50, "GROUP_WORTH_FAST": 0x54, "TRACK_STEPS": 0x58,
           "MATCH_SLOW_0": 0x5C, "MATCH_SLOW_1": 0x60, "MATCH_SLOW_2": 0x64, "MATCH_FAST_0": 0x68,
           "MATCH_FAST_1": 0x6C, "MATCH_FAST_2": 0x70}
RUN, START, AUTO_RELOCK, CAL_BYPASS = 1, 2, 4, 8
LOL_BIT = 0x20
RATIOS = range(8, 13)
PHASES = ("start", "search", "check", "trim", "acquire", "lock_flag")
CODE_SIGNALS = ("band", "therm", "dith", "ptrim", "pen", "fdn", "div_rst", "m")


def say(text):
    """Print progress as the case runs."""
    print(text, flush=True)


def state_names():
    """State codes named in the sequencer source, mapped to the cold-start phases."""
    names = {}
    pattern = re.compile(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*4'd(\d+)")
    for path in [ROOT / "rtl" / "coctick_sequencer.sv"]:
        for name, value in pattern.findall(path.read_text()):
            names.setdefault(int(value), name)
    return names


def phase_of(name):
    upper = (name or "").upper()
    for key, phase in (("SEARCH", "search"), ("CHECK", "check"), ("TRIM", "trim"), ("ACQ", "acquire"),
                       ("TRACK", "lock_flag"), ("LOCK", "lock_flag")):
        if key in upper:
            return phase
    return "start"


def resolved(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is unknown ({value})")
    return int(value)


class Bench:
    """The plant driving ref_clk, div_clk and early into coctick_ctrl."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.origin_ps = get_sim_time("ps")
        self.records = []
        self.task = None
        self.stopped = False
        self.new_record = Event()

        # Idle inputs
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.early.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def read_codes(self):
        return {name: resolved(getattr(self.dut, name), name) for name in CODE_SIGNALS}

    async def run(self):
        dut, plant = self.dut, self.plant
        read_only = False
        while not self.stopped:
            time, kind = plant.next_event()
            target = self.origin_ps + int(round(time * 1e12))
            now = get_sim_time("ps")

            # Leave the read-only phase before the next write, a step later if the edge is due now
            if target > now:
                await Timer(target - now, unit="ps")
            elif read_only and kind != "crossing":
                await Timer(1, unit="ps")
            read_only = kind == "ref_rise" or (read_only and kind == "crossing")
            if kind == "ref_rise":
                # Latch the enable while the clock is low, then let the logic act on the edge
                enabled = resolved(dut.ref_en, "ref_en")
                dut.ref_clk.value = 1
                await ReadOnly()
                codes = self.read_codes()
                status = resolved(dut.status, "status")
                # Stop on an unsupported ratio reaching the running divider, which the plant cannot divide by
                if not codes["div_rst"] and codes["m"] not in RATIOS:
                    raise AssertionError(f"m = {codes['m']} reached the running divider")
                plant.ref_rise(time, enabled, codes)
                # Record the divider ratio and the integral code last, after the fields other benches read
                self.records.append((time, status, codes["band"], bin(codes["therm"]).count("1") + codes["dith"],
                                     codes["ptrim"], codes["pen"], codes["fdn"], codes["div_rst"], codes["m"],
                                     resolved(dut.integ, "integ")))
                self.new_record.set()
            elif kind == "ref_fall":
                dut.ref_clk.value = 0
                dut.early.value = plant.ref_fall(time)
            elif kind == "crossing":
                plant.ring_crossing(time)
            elif kind == "div_rise":
                enabled = resolved(dut.div_en, "div_en")
                dut.div_clk.value = 1
                plant.div_rise(time, enabled)
            elif kind == "div_fall":
                dut.div_clk.value = 0
                plant.div_fall(time)

    # Reference cycles
    async def next_record(self):
        self.new_record.clear()
        await self.new_record.wait()
        return self.records[-1]

    async def cycles(self, count):
        for _ in range(count):
            await self.next_record()

    def status(self):
        return self.records[-1][1] if self.records else 0

    def flag(self, bit):
        return (self.status() >> bit) & 1

    async def wait_for(self, predicate, max_cycles):
        """Run until the predicate holds on a cycle record; return the cycles spent or None."""
        for count in range(max_cycles):
            if predicate(await self.next_record()):
                return count + 1
        return None

    # APB-lite on ref_clk
    async def access(self, address, data=None, refused=False):
        """One access; raise unless pslverr answers as `refused` says."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0 if data is None else 1
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        read = resolved(dut.prdata, "prdata")
        error = resolved(dut.pslverr, "pslverr")
        await RisingEdge(dut.ref_clk)
        edge_time = (get_sim_time("ps") - self.origin_ps) * 1e-12
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if error and not refused:
            raise AssertionError(f"APB error at address {address:#x}")
        if refused and not error:
            raise AssertionError(f"no APB error at address {address:#x} for {data!r}")
        return read, edge_time

    async def write(self, name, data):
        _, edge_time = await self.access(ADDRESS[name], data)
        return edge_time

    async def write_refused(self, name, data):
        """Write a value the register must refuse with pslverr."""
        _, edge_time = await self.access(ADDRESS[name], data, refused=True)
        return edge_time

    async def read(self, name):
        value, _ = await self.access(ADDRESS[name])
        return value

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        await self.cycles(4)

    # Cold start
    async def cold_start(self, m, max_cycles=2000, tail_cycles=300, registers=None):
        """Start from reset at N = 2m and report lock figures as the cold-start interface fixes them."""
        await self.write("NDIV", m)
        for name, value in (registers or {}).items():
            await self.write(name, value)
        first_record = len(self.records)
        start_time = await self.write("CTRL", RUN | START)

        # Run until the lock flag, or band_fail, which stops the sequence
        spent = await self.wait_for(lambda record: (record[1] >> 4) & 1 or (record[1] >> 6) & 1, max_cycles)
        flag_index = len(self.records) - 1 if spent is not None else None
        await self.cycles(tail_cycles)

        # Count each phase from the start write to the lock flag
        names = state_names()
        counts = {phase: 0 for phase in PHASES}
        lock_flag_at = None
        for index in range(first_record, len(self.records)):
            status = self.records[index][1]
            if status & 0x10:
                lock_flag_at = self.records[index][0]
                break
            counts[phase_of(names.get(status & 15))] += 1

        # Measure on the plant's true phase
        result = self.lock_figures(start_time)
        status = self.status()
        integral = await self.read("INTEG")
        result.update({
            "locked": bool(status & 0x10) and result["lock_us"] is not None,
            "lock_flag": bool(status & 0x10),
            "lock_flag_us": None if lock_flag_at is None else (lock_flag_at - start_time) * 1e6,
            "band_fail": bool(status & 0x40), "trim_fail": bool(status & 0x80), "lol": bool(status & 0x20),
            "band": self.records[-1][2], "ptrim": self.records[-1][4], "integral": integral / 1024.0,
            "cycles": counts, "lock_cycles_register": await self.read("LOCK_CYCLES"),
            "flag_index": flag_index, "start_time": start_time})
        return result

    def lock_figures(self, start_time):
        plant = self.plant
        times, errors = plant.true_phase_errors()
        first = int(np.searchsorted(times, start_time))
        locked_after = lock_time(times[first:], errors[first:], start_time, plant.ref_period)
        return {"lock_us": None if locked_after is None else locked_after * 1e6}

    def stop(self):
        self.stopped = True
        if self.task is not None:
            self.task.cancel()


async def make_bench(dut, table, seed=1, **noise):
    """Reset the logic with the plant running and return the bench."""
    # Step out of a read-only phase left by the previous bench
    await Timer(1, unit="ps")
    bench = Bench(dut, Plant(table, seed=seed, **noise))
    bench.start()
    await bench.reset()
    return bench


def describe(result):
    cycles = " ".join(f"{key}={value}" for key, value in result["cycles"].items())
    lock_us = "none" if result["lock_us"] is None else f"{result['lock_us']:.3f}"
    return (f"lock_us={lock_us} flag={int(result['lock_flag'])} band={result['band']} "
            f"ptrim={result['ptrim']} integral={result['integral']:.2f} band_fail={int(result['band_fail'])} "
            f"trim_fail={int(result['trim_fail'])} cycles: {cycles}")

