"""Enable gating bench: one compare on transistors with a fast and a slow ring"""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import clock_load, fits, gating, ngspice  # noqa: E402

F_REF = fits.F_REF
REF_PERIOD = 1 / F_REF
N_DIV = 20
DIVIDER_M = N_DIV // 2
# The launch edge is the first reference edge; the circuit settles from its start state well within it
REF_START = 0.3e-9
REF_EDGE = fits.EDGE
# The logic's outputs: its digital edges drive a 15 ps ramp, as in the co-simulation, through a cell's resistance
LOGIC_EDGE = 15e-12
LOGIC_OHMS = 200
# The clock into the logic crosses the bridge 1 ps late, and each output reaches its block's input about 3 ps after
# the middle of its ramp (all six control edges at tt, first scratch run)
BRIDGE_DELAY = 1e-12
WIRE_DELAY = 3e-12
# Estimate of the reference buffer's delay, which places the ring's phase at the release
REFBUF_DELAY = 15e-12
# Run on past the last edge the judge reads
TAIL = 0.3e-9
# Allow the divider's delay from the ring edge when placing the run's end
DIVIDER_DELAY = 0.15e-9
# The compare's edges lie tens of picoseconds apart or more, so the decks take a charge tolerance 100 times looser
# than the loop's, which halves their time and moved every pulse edge by 0.5 ps or less (tt, scratch runs). At ff
# that tolerance collapsed the time step in the counting divider at 4 ps steps, in three decks of four, and at 3 ps
# in none, so ff takes 3 ps; a deck whose time step still collapses runs again at the loop's tolerances
OPTIONS = ".options method=trap abstol=1e-13 chgtol=1e-16 klu"
MAX_STEP = {"ff": 3e-12}
DEFAULT_STEP = 4e-12
DECKS_AT_ONCE = 3
# Compare width: 2 is the least at which both enables open after an edge of their own clock (at 1, div_en is open
# from the launch on). At 4 % it leaves the fast ring's divider edge 45 to 89 ps ahead of the reference edge over
# ss, tt and ff with the release midway in the ring period (first runs at every corner), far beyond the sampler's
# picosecond. The first divider edge's restart skew, up to one ring period, the release delay and the divider's own
# delay lean every compare toward slow, by 236 ps at tt here, so offsets of 2 % and less need wider compares, which
# the bench's CPU budget does not hold.
WIDTH = 2
OFFSET = 0.04
# Control delays after their own clock's rising edge. flow/coctick_ctrl.sdc lets an enable change from 30 ps after
# its clock's rise until 60 ps before the next: the cases take 60 ps and 30 ps, both while the clock is high, and a
# late change 3 ns after the rise, in the clock's low half and at least 0.85 ns before the next rise
BOUND = 60e-12
SHORT = 30e-12
LATE = 3e-9
# Cases: (name, ring offset from N times the reference frequency, delays of div_rst (with pen and the compare flag),
# ref_en and div_en, PFD state left before the compare). The last two open one enable while its clock is high and
# the other while its clock is low, so a false edge on one side alone would reverse the decision.
CASES = (("fast_bound", +OFFSET, {"div_rst": BOUND, "ref_en": BOUND, "div_en": BOUND}, "up"),
         ("slow_short", -OFFSET, {"div_rst": SHORT, "ref_en": SHORT, "div_en": SHORT}, "dn"),
         ("fast_ref_high", +OFFSET, {"div_rst": BOUND, "ref_en": BOUND, "div_en": LATE}, "dn"),
         ("slow_div_high", -OFFSET, {"div_rst": BOUND, "ref_en": LATE, "div_en": BOUND}, "up"))


def log(message):
    """Report a step on stderr."""
    print(f"gating: {message}", file=sys.stderr, flush=True)


def flops(prefix, count, data, clock, reset):
    """XSPICE lines of a chain of count flops that fills with ones from data, one a clock edge: prefix1 is high
    after the first edge, prefixN after the N-th; each has its complement prefixnN."""
    lines = []
    for index in range(1, count + 1):
        source = data if index == 1 else f"{prefix}{index - 1}"
        lines.append(f"a_{prefix}{index} {source} {clock} NULL {reset} {prefix}{index} {prefix}n{index} flop")
    return lines


def delay_model(name, delay):
    """An XSPICE buffer model that puts a control delay after its clock's crossing at its block's input."""
    lag = delay - BRIDGE_DELAY - LOGIC_EDGE / 2 - WIRE_DELAY
    if lag <= 0:
        raise ValueError(f"a control delay of {delay * 1e12:.1f} ps is shorter than the bridges and the wire")
    return f".model {name} d_buffer rise_delay={lag:.4e} fall_delay={lag:.4e}"


def logic_lines(width, plan, left):
    """The logic's compare as XSPICE flops, each control changing its planned delay after its own clock's rising
    crossing.

    Reference edge 1 launches the compare (div_rst rises, ref_en and pen fall, the compare flag rises), edge 2
    releases it, ref_en is open from edge width + 1 to edge width + 2 and div_en from divider edge width - 1 to
    divider edge width after the release, as rtl/coctick_compare.sv does. div_rst, pen and the compare flag take
    plan's div_rst delay, ref_en and div_en their own. With left "dn" the logic starts after an earlier compare,
    with both enables and pen already low.
    """
    lines = ["* Logic clocks into the digital domain",
             "a_clocks [ref_clk div_clk] [d_ref d_div] adc_logic",
             ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} "
             f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e}",
             "a_one d_one logic_one", ".model logic_one d_pullup load=1e-15",
             "a_zero d_zero logic_zero", ".model logic_zero d_pulldown load=1e-15",
             # Give the flops and gates next to no delay and each control its whole delay in one buffer
             ".model flop d_dff clk_delay=1e-14 set_delay=1e-14 reset_delay=1e-14 rise_delay=1e-14 "
             "fall_delay=1e-14 ic=0",
             ".model gate_and d_and rise_delay=1e-14 fall_delay=1e-14",
             ".model gate_or d_or rise_delay=1e-14 fall_delay=1e-14",
             delay_model("after_launch", plan["div_rst"]), delay_model("after_ref", plan["ref_en"]),
             delay_model("after_div", plan["div_en"]),
             "* Count reference edges",
             *flops("r", width + 2, "d_one", "d_ref", "NULL"),
             "* Count divider edges after the release, cleared while div_rst is high",
             "a_reset [r1 rn2] d_reset gate_and",
             *flops("p", width, "d_one", "d_div", "d_reset"),
             "* Decode the compare's controls",
             "a_div_rst d_reset d_div_rst after_launch",
             f"a_ref_open [r{width + 1} rn{width + 2}] d_ref_open gate_and",
             f"a_div_open [p{width - 1} pn{width}] d_div_open gate_and",
             "a_div_late d_div_open d_div_decode after_div"]
    if left == "up":
        # Keep both gates open and pen high until the launch, as in the running loop
        lines += ["a_ref_any [rn1 d_ref_open] d_ref_any gate_or", "a_ref_en d_ref_any d_ref_en after_ref",
                  "a_idle rn1 d_idle after_launch", "a_div_en [d_idle d_div_decode] d_div_en gate_or",
                  "a_pen [d_idle d_zero] d_pen gate_or"]
    else:
        lines += ["a_ref_en d_ref_open d_ref_en after_ref", "a_div_en [d_zero d_div_decode] d_div_en gate_or",
                  "a_pen [d_zero d_zero] d_pen gate_or"]
    outputs = ("div_rst", "ref_en", "div_en", "pen")
    lines += ["* Logic outputs through their drivers, fdn held low as in the band search",
              f"a_outputs [{' '.join('d_' + name for name in outputs)} d_zero] "
              f"[{' '.join('s_' + name for name in outputs)} s_fdn] dac_logic",
              f".model dac_logic dac_bridge out_low=0 out_high={{vdd}} t_rise={LOGIC_EDGE:.3e} "
              f"t_fall={LOGIC_EDGE:.3e}"]
    for name in (*outputs, "fdn"):
        lines += [f"r_{name} s_{name} {name} {{{LOGIC_OHMS}*rscale}}", f"cw_{name} {name} 0 {{1f*cscale*wscale}}"]
    return lines


def start_conditions(vdd, left):
    """Initial voltages of the PFD and the dividers at the run's start.

    With left "up" the PFD is idle with both enable latches open and pen high, as in the running loop, and the
    launch edge itself sets UP; with "dn" an earlier compare has left the dn flop set, both latches closed and pen
    low. The dividers start at count 0 with q2 and div_clk low, so no edge comes from the start.
    """
    high, low = {"up": ({"ux", "uqb", "dx", "dqb", "r1", "clrb", "rl", "dl", "peni", "fdnb", "uhi", "rb", "db", "nu",
                         "nd"},
                        {"upi", "up", "dni", "dn", "uxb", "dxb", "rst", "reb", "deb", "rlb", "dlb", "penb", "rbb",
                         "dbb", "rg", "dg", "upp", "dnp"}),
                 "dn": ({"dx", "dni", "dn", "ux", "uqb", "r1", "clrb", "deb", "dlb", "reb", "rlb", "penb", "fdnb",
                         "uhi", "rb", "db", "nu", "nd"},
                        {"dqb", "dxb", "upi", "up", "uxb", "rst", "dl", "rl", "peni", "rbb", "dbb", "rg", "dg", "upp",
                         "dnp"})}[left]
    high = [f"xpfd.{node}" for node in sorted(high)]
    low = [f"xpfd.{node}" for node in sorted(low)]
    for bit in range(4):
        high += [f"xdivm.z{bit}", f"xdivm.my{bit}"]
        low += [f"xdivm.s{bit}", f"xdivm.mx{bit}"]
    high += [f"xdivm.{node}" for node in ("zd", "myd", "ob", "ckb", "rstb")] + ["xdiv2.rstb", "xdiv2.q"]
    low += ["xdivm.sd", "xdivm.ck", "div_clk", "q2"]
    return ".ic " + " ".join([f"v({node})={vdd:g}" for node in high] + [f"v({node})=0" for node in low])


def deck_body(vdd, offset, plan, left, data, options, step):
    """One compare: reference buffer, PFD, sampler and both dividers, the ring a source offset fast of N times
    the reference frequency (negative: slow), the logic's controls plan's delays after their clocks."""
    ring_period = 1 / (N_DIV * F_REF * (1 + offset))
    edge = fits.RING_EDGE * ring_period
    # Place a ring edge half a ring period after the release, midway in the restart skew of 0 to 1 period
    release = REF_START + REF_PERIOD + REF_EDGE / 2 + REFBUF_DELAY + plan["div_rst"]
    ring_start = (release + ring_period / 2 - edge / 2) % ring_period
    compared = REF_START + (WIDTH + 1) * REF_PERIOD
    next_divider = release + ring_period / 2 + (WIDTH + 1) * N_DIV * ring_period + DIVIDER_DELAY
    stop = max(compared + REF_PERIOD, next_divider) + TAIL
    bits = [(DIVIDER_M >> k) & 1 for k in (3, 2, 1, 0)]
    lines = ["vdd vdd 0 {vdd}",
             "* Reference through its buffer",
             f"v_ref s_ref 0 pulse(0 {vdd} {REF_START:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})",
             "r_ref s_ref ref_in {50*rscale}", "xrefbuf vdd 0 ref_in ref_clk refbuf",
             "* Ring node with its own edge rate, through a ring inverter's resistance",
             f"v_ring s_ring 0 pulse(0 {vdd} {ring_start:.6e} {edge:.4e} {edge:.4e} {ring_period / 2 - edge:.6e} "
             f"{ring_period:.6e})",
             "r_ring s_ring ring {200*rscale}",
             "* Dividers at N = 20",
             *[f"v_m{k} m{k} 0 {vdd * bit}" for k, bit in zip((3, 2, 1, 0), bits)],
             "xdiv2 vdd 0 ring div_rst q2 div2", "xdivm vdd 0 q2 m3 m2 m1 m0 div_rst div_clk divm",
             "* Detector and sampler",
             "xpfd vdd 0 ref_clk div_clk div_rst ref_en div_en pen fdn up dn upp dnp pfd",
             "xbbpd vdd 0 up dn ref_clk early bbpd",
             *clock_load.lines("ref_clk", present=("pfd", "sampler")),
             *clock_load.lines("div_clk", present=("pfd",)),
             "* Load upp and dnp with the array's input inverters, early with a logic input",
             "Nmp_upp upb upp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_upp upb upp 0 0 nmos_slvt l=20n nfin=4",
             "Nmp_dnp dnb dnp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_dnp dnb dnp 0 0 nmos_slvt l=20n nfin=4",
             "Nmp_early eb early vdd vdd pmos_rvt l=20n nfin=2", "Nmn_early eb early 0 0 nmos_rvt l=20n nfin=2",
             *[f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}" for net in ("upb", "dnb", "eb")],
             *[f"cw_{net} {net} 0 {{1f*cscale*wscale}}"
               for net in ("ref_in", "ring", "q2", "up", "dn", "upp", "dnp", "early")],
             *logic_lines(WIDTH, plan, left), start_conditions(vdd, left)]
    probes = " ".join(f"v({name})" for name in gating.WAVES)
    lines += [options, ".control", "set xtrtol=7", "set wr_singlescale", "set numdgt=12", f"save {probes}",
              # Start from the start conditions and zero volts elsewhere: the latches have no unique operating point
              f"tran 1p {stop:.6e} 0 {step:.3e} uic", f"wrdata {data} {probes}", "quit", ".endc"]
    return "\n".join(lines)


def run_case(vdd, folder, step, case):
    """(case, verdict) of one case's deck."""
    name, offset, plan, left = case
    deck = f"gating_{name}"
    try:
        ngspice.simulate(deck_body(vdd, offset, plan, left, f"{deck}.txt", OPTIONS, step), folder, deck)
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
        log(f"{name}: time step collapsed; running again at the loop's tolerances")
        ngspice.simulate(deck_body(vdd, offset, plan, left, f"{deck}.txt", ngspice.LOOP_OPTIONS, step), folder,
                         deck)
    time_axis, waves = gating.read_waves(Path(folder) / f"{deck}.txt")
    return case, gating.judge(time_axis, waves, vdd, WIDTH, offset > 0, plan, left)


def main():
    began = time.monotonic()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    step = MAX_STEP.get(corner, DEFAULT_STEP)
    log(f"corner {corner}, vdd {vdd} V: {len(CASES)} compares of width {WIDTH}, {DECKS_AT_ONCE} decks at once, "
        f"max step {step * 1e12:.0f} ps")
    with concurrent.futures.ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        results = list(pool.map(lambda case: run_case(vdd, folder, step, case), CASES))

    # Report each case, then the totals
    false_edges = wrong_signs = 0
    for (name, offset, plan, left), verdict in results:
        false_edges += verdict["false_edges"]
        wrong_signs += verdict["wrong_sign"]
        planned = ", ".join(f"{key} {value * 1e12:.0f}" for key, value in plan.items())
        measured = ", ".join(f"{key} {value * 1e12:.1f}" for key, value in verdict["delays"].items())
        log(f"{name}: ring {offset * 100:+.1f} %, PFD left in {left.upper()}, controls after their clocks "
            f"({planned} ps planned; {measured} ps measured): UP {verdict['up_width'] * 1e12:.1f} ps, "
            f"DN {verdict['dn_width'] * 1e12:.1f} ps, divider edge {verdict['skew'] * 1e12:+.1f} ps from the "
            f"reference edge, early {verdict['early']}, {verdict['false_edges']} false edges, sign "
            f"{'wrong' if verdict['wrong_sign'] else 'right'}")
    figures = {"gating_false_edges": false_edges, "gating_wrong_signs": wrong_signs, "gating_cases": len(results)}
    figures.update(ngspice.usage_figures("ngspice"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, gating.GatingError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
