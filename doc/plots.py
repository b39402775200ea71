#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet curves from a sign-off run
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
sys.path.insert(0, str(ROOT / "model"))
import leapfrog  # noqa: E402
import waveform  # noqa: E402
import powerup  # noqa: E402
import response as model_response  # noqa: E402

CORNERS = ("tt", "slow", "fast")
NOISE_PARTS = (("vn_ktc_uvrms", "kT/C"), ("vn_vcmi_uvrms", "VCMI"), ("vn_ota_thermal_uvrms", "OTA thermal"),
               ("vn_ota_flicker_uvrms", "OTA flicker"), ("vn_uvrms", "total"))


def printed(log, name):
    """The value a bench printed as 'name = value' in its log."""
    for line in Path(log).read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            return float(words[1])
    raise SystemExit(f"plots: {log} holds no {name}")


def response(out, agree=None, work=None):
    """Design response of VOUT, and with an agree run the fitted model at each corner
    and the transistors' 5 kHz gain."""
    caps = leapfrog.read_caps()
    frequency = np.linspace(10.0, 50e3, 2000)
    design = 20 * np.log10(np.abs(leapfrog.built_response(caps, frequency, 1e5)[2]))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    axes[0].plot(frequency / 1e3, design, color="black", linewidth=0.8, label="design script")
    axes[1].plot(frequency / 1e3, design, color="black", linewidth=0.8)
    if agree:
        tones = np.round(np.geomspace(200.0, 45e3, 30), 1)
        for corner in CORNERS:
            rows = model_response.run(Path(agree) / corner / "model.params", Path(work) / corner, tuple(tones))
            model = [20 * math.log10(abs(row["gain"])) for row in rows]
            line, = axes[0].plot(tones / 1e3, model, marker=".", markersize=3, linewidth=0.6,
                                 label=f"model, fitted at {corner}")
            axes[1].plot(tones / 1e3, model, marker=".", markersize=3, linewidth=0.6, color=line.get_color())
            measured = printed(Path(agree) / corner / "command.log", "g5k_transistors_db")
            axes[1].plot([5.0], [measured], marker="x", color=line.get_color(), linestyle="none")
        axes[1].plot([], [], marker="x", color="grey", linestyle="none", label="transistors, 5 kHz")
        axes[1].legend(loc="lower left", fontsize=7)
    axes[0].axvline(11.0, color="grey", linewidth=0.6)
    axes[0].set_xlabel("frequency (kHz)")
    axes[0].set_ylabel("VOUT / VIN, sampled (dB)")
    axes[0].set_ylim(-40, 3)
    axes[0].legend(loc="lower left", fontsize=7)
    axes[1].set_xlim(0, 12)
    axes[1].set_ylim(-0.4, 0.2)
    axes[1].set_xlabel("frequency (kHz)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Response: design script, fitted model and transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def noise(out, runs):
    """Parts of the noise estimate at each corner, from a noise run."""
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    width = 0.16
    for index, (name, label) in enumerate(NOISE_PARTS):
        values = [printed(Path(runs) / corner / "post.log", name) for corner in CORNERS]
        axis.bar(np.arange(len(CORNERS)) + (index - 2) * width, values, width, label=label)
    axis.axhline(150.0, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("output noise (uVrms)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title("Noise estimate by part (extracted core), stretch row at 150 uVrms", fontsize=9)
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
    axis.set_ylim(-25, 25)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Power-up calibration, {label} (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--run", help="a signoff run's spec folder, such as build/signoff/corlap/spec")
    parser.add_argument("--sample", default="tt_sample_3", help="power-up record to plot")
    args = parser.parse_args(argv)
    if not args.run:
        response(ROOT / "doc" / "response.png")
        return 0
    run = Path(args.run)
    response(ROOT / "doc" / "response.png", run / "agree", ROOT / "build" / "plots")
    calibration(run / "powerup" / args.sample / "powerup.txt", ROOT / "doc" / "calibration.png",
                args.sample.replace("_sample_", " sample "))
    noise(ROOT / "doc" / "noise.png", run / "noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
