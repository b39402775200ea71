#!/usr/bin/env python3
# ============================================================================
# calibrate.py : model and calsar from reset to release
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

BENCH = icarus.BENCHES / "calibrate_tb.sv"
FIGURES = (("residual_mv", float), ("residual_signed_mv", float), ("code", int), ("cal_cycles", int))


def run(params, folder):
    """Residual output offset after release (mV, magnitude and signed), signed code and cycles to DONE."""
    folder = icarus.run_folder(folder)
    image = icarus.compile_bench("calibrate_tb", [icarus.MODEL, icarus.CALSAR, BENCH], folder)
    output = icarus.run_bench(image, {"params": Path(params).resolve()}, folder, "calibrate.log")
    return {name: icarus.figure(output, name, kind) for name, kind in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration of the real-number model by calsar")
    parser.add_argument("params", help="parameter file of the model")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = run(args.params, args.out)
    except icarus.RunError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    for name, kind in FIGURES:
        print(f"{name} = {figures[name]:.4f}" if kind is float else f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
