"""Closed-loop decks"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from coctick import cosim, measure, ngspice

REPO = Path(__file__).resolve().parents[1]
BEHAVIOURAL = REPO / "benches" / "models" / "dco_behavioural.sp"
TOP = REPO / "spice" / "coctick.sp"
DCO_LEVEL = REPO / "spice" / "dco.sp"
F_REF = 250e6
EDGE = 20e-12
THERM = [f"therm{k}" for k in range(63, -1, -1)]
WAVES = ["ref_clk", "div_clk", "up", "dn", "early", "div_rst"]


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


def reference_pwl(stop, vdd, start=1e-9, step_edge=None, step=0.0):
    """PWL text of a 250 MHz reference with real edges; from edge index step_edge on, edges move by step seconds."""
    period, points, index = 1 / F_REF, ["0 0"], 0
    while start + index * period + period / 2 + EDGE < stop:
        shift = step if step_edge is not None and index >= step_edge else 0.0
        rise = start + index * period + shift
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
        index += 1
    return " ".join(points)


def reference_lines(stop, vdd, **step):
    """The reference source, its source resistance and the buffer."""
    return [f"vref ref_source 0 pwl({reference_pwl(stop, vdd, **step)})",
            "rref ref_source ref_in {50*rscale}",
            "cw_ref_in ref_in 0 {1f*cscale*wscale}"]


def reset_lines(vdd):
    """Logic reset, released at 0.5 ns through a source resistance."""
    return [f"vrst rst_source 0 pwl(0 0 0.5n 0 0.52n {vdd})", "rrst rst_source rst_n {200*rscale}",
            "cw_rst_n rst_n 0 {1f*cscale*wscale}"]


def wire_lines(nets):
    return [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in nets]


def settling_body(fit, compiled, vdd, stop, step_edge, step, data="settle.txt", max_step=5e-12):
    """The settling run: behavioural DCO and dividers, transistor refbuf, pfd and bbpd, logic co-simulated."""
    params = (f"period0={fit.period0:.6e} period_unit={fit.period_unit:.6e} s_up={fit.s_up:.5f} "
              f"s_dn={fit.s_dn:.5f} s_both={fit.s_both:.5f} ndiv={fit.ndiv} div_delay={fit.div_delay:.6e}")
    lines = [f".include {BEHAVIOURAL}", "vdd vdd 0 {vdd}", "* Reference", *reference_lines(stop, vdd, step_edge=step_edge, step=step),
             "xrefbuf vdd 0 ref_in ref_clk refbuf",
             "* Detector and sampler",
             "xpfd vdd 0 ref_clk div_clk div_rst ref_en div_en pen fdn up dn upp dnp pfd",
             "xbbpd vdd 0 up dn ref_clk early bbpd",
             "* Behavioural oscillator and dividers fitted at this corner",
             f"xdco vdd 0 {' '.join(THERM)} dith upp dnp div_rst ring div_clk dco_behavioural params: {params}",
             "* Load upp and dnp with the array's input inverters",
             "Nmp_upp upp_b upp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_upp upp_b upp 0 0 nmos_rvt l=20n nfin=4",
             "Nmp_dnp dnp_b dnp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_dnp dnp_b dnp 0 0 nmos_rvt l=20n nfin=4",
             *wire_lines(["ref_clk", "div_clk", "up", "dn", "upp", "dnp", "early"]),
             *reset_lines(vdd), *cosim.bridge_lines(compiled),
             ".options method=trap abstol=1e-13 chgtol=1e-18 klu",
             # Start from zero volts: the latches have no unique operating point at -40 C.
             f".tran 1p {stop:.6e} 0 {max_step:.3e} uic",
             # Keep the analog time-step tolerance, which XSPICE devices would otherwise cut to 1.
             ".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", "run",
             f"wrdata {data} " + " ".join(f"v({name})" for name in WAVES + ["xdco.code", "xdco.phase"]),
             "quit", ".endc"]
    return "\n".join(lines)


def read_waves(path, names):
    """{name: (time, value)} from a wrdata file with one time column."""
    table = ngspice.read_wrdata(path, columns=len(names) + 1)
    time = table[:, 0]
    return {name: (time, table[:, index + 1]) for index, name in enumerate(names)}


def settle(fit, folder, vdd, cycles=100, step=-250e-12, ki=2, offset=10.0, release_edge=None):
    """Run the settling run and return its figures and edge lists."""
    folder = Path(folder)
    compiled = cosim.compile_logic(folder, "logic_settle", fit.band, fit.ptrim, fit.lock_code + offset, ki, fit.ndiv // 2)
    stop = (cycles + release_edge + 2) / F_REF
    log(f"settling run: {cycles} reference cycles, preset integral {fit.lock_code + offset:.2f} units "
        f"({offset:+.0f} from lock), reference step {step * 1e12:+.0f} ps at edge {release_edge + 1}")
    ngspice.simulate(settling_body(fit, compiled, vdd, stop, release_edge + 1, step), folder, "settle", minutes=40)
    waves = read_waves(folder / "settle.txt", WAVES + ["code", "phase"])
    half = vdd / 2
    ref = measure.crossings(*waves["ref_clk"], half)
    div = measure.crossings(*waves["div_clk"], half)
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    # Take DCO edges where the behavioural phase passes whole cycles
    time, phase = waves["phase"]
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    dco_edges = np.interp(cycles, phase, time)
    return dict(ref=ref, div=div, dco=dco_edges, release=release, waves=waves)


TRANSISTOR_WAVES = ["ref_clk", "div_clk", "ring", "up", "dn", "upp", "dnp", "early", "div_rst"]


def transistor_body(fit, compiled, vdd, stop, data="transistor.txt", max_step=4e-12):
    """The all-transistor run: every analog block on transistors, logic co-simulated, started from the lock codes."""
    top_ports = ("ref_in clk_out ref_clk div_clk early " + " ".join(f"band{k}" for k in range(7, -1, -1)) + " "
                 + " ".join(THERM) + " dith " + " ".join(f"ptrim{k}" for k in range(4, -1, -1))
                 + " pen fdn div_rst ref_en div_en m3 m2 m1 m0")
    probes = {"ref_clk": "ref_clk", "div_clk": "div_clk", "ring": "xtop.ring", "up": "xtop.up", "dn": "xtop.dn",
              "upp": "xtop.upp", "dnp": "xtop.dnp", "early": "early", "div_rst": "div_rst"}
    lines = [f".include {DCO_LEVEL}", f".include {TOP}", "vdd vdd 0 {vdd}", "* Reference", *reference_lines(stop, vdd),
             "* Whole loop on transistors",
             f"xtop vdd 0 {top_ports} coctick",
             "* Clock spine load",
             "cspine clk_out 0 {50f*cscale}",
             *wire_lines(["ref_clk", "div_clk", "early"]),
             *reset_lines(vdd), *cosim.bridge_lines(compiled),
             "* Start the ring from an uneven state",
             ".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.ring)=0",
             ".options method=trap abstol=1e-13 chgtol=1e-18 klu",
             f".tran 1p {stop:.6e} 0 {max_step:.3e} uic",
             ".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", "run",
             f"wrdata {data} " + " ".join(f"v({probes[name]})" for name in TRANSISTOR_WAVES) + " i(vdd)",
             "quit", ".endc"]
    return "\n".join(lines)


# Fits at the corner

PERIOD_TARGET = 1 / 5.0e9
K_TARGET = 0.21
PULSE_SPACING = 1.0e-9


def find_band(vdd, folder, target=5.0e9):
    """Band code nearest the target at integral 32, from group ends and then the interpolated capacitor code."""
    from coctick import dco

    ends = [(group, cap) for group in range(dco.GROUPS) for cap in (0, dco.CAPS - 1)]
    found = dco.sweep(vdd, [dco.levels(64 * group + cap, 32) for group, cap in ends], folder, "fit_groups", window=2.5e-9)
    periods = {point: 1 / frequency for point, (frequency, _) in zip(ends, found)}
    inside = [group for group in range(dco.GROUPS) if periods[(group, 0)] <= 1 / target <= periods[(group, dco.CAPS - 1)]]
    if not inside:
        raise ngspice.SimulationError(f"no drive group reaches {target / 1e9:.2f} GHz at integral 32")

    # Prefer the group whose range holds the target nearest its middle
    def centrality(group):
        low, high = periods[(group, 0)], periods[(group, dco.CAPS - 1)]
        return abs((1 / target - low) / (high - low) - 0.5)

    group = min(inside, key=centrality)
    low, high = periods[(group, 0)], periods[(group, dco.CAPS - 1)]
    guess = round((1 / target - low) / (high - low) * (dco.CAPS - 1))
    caps = sorted({min(max(guess + offset, 0), dco.CAPS - 1) for offset in (-1, 0, 1)})
    found = dco.sweep(vdd, [dco.levels(64 * group + cap, 32) for cap in caps], folder, "fit_caps", window=1e-9)
    best = min(zip(caps, found), key=lambda pair: abs(pair[1][0] - target))
    log(f"fit: group {group}, capacitor code {best[0]} runs {best[1][0] / 1e9:.4f} GHz at integral 32")
    return 64 * group + best[0]


def fit_integral(vdd, folder, band, target=5.0e9):
    """(period at code 0, period per unit, lock code) on the band, from integral codes 16 and 48."""
    from coctick import dco

    found = dco.sweep(vdd, [dco.levels(band, 16), dco.levels(band, 48)], folder, "fit_integral")
    t16, t48 = 1 / found[0][0], 1 / found[1][0]
    unit = (t48 - t16) / 32
    if not unit > 0:
        raise ngspice.SimulationError(f"band {band}: integral code 48 is not slower than 16")
    period0 = t16 - 16 * unit
    lock = (1 / target - period0) / unit
    log(f"fit: band {band} period {t16 * 1e12:.3f} ps at 16, {t48 * 1e12:.3f} ps at 48, lock code {lock:.2f}")
    return period0, unit, lock


def pulse_plan(widths, phases, period, overlap):
    """[(start, direction, width)] of PFD-like pulse pairs spaced so each lands at another ring phase."""
    spacing = (round(PULSE_SPACING / period) + 1.0 / phases) * period
    plan, start = [], 1.0e-9
    for direction in ("up", "dn"):
        for width in widths:
            for _ in range(phases):
                plan.append((start, direction, width))
                start += spacing
    return plan, start + spacing


def pulse_waves(plan, vdd, overlap, ramp=10e-12):
    """PWL text for upp and dnp: the leading input high for width plus overlap, the other for overlap."""
    waves = {"upp": ["0 0"], "dnp": ["0 0"]}
    for start, direction, width in plan:
        lead, lag = ("upp", "dnp") if direction == "up" else ("dnp", "upp")
        fall = start + width + overlap
        waves[lead] += [f"{start:.7g} 0", f"{start + ramp:.7g} {vdd}", f"{fall:.7g} {vdd}", f"{fall + ramp:.7g} 0"]
        lag_start = start + width
        waves[lag] += [f"{lag_start:.7g} 0", f"{lag_start + ramp:.7g} {vdd}", f"{fall:.7g} {vdd}", f"{fall + ramp:.7g} 0"]
    return {name: " ".join(points) for name, points in waves.items()}


def phase_jumps(edges, plan, period, overlap, fit_edges=3):
    """Advance of the ring at each pulse: edges before and after, each fitted by a line, compared at the pulse."""
    jumps = []
    for start, direction, width in plan:
        before = edges[(edges > start - (fit_edges + 0.5) * period) & (edges < start - 0.3 * period)]
        settle = start + width + overlap + 0.6 * period
        after = edges[(edges > settle) & (edges < settle + fit_edges * period)]
        if before.size < 3 or after.size < 3:
            raise ngspice.SimulationError(f"too few ring edges around the pulse at {start * 1e9:.3f} ns")
        # Number edges across the pulse from the last edge before it
        index_before = np.arange(before.size)
        slope, intercept = np.polyfit(index_before, before, 1)
        index_after = np.round((after - before[-1]) / slope).astype(int) + before.size - 1
        predicted = intercept + slope * index_after
        jumps.append(float(np.mean(predicted - after)))
    return np.array(jumps)


def pulse_fit(vdd, folder, band, integral, ptrim, overlap, name, widths=(5e-12, 30e-12), phases=3):
    """(K_up, K_dn, offset): advance = K_up*t_e + offset for UP pulses, retard = K_dn*t_e - offset for DN."""
    from coctick import dco

    period_guess = PERIOD_TARGET
    plan, stop = pulse_plan(widths, phases, period_guess, overlap)
    point = dco.levels(band, int(round(integral)), ptrim)
    body, _ = dco.stepped_body(vdd, [(point, 0.0, stop)], step=2e-12, pulses=pulse_waves(plan, vdd, overlap),
                               data=f"{name}.txt")
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4)
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
    period = float(np.median(np.diff(edges)))
    jumps = phase_jumps(edges, plan, period, overlap)
    figures = {}
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        chosen = [index for index, (_, which, _) in enumerate(plan) if which == direction]
        width = np.array([plan[index][2] for index in chosen])
        shift = sign * jumps[chosen]
        slope, constant = np.polyfit(width, shift, 1)
        figures[direction] = (float(slope), float(sign * constant))
    k_up, offset_up = figures["up"]
    k_dn, offset_dn = figures["dn"]
    offset = 0.5 * (offset_up + offset_dn)
    log(f"fit: ptrim {ptrim} pulse gain K_up {k_up:.3f}, K_dn {k_dn:.3f}, advance per pulse pair "
        f"{offset_up * 1e12:.2f} ps (UP) and {offset_dn * 1e12:.2f} ps (DN)")
    return k_up, k_dn, offset


def pfd_overlap(vdd, folder):
    """Width of both PFD outputs for coincident edges: the reset overlap that every pulse pair carries."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vr rs 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)", "rr rs ref {50*rscale}",
        f"vd ds 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)", "rd ds div {50*rscale}",
        f"vhi his 0 {vdd}", "rhi his hi {200*rscale}", "vlo los 0 0", "rlo los lo {200*rscale}",
        "xp vdd 0 ref div lo hi hi hi lo up dn upp dnp pfd",
        "xb vdd 0 up dn ref early bbpd",
        "Nmp_u ub upp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_u ub upp 0 0 nmos_rvt l=20n nfin=4",
        "Nmp_d db dnp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_d db dnp 0 0 nmos_rvt l=20n nfin=4",
        *wire_lines(["ref", "div", "up", "dn", "upp", "dnp", "early"]),
        ".options method=trap abstol=1e-13 chgtol=1e-18",
        ".tran 0.5p 8n 0 2p uic",
        f".meas tran wup trig v(upp) val={vdd / 2} rise=2 targ v(upp) val={vdd / 2} fall=2",
        f".meas tran wdn trig v(dnp) val={vdd / 2} rise=2 targ v(dnp) val={vdd / 2} fall=2"])
    values = ngspice.measures(ngspice.simulate(body, folder, "fit_pfd"))
    overlap = 0.5 * (values["wup"] + values["wdn"])
    log(f"fit: PFD reset overlap {overlap * 1e12:.1f} ps")
    return overlap


def divider_delay(vdd, folder, period):
    """Delay from a ring edge to the div_clk edge that it makes, and the first edge's count after reset."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vck cks 0 pulse(0 {vdd} 0.2n 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})", "rck cks ring {200*rscale}",
        f"vrst rs 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)", "rrst rs rst {200*rscale}",
        f"vm3 m3 0 {vdd}", "vm2 m2 0 0", f"vm1 m1 0 {vdd}", "vm0 m0 0 0",
        "x1 vdd 0 ring rst q2 div2", "x2 vdd 0 q2 m3 m2 m1 m0 rst div_clk divm",
        *wire_lines(["ring", "q2", "div_clk"]),
        "Nmp_l dl div_clk vdd vdd pmos_rvt l=20n nfin=8", "Nmn_l dl div_clk 0 0 nmos_rvt l=20n nfin=8",
        ".options method=trap abstol=1e-13 chgtol=1e-18",
        f".tran 0.5p {0.6e-9 + 22 * period:.6e} 0 2p uic",
        f".meas tran tdiv when v(div_clk)={vdd / 2} rise=1"])
    values = ngspice.measures(ngspice.simulate(body, folder, "fit_divider"))
    # Ring rising edges sit at 0.2 ns + k periods plus half the source edge
    first_ring = 0.2e-9 + 7.5e-12
    elapsed = values["tdiv"] - first_ring
    count = int(np.floor(elapsed / period))
    delay = elapsed - count * period
    log(f"fit: first div_clk edge {count} ring cycles and {delay * 1e12:.1f} ps after the first ring edge")
    return delay, count
