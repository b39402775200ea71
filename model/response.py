#!/usr/bin/env python3
# ============================================================================
# response.py : model's gain at given tones
# ============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

BENCH = icarus.BENCHES / "tones_tb.sv"
CLOCK_HZ = 1e5
AMPLITUDE = 0.08      # V, each tone of the transistor tones bench
SETTLE = 60           # periods dropped, 5e-10 of a step at the slowest pole (0.70)
RECORD = 100          # samples fitted, and never under two periods of the tone
TONES = (1e3, 5e3, 30e3)


def fit(samples, cycles):
    """Level and complex amplitude of one tone of known frequency (cycles a sample), by least squares."""
    samples = np.asarray(samples, dtype=float)
    if not 0 < cycles < 0.5:
        raise icarus.RunError(f"a tone of {cycles:g} cycles a sample lies at zero or at or above half the rate")
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise icarus.RunError(f"{samples.size} samples, or some not finite, cannot be fitted")
    phase = 2 * math.pi * cycles * np.arange(samples.size)
    basis = np.column_stack([np.ones(samples.size), np.cos(phase), np.sin(phase)])
    if np.linalg.cond(basis) > 20:
        raise icarus.RunError(f"{samples.size} samples are too few to fit a tone of {cycles:g} cycles a sample")
    (level, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(level), complex(cosine, -sine)


def read_samples(output, count):
    """Input and output columns of the bench's sample lines, which must number 0 to count - 1."""
    rows = [line.split() for line in output.splitlines() if line.startswith("sample ")]
    if len(rows) != count:
        raise icarus.RunError(f"the bench printed {len(rows)} samples, not {count}")
    try:
        table = np.array([[float(word) for word in row[1:]] for row in rows])
    except ValueError:
        raise icarus.RunError("a sample line holds a word that is not a number") from None
    if table.shape != (count, 3) or not np.array_equal(table[:, 0], np.arange(count)):
        raise icarus.RunError("the sample lines are garbled or out of order")
    return table[:, 1], table[:, 2]


def record_length(frequency_hz, clock_hz=CLOCK_HZ):
    return max(RECORD, math.ceil(2 * clock_hz / frequency_hz))


def run(params, folder, frequencies=TONES, amplitude=AMPLITUDE):
    """Per tone: frequency, complex gain VOUT/VIN of the samples, and VOUT's level from VCM (V)."""
    folder = icarus.run_folder(folder)
    image = icarus.compile_bench("tones_tb", [icarus.MODEL, BENCH], folder)
    results = []
    for frequency in frequencies:
        if not 0 < frequency < CLOCK_HZ / 2:
            raise icarus.RunError(f"{frequency:g} Hz lies at zero or at or above half the clock")
        if not amplitude > 0:
            raise icarus.RunError(f"the amplitude must be above zero, not {amplitude:g}")
        record = record_length(frequency)
        output = icarus.run_bench(image, {"params": Path(params).resolve(), "frequency": f"{frequency:.9g}",
                                          "amplitude": f"{amplitude:.9g}", "settle": SETTLE, "record": record},
                                  folder, f"tones_{frequency:g}hz.log")
        if "tones_tb finished" not in output:
            raise icarus.RunError(f"the {frequency:g} Hz run stopped before its end")
        vin, vout = read_samples(output, record)
        _, tone_in = fit(vin, frequency / CLOCK_HZ)
        level, tone_out = fit(vout, frequency / CLOCK_HZ)
        results.append({"frequency_hz": frequency, "gain": tone_out / tone_in, "level_v": level})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain of the real-number model at given tones")
    parser.add_argument("params", help="parameter file of the model")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, nargs="+", default=list(TONES), help="tones in Hz")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="tone amplitude in V")
    args = parser.parse_args(argv)
    try:
        results = run(args.params, args.out, args.frequency, args.amplitude)
    except icarus.RunError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    print(f"{'frequency_hz':>14} {'gain_db':>10} {'phase_deg':>10} {'level_mv':>10}")
    for row in results:
        print(f"{row['frequency_hz']:14.1f} {20 * math.log10(abs(row['gain'])):10.5f} "
              f"{math.degrees(np.angle(row['gain'])):10.4f} {row['level_v'] * 1e3:10.5f}")
    gains = {row["frequency_hz"]: abs(row["gain"]) for row in results}
    if 1e3 in gains and 5e3 in gains:
        print(f"g5k_db = {20 * math.log10(gains[5e3] / gains[1e3]):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
