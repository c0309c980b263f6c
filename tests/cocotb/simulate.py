# Icarus build and one cocotb run
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent


def sources():
    listed = (ROOT / "rtl" / "sources.f").read_text().split()
    if not listed:
        raise SystemExit("rtl/sources.f lists no source")
    return [ROOT / name for name in listed]


def main():
    from cocotb_tools.runner import get_runner

    if len(sys.argv) < 3 or sys.argv[1] not in ("build", "test"):
        raise SystemExit("usage: simulate.py build BUILD_DIR [PARAMETER=VALUE ...] | "
                         "test BUILD_DIR TEST_DIR MODULE [CASE ...]")
    runner = get_runner("icarus")
    build_dir = Path(sys.argv[2]).resolve()

    # Compile coctick_ctrl once for every run that shares the build folder, with any parameter overridden
    if sys.argv[1] == "build":
        parameters = {}
        for item in sys.argv[3:]:
            name, separator, value = item.partition("=")
            if not separator or not name or not value.isdigit():
                raise SystemExit(f"parameter {item!r} is not NAME=DECIMAL")
            parameters[name] = int(value)
        runner.build(sources=sources(), hdl_toplevel="coctick_ctrl", build_dir=build_dir, parameters=parameters,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True)
        return

    # Run one module's cases in this process
    test_dir, module, cases = Path(sys.argv[3]).resolve(), sys.argv[4], sys.argv[5:]
    (test_dir / "results.xml").unlink(missing_ok=True)
    python_path = os.pathsep.join([str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")])
    # Put the project on this process's path too: the runner hands the simulator this process's sys.path as
    # PYTHONPATH over extra_env's, so a run outside signoff run would not find coctick
    sys.path[:0] = [str(ROOT), str(BENCH)]
    # Select cases by function name, parametrized variants included
    test_filter = None
    if cases:
        test_filter = r"\.(" + "|".join(re.escape(name) for name in cases) + r")(/.*)?$"
    runner.test(test_module=module, hdl_toplevel="coctick_ctrl", hdl_toplevel_lang="verilog",
                test_filter=test_filter, build_dir=build_dir, test_dir=test_dir,
                results_xml=str(test_dir / "results.xml"),
                extra_env={"PYTHONPATH": python_path, "COCOTB_RANDOM_SEED": "1"}, timescale=("1ps", "1ps"))


if __name__ == "__main__":
    main()
