#!/usr/bin/env python3
# ============================================================================
# decision_noise.py : output noise that each decision sees
# ============================================================================
"""Output noise estimate of meas/noise.py from a reduced deck.

The noise testbench runs .noise once for each held loop and each VCMI copy.
fit_noise.sp runs it twice on the same circuit, at the sum of the loop
outputs and at the difference of the VCMI copies, at fewer points a decade.
The sources of each run are taken apart by instance, and the estimate is
then the noise testbench's, through its own functions.
"""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "design"))
sys.path.insert(0, str(HERE.parent / "meas"))
import leapfrog  # noqa: E402
import noise  # noqa: E402
import waveform  # noqa: E402

DECK = HERE / "fit_noise.sp"
START = HERE / "fit_start.inc"
LOOP_RUN = "noise_loops"
VCMI_RUN = "noise_vcmi"
PHASE2 = {"xbias2", "xtp21", "xtp22"}     # instances of the phase-2 VCMI copy


def start_points():
    """The bias block's starting point of fit_start.inc, for each of the deck's two copies."""
    lines = [line for line in START.read_text().splitlines() if line.startswith(".nodeset")]
    return [line.replace("v(xbias.", f"v(xbias{copy}.") for copy in (1, 2) for line in lines]


# ----------------------------------------------------------------------------
# Listings
# ----------------------------------------------------------------------------

def instance(name):
    path = name.split(".")
    return path[1] if len(path) >= 3 else name


def read_run(folder, name):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise waveform.MeasureError(f"{path} is missing")
    return noise.read_parts(path.read_text(), name)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(log_text, folder, temperature_c, capacitor_corner, caps_path=leapfrog.CAPS):
    """Figures in uVrms, named as the noise testbench names them, from the deck's log and listings."""
    if capacitor_corner not in noise.CAPACITOR_CORNER:
        raise waveform.MeasureError(f"capacitor corner {capacitor_corner!r} is unknown")
    caps = leapfrog.read_caps(caps_path)

    # ---- signs of life
    names = [f"out{loop}_v" for loop in noise.LOOPS] + [f"{phase}_v" for phase in noise.PHASES] + ["vcm_v"]
    level = noise.levels(log_text, names)
    for loop in noise.LOOPS:
        if abs(level[f"out{loop}_v"] - level["vcm_v"]) > noise.LEVEL_WINDOW_V:
            raise waveform.MeasureError(f"OTA output of loop {loop} sits at {level[f'out{loop}_v']:.3f} V, off VCM")
    for phase in noise.PHASES:
        if abs(level[f"{phase}_v"] - level["vcm_v"] / 2) > noise.LEVEL_WINDOW_V:
            raise waveform.MeasureError(f"{phase} sits at {level[f'{phase}_v']:.3f} V, off VCM/2")

    # ---- OTA devices of each loop
    _, parts = read_run(folder, LOOP_RUN)
    thermal, flicker = {}, {}
    for loop in noise.LOOPS:
        thermal[loop], flicker[loop] = noise.instance_variance(parts, f"xota{loop}")
        if math.sqrt(thermal[loop] + flicker[loop]) < noise.OTA_FLOOR_V:
            raise waveform.MeasureError(f"OTA noise in loop {loop} is below that of a live OTA")

    # ---- VCMI at the end of each phase, with the divider shown to make noise
    _, parts = read_run(folder, VCMI_RUN)
    vcmi = {"vcmi1": 0.0, "vcmi2": 0.0}
    for name, value in parts:
        vcmi["vcmi2" if instance(name) in PHASE2 else "vcmi1"] += value ** 2
    for copy in ("xbias1", "xbias2"):
        divider = math.sqrt(sum(value ** 2 for name, value in parts if instance(name) == copy
                                and {"xrtop", "xrbot"} & set(name.split(".")[2:])))
        if divider < noise.DIVIDER_FLOOR_V:
            raise waveform.MeasureError(f"the rhigh divider of {copy} gives {divider * 1e6:.2f} uVrms at VCMI")

    def ota_part(variance):
        return leapfrog.ota_noise_vrms(caps, [variance[f"{index}i"] for index in "123"],
                                       [variance[f"{index}h"] for index in "123"])

    figures = {
        "vn_ktc_uvrms": leapfrog.ktc_noise_vrms(caps, temperature_c, noise.CAPACITOR_CORNER[capacitor_corner],
                                                noise.TRIM_PF),
        "vn_vcmi_uvrms": noise.vcmi_noise_vrms(caps, vcmi["vcmi1"], vcmi["vcmi2"], noise.TRIM_PF),
        "vn_ota_thermal_uvrms": ota_part(thermal),
        "vn_ota_flicker_uvrms": ota_part(flicker),
    }
    figures["vn_uvrms"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return {name: value * 1e6 for name, value in figures.items()}


def main(argv=None):
    """Estimate from a run folder of fit_noise.sp: FOLDER TEMPERATURE CAPACITOR_CORNER."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: decision_noise.py FOLDER TEMPERATURE typ|wcs|bcs", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        log = folder / "fit_noise.log"
        if not log.is_file():
            raise waveform.MeasureError(f"{log} is missing")
        figures = estimate(log.read_text(), folder, float(argv[1]), argv[2])
    except (waveform.MeasureError, leapfrog.SpecError, ValueError) as error:
        print(f"decision_noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
