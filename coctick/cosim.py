"""Control logic co-simulated in ngspice"""

import re
import subprocess
from pathlib import Path

from coctick import ngspice

REPO = Path(__file__).resolve().parents[1]
INPUTS = ["ref_clk", "div_clk", "rst_n", "early"]
OUTPUTS = ([f"band{k}" for k in range(7, -1, -1)] + [f"therm{k}" for k in range(63, -1, -1)] + ["dith"]
           + [f"ptrim{k}" for k in range(4, -1, -1)] + ["pen", "fdn", "div_rst", "ref_en", "div_en"]
           + [f"m{k}" for k in range(3, -1, -1)] + [f"status{k}" for k in range(7, -1, -1)])


# Sequencer states as STATUS reads them (rtl/coctick_sequencer.sv)
STATE_LOAD = 1
STATE_TRACK = 2
STATE_ACQUIRE = 6

# A line of the wrapper's trace (TRACE = 1)
TRACE_LINE = re.compile(r"^coctick_cosim: state (\d+) gain (\d+) integral (\d+) at (\d+) ps$", re.M)


def sources():
    """The wrapper and the logic's sources, in compile order."""
    listed = [REPO / line.strip() for line in (REPO / "rtl" / "sources.f").read_text().split("\n") if line.strip()]
    return listed + [REPO / "rtl" / "coctick_cosim.sv"]


def product_gains(ctrl_text=None):
    """The product's reset values of the track gain (KI), the first acquire gain and the acquire dwell, read from
    the logic's sources (or the texts given), so a run that starts the product's own way follows them."""
    texts = {"coctick_ctrl.sv": ctrl_text}
    found = {}
    for key, path, pattern in (
            ("ki", "coctick_ctrl.sv", r"parameter\s+logic\s*\[3:0\]\s*KI_RESET\s*=\s*4'd(\d+)\b"),
            ("acquire_gain", "coctick_ctrl.sv",
             r"parameter\s+logic\s*\[3:0\]\s*ACQUIRE_GAIN_RESET\s*=\s*4'd(\d+)\b"),
            ("acquire_dwell", "coctick_ctrl.sv",
             r"parameter\s+logic\s*\[7:0\]\s*ACQUIRE_DWELL_RESET\s*=\s*8'd(\d+)\b")):
        text = texts[path] if texts[path] is not None else (REPO / "rtl" / path).read_text()
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise ValueError(f"rtl/{path}: found {len(matches)} reset values of {key}, not one")
        found[key] = int(matches[0])
    if not 0 < found["acquire_gain"] < found["ki"] or found["acquire_dwell"] < 1:
        raise ValueError(f"the logic's reset gains {found} give no acquire before track")
    return found


def read_trace(text):
    """The wrapper's trace (TRACE = 1) from a run's log: (time s, state, gain, integral units) of each change,
    in time order, with a line that repeats the one before dropped."""
    rows = []
    for state, gain, integral, moment in TRACE_LINE.findall(text):
        row = (int(moment) * 1e-12, int(state), int(gain), int(integral) / 1024)
        if not rows or row[1:3] != rows[-1][1:3]:
            rows.append(row)
    return rows


def compile_logic(folder, name, band, ptrim, integral, ki, ndiv, run=True, step_edge=None, step_integral=None,
                  acquire_gain=None, acquire_dwell=None, trace=False):
    """Compile the wrapper with its presets into folder/name for d_cosim. integral is in units (0 to 64).

    With step_edge, reference edge step_edge (0 is the first after the boot) writes step_integral (units) into
    the integral preset with its override, which in track or hold loads it on the edges that follow.
    acquire_gain sets the first acquire gain's reset value; without it the wrapper takes ki, so a bypass start
    goes straight to track at ki. acquire_dwell sets the cycles each acquire gain is held (the product's reset
    without it). trace prints each change of the sequencer's state or gain in the log.
    """
    # Keep the name lower case: ngspice lowers the case of sim_args.
    if name != name.lower():
        raise ValueError(f"{name}: d_cosim needs a lower-case file name")
    if not 0 <= integral <= 64:
        raise ValueError(f"integral preset {integral} is outside 0 to 64")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    integ_word = round(integral * 1024)
    step = []
    if step_edge is not None:
        if step_integral is None or not 0 <= step_integral <= 64 or step_edge < 0:
            raise ValueError(f"integral step to {step_integral} on edge {step_edge} is outside 0 to 64 or before edge 0")
        step = [f"-Pcoctick_cosim.STEP_EDGE={step_edge}", f"-Pcoctick_cosim.STEP_INTEG={round(step_integral * 1024)}"]
    # Name the new parameters only when set, so the runs that do not use them compile as before
    gains = []
    if acquire_gain is not None:
        if not 0 <= acquire_gain <= 15:
            raise ValueError(f"first acquire gain {acquire_gain} is outside 0 to 15")
        gains.append(f"-Pcoctick_cosim.ACQUIRE_GAIN={acquire_gain}")
    if acquire_dwell is not None:
        if not 1 <= acquire_dwell <= 255:
            raise ValueError(f"acquire dwell {acquire_dwell} is outside 1 to 255")
        gains.append(f"-Pcoctick_cosim.ACQUIRE_DWELL={acquire_dwell}")
    if trace:
        gains.append("-Pcoctick_cosim.TRACE=1")
    command = ["iverilog", "-g2012", "-s", "coctick_cosim", "-o", str(folder / name),
               f"-Pcoctick_cosim.PRESET_BAND={band}", f"-Pcoctick_cosim.PRESET_PTRIM={ptrim}",
               f"-Pcoctick_cosim.PRESET_INTEG={integ_word}", f"-Pcoctick_cosim.KI={ki}",
               f"-Pcoctick_cosim.NDIV={ndiv}", f"-Pcoctick_cosim.RUN={int(run)}", *step, *gains,
               *map(str, sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return folder / name


def bridge_lines(compiled, drive_ohms="200"):
    """Deck lines that connect the co-simulated logic: analog INPUTS in, analog OUTPUTS driven through a resistance."""
    digital_in = [f"d_{name}" for name in INPUTS]
    digital_out = [f"d_{name}" for name in OUTPUTS]
    lines = ["* Logic inputs",
             f"aadc [{' '.join(INPUTS)}] [{' '.join(digital_in)}] adc_logic",
             ".model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             "* Co-simulated logic",
             f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model",
             f'.model logic_model d_cosim simulation="ivlng" sim_args=["{Path(compiled).name}"] delay=10e-12',
             "* Logic outputs through their drivers",
             f"adac [{' '.join(digital_out)}] [{' '.join('s_' + name for name in OUTPUTS)}] dac_logic",
             ".model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p"]
    for name in OUTPUTS:
        lines += [f"r_{name} s_{name} {name} {{{drive_ohms}*rscale}}", f"cw_{name} {name} 0 {{1f*cscale*wscale}}"]
    return lines
