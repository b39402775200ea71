#!/usr/bin/env python3
# ============================================================================
# records.py : longer model records, written into doc/records.md
# ============================================================================
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design"))
import icarus  # noqa: E402
import leapfrog  # noqa: E402
import response  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FREQUENCIES = np.round(np.geomspace(100.0, 50e3, 25), 1)
CLOCK_HZ = 1e5
RESIDUAL_LIMIT_MV = 5.0


def model_response(runs, folder):
    """{corner: (frequencies, model dB, design dB)} from each corner's fitted parameters."""
    caps = leapfrog.read_caps()
    frequencies = FREQUENCIES[FREQUENCIES < CLOCK_HZ / 2]
    design = 20 * np.log10(np.abs(leapfrog.built_response(caps, frequencies, CLOCK_HZ)[2]))
    curves = {}
    for corner in CORNERS:
        parameters = Path(runs) / corner / "model.params"
        if not parameters.is_file():
            raise icarus.RunError(f"no fitted parameters at {corner}: {parameters}")
        rows = response.run(parameters, Path(folder) / corner, tuple(frequencies))
        model = np.array([20 * math.log10(abs(row["gain"])) for row in rows])
        curves[corner] = (frequencies, model, design)
    return curves


def residuals(runs):
    """{corner: residual of every sample, mV} and the runs that gave none, from calmodel's run folders."""
    found, failed = {}, []
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir())
    if not folders:
        raise icarus.RunError(f"{runs} holds no run folders")
    for folder in folders:
        log = folder / "command.log"
        text = log.read_text() if log.is_file() else ""
        values = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith("residual_mv =")]
        if len(values) != 1:
            lines = text.strip().splitlines()
            failed.append((folder.name, lines[-1] if lines else "no log"))
            continue
        found.setdefault(folder.name.split("_sample")[0], []).append(float(values[0]))
    return {corner: np.array(values) for corner, values in found.items()}, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="longer model records")
    parser.add_argument("what", choices=("response", "calibration"))
    parser.add_argument("source", help="the run folders of agree (response) or of calmodel (calibration)")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    args = parser.parse_args(argv)
    try:
        if args.what == "response":
            curves = model_response(args.source, args.out)
            print(f"{'frequency_hz':>12} {'design_db':>10} " + " ".join(f"{c + '_db':>10}" for c in CORNERS))
            frequencies, _, design = curves[CORNERS[0]]
            for index, frequency in enumerate(frequencies):
                print(f"{frequency:12.1f} {design[index]:10.4f} "
                      + " ".join(f"{curves[c][1][index]:10.4f}" for c in CORNERS))
            for corner in CORNERS:
                _, model, design = curves[corner]
                print(f"worst_difference_{corner}_db = {np.max(np.abs(model - design)):.4f}")
        else:
            found, failed = residuals(args.source)
            for corner, values in found.items():
                misses = int(np.count_nonzero(values > RESIDUAL_LIMIT_MV))
                print(f"{corner}: {values.size} samples, residual worst {values.max():.3f} mV, "
                      f"mean {values.mean():.3f} mV, sigma {values.std():.3f} mV, over {RESIDUAL_LIMIT_MV:g} mV: {misses}")
            for name, reason in failed:
                print(f"{name}: no residual: {reason}")
            if failed:
                return 1
    except (icarus.RunError, OSError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
