#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet curves from the design and a power-up run
# ============================================================================
import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "meas"))
import leapfrog  # noqa: E402
import waveform  # noqa: E402
import powerup  # noqa: E402


def response(out):
    caps = leapfrog.read_caps()
    frequency = np.linspace(10.0, 50e3, 2000)
    nodes = np.abs(leapfrog.built_response(caps, frequency, 1e5))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for row, name in enumerate(("V1", "V2", "V3 = VOUT")):
        axis.plot(frequency / 1e3, 20 * np.log10(nodes[row]), label=name)
    axis.axvline(11.0, color="grey", linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain from VIN (dB)")
    axis.set_ylim(-40, 3)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left")
    axis.set_title("Node responses of the capacitors as built (design script)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def calibration(record, out, label):
    data = waveform.read_wrdata(record, powerup.SIGNALS)
    at = waveform.end_of_phase1(data["time"], data["clk"])
    offset = (waveform.sample(data["time"], data["vout"], at) - waveform.sample(data["time"], data["vcm"], at)) * 1000
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(at * 1e6, offset, marker=".", markersize=3, linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT - VCM at end of phase 1 (mV)")
    axis.set_ylim(-8, 8)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Power-up calibration, {label} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--powerup", help="a powerup.txt record of the powerup bench")
    parser.add_argument("--label", default="tt")
    args = parser.parse_args(argv)
    response(ROOT / "doc" / "response.png")
    if args.powerup:
        calibration(args.powerup, ROOT / "doc" / "calibration.png", args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
