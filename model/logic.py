#!/usr/bin/env python3
# ============================================================================
# logic.py : calibration bench and reset test of calsar
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402
import params  # noqa: E402

CASES = 22            # offsets of the logic bench, as tb/logic_tb.sv lists them


def run(folder, parameter_file=None, calsar=icarus.CALSAR):
    """Output of the logic bench and the reset test, and their figures.

    Without a parameter file, the ideal one of the built capacitors is
    written into the run folder.
    """
    folder = icarus.run_folder(folder)
    if parameter_file is None:
        parameter_file = folder / "ideal_params.txt"
        params.write(parameter_file, params.ideal(), ("ideal parameters of the built capacitors",
                                                      "written by model/logic.py"))
    plusargs = {"params": Path(parameter_file).resolve()}
    sources = [icarus.MODEL, calsar]

    bench = icarus.compile_bench("logic_tb", sources + [icarus.BENCHES / "logic_tb.sv"], folder)
    bench_output = icarus.run_bench(bench, plusargs, folder, "logic_tb.log")
    reset = icarus.compile_bench("reset_tb", sources + [icarus.BENCHES / "reset_tb.sv"], folder)
    reset_output = icarus.run_bench(reset, plusargs, folder, "reset_tb.log")

    # A bench that ran no case, or a reset test that checked nothing, gives no zero
    cases = sum(line.startswith("case ") for line in bench_output.splitlines())
    checks = [line.split()[1] for line in reset_output.splitlines() if line.startswith("checks ")]
    if cases != CASES:
        raise icarus.RunError(f"the logic bench ran {cases} cases, not {CASES}")
    if len(checks) != 1 or not checks[0].isdigit() or int(checks[0]) == 0:
        raise icarus.RunError("the reset test made no check")
    figures = {"failures": icarus.figure(bench_output, "failures", int),
               "unknown_outputs": icarus.figure(reset_output, "unknown_outputs", int)}
    return bench_output, reset_output, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of calsar around the model")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", help="parameter file of the model (default: ideal, written into the folder)")
    args = parser.parse_args(argv)
    try:
        bench_output, reset_output, figures = run(args.out, args.params)
    except (icarus.RunError, params.ParamError, params.leapfrog.SpecError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in bench_output.splitlines():
        if line.startswith(("lsb ", "case ")):
            print(line)
    for line in reset_output.splitlines():
        if line.startswith(("unknown after", "no DONE", "checks ")):
            print(line)
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
