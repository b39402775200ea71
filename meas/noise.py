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
AREA_TOLERANCE = 0.05     # VCMI spectrum's area against its total

# ---- VCMI spectrum
SPECTRUM_POINTS = 100     # least rows of a VCMI spectrum
FOLD_STEPS = 400          # grid points a clock period in frequency
FOLD_LIMIT_PERIODS = 100  # harmonics folded on the grid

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


def read_spectrum(text, where):
    """Frequency (Hz) and output density (V/sqrt(Hz)) from a wrdata listing of onoise_spectrum."""
    if not text.strip():
        raise waveform.MeasureError(f"{where} is empty")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise waveform.MeasureError(f"{where} is not a table of numbers: {error}") from None
    if data.shape[0] < SPECTRUM_POINTS or data.shape[1] != 2:
        raise waveform.MeasureError(f"{where} holds {data.shape[0]} rows of {data.shape[1]} columns,"
                                    f" not {SPECTRUM_POINTS} or more of 2")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(density < 0) or frequency[0] <= 0:
        raise waveform.MeasureError(f"{where} holds a frequency or density that is not usable")
    if np.any(np.diff(frequency) <= 0):
        raise waveform.MeasureError(f"{where}: frequency does not increase")
    return frequency, density


def vcmi_responses(caps, frequency, clock_hz, trim_pf=0.0):
    """Output sample's response to VCMI at each frequency, through the phase-1 and phase-2 samples.

    A tone exp(j w t) gives a[n] = exp(j w n T) at the end of phase 1 and b[n] =
    a[n] exp(j w T / 2) at the end of phase 2, half a period later.
    """
    a_matrix, b_matrix, read = vcmi_matrices(caps, trim_pf)
    period = 1 / clock_hz
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * period)
    systems = np.eye(5)[None, :, :] - a_matrix[None, :, :] / z[:, None, None]
    phase1 = np.linalg.solve(systems, np.broadcast_to(b_matrix[:, 0], (z.size, 5))[..., None])[..., 0]
    phase2 = np.linalg.solve(systems, np.broadcast_to(b_matrix[:, 1], (z.size, 5))[..., None])[..., 0]
    half = np.exp(1j * math.pi * np.asarray(frequency, dtype=float) * period)
    return phase1 @ read + z, (phase2 @ read) * half


def vcmi_spectrum_noise_vrms(caps, frequency, density1, density2, clock_hz, trim_pf=0.0):
    """Output noise of VCMI from its spectrum on each phase's load.

    Every VCMI source is the same device on both loads, so the two spectra are
    taken as coherent with no phase between them. Noise far below the clock
    then leaves the output as a VCMI step does, and noise far above it adds as
    two uncorrelated samples. The spectrum folds through a fine grid up to
    FOLD_LIMIT_PERIODS clock harmonics, and beyond that it adds with the
    response's average over two periods, where the cross term is zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    log_frequency = np.log(frequency)

    def interpolate(density, at):
        logarithm = np.log(np.maximum(density, 1e-30))
        return np.exp(np.interp(np.log(at), log_frequency, logarithm))

    limit = min(FOLD_LIMIT_PERIODS * clock_hz, frequency[-1])
    low = frequency[frequency < clock_hz / FOLD_STEPS]
    grid = np.unique(np.concatenate([low, np.arange(clock_hz / FOLD_STEPS, limit, clock_hz / FOLD_STEPS), [limit]]))
    grid = grid[(grid >= frequency[0]) & (grid <= limit)]
    response1, response2 = vcmi_responses(caps, grid, clock_hz, trim_pf)
    folded = np.abs(interpolate(density1, grid) * response1 + interpolate(density2, grid) * response2) ** 2
    variance = float(np.trapezoid(folded, grid))

    above = frequency > limit
    if np.any(above):
        tail = np.concatenate([[limit], frequency[above]])
        gain1 = vcmi_noise_vrms(caps, 1.0, 0.0, trim_pf) ** 2
        gain2 = vcmi_noise_vrms(caps, 0.0, 1.0, trim_pf) ** 2
        variance += gain1 * float(np.trapezoid(interpolate(density1, tail) ** 2, tail))
        variance += gain2 * float(np.trapezoid(interpolate(density2, tail) ** 2, tail))
    return math.sqrt(variance)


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

def estimate(log_text, parts_texts, temperature_c, capacitor_corner, caps_path=leapfrog.CAPS,
             spectra=None, spec_path=leapfrog.SPEC):
    """Figures in uVrms from the deck's log and its noise listings by run name.

    With spectra ({phase: (frequency, density)}) VCMI's part follows its
    spectrum, and without them VCMI's samples are taken as uncorrelated.
    """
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
        if spectra is not None:
            if phase not in spectra:
                raise waveform.MeasureError(f"the VCMI spectrum of {phase} is missing")
            frequency, density = spectra[phase]
            area = math.sqrt(float(np.trapezoid(np.asarray(density) ** 2, frequency)))
            if abs(area - total) > AREA_TOLERANCE * total:
                raise waveform.MeasureError(f"the VCMI spectrum of {phase} holds {area * 1e6:.2f} uVrms,"
                                            f" its listing {total * 1e6:.2f} uVrms")

    if spectra is None:
        vcmi_part = vcmi_noise_vrms(caps, vcmi["vcmi1"], vcmi["vcmi2"], TRIM_PF)
    else:
        frequency = np.asarray(spectra["vcmi1"][0], dtype=float)
        if not np.array_equal(frequency, np.asarray(spectra["vcmi2"][0], dtype=float)):
            raise waveform.MeasureError("the two VCMI spectra are on different frequencies")
        clock = leapfrog.read_spec(spec_path)["clock_hz"]
        vcmi_part = vcmi_spectrum_noise_vrms(caps, frequency, spectra["vcmi1"][1], spectra["vcmi2"][1],
                                             clock, TRIM_PF)

    ktc = leapfrog.ktc_noise_vrms(caps, temperature_c, scale, TRIM_PF)

    def ota_part(variance):
        return leapfrog.ota_noise_vrms(caps, [variance[f"{index}i"] for index in "123"],
                                       [variance[f"{index}h"] for index in "123"])

    figures = {
        "vn_ktc_uvrms": ktc,
        "vn_vcmi_uvrms": vcmi_part,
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
        spectra = {}
        for phase in PHASES:
            path = folder / f"spectrum_{phase}.txt"
            if not path.is_file():
                raise waveform.MeasureError(f"{path} is missing")
            spectra[phase] = read_spectrum(path.read_text(), path.name)
        figures = estimate(log.read_text(), listings, float(temperature), capacitor_corner, spectra=spectra)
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
