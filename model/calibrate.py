#!/usr/bin/env python3
# ============================================================================
# calibrate.py : model and calsar from reset to release
# ============================================================================
import argparse
import re
import sys
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
import icarus  # noqa: E402
import params as model_params  # noqa: E402
from powerup import code_after  # noqa: E402

BENCH = icarus.BENCHES / "calibrate_tb.sv"
FIGURES = (("residual_mv", float), ("residual_signed_mv", float), ("code", int), ("cal_cycles", int))
DECISIONS = 6
DECISION = re.compile(r"^decision cmp=([01]) vout_mv=(\S+) noise_mv=(\S+)$", re.M)
CLEAR_MV = 2.0           # an answer must match VOUT's side beyond this


def check_decisions(output, code, threshold_mv=0.0):
    """The six answers, each on the side of the comparator's threshold where VOUT
    and the decision's noise sample lie, where that is clear, leading to the final code.

    An idle or broken calibration gives no residual, since a small untrimmed
    offset would leave one under the limit anyway.
    """
    found = DECISION.findall(output)
    if len(found) != DECISIONS:
        raise icarus.RunError(f"the calibration made {len(found)} decisions, not {DECISIONS}")
    answers = []
    for number, (answer, level, noise) in enumerate(found, 1):
        level, noise = float(level), float(noise)
        above = level + noise - threshold_mv
        if abs(above) > CLEAR_MV and (above > 0) != (answer == "1"):
            raise icarus.RunError(f"decision {number} answered {answer} with VOUT {level:+.3f} mV from VCM"
                                  f" and noise {noise:+.3f} mV")
        answers.append(answer == "1")
    wanted = code_after(answers)
    if code != wanted:
        raise icarus.RunError(f"the final code is {code}, not {wanted} as the answers lead to")
    return answers


def noise_seed(corner, sample):
    """Seed of the decision noise, fixed by the corner and the mismatch sample."""
    return zlib.crc32(f"{corner} {sample}".encode()) & 0x7FFFFFFF


def run(params, folder, seed=None):
    """Residual output offset after release (mV, magnitude and signed), signed code and cycles to DONE.

    seed is that of the decision noise, needed when the parameters hold any.
    """
    folder = icarus.run_folder(folder)
    image = icarus.compile_bench("calibrate_tb", [icarus.MODEL, icarus.CALSAR, BENCH], folder)
    parameters = Path(params).resolve()
    plusargs = {"params": parameters} if seed is None else {"params": parameters, "seed": int(seed)}
    output = icarus.run_bench(image, plusargs, folder, "calibrate.log")
    figures = {name: icarus.figure(output, name, kind) for name, kind in FIGURES}
    check_decisions(output, figures["code"], model_params.read(parameters)["vcmp"] * 1e3)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration of the real-number model by calsar")
    parser.add_argument("params", help="parameter file of the model")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, help="seed of the decision noise")
    args = parser.parse_args(argv)
    try:
        figures = run(args.params, args.out, args.seed)
    except (icarus.RunError, model_params.ParamError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    for name, kind in FIGURES:
        print(f"{name} = {figures[name]:.4f}" if kind is float else f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
