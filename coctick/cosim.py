"""Control logic co-simulated in ngspice"""

import subprocess
from pathlib import Path

from coctick import ngspice

REPO = Path(__file__).resolve().parents[1]
INPUTS = ["ref_clk", "div_clk", "rst_n", "early"]
OUTPUTS = ([f"band{k}" for k in range(7, -1, -1)] + [f"therm{k}" for k in range(63, -1, -1)] + ["dith"]
           + [f"ptrim{k}" for k in range(4, -1, -1)] + ["pen", "fdn", "div_rst", "ref_en", "div_en"]
           + [f"m{k}" for k in range(3, -1, -1)] + [f"status{k}" for k in range(7, -1, -1)])


def sources():
    """The wrapper and the logic's sources, in compile order."""
    listed = [REPO / line.strip() for line in (REPO / "rtl" / "sources.f").read_text().split("\n") if line.strip()]
    return listed + [REPO / "rtl" / "coctick_cosim.sv"]


def compile_logic(folder, name, band, ptrim, integral, ki, ndiv, run=True, step_edge=None, step_integral=None):
    """Compile the wrapper with its presets into folder/name for d_cosim. integral is in units (0 to 64).

    With step_edge, reference edge step_edge (0 is the first after the boot) writes step_integral (units) into
    the integral preset with its override, which in track or hold loads it on the edges that follow.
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
    command = ["iverilog", "-g2012", "-s", "coctick_cosim", "-o", str(folder / name),
               f"-Pcoctick_cosim.PRESET_BAND={band}", f"-Pcoctick_cosim.PRESET_PTRIM={ptrim}",
               f"-Pcoctick_cosim.PRESET_INTEG={integ_word}", f"-Pcoctick_cosim.KI={ki}",
               f"-Pcoctick_cosim.NDIV={ndiv}", f"-Pcoctick_cosim.RUN={int(run)}", *step, *map(str, sources())]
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
