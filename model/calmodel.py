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


def run():
    """Fit this corner and sample, then run the model with calsar from reset to release."""
    run, parameters = fit.fitted()
    return calibrate.run(parameters, run.folder)


def main():
    try:
        figures = run()
    except (icarus.RunError, OSError) + fit.ERRORS as error:
        print(f"calmodel: {error}", file=sys.stderr)
        return 1
    for name, kind in calibrate.FIGURES:
        print(f"{name} = {figures[name]:.4f}" if kind is float else f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
