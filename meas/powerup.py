#!/usr/bin/env python3
# ============================================================================
# powerup.py : calibration trajectory and result of the power-up record
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import leapfrog  # noqa: E402
import trim  # noqa: E402
import waveform  # noqa: E402

SIGNALS = ("vout", "clk", "vcm", "rstn", "done", "strobe", "cmp") + trim.PINS
DECISIONS = 6         # the sign, then B4 to B0
SETTLE = 8            # periods after done before the residual is read
AVERAGE = 2           # samples averaged for the residual
STEP_TOLERANCE = 0.2  # of a trial bit's weight
SENSE_MV = 2.0        # offsets smaller than this may go either way
CMP_LEAD = 10e-9      # cmp is read this long before the edge that samples it


def lsb_mv(caps_path=leapfrog.CAPS, spec_path=leapfrog.SPEC):
    """Design trim step at VOUT: one unit's charge from VTRIM onto the input capacitor."""
    reference = os.environ.get("SIGNOFF_VTRIM")
    if reference is None:
        raise waveform.MeasureError("SIGNOFF_VTRIM is not set")
    spec = leapfrog.read_spec(spec_path)
    unit_ff = leapfrog.trim_unit_ff(spec)
    return unit_ff * float(reference) / leapfrog.read_caps(caps_path)["c1in"]


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise waveform.MeasureError(f"{what} never comes after {start * 1e6:.1f} us")
    return float(later[0])


def code_after(answers, trial=None):
    """calsar's code after the given answers: the sign first, then each bit kept
    while cmp repeats the sign, with bit number `trial` on trial."""
    sign = answers[0]
    magnitude = sum(1 << (4 - index) for index, answer in enumerate(answers[1:]) if answer == sign)
    if trial is not None:
        magnitude += 1 << trial
    return -magnitude if sign else magnitude


def trajectory(data, lsb, release):
    """Each decision's held offset (mV), code on trial and answer; fails where the rule is broken."""
    time = data["time"]
    strobes = waveform.clock_edges(time, data["strobe"], "rise", "the strobe")
    strobes = strobes[strobes > release]
    answers_at = waveform.clock_edges(time, data["strobe"], "fall", "the strobe")
    if strobes.size != DECISIONS:
        raise waveform.MeasureError(f"{strobes.size} strobes after reset, not {DECISIONS}")
    held = waveform.end_of_phase1(time, data["clk"])
    supply = float(np.max(data["clk"]))

    steps = []
    for strobe in strobes:
        before = held[held < strobe]
        if before.size == 0:
            raise waveform.MeasureError(f"no held sample before the strobe at {strobe * 1e6:.1f} us")
        at = before[-1:]
        offset = float(waveform.sample(time, data["vout"] - data["vcm"], at)[0]) * 1000
        code = int(trim.codes(data, at)[0])
        read = first_after(answers_at, strobe, "the strobe's end") - CMP_LEAD
        level = float(waveform.sample(time, data["cmp"], [read])[0])
        if 0.25 * supply < level < 0.75 * supply:
            raise waveform.MeasureError(f"cmp is not at a logic level at {read * 1e6:.1f} us")
        answer = level > 0.5 * supply
        steps.append({"offset_mv": offset, "code": code, "answer": bool(answer)})

    # the answers
    for index, step in enumerate(steps):
        if abs(step["offset_mv"]) > SENSE_MV and step["answer"] != (step["offset_mv"] > 0):
            raise waveform.MeasureError(f"decision {index} answered {int(step['answer'])} on an offset of "
                                        f"{step['offset_mv']:+.2f} mV")

    # codes on trial and their steps
    if steps[0]["code"] != 0:
        raise waveform.MeasureError(f"the sign decision was made at code {steps[0]['code']}, not 0")
    answers = [step["answer"] for step in steps]
    for index in range(1, DECISIONS):
        bit = 5 - index
        wanted = code_after(answers[:index], trial=bit)
        if steps[index]["code"] != wanted:
            raise waveform.MeasureError(f"decision {index} was made at code {steps[index]['code']}, "
                                        f"not {wanted} as the earlier answers lead to")
        moved = steps[index]["offset_mv"] - steps[index - 1]["offset_mv"]
        change = (steps[index]["code"] - steps[index - 1]["code"]) * lsb
        if abs(moved - change) > STEP_TOLERANCE * (1 << bit) * lsb:
            raise waveform.MeasureError(f"the trial of B{bit} moved the output {moved:+.2f} mV, "
                                        f"not {change:+.2f} mV within {STEP_TOLERANCE:.0%} of its weight")
    return steps


def measure(path, lsb=None):
    data = waveform.read_wrdata(path, SIGNALS)
    lsb = lsb_mv() if lsb is None else lsb
    time = data["time"]
    release = first_after(waveform.clock_edges(time, data["rstn"], "rise", "the reset"), 0.0, "the reset release")
    done = first_after(waveform.clock_edges(time, data["done"], "rise", "done"), release, "done")
    rises = waveform.clock_edges(time, data["clk"], "rise")
    cycles = int(np.count_nonzero((rises > release) & (rises <= done)))

    steps = trajectory(data, lsb, release)
    held = waveform.end_of_phase1(time, data["clk"])
    after = held[held > done]
    if after.size < SETTLE + AVERAGE:
        raise waveform.MeasureError(f"{after.size} held samples after done, {SETTLE + AVERAGE} needed")
    at = after[SETTLE:SETTLE + AVERAGE]
    code = int(trim.codes(data, after[-1:])[0])
    wanted = code_after([step["answer"] for step in steps])
    if code != wanted:
        raise waveform.MeasureError(f"the final code is {code}, not {wanted} as the answers lead to")
    residual = float(np.mean(waveform.sample(time, data["vout"] - data["vcm"], at)))
    return {"residual_mv": abs(residual) * 1000, "cal_cycles": cycles,
            "untrimmed_mv": steps[0]["offset_mv"], "code": code, "lsb_mv": lsb}


def main():
    return waveform.report("powerup", measure, "powerup.txt", errors=(leapfrog.SpecError,))


if __name__ == "__main__":
    sys.exit(main())
