"""Closed-loop decks"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from coctick import clock_load, cosim, measure, ngspice

REPO = Path(__file__).resolve().parents[1]
BEHAVIOURAL = REPO / "benches" / "models" / "dco_behavioural.sp"
TOP = REPO / "spice" / "coctick.sp"
DCO_LEVEL = REPO / "spice" / "dco.sp"
F_REF = 250e6
EDGE = 20e-12
THERM = [f"therm{k}" for k in range(63, -1, -1)]
WAVES = ["ref_clk", "div_clk", "up", "dn", "early", "div_rst"]
# The status outputs' state bits, saved by the settling run after its waves
STATE_BITS = [f"status{k}" for k in range(3, -1, -1)]


def log(message):
    """Report a step on stderr."""
    print(f"loop: {message}", file=sys.stderr, flush=True)


@dataclasses.dataclass
class Fit:
    """Block figures at one corner, from the transistor benches, that the loop runs need."""

    band: int
    ptrim: int
    lock_code: float  # integral code in units that gives the target frequency
    period0: float  # idle period at integral code 0 on the band, s
    period_unit: float  # period step of one integral unit, s
    s_up: float  # fractional frequency rise while UP is high
    s_dn: float  # fractional frequency fall while DN is high
    s_both: float  # fractional frequency change while both are high
    div_delay: float  # ring edge to div_clk edge, s
    ndiv: int = 20


def reference_pwl(stop, vdd, start=1e-9, shifts=()):
    """PWL text of a 250 MHz reference with real edges, holding every rising edge before stop.

    shifts lists (first_edge, seconds) pairs: every edge from index first_edge on moves by seconds,
    and the moves of several pairs add up. A pulse may end after stop, so a shorter run sees the
    same edges as a longer one up to its end. A cycle that a shift shortens below three quarters of a
    period falls halfway to the next rise.
    """
    period, points, index = 1 / F_REF, ["0 0"], 0

    def rise_of(edge):
        return start + edge * period + sum(seconds for first, seconds in shifts if edge >= first)

    while True:
        rise = rise_of(index)
        fall = rise + period / 2
        following = rise_of(index + 1)
        if following - fall < period / 4:
            fall = 0.5 * (rise + following)
        if rise >= stop:
            break
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
        index += 1
    return " ".join(points)


def reference_lines(stop, vdd, shifts=()):
    """The reference source, its source resistance and the buffer."""
    return [f"vref ref_source 0 pwl({reference_pwl(stop, vdd, shifts=shifts)})",
            "rref ref_source ref_in {50*rscale}",
            "cw_ref_in ref_in 0 {1f*cscale*wscale}"]


def reset_lines(vdd):
    """Logic reset, released at 0.5 ns through a source resistance."""
    return [f"vrst rst_source 0 pwl(0 0 0.5n 0 0.52n {vdd})", "rrst rst_source rst_n {200*rscale}",
            "cw_rst_n rst_n 0 {1f*cscale*wscale}"]


def wire_lines(nets):
    return [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in nets]


def settling_body(fit, compiled, vdd, stop, step_edge, step, data="settle.txt", max_step=5e-12, cut=0.0,
                  track_cycles=None):
    """The settling run: behavioural DCO and dividers, transistor refbuf, pfd and bbpd, logic co-simulated.

    cut shortens the reference cycle before edge 1, as in reference_pwl. With track_cycles, the run ends half a
    reference cycle after the track_cycles-th reference edge from the one on which the status outputs first show
    TRACK, and stop only bounds it.
    """
    params = (f"period0={fit.period0:.6e} period_unit={fit.period_unit:.6e} s_up={fit.s_up:.5f} "
              f"s_dn={fit.s_dn:.5f} s_both={fit.s_both:.5f} ndiv={fit.ndiv} div_delay={fit.div_delay:.6e}")
    shifts = ([(1, -cut)] if cut else []) + [(step_edge, step)]
    written = " ".join(f"v({name})" for name in WAVES + ["xdco.code", "xdco.phase"] + STATE_BITS)
    lines = [f".include {BEHAVIOURAL}", "vdd vdd 0 {vdd}", "* Reference", *reference_lines(stop, vdd, shifts=shifts),
             "xrefbuf vdd 0 ref_in ref_clk refbuf",
             "* Detector and sampler",
             "xpfd vdd 0 ref_clk div_clk div_rst ref_en div_en pen fdn up dn upp dnp pfd",
             "xbbpd vdd 0 up dn ref_clk early bbpd",
             "* Behavioural oscillator and dividers fitted at this corner",
             f"xdco vdd 0 {' '.join(THERM)} dith upp dnp div_rst ring div_clk dco_behavioural params: {params}",
             "* Load upp and dnp with the array's input inverters",
             "Nmp_upp upp_b upp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_upp upp_b upp 0 0 nmos_rvt l=20n nfin=4",
             "Nmp_dnp dnp_b dnp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_dnp dnp_b dnp 0 0 nmos_rvt l=20n nfin=4",
             *clock_load.lines("ref_clk", present=("pfd", "sampler")),
             *clock_load.lines("div_clk", present=("pfd",)),
             *wire_lines(["up", "dn", "upp", "dnp", "early"]),
             *reset_lines(vdd), *cosim.bridge_lines(compiled),
             # Keep only the written vectors, so the run's memory does not grow with every node
             f".save {written}",
             ".options method=trap abstol=1e-13 chgtol=1e-18 klu",
             # Start from zero volts: the latches have no unique operating point at -40 C.
             f".tran 1p {stop:.6e} 0 {max_step:.3e} uic",
             # Keep the analog time-step tolerance, which XSPICE devices would otherwise cut to 1.
             ".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", *run_lines(vdd, stop, track_cycles),
             f"wrdata {data} {written}", "quit", ".endc"]
    return "\n".join(lines)


def run_lines(vdd, stop, track_cycles=None):
    """Control lines that run the settling deck: to its end, or with track_cycles, until the status outputs show
    TRACK (state 2: status1 high, the other bits low) and then on for track_cycles reference cycles and a half.
    A run that never shows TRACK, or would pass stop, ends at stop."""
    if track_cycles is None:
        return ["run"]
    half = f"{vdd / 2:.4g}"
    more = (track_cycles + 0.5) / F_REF
    return [f"stop when v(status1) > {half} when v(status0) < {half} when v(status2) < {half} "
            f"when v(status3) < {half}",
            "run",
            f"let track_end = time[length(time) - 1] + {more:.6e}",
            f"if track_end < {stop:.6e}",
            "delete all",
            "stop when time > $&track_end",
            "resume",
            "end"]


def read_waves(path, names):
    """{name: (time, value)} from a wrdata file with one time column."""
    table = ngspice.read_wrdata(path, columns=len(names) + 1)
    time = table[:, 0]
    return {name: (time, table[:, index + 1]) for index, name in enumerate(names)}


def states_at(waves, moments, vdd):
    """The sequencer state that the status outputs show at each moment."""
    state = np.zeros(len(moments), dtype=int)
    for bit, name in zip(range(len(STATE_BITS) - 1, -1, -1), STATE_BITS):
        state += (np.interp(moments, *waves[name]) > vdd / 2).astype(int) << bit
    return state


def settle(fit, folder, vdd, cycles=100, step=-250e-12, ki=2, offset=10.0, release_edge=None, acquire_gain=None,
           acquire_dwell=None, cut=0.0, track_cycles=None, minutes=40):
    """Run the settling run and return its figures and edge lists.

    acquire_gain sets the first acquire gain's reset value (the wrapper takes ki without it, and its bypass start
    goes straight to track), and acquire_dwell the cycles each acquire gain is held. cut shortens the reference
    cycle before edge 1. With track_cycles, the run ends track_cycles reference cycles after the logic enters
    TRACK, and cycles only bounds it. The logic's trace of its state and gain comes back as trace, and the waves
    hold the status outputs' state bits.
    """
    folder = Path(folder)
    compiled = cosim.compile_logic(folder, "logic_settle", fit.band, fit.ptrim, fit.lock_code + offset, ki,
                                   fit.ndiv // 2, acquire_gain=acquire_gain, acquire_dwell=acquire_dwell,
                                   trace=True)
    stop = (cycles + release_edge + 2) / F_REF - cut
    length = (f"{cycles} reference cycles to {stop * 1e9:.1f} ns" if track_cycles is None else
              f"to {track_cycles} reference cycles after the logic enters TRACK, at most {cycles} to "
              f"{stop * 1e9:.1f} ns")
    log(f"settling run: {length}, preset integral {fit.lock_code + offset:.2f} units ({offset:+.0f} from lock), "
        f"reference step {step * 1e12:+.0f} ps at edge {release_edge + 1}, integral gain "
        f"{ki if acquire_gain is None else acquire_gain} at the start and {ki} in track")
    text = ngspice.simulate(settling_body(fit, compiled, vdd, stop, release_edge + 1, step, cut=cut,
                                          track_cycles=track_cycles), folder, "settle", minutes=minutes)
    waves = read_waves(folder / "settle.txt", WAVES + ["code", "phase"] + STATE_BITS)
    half = vdd / 2
    ref = measure.crossings(*waves["ref_clk"], half)
    div = measure.crossings(*waves["div_clk"], half)
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    # Take DCO edges where the behavioural phase passes whole cycles
    time, phase = waves["phase"]
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    dco_edges = np.interp(cycles, phase, time)
    return dict(ref=ref, div=div, dco=dco_edges, release=release, waves=waves, trace=cosim.read_trace(text))


def sequence(trace, ref, ki, acquire_gain):
    """The settling run's start read from the logic's trace: the reference edges (0 is the first after the boot)
    on which ACQUIRE and TRACK began, and the trace rows. Fails unless the logic went from LOAD through ACQUIRE,
    raising its gain one step at a time from acquire_gain, into TRACK at gain ki, and stayed there to the end."""
    if not trace:
        raise ngspice.SimulationError("the settling run's log holds no trace of the logic's state")

    def edge_of(moment):
        return int(np.searchsorted(ref, moment, side="right")) - 1

    states = [row[1] for row in trace]
    if cosim.STATE_ACQUIRE not in states or cosim.STATE_LOAD not in states[:states.index(cosim.STATE_ACQUIRE)]:
        raise ngspice.SimulationError(f"the logic never went from LOAD into ACQUIRE: states {states}")
    acquire = states.index(cosim.STATE_ACQUIRE)
    if cosim.STATE_TRACK not in states[acquire:]:
        raise ngspice.SimulationError(f"the logic never reached TRACK: it ended in state {states[-1]} at gain "
                                      f"{trace[-1][2]}")
    track = states.index(cosim.STATE_TRACK, acquire)
    gains = [row[2] for row in trace[acquire:track]]
    if states[acquire:track] != [cosim.STATE_ACQUIRE] * len(gains) or gains != list(range(acquire_gain, ki)):
        raise ngspice.SimulationError(f"acquire ran states {states[acquire:track]} at gains {gains}, not ACQUIRE at "
                                      f"gains {acquire_gain} to {ki - 1}")
    if trace[track][2] != ki or len(trace) != track + 1:
        raise ngspice.SimulationError(f"the logic entered TRACK at gain {trace[track][2]} and then went through "
                                      f"{[(row[1], row[2]) for row in trace[track + 1:]]} (state, gain)")
    return dict(acquire_edge=edge_of(trace[acquire][0]), track_edge=edge_of(trace[track][0]),
                track_time=trace[track][0], track_integral=trace[track][3],
                gain_edges=[edge_of(row[0]) for row in trace[acquire:track + 1]])


def check_window(result, window_start, vdd, ki, acquire_gain):
    """Fail unless the logic was in TRACK at gain ki over the whole measured window from window_start, both in its
    trace and on its status outputs at the middle of every reference cycle; return sequence()'s reading."""
    found = sequence(result["trace"], result["ref"], ki, acquire_gain)
    if not found["track_time"] < window_start:
        raise ngspice.SimulationError(f"the logic entered TRACK at {found['track_time'] * 1e9:.1f} ns, inside the "
                                      f"measured window from {window_start * 1e9:.1f} ns")
    ref = result["ref"]
    middles = ref[(ref >= window_start - 1 / F_REF) & (ref < ref[-1])] + 0.5 / F_REF
    shown = states_at(result["waves"], middles, vdd)
    if middles.size == 0 or np.any(shown != cosim.STATE_TRACK):
        raise ngspice.SimulationError(f"the status outputs show states {sorted(set(shown.tolist()))} in the measured "
                                      f"window, not TRACK alone")
    return found


TRANSISTOR_WAVES = ["ref_source", "ref_clk", "div_clk", "ring", "q2", "up", "dn", "upp", "dnp", "early", "div_rst",
                    "dith"]
TRANSISTOR_PROBES = {"ref_source": "v(ref_source)", "ref_clk": "v(ref_clk)", "div_clk": "v(div_clk)",
                     "ring": "v(xtop.ring)", "q2": "v(xtop.q2)", "up": "v(xtop.up)", "dn": "v(xtop.dn)",
                     "upp": "v(xtop.upp)", "dnp": "v(xtop.dnp)", "early": "v(early)", "div_rst": "v(div_rst)",
                     "dith": "v(dith)", "supply": "i(vdd)"}


def transistor_body(compiled, vdd, stop, shifts=(), data="transistor.txt", extra=()):
    """The all-transistor run: every analog block on transistors, logic co-simulated, started from the lock codes.

    The lock codes are compiled into the logic. shifts moves reference edges as in reference_pwl. extra names
    top-level nets written after the probed vectors, in order.
    """
    top_ports = ("ref_in clk_out ref_clk div_clk early " + " ".join(f"band{k}" for k in range(7, -1, -1)) + " "
                 + " ".join(THERM) + " dith " + " ".join(f"ptrim{k}" for k in range(4, -1, -1))
                 + " pen fdn div_rst ref_en div_en m3 m2 m1 m0")
    written = " ".join([TRANSISTOR_PROBES[name] for name in TRANSISTOR_WAVES + ["supply"]]
                       + [f"v({name})" for name in extra])
    lines = [f".include {DCO_LEVEL}", f".include {TOP}", "vdd vdd 0 {vdd}",
             "* Reference", *reference_lines(stop, vdd, shifts=shifts),
             "* Whole loop on transistors",
             f"xtop vdd 0 {top_ports} coctick",
             "* Clock spine load",
             "cspine clk_out 0 {50f*cscale}",
             *clock_load.lines("ref_clk", present=("pfd", "sampler", "wire")),
             *clock_load.lines("div_clk", present=("pfd", "wire")),
             *wire_lines(["early"]),
             *reset_lines(vdd), *cosim.bridge_lines(compiled),
             "* Start the ring from an uneven state",
             ".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.ring)=0",
             "* Keep only the probed vectors",
             f".save {written}",
             ngspice.LOOP_OPTIONS,
             f".tran 1p {stop:.6e} 0 {ngspice.LOOP_MAX_STEP:.3e} uic",
             ".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", "run",
             f"wrdata {data} {written}", "quit", ".endc"]
    return "\n".join(lines)
