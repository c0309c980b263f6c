"""Closed-loop bench: fits, settling run and all-transistor run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import cosim, loop, measure, ngspice  # noqa: E402

N_DIV = 20
KI = 2
OFFSET_UNITS = 10.0
PHASE_STEP = -250e-12
SETTLE_CYCLES = 90
TRANSISTOR_CYCLES = 10
WINDOW = 100e-9
# The logic releases div_rst on this reference edge after rst_n rises at 0.5 ns.
RELEASE_EDGE = 6
PROBE_PTRIM = 8
# The detector's zero may sit anywhere inside the specification's static phase error, so smaller
# errors measured at the detector's input nodes are not judged for sign.
SIGN_RESOLUTION = 6e-12


def edge_time(index):
    return 1e-9 + index / loop.F_REF


def check_release(release):
    """Fail unless div_rst fell once, between the expected reference edge and the next."""
    if release.size != 1 or not edge_time(RELEASE_EDGE) < release[0] < edge_time(RELEASE_EDGE + 1):
        raise ngspice.SimulationError(f"div_rst fell at {release} s, not once after reference edge {RELEASE_EDGE}")


def fit(vdd, folder):
    """Block figures at this corner from transistor runs."""
    loop.log("fit: DCO band, integral slope, PFD overlap, pulse gain and divider delay on transistors")
    band = loop.find_band(vdd, folder)
    period0, unit, lock = loop.fit_integral(vdd, folder, band)
    if not 8 <= lock <= 56:
        raise ngspice.SimulationError(f"lock code {lock:.2f} on band {band} is outside 8 to 56")
    overlap = loop.pfd_overlap(vdd, folder)

    # Scale ptrim from a probe to the target gain, then fit at the chosen code
    _, k_probe, _ = loop.pulse_fit(vdd, folder, band, lock, PROBE_PTRIM, overlap, "fit_pulse_probe", phases=1)
    if not k_probe > 0:
        raise ngspice.SimulationError(f"DN pulses at ptrim {PROBE_PTRIM} give gain {k_probe:.3f}")
    ptrim = int(min(31, max(1, round(PROBE_PTRIM * loop.K_TARGET / k_probe))))
    k_up, k_dn, offset = loop.pulse_fit(vdd, folder, band, lock, ptrim, overlap, "fit_pulse")
    delay, count = loop.divider_delay(vdd, folder, loop.PERIOD_TARGET)
    return loop.Fit(band=band, ptrim=ptrim, lock_code=lock, period0=period0, period_unit=unit, s_up=k_up, s_dn=k_dn,
                    s_both=offset / overlap, div_delay=delay, ndiv=N_DIV), dict(overlap=overlap, offset=offset, count=count)


def settling(fit_result, vdd, folder):
    """The settling run and its lock figures."""
    preset = min(fit_result.lock_code + OFFSET_UNITS, 64.0)
    result = loop.settle(fit_result, folder, vdd, cycles=SETTLE_CYCLES, step=PHASE_STEP, ki=KI,
                         offset=preset - fit_result.lock_code, release_edge=RELEASE_EDGE)
    check_release(result["release"])
    figures = measure.lock_figures(result["ref"], result["div"], result["dco"], N_DIV, loop.F_REF, WINDOW)
    times, errors = measure.phase_errors(result["ref"], result["div"])
    after = times > result["release"][0]
    first = errors[after][0]
    outside = times[after][np.abs(errors[after]) > 20e-12]
    settled = (outside[-1] - result["release"][0]) if outside.size else 0.0
    loop.log(f"settling run: first error {first * 1e12:.1f} ps, last error above 20 ps at {settled * 1e9:.1f} ns "
             f"after release, over the last 100 ns {figures['lock_phase'] * 1e12:.2f} ps and "
             f"{figures['lock_freq_ppm']:.1f} ppm")
    return {"lock_phase_ps": figures["lock_phase"] * 1e12, "lock_freq_ppm": figures["lock_freq_ppm"],
            "settle_first_error_ps": first * 1e12, "settle_time_ns": settled * 1e9,
            "settle_mean_phase_ps": figures["mean_phase"] * 1e12}, result


def transistor(fit_result, vdd, folder):
    """The all-transistor run, started from the lock codes, and its count, sign, spur and power."""
    compiled = cosim.compile_logic(folder, "logic_transistor", fit_result.band, fit_result.ptrim,
                                   fit_result.lock_code, KI, N_DIV // 2)
    stop = edge_time(RELEASE_EDGE + TRANSISTOR_CYCLES + 1) + 0.5e-9
    loop.log(f"all-transistor run: band {fit_result.band}, integral {fit_result.lock_code:.2f}, ptrim {fit_result.ptrim}, "
             f"{TRANSISTOR_CYCLES} reference cycles after release")
    ngspice.simulate(loop.transistor_body(fit_result, compiled, vdd, stop), folder, "transistor", minutes=80)
    names = loop.TRANSISTOR_WAVES + ["supply"]
    waves = loop.read_waves(Path(folder) / "transistor.txt", names)
    half = vdd / 2
    ref = measure.crossings(*waves["ref_clk"], half)
    div = measure.crossings(*waves["div_clk"], half)
    ring = measure.crossings(*waves["ring"], half)
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    check_release(release)

    # Judge the cycles after the first divider edge
    ref = ref[ref > release[0] + 0.5 / loop.F_REF]
    # Count DCO cycles between divider edges, because in lock a ring edge can sit on a reference edge
    counted = measure.count_errors(measure.divider_windows(div[div > ref[0] - 0.5 / loop.F_REF], ring), ring, N_DIV)
    up = measure.pulses(*waves["upp"], half)
    dn = measure.pulses(*waves["dnp"], half)
    wrong, judged = measure.sign_errors(ref, div, up, dn, *waves["early"], half, SIGN_RESOLUTION)
    times, errors = measure.phase_errors(ref, div)
    # Take the spur over the last five reference periods, after the restart error has been corrected
    if ref.size < 6:
        raise ngspice.SimulationError(f"the run holds {ref.size} reference edges after release; 6 are needed")
    spur = measure.reference_spur_dbc(ring[(ring >= ref[-6]) & (ring < ref[-1])], loop.F_REF)
    time, current = waves["supply"]
    power = measure.average_power(time, current, vdd, ref[0], ref[-1])
    loop.log(f"all-transistor run: phase errors {', '.join(f'{e * 1e12:.1f}' for e in errors)} ps; "
             f"{counted} count errors, {wrong} sign errors in {judged} judged cycles")
    return {"tr_count_errors": counted, "tr_sign_errors": wrong, "tr_judged_cycles": judged,
            "ref_spur_dbc": spur, "power_mw": power * 1e3, "tr_phase_max_ps": float(np.max(np.abs(errors))) * 1e12}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    loop.log(f"corner {corner}, {vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
    fitted, extra = fit(vdd, folder)
    figures = {"fit_band": fitted.band, "fit_ptrim": fitted.ptrim, "fit_lock_code": fitted.lock_code,
               "fit_unit_ps": fitted.period_unit * 1e12, "fit_k_up": fitted.s_up, "fit_k_dn": fitted.s_dn,
               "fit_pulse_offset_ps": extra["offset"] * 1e12, "fit_overlap_ps": extra["overlap"] * 1e12,
               "fit_div_delay_ps": fitted.div_delay * 1e12}
    settled, _ = settling(fitted, vdd, folder)
    figures.update(settled)
    figures.update(transistor(fitted, vdd, folder))
    loop.log("lock_phase_ps and lock_freq_ppm come from the settling run (behavioural DCO and dividers fitted at this "
             "corner, transistor refbuf, pfd and bbpd, logic co-simulated); tr_*, ref_spur_dbc and power_mw from the "
             "all-transistor run started in lock")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
