#!/usr/bin/env python3
# ============================================================================
# calmodel.py : fitted model calibrated by calsar
# ============================================================================
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import calibrate  # noqa: E402
import fit  # noqa: E402
import icarus  # noqa: E402
import params  # noqa: E402


def run():
    """Fit this corner and sample, then run the model with calsar from reset to release.

    The decision noise takes its seed from the corner and the mismatch sample.
    """
    run, parameters = fit.fitted()
    figures = calibrate.run(parameters, run.folder, calibrate.noise_seed(run.corner, run.seed))
    figures["decision_noise_uvrms"] = params.read(parameters)["vnoise"] * 1e6
    return figures


def main():
    try:
        figures = run()
    except (icarus.RunError, OSError) + fit.ERRORS as error:
        print(f"calmodel: {error}", file=sys.stderr)
        return 1
    for name, kind in calibrate.FIGURES:
        print(f"{name} = {figures[name]:.4f}" if kind is float else f"{name} = {figures[name]}")
    print(f"decision_noise_uvrms = {figures['decision_noise_uvrms']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
