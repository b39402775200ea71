#!/usr/bin/env python3
# ============================================================================
# noise.py : output noise estimate by source
# ============================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import leapfrog  # noqa: E402
import waveform  # noqa: E402

LOOPS = ("1i", "1h", "2i", "2h", "3i", "3h")
PHASES = ("vcmi1", "vcmi2")
CAPACITOR_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
TRIM_PF = 31 * 2.15e-3

# ---- signs of life
LEVEL_WINDOW_V = 0.05     # OTA outputs about VCM, VCMI about VCM/2
OTA_FLOOR_V = 40e-6       # least OTA noise of a live loop, rms
DIVIDER_FLOOR_V = 5e-6    # least rhigh noise at VCMI, rms
SUM_TOLERANCE = 0.01      # parts against the total

PART = re.compile(r"(?m)^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")
FLICKER = re.compile(r"(_flicker|_1overf|1/f noise)$")


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def read_parts(text, where):
    """Noise sources of one .noise run as [(name, Vrms)], checked against the printed total.

    A device's own total is left out: the kit's compiled models print one that
    is not the sum of its sources, while the sources add up to the run's total.
    """
    rows = [(name, value) for name, value in PART.findall(text)]
    totals = [value for name, value in rows if not name]
    if len(totals) != 1:
        raise waveform.MeasureError(f"{where} holds {len(totals)} noise totals, not 1")
    try:
        total = float(totals[0])
        named = [(name, float(value)) for name, value in rows if name]
    except ValueError as error:
        raise waveform.MeasureError(f"{where}: {error}") from None
    if not named or not math.isfinite(total) or total <= 0:
        raise waveform.MeasureError(f"{where} holds no noise sources")
    names = {name for name, _ in named}
    # a name that heads another name and an underscore is a device's own total
    heads = {other[:index] for other in names for index, char in enumerate(other) if char == "_"}
    devices = names & heads
    parts = [(name, value) for name, value in named if name not in devices]
    if not all(math.isfinite(value) and value >= 0 for _, value in parts):
        raise waveform.MeasureError(f"{where} holds a source that is not a finite rms value")
    summed = math.sqrt(sum(value ** 2 for _, value in parts))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise waveform.MeasureError(f"{where}: the sources add to {summed:.4g} V, the total is {total:.4g} V")
    return total, parts


def instance_variance(parts, instance):
    """Thermal and flicker variance (V^2) of the devices inside one instance."""
    thermal = flicker = 0.0
    for name, value in parts:
        path = name.split(".")
        if len(path) < 3 or path[1] != instance:
            continue
        if FLICKER.search(name):
            flicker += value ** 2
        else:
            thermal += value ** 2
    return thermal, flicker


def levels(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise waveform.MeasureError(f"the log holds {len(values)} values of {name}, not 1")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise waveform.MeasureError(f"{name} = {values[0]} is not a number") from None
    return found


# ----------------------------------------------------------------------------
# VCMI at the output
# ----------------------------------------------------------------------------

def vcmi_matrices(caps, trim_pf=0.0):
    """z[n] = A z[n-1] + B (a, b) for VCMI sampled at the end of phase 1 (a) and phase 2 (b).

    z = (V1, V2, V3, a, b) after cycle n. Every summing node follows VCMI through
    its OTA, and the top plates leave VCMI at the end of the other phase, so each
    integrator sees the change between the two samples. The output sample, at
    the end of the next phase 1, is read . z[n] + a[n+1].
    """
    c = caps
    d1 = c["c1i"] + c["c1d"]
    d3 = c["c3i"] + c["c3d"]
    top1 = c["c1in"] + c["c12"] + c["c1d"] + trim_pf
    top2 = c["c21"] + c["c23"]
    top3 = c["c32"] + c["c3d"]

    def step(state, a, b):
        v1, v2, v3, a_last, b_last = state
        v2 = (v2 + (c["c21"] * v1 + c["c23"] * v3) / c["c2i"] + (a - a_last)
              + top2 / c["c2i"] * (a - b_last))
        v2_read = v2 + b - a
        v1 = (c["c1i"] * v1 - c["c12"] * v2_read + c["c1i"] * (b - b_last) + top1 * (b - a)) / d1
        v3 = (c["c3i"] * v3 - c["c32"] * v2_read + c["c3i"] * (b - b_last) + top3 * (b - a)) / d3
        return np.array([v1, v2, v3, a, b])

    a_matrix = np.column_stack([step(column, 0.0, 0.0) for column in np.eye(5)])
    b_matrix = np.column_stack([step(np.zeros(5), 1.0, 0.0), step(np.zeros(5), 0.0, 1.0)])
    read = np.array([0.0, 0.0, 1.0, 0.0, -1.0])
    return a_matrix, b_matrix, read


def vcmi_noise_vrms(caps, phase1, phase2, trim_pf=0.0):
    """Output noise of VCMI from its variance (V^2) at the end of each phase.

    Samples half a period apart are taken as uncorrelated. The summing nodes are
    taken to follow VCMI fully, which errs high above the OTAs' bandwidth.
    """
    from scipy.linalg import solve_discrete_lyapunov
    a_matrix, b_matrix, read = vcmi_matrices(caps, trim_pf)
    covariance = solve_discrete_lyapunov(a_matrix, b_matrix @ np.diag([phase1, phase2]) @ b_matrix.T)
    return math.sqrt(float(read @ covariance @ read) + phase1)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(log_text, parts_texts, temperature_c, capacitor_corner, caps_path=leapfrog.CAPS):
    """Figures in uVrms from the deck's log and its noise listings by run name."""
    if capacitor_corner not in CAPACITOR_CORNER:
        raise waveform.MeasureError(f"capacitor corner {capacitor_corner!r} is unknown")
    scale = CAPACITOR_CORNER[capacitor_corner]
    caps = leapfrog.read_caps(caps_path)

    # signs of life
    names = [f"out{loop}_v" for loop in LOOPS] + [f"{phase}_v" for phase in PHASES] + ["vcm_v"]
    level = levels(log_text, names)
    vcm = level["vcm_v"]
    for loop in LOOPS:
        if abs(level[f"out{loop}_v"] - vcm) > LEVEL_WINDOW_V:
            raise waveform.MeasureError(f"OTA {loop[0]} output {'integrating' if loop[1] == 'i' else 'holding'}"
                                        f" sits at {level[f'out{loop}_v']:.3f} V, off VCM, so no estimate")
    for phase in PHASES:
        if abs(level[f"{phase}_v"] - vcm / 2) > LEVEL_WINDOW_V:
            raise waveform.MeasureError(f"{phase} sits at {level[f'{phase}_v']:.3f} V, off VCM/2, so no estimate")

    # OTA devices in each loop
    thermal, flicker = {}, {}
    for loop in LOOPS:
        where = f"noise_{loop}"
        if where not in parts_texts:
            raise waveform.MeasureError(f"{where}.txt is missing")
        _, parts = read_parts(parts_texts[where], where)
        thermal[loop], flicker[loop] = instance_variance(parts, f"xota{loop}")
        ota = math.sqrt(thermal[loop] + flicker[loop])
        if ota < OTA_FLOOR_V:
            raise waveform.MeasureError(f"OTA noise in loop {loop} is {ota * 1e6:.1f} uVrms, below the"
                                        f" {OTA_FLOOR_V * 1e6:.0f} uVrms of a live OTA, so no estimate")

    # VCMI at the end of each phase, with the divider shown to make noise
    vcmi = {}
    for phase in PHASES:
        where = f"noise_{phase}"
        if where not in parts_texts:
            raise waveform.MeasureError(f"{where}.txt is missing")
        total, parts = read_parts(parts_texts[where], where)
        instance = "xbias" + phase[-1]
        divider = math.sqrt(sum(value ** 2 for name, value in parts
                                if name.split(".")[1:2] == [instance]
                                and {"xrtop", "xrbot"} & set(name.split(".")[2:])))
        if divider < DIVIDER_FLOOR_V:
            raise waveform.MeasureError(f"the rhigh divider gives {divider * 1e6:.2f} uVrms at VCMI in {phase},"
                                        " so its noise is not modelled")
        vcmi[phase] = total ** 2

    ktc = leapfrog.ktc_noise_vrms(caps, temperature_c, scale, TRIM_PF)

    def ota_part(variance):
        return leapfrog.ota_noise_vrms(caps, [variance[f"{index}i"] for index in "123"],
                                       [variance[f"{index}h"] for index in "123"])

    figures = {
        "vn_ktc_uvrms": ktc,
        "vn_vcmi_uvrms": vcmi_noise_vrms(caps, vcmi["vcmi1"], vcmi["vcmi2"], TRIM_PF),
        "vn_ota_thermal_uvrms": ota_part(thermal),
        "vn_ota_flicker_uvrms": ota_part(flicker),
    }
    figures["vn_uvrms"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return {name: value * 1e6 for name, value in figures.items()}


def main():
    try:
        folder = waveform.run_folder()
        temperature = os.environ.get("SIGNOFF_TEMP")
        capacitor_corner = os.environ.get("SIGNOFF_CAP")
        if temperature is None or capacitor_corner is None:
            raise waveform.MeasureError("SIGNOFF_TEMP and SIGNOFF_CAP must both be set")
        log = folder / "run.log"
        if not log.is_file():
            raise waveform.MeasureError(f"{log} is missing")
        listings = {path.stem: path.read_text() for path in folder.glob("noise_*.txt")}
        figures = estimate(log.read_text(), listings, float(temperature), capacitor_corner)
    except (waveform.MeasureError, leapfrog.SpecError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: an estimate from .noise of each held loop and of VCMI, with the capacitors' kT/C,"
          " not a periodic noise analysis")
    for name, value in figures.items():
        waveform.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
