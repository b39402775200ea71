# ============================================================================
# test_fit.py : the model's fit on records with known answers
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "design"))
import fit  # noqa: E402
import leapfrog  # noqa: E402
import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNIT = 1.935e-15          # one trim unit's charge at 0.9 V
VDD = 1.2
VCM = 0.6


# ----------------------------------------------------------------------------
# A circuit that follows the model's equations exactly
# ----------------------------------------------------------------------------

def farads():
    return {name: value * 1e-12 for name, value in leapfrog.read_caps().items()}


def bit_charges(up_weights=(1, 2, 4, 8, 16), down_weights=(1, 2, 4, 8, 16)):
    """Charge of each single-bit code; upward bits lower V1, so theirs is negative."""
    charges = {0: 0.0}
    for bit in range(5):
        charges[1 << bit] = -UNIT * up_weights[bit] * (1 + 0.01 * bit)
        charges[-(1 << bit)] = UNIT * down_weights[bit] * (1 - 0.005 * bit)
    return charges


TRUTH = {"vos1": 0.8e-3, "vos2": -0.3e-3, "vos3": 0.5e-3, "left1": 2e-3, "left2": -1e-3, "left3": 3e-3}
LEVELS = {"vin": 50e-6, "v2h": 80e-6}
SUMS = {1: -0.299, 2: -0.301, 3: -0.2995}          # summing nodes against VCM
SWITCH_CHARGE = {1: 0.8e-3, 2: -0.4e-3, 3: 0.6e-3}  # jump after each integrating phase, V


def model_states(caps, codes, charges):
    """V1 and VOUT held in phase 1 (periods 0..N), V2 held in phase 2 (periods 1..N)."""
    c = caps
    count = len(codes)
    damped1, damped3 = c["c1i"] + c["c1d"], c["c3i"] + c["c3d"]
    inputs1, inputs3 = c["c1in"] + c["c12"] + c["c1d"], c["c32"] + c["c3d"]
    share21, share23 = c["c21"] / c["c2i"], c["c23"] / c["c2i"]
    v1, v2, v3 = np.zeros(count + 1), np.full(count + 1, np.nan), np.zeros(count + 1)
    v1[0], v3[0], v2[1] = 3e-3, -2e-3, 1e-3
    for n in range(1, count + 1):
        if n > 1:
            v2[n] = v2[n - 1] + share21 * (v1[n - 1] + TRUTH["vos2"]) + share23 * (v3[n - 1] + TRUTH["vos2"])
        v1[n] = (c["c1i"] * v1[n - 1] - c["c1in"] * LEVELS["vin"] - c["c12"] * LEVELS["v2h"]
                 + inputs1 * TRUTH["vos1"] + charges[codes[n - 1]]) / damped1
        v3[n] = (c["c3i"] * v3[n - 1] - c["c32"] * v2[n] + inputs3 * TRUTH["vos3"]) / damped3
    return v1, v2, v3


def model_samples(caps, codes=fit.CODES, charges=None):
    """Samples as fit.core_samples returns them, with ripple on the summing nodes."""
    charges = bit_charges() if charges is None else charges
    v1, v2, v3 = model_states(caps, codes, charges)
    count = len(codes)
    ripple = 20e-6 * np.where(np.arange(count + 1) % 2, 1.0, -1.0)
    ripple -= ripple.mean()
    held_cap1, held_cap3 = v1 - SUMS[1], v3 - SUMS[3]
    end_cap2 = v2[1:] - SUMS[2]
    # the integrating phase ends before the last share of the step and the switch charge
    late_cap1 = held_cap1[1:] - TRUTH["left1"] * np.diff(held_cap1) - SWITCH_CHARGE[1]
    late_cap3 = held_cap3[1:] - TRUTH["left3"] * np.diff(held_cap3) - SWITCH_CHARGE[3]
    late_cap2 = np.concatenate([end_cap2[1:] - TRUTH["left2"] * np.diff(end_cap2) - SWITCH_CHARGE[2], [0.0]])
    return {
        "held_cap1": held_cap1, "held_sum1": SUMS[1] + ripple, "late_cap1": late_cap1,
        "end_cap2": end_cap2, "end_sum2": SUMS[2] + ripple[1:] - ripple[1:].mean(), "late_cap2": late_cap2,
        "held_cap3": held_cap3, "held_sum3": SUMS[3] + ripple, "late_cap3": late_cap3,
        "held_v1": v1, "held_v3": v3,
        "end_vin": np.full(count, LEVELS["vin"]), "end_v2h": np.full(count, LEVELS["v2h"]),
    }


# ----------------------------------------------------------------------------
# Steps of each code
# ----------------------------------------------------------------------------

def chain(alpha, steps, codes, start=2e-3):
    state = [start]
    for code in codes:
        state.append(alpha * state[-1] + steps[code])
    return np.array(state)


def chain_steps(alpha, base, steps, codes, start=2e-3):
    return chain(alpha, {code: base + step for code, step in steps.items()}, codes, start)


def test_code_steps_known_pole():
    steps = {0: 0.0, 5: -2e-3, -5: 2.5e-3}
    codes = [5, -5, 0, 5]
    found, bases, alpha, rms = fit.code_steps([(chain_steps(0.63, 1e-3, steps, codes), codes)], 0.63)
    assert found == pytest.approx(steps, abs=1e-12)
    assert bases == pytest.approx([1e-3], abs=1e-12)
    assert alpha == 0.63 and rms < 1e-12


def test_code_steps_fits_the_pole_when_codes_repeat():
    steps = {0: 0.0, 3: -2e-3}
    codes = [3, 0, 0, 3, 0, 3, 3, 0]
    found, bases, alpha, _ = fit.code_steps([(chain_steps(0.5, 1e-3, steps, codes), codes)])
    assert alpha == pytest.approx(0.5, abs=1e-9)
    assert found == pytest.approx(steps, abs=1e-12) and bases == pytest.approx([1e-3], abs=1e-12)


def test_code_steps_refuses_short_or_baseless_records():
    with pytest.raises(waveform.MeasureError, match="cannot fit the pole"):
        fit.code_steps([([0.0, 1.0, 2.0], [1, 0])])
    with pytest.raises(waveform.MeasureError, match="states for"):
        fit.code_steps([([0.0, 1.0], [1, 0])], 0.5)
    with pytest.raises(waveform.MeasureError, match="code zero"):
        fit.code_steps([([0.0, 1.0, 2.0], [1, 2])], 0.5)


def test_code_steps_joins_runs_with_bases_of_their_own():
    steps = {0: 0.0, 5: -2e-3, -5: 2.5e-3}
    first, second = [0, 5], [0, -5, 5]
    records = [(chain_steps(0.63, 1e-3, steps, first), first),
               (chain_steps(0.63, 1.1e-3, steps, second, start=-1e-3), second)]
    found, bases, _, rms = fit.code_steps(records, 0.63)
    assert found == pytest.approx(steps, abs=1e-12) and rms < 1e-12
    assert bases == pytest.approx([1e-3, 1.1e-3], abs=1e-12)


# ----------------------------------------------------------------------------
# The core record's parameters
# ----------------------------------------------------------------------------

def test_fit_core_recovers_charges_offsets_and_settling():
    caps = farads()
    charges = bit_charges()
    values, precision, levels = fit.fit_core([(model_samples(caps, charges=charges), fit.CODES)], caps)
    for bit in range(5):
        assert values[f"qup{bit}"] == pytest.approx(charges[1 << bit], rel=1e-6)
        assert values[f"qdown{bit}"] == pytest.approx(charges[-(1 << bit)], rel=1e-6)
    for name, value in TRUTH.items():
        # a share below zero is taken as settled
        expected = max(value, 0.0) if name.startswith("left") else value
        assert values[name] == pytest.approx(expected, abs=2e-6 if name.startswith("vos") else 1e-6)
    assert levels == pytest.approx(LEVELS)
    assert precision["vos2"] < 1e-6 and precision["vos3"] < 1e-6


def test_fit_core_signs_and_scale():
    """An upward bit's charge is negative and within a few percent of its binary weight."""
    caps = farads()
    values, _, _ = fit.fit_core([(model_samples(caps), fit.CODES)], caps)
    for bit in range(5):
        assert -1.1 < values[f"qup{bit}"] / (UNIT * 2 ** bit) < -0.9
        assert 0.9 < values[f"qdown{bit}"] / (UNIT * 2 ** bit) < 1.1


def test_fit_core_reports_swapped_and_dead_bits():
    """The fit reports the bits as the circuit has them, so a swap or a dead bit shows."""
    caps = farads()
    charges = bit_charges(up_weights=(1, 4, 2, 8, 16), down_weights=(1, 2, 4, 0, 16))
    values, _, _ = fit.fit_core([(model_samples(caps, charges=charges), fit.CODES)], caps)
    assert values["qup1"] / UNIT == pytest.approx(-4.04, rel=1e-3)
    assert values["qup2"] / UNIT == pytest.approx(-2.04, rel=1e-3)
    assert abs(values["qdown3"]) < 1e-3 * UNIT


def test_fit_core_withholds_a_dead_integrator():
    caps = farads()
    samples = model_samples(caps)
    samples["held_cap3"] = samples["held_cap3"] + np.linspace(0, 0.05, samples["held_cap3"].size)
    with pytest.raises(waveform.MeasureError, match="does not follow its charge equation"):
        fit.fit_core([(samples, fit.CODES)], caps)


def test_unsettled_share_known_answer():
    previous = np.array([0.0, 1.0, -2.0, 3.0, 0.5, -1.0])
    final = np.array([1.0, -2.0, 3.0, 0.5, -1.0, 2.0])
    early = final - 0.01 * (final - previous) - 0.2
    share, error = fit.unsettled_share(final, early, previous)
    assert share == pytest.approx(0.01, abs=1e-12) and error < 1e-9


# ----------------------------------------------------------------------------
# Sampling a record
# ----------------------------------------------------------------------------

def synthetic_record(codes, caps):
    """A bench-like record: clock high first, falling at 1 us and every 10 us after,
    the trim pins set 0.5 us into each phase 1, and each node stepping to its level."""
    samples = model_samples(caps, codes)
    count = len(codes)
    falls = fit.FIRST_FALL + fit.PERIOD * np.arange(count + 1)
    rises = falls[:-1] + fit.PERIOD / 2
    time = np.union1d(np.linspace(0, falls[-1] + 30e-9, 40 * count + 1),
                      np.concatenate([falls, falls + 2e-9, rises, rises + 2e-9,
                                      falls - 1.2e-6, rises - 1.2e-6, rises + 0.1e-6, falls + 0.1e-6]))
    clock = np.full(time.size, VDD)
    for fall, rise in zip(falls, np.append(rises, np.inf)):
        clock = np.where((time >= fall) & (time < rise), np.clip(VDD - (time - fall) / 2e-9 * VDD, 0, VDD), clock)
        clock = np.where(time >= rise, np.clip((time - rise) / 2e-9 * VDD, 0, VDD), clock)
    record = {"time": time, "clk": clock, "vcm": np.full(time.size, VCM)}

    def steps(levels, changes):
        """levels[0] before changes[0], levels[k] from changes[k-1] on."""
        index = np.searchsorted(changes, time, side="right")
        return np.asarray(levels)[index]

    # V1, VOUT: late level through the last microsecond of phase 2, held level from 0.1 us into phase 1
    for index in (1, 3):
        held, late = samples[f"held_cap{index}"], samples[f"late_cap{index}"]
        levels = [held[0]] + [value for pair in zip(late, held[1:]) for value in pair]
        changes = np.sort(np.concatenate([falls[:-1] + 0.1e-6, rises + 0.1e-6]))
        record[f"sum{index}"] = VCM + SUMS[index] + np.zeros(time.size)
        record[f"v{index}"] = record[f"sum{index}"] + steps(levels, changes)
    end2, late2 = samples["end_cap2"], samples["late_cap2"]
    levels2 = [end2[0]] + [value for pair in zip(late2[:-1], end2[1:]) for value in pair]
    changes2 = np.sort(np.concatenate([rises[:-1] + 0.1e-6, falls[1:-1] + 0.1e-6]))
    record["sum2"] = VCM + SUMS[2] + np.zeros(time.size)
    record["v2"] = record["sum2"] + steps(levels2, changes2)
    record["vin"] = VCM + LEVELS["vin"] + np.zeros(time.size)
    record["v2h"] = VCM + LEVELS["v2h"] + np.zeros(time.size)
    sets = falls[:-1] - fit.PERIOD / 2 + fit.CODE_DELAY
    for number, pin in enumerate(("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")):
        bit = 5 - number
        levels = [int(code < 0) if bit == 5 else (abs(code) >> bit) & 1 for code in codes]
        record[pin] = VDD * steps(levels, sets[1:])
    return record


def test_core_samples_round_trip(tmp_path):
    caps = farads()
    record = synthetic_record(fit.CODES, caps)
    table = np.column_stack([part for name in fit.SIGNALS for part in (record["time"], record[name])])
    np.savetxt(tmp_path / "core.txt", table)
    data = waveform.read_wrdata(tmp_path / "core.txt", fit.SIGNALS)
    values, _, _ = fit.fit_core([(fit.core_samples(data), fit.CODES)], caps)
    assert values["vos1"] == pytest.approx(TRUTH["vos1"], abs=2e-6)
    assert values["vos3"] == pytest.approx(TRUTH["vos3"], abs=2e-6)
    assert values["qup4"] == pytest.approx(bit_charges()[16], rel=1e-4)
    assert values["left1"] == pytest.approx(TRUTH["left1"], abs=1e-4)


def test_a_stopped_record_keeps_its_whole_periods():
    """A run stopped in period 6 gives five periods; a second run from the operating point
    gives the rest, and the two together give the answers of one whole record."""
    caps = farads()
    codes = list(fit.CODES)
    whole = synthetic_record(codes, caps)
    stop = fit.FIRST_FALL + 5 * fit.PERIOD + 7e-6
    stopped = {name: values[whole["time"] < stop] for name, values in whole.items()}
    data, done = fit.whole_periods(stopped, codes)
    assert done == codes[:5]
    rest = synthetic_record([0] + codes[5:], caps)
    segments = [(fit.core_samples(data, done), done), (fit.core_samples(rest, [0] + codes[5:]), [0] + codes[5:])]
    values, _, _ = fit.fit_core(segments, caps)
    assert values["qup4"] == pytest.approx(bit_charges()[16], rel=1e-4)
    assert values["qdown0"] == pytest.approx(bit_charges()[-1], rel=1e-4)
    assert values["vos1"] == pytest.approx(TRUTH["vos1"], abs=2e-6)


def test_a_record_stopped_in_its_first_period_gives_nothing():
    caps = farads()
    whole = synthetic_record(list(fit.CODES), caps)
    stopped = {name: values[whole["time"] < fit.FIRST_FALL + 7e-6] for name, values in whole.items()}
    data, done = fit.whole_periods(stopped, fit.CODES)
    assert data is None and done == []


def test_core_samples_refuses_other_codes():
    caps = farads()
    codes = list(fit.CODES)
    record = synthetic_record(codes[:-2] + [codes[-1], codes[-2]], caps)
    with pytest.raises(waveform.MeasureError, match="trim pins read"):
        fit.core_samples(record)


def test_core_samples_refuses_a_short_record():
    caps = farads()
    record = synthetic_record(fit.CODES, caps)
    keep = record["time"] < fit.FIRST_FALL + fit.PERIOD * 5
    with pytest.raises(waveform.MeasureError, match="clock edges"):
        fit.core_samples({name: values[keep] for name, values in record.items()})


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="missing"):
        waveform.read_wrdata(tmp_path / "core.txt", fit.SIGNALS)


# ----------------------------------------------------------------------------
# Capacitors from the netlist
# ----------------------------------------------------------------------------

AREA, PERIMETER = 1.5e-15, 0.04e-15


def cap_cmim(side, count=1):
    return count * (AREA * side * side + 4 * PERIMETER * side)


def cell_texts():
    return [path.read_text() for path in fit.CELL_FILES]


def test_capacitors_from_an_extracted_cell():
    caps = fit.capacitors((CASES / "fit_netlist_extracted.spice").read_text(), cell_texts(), AREA, PERIMETER, 1.1)
    assert caps["c1i"] == pytest.approx(1.1 * cap_cmim(5.725, 2) + 1e-15)
    assert caps["c1in"] == pytest.approx(1.1 * cap_cmim(5.725, 3))
    assert caps["c12"] == pytest.approx(1.1 * cap_cmim(5.725) + 16e-15)
    assert caps["c1d"] == pytest.approx(1.1 * cap_cmim(5.725))
    built = leapfrog.read_caps()
    assert caps["c21"] == pytest.approx(1.1 * built["c21"] * 1e-12, rel=1e-9)


def test_capacitors_from_the_schematic_match_the_design():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("caps.spice", "integ1_sc.spice"))
    caps = fit.capacitors(text, cell_texts(), AREA, PERIMETER, 1.0)
    for name, value in leapfrog.read_caps().items():
        assert caps[name] == pytest.approx(value * 1e-12, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("fit_netlist_no_integ1.spice", "no integ1_sc"),
    ("fit_netlist_no_width.spice", "cannot read"),
    ("fit_netlist_no_branch.spice", "between TOP and BD"),
])
def test_capacitors_refuse_garbled_netlists(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.capacitors((CASES / case).read_text(), cell_texts(), AREA, PERIMETER, 1.0)


def test_spice_numbers():
    assert fit.spice_number("5.725u") == pytest.approx(5.725e-6)
    assert fit.spice_number("2.2p") == pytest.approx(2.2e-12)
    assert fit.spice_number("10meg") == pytest.approx(1e7)
    assert fit.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        fit.spice_number("w")


# ----------------------------------------------------------------------------
# Decks, logs and the run
# ----------------------------------------------------------------------------

def test_code_sources_follow_the_codes():
    lines = fit.code_sources([3, -1, 0])
    sign = next(line for line in lines if line.startswith("vcode5"))
    bit1 = next(line for line in lines if line.startswith("vcode1"))
    first = fit.FIRST_FALL + fit.PERIOD / 2 + fit.CODE_DELAY
    assert sign.startswith("vcode5  code5  0  pwl(0 {0*vdd}")
    assert f"{first * 1e6:.4f}u {{0*vdd}}" in sign
    assert f"{(first + fit.PERIOD) * 1e6:.4f}u {{1*vdd}}" in sign
    assert bit1.count("u ") == 2
    with pytest.raises(fit.FitError, match="beyond"):
        fit.code_sources([40])


def test_read_echo():
    log = "junk\nfit: gains 1873.71 1873.66 1873.67\n"
    assert fit.read_echo(log, "gains", 3, "deck") == [1873.71, 1873.66, 1873.67]
    with pytest.raises(fit.FitError, match="printed no"):
        fit.read_echo("nothing here\n", "gains", 3, "deck")
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_echo("fit: gains 12 nan 4\n", "gains", 3, "deck")


def test_environment_needs_the_corner(tmp_path):
    with pytest.raises(fit.FitError, match="SIGNOFF_CORNER"):
        fit.environment({})
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_CAP": "typ", "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "PDK_ROOT": str(tmp_path)}
    with pytest.raises(fit.FitError, match="missing"):
        fit.environment(env)
    with pytest.raises(fit.FitError, match="SIGNOFF_CAP"):
        fit.environment({**env, "SIGNOFF_CAP": "odd"})
