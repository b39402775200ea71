#!/usr/bin/env python3
# ============================================================================
# calmodel.py : fitted model calibrated by calsar
# ============================================================================
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import calibrate  # noqa: E402
import fit  # noqa: E402
import icarus  # noqa: E402
import params  # noqa: E402


def run():
    """Fit this corner and sample, then run the model with calsar from reset to release."""
    folder = icarus.run_folder()
    result = subprocess.run([sys.executable, str(HERE / "fit.py")], capture_output=True, text=True)
    (folder / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise icarus.RunError(f"the fit failed (exit {result.returncode}), see fit.log:\n{tail}")
    parameters = folder / "model.params"
    if not parameters.is_file():
        raise icarus.RunError("the fit wrote no model.params")
    return calibrate.run(parameters, folder)


def main():
    try:
        figures = run()
    except (icarus.RunError, fit.FitError, params.ParamError, OSError) as error:
        print(f"calmodel: {error}", file=sys.stderr)
        return 1
    for name, kind in calibrate.FIGURES:
        print(f"{name} = {figures[name]:.4f}" if kind is float else f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
