# ============================================================================
# test_meas.py : measurement scripts on records with known answers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "design"))
import leapfrog  # noqa: E402
import thd  # noqa: E402
import tones  # noqa: E402
import trim  # noqa: E402
import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 10e-6
TCLK = 1e-6
VDD = 1.2


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def clock_record(periods, points=200):
    """Time grid and a bench clock: high in the first half of each period, 2 ns edges."""
    edge = 2e-9
    starts = TCLK + np.arange(periods) * PERIOD
    corners = np.concatenate([starts, starts + edge, starts + PERIOD / 2, starts + PERIOD / 2 + edge])
    time = np.union1d(np.linspace(0, TCLK + periods * PERIOD, periods * points + 1), corners)
    phase = np.mod(time - TCLK, PERIOD)
    clock = np.interp(phase, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, VDD, VDD, 0, 0])
    clock[time < TCLK] = 0.0
    return time, clock


def held(time, values):
    """An output that moves in phase 2 of period k to values[k] and holds through phase 1."""
    index = np.floor((time - TCLK - PERIOD / 2 - 1e-6) / PERIOD).astype(int)
    out = np.where(index >= 0, np.asarray(values)[np.clip(index, 0, len(values) - 1)], values[0])
    return out


def sampling_instants(periods):
    """10 ns before each falling edge crosses half the swing."""
    return TCLK + PERIOD / 2 + 1e-9 + np.arange(periods) * PERIOD - 10e-9


def write(path, time, columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)
    return path


# ----------------------------------------------------------------------------
# waveform
# ----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1, 5)
    data = waveform.read_wrdata(write(tmp_path / "a.txt", time, [time * 2, time * 3]), ("x", "y"))
    assert data["y"] == pytest.approx(time * 3)


@pytest.mark.parametrize("case, message", [
    ("wave_text.txt", "not a table of numbers"),
    ("wave_columns.txt", "columns"),
    ("wave_times.txt", "time columns disagree"),
    ("wave_short.txt", "fewer than two rows"),
])
def test_read_wrdata_refuses_garbled_files(case, message):
    with pytest.raises(waveform.MeasureError, match=message):
        waveform.read_wrdata(CASES / case, ("x", "y"))


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(waveform.MeasureError, match="missing"):
        waveform.read_wrdata(tmp_path / "none.txt", ("x",))


def test_crossings_of_a_sine_by_edge():
    time = np.linspace(0, 1e-3, 20001)
    value = np.sin(2 * math.pi * 1e3 * time + 0.3)
    rise = waveform.crossings(time, value, 0.0, "rise")
    fall = waveform.crossings(time, value, 0.0, "fall")
    assert rise == pytest.approx([(2 * math.pi - 0.3) / (2 * math.pi * 1e3)], abs=1e-9)
    assert fall == pytest.approx([(math.pi - 0.3) / (2 * math.pi * 1e3)], abs=1e-9)


def test_end_of_phase1_is_before_the_falling_edge():
    time, clock = clock_record(12)
    at = waveform.end_of_phase1(time, clock)
    assert at == pytest.approx(sampling_instants(12), abs=1e-10)


def test_clock_that_never_toggles_fails():
    time = np.linspace(0, 1e-4, 100)
    with pytest.raises(waveform.MeasureError, match="swings"):
        waveform.clock_edges(time, np.full(100, 0.6), "fall")


def test_tone_amplitude_and_bin():
    n = 100
    samples = 0.3 * np.cos(2 * math.pi * 5 * np.arange(n) / n + 0.7) + 0.05 * np.sin(2 * math.pi * 7 * np.arange(n) / n)
    assert abs(waveform.tone(samples, 5)) == pytest.approx(0.3)
    assert abs(waveform.tone(samples, 7)) == pytest.approx(0.05)
    assert abs(waveform.tone(samples, 6)) == pytest.approx(0.0, abs=1e-12)


def test_thd_of_known_harmonics():
    n, cycles = 40, 2
    k = np.arange(n)
    samples = np.sin(2 * math.pi * cycles * k / n) + 0.01 * np.sin(4 * math.pi * cycles * k / n) \
        + 0.005 * np.cos(6 * math.pi * cycles * k / n)
    assert waveform.thd_db(samples, cycles) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=1e-9)


def test_thd_refuses_a_harmonic_on_the_fundamental():
    with pytest.raises(waveform.MeasureError, match="harmonic"):
        waveform.thd_db(np.sin(2 * math.pi * 5 * np.arange(20) / 20), 5)


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

def tones_record(path, gains, periods=71, amplitude=0.08):
    time, clock = clock_record(periods)
    at = sampling_instants(periods)
    src = 0.6 + sum(amplitude * np.sin(2 * math.pi * f * time) for f in (1e3, 5e3, 30e3))
    out = 0.6 + sum(gain * amplitude * np.sin(2 * math.pi * f * (at - 3e-6))
                    for f, gain in zip((1e3, 5e3, 30e3), gains))
    return write(path, time, [held(time, out), clock, src])


def test_tones_known_gains(tmp_path):
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(), 1e5)
    figures = tones.measure(tones_record(tmp_path / "t.txt", (0.99, 0.97, 0.14)))
    assert figures["g5k_err_db"] == pytest.approx(20 * math.log10(0.97 / 0.99) - design_g5k, abs=1e-4)
    assert figures["att30k_db"] == pytest.approx(-20 * math.log10(0.14), abs=1e-4)


def test_tones_swapped_gains_change_sign(tmp_path):
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(), 1e5)
    figures = tones.measure(tones_record(tmp_path / "t.txt", (0.97, 0.99, 0.14)))
    assert figures["g5k_err_db"] == pytest.approx(20 * math.log10(0.99 / 0.97) - design_g5k, abs=1e-4)


def test_tones_dead_filter_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="gain at 1 kHz"):
        tones.measure(tones_record(tmp_path / "t.txt", (0.0, 0.0, 0.0)))


def test_tones_low_passband_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="gain at 1 kHz"):
        tones.measure(tones_record(tmp_path / "t.txt", (0.85, 0.84, 0.1)))


def test_tones_fit_needs_no_whole_period():
    n = np.arange(50)
    samples = 0.3 + 0.2 * np.cos(2 * math.pi * 0.01 * n + 0.4) + 0.05 * np.sin(2 * math.pi * 0.3 * n)
    amplitudes = waveform.tones_fit(samples, [0.01, 0.05, 0.3])
    assert abs(amplitudes) == pytest.approx([0.2, 0.0, 0.05], abs=1e-12)
    assert np.angle(amplitudes[0]) == pytest.approx(0.4, abs=1e-12)


def test_tones_fit_refuses_tones_it_cannot_part():
    with pytest.raises(waveform.MeasureError, match="told apart"):
        waveform.tones_fit(np.ones(12), [0.01, 0.011])
    with pytest.raises(waveform.MeasureError, match="half the sample rate"):
        waveform.tones_fit(np.ones(50), [0.01, 0.5])


def test_tones_short_record_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="periods recorded"):
        tones.measure(tones_record(tmp_path / "t.txt", (1, 1, 0.1), periods=60))


# ----------------------------------------------------------------------------
# thd
# ----------------------------------------------------------------------------

def thd_record(path, amplitude, second, third, periods=56):
    time, clock = clock_record(periods)
    at = sampling_instants(periods)
    phase = 2 * math.pi * 5e3 * at
    out = 0.6 + amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))
    return write(path, time, [held(time, out), clock])


def test_thd_known(tmp_path):
    figures = thd.measure(thd_record(tmp_path / "d.txt", 0.15, 0.002, 0.001))
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(math.hypot(0.002, 0.001)), abs=1e-6)


def test_thd_wrong_level_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="mVpp"):
        thd.measure(thd_record(tmp_path / "d.txt", 0.075, 0.002, 0.001))


# ----------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------

SCHEDULE = [(0, 40), (31, 24), (-31, 26)]


def trim_record(path, shift_of, schedule=SCHEDULE, zero=0.6012):
    """Windows of codes on the TRIM pins, with the output at zero + shift_of(code)."""
    periods = sum(length for _, length in schedule)
    time, clock = clock_record(periods, points=40)
    codes, levels = [], []
    for code, length in schedule:
        codes += [code] * length
        levels += [zero + shift_of(code)] * length
    change = TCLK + 2.5e-6 + np.arange(periods) * PERIOD
    index = np.clip(np.searchsorted(change, time, side="right") - 1, 0, periods - 1)
    pins = []
    for bit in (5, 4, 3, 2, 1, 0):
        value = [(1 if code < 0 else 0) if bit == 5 else (abs(code) >> bit) & 1 for code in codes]
        pins.append(VDD * np.asarray(value, dtype=float)[index])
    return write(path, time, [held(time, levels), clock, np.full(time.size, 0.6)] + pins)


def ideal(lsb=1.14e-3):
    return lambda code: code * lsb


def test_trim_ideal(tmp_path):
    figures = trim.measure(trim_record(tmp_path / "r.txt", ideal()))
    assert figures["up_mv"] == pytest.approx(31 * 1.14, abs=1e-6)
    assert figures["down_mv"] == pytest.approx(31 * 1.14, abs=1e-6)
    assert figures["zero_mv"] == pytest.approx(1.2, abs=1e-6)


def test_trim_range_unequal_both_ways(tmp_path):
    up = trim.measure(trim_record(tmp_path / "a.txt", lambda c: c * (1.2e-3 if c > 0 else 1.0e-3)))
    down = trim.measure(trim_record(tmp_path / "b.txt", lambda c: c * (1.0e-3 if c > 0 else 1.2e-3)))
    assert (up["up_mv"], up["down_mv"]) == pytest.approx((37.2, 31.0), abs=1e-6)
    assert (down["up_mv"], down["down_mv"]) == pytest.approx((31.0, 37.2), abs=1e-6)


def test_trim_wrong_way_range_reads_negative(tmp_path):
    figures = trim.measure(trim_record(tmp_path / "b.txt", lambda code: -code * 1.14e-3))
    assert (figures["up_mv"], figures["down_mv"]) == pytest.approx((-35.34, -35.34), abs=1e-6)


def test_trim_missing_window_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="code -31"):
        trim.measure(trim_record(tmp_path / "r.txt", ideal(), SCHEDULE[:-1]))


def test_trim_unsettled_window_fails(tmp_path):
    path = trim_record(tmp_path / "r.txt", ideal())
    table = np.loadtxt(path)
    table[:, 1] += 1e-3 * np.sin(table[:, 0] * 2e4)
    np.savetxt(path, table)
    with pytest.raises(waveform.MeasureError, match="settled"):
        trim.measure(path)


def test_trim_takes_no_arguments(capsys):
    assert trim.main(["nokit"]) == 2


def test_trim_decks_are_current():
    sys.path.insert(0, str(ROOT / "benches"))
    import codes
    for name, (title, wave, windows) in codes.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == codes.deck(title, wave, windows)
    assert list(codes.DECKS) == ["trim.sp"] and codes.DECKS["trim.sp"][2] == SCHEDULE


# ----------------------------------------------------------------------------
# powerup
# ----------------------------------------------------------------------------

import powerup  # noqa: E402


LSB_MV = 1.14


def sar_record(path, untrimmed_mv, stuck=False, wrong_sense=None, dead_bit=None, wrong_rule=None):
    """An ideal filter under calsar's rule: reset released in period 3, decisions
    at the rising edges of periods 8, 11, ... 23, done at the last.

    The code moves the output by code x LSB in the phase 2 after it changes. The
    faults: the code stuck at zero, one answer of the wrong sense, one bit that
    moves nothing, one decision whose keep or drop breaks the rule.
    """
    periods, release = 40, 3
    edges = [release + 5 + 3 * index for index in range(6)]
    time, clock = clock_record(periods, points=40)
    start = TCLK + release * PERIOD + 1e-6
    rstn = np.where(time > start, VDD, 0.0)

    def shift(code):
        magnitude = abs(code) if dead_bit is None else abs(code) & ~(1 << dead_bit)
        return math.copysign(magnitude, code) * LSB_MV

    values = np.full(periods, untrimmed_mv)
    strobe = np.zeros(time.size)
    cmp = np.zeros(time.size)
    codes = np.zeros(periods, dtype=int)
    answers, code = [], 0
    for index, edge in enumerate(edges):
        seen = untrimmed_mv + shift(code)
        answer = seen > 0
        if index == wrong_sense:
            answer = not answer
        answers.append(answer)
        rise = TCLK + (edge - 1) * PERIOD + PERIOD / 2 + 1e-9
        fall = TCLK + edge * PERIOD + 1e-9
        strobe[(time > rise) & (time < fall)] = VDD
        cmp[time > rise] = VDD if answer else 0.0
        rule = answers if index != wrong_rule else answers[:-1] + [not answers[-1]]
        code = 0 if stuck else powerup.code_after(rule, trial=4 - index if index < 5 else None)
        codes[edge:] = code
        values[edge:] = untrimmed_mv + shift(code)
    finish = TCLK + edges[-1] * PERIOD + 3e-9
    done = np.where(time > finish, VDD, 0.0)
    vcm = np.full(time.size, 0.6)
    vout = vcm + held(time, values / 1000)
    period_of = np.clip(np.floor((time - TCLK) / PERIOD).astype(int), 0, periods - 1)
    code_now = np.where(time > TCLK, codes[period_of], 0)
    pins = [np.where(code_now < 0, VDD, 0.0)]
    for bit in (4, 3, 2, 1, 0):
        pins.append(np.where((np.abs(code_now) >> bit) & 1, VDD, 0.0))
    return write(path, time, [vout, clock, vcm, rstn, done, strobe, cmp] + pins)


@pytest.mark.parametrize("untrimmed, code", [(12.3, -10), (-20.1, 17), (0.5, 0)])
def test_powerup_known(tmp_path, untrimmed, code):
    figures = powerup.measure(sar_record(tmp_path / "p.txt", untrimmed), lsb=LSB_MV)
    assert figures["code"] == code
    assert figures["untrimmed_mv"] == pytest.approx(untrimmed, abs=1e-6)
    assert figures["residual_mv"] == pytest.approx(abs(untrimmed + code * LSB_MV), abs=1e-6)
    assert figures["cal_cycles"] == 23 - 3


def test_powerup_stuck_code_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="decision 1 was made at code 0"):
        powerup.measure(sar_record(tmp_path / "p.txt", -3.9, stuck=True), lsb=LSB_MV)


def test_powerup_wrong_sense_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="decision 2 answered"):
        powerup.measure(sar_record(tmp_path / "p.txt", 12.3, wrong_sense=2), lsb=LSB_MV)


def test_powerup_dead_bit_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="trial of B3 moved"):
        powerup.measure(sar_record(tmp_path / "p.txt", 12.3, dead_bit=3), lsb=LSB_MV)


@pytest.mark.parametrize("wrong", [1, 5])
def test_powerup_broken_rule_is_withheld(tmp_path, wrong):
    with pytest.raises(waveform.MeasureError, match="as the (earlier )?answers lead to"):
        powerup.measure(sar_record(tmp_path / "p.txt", 12.3, wrong_rule=wrong), lsb=LSB_MV)


def test_powerup_wrong_lsb_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="trial of B4 moved"):
        powerup.measure(sar_record(tmp_path / "p.txt", 12.3), lsb=2 * LSB_MV)


def test_powerup_short_tail_fails(tmp_path):
    path = sar_record(tmp_path / "p.txt", 12.3)
    table = np.loadtxt(path)
    np.savetxt(path, table[table[:, 0] < TCLK + 30 * PERIOD])
    with pytest.raises(waveform.MeasureError, match="after done"):
        powerup.measure(path, lsb=LSB_MV)


# A decimated copy of the power-up record at tt, mismatch sample 1, made by
# tests/cases/decimate_powerup.py (untrimmed -3.93 mV, final code +2).
RECORDED = CASES / "powerup_tt_sample1.txt"
RECORDED_LSB_MV = 1.1347


def recorded(path, change=None):
    data = waveform.read_wrdata(RECORDED, powerup.SIGNALS)
    if change is not None:
        change(data)
    return write(path, data["time"], [data[name] for name in powerup.SIGNALS])


def test_powerup_recorded_passes(tmp_path):
    figures = powerup.measure(recorded(tmp_path / "p.txt"), lsb=RECORDED_LSB_MV)
    assert figures["untrimmed_mv"] == pytest.approx(-3.928, abs=0.001)
    assert figures["residual_mv"] == pytest.approx(1.653, abs=0.001)
    assert figures["code"] == 2
    assert figures["cal_cycles"] == 95


def test_powerup_recorded_stuck_code_fails(tmp_path):
    def stuck(data):
        strobe = waveform.clock_edges(data["time"], data["strobe"], "rise")[0]
        for pin in trim.PINS:
            data[pin][:] = 0.0
        data["vout"] = np.where(data["time"] > strobe, data["vcm"] - 3.928e-3, data["vout"])
        data["cmp"][:] = 0.0
    with pytest.raises(waveform.MeasureError, match="decision 1 was made at code 0"):
        powerup.measure(recorded(tmp_path / "p.txt", stuck), lsb=RECORDED_LSB_MV)


def test_powerup_recorded_wrong_sense_fails(tmp_path):
    def flip_second_answer(data):
        strobes = waveform.clock_edges(data["time"], data["strobe"], "rise")
        window = (data["time"] > strobes[2]) & (data["time"] < strobes[3])
        data["cmp"] = np.where(window, 1.2 - data["cmp"], data["cmp"])
    with pytest.raises(waveform.MeasureError, match="decision 2 answered 0 on an offset of \\+5"):
        powerup.measure(recorded(tmp_path / "p.txt", flip_second_answer), lsb=RECORDED_LSB_MV)


def test_powerup_recorded_dead_bit_fails(tmp_path):
    def dead_b3(data):
        at = np.searchsorted(data["time"], data["time"] - 5e-6)
        on = data["trim3"][np.clip(at, 0, None)] > 0.6
        data["vout"] = np.where(on, data["vout"] - 8 * RECORDED_LSB_MV * 1e-3, data["vout"])
        # the comparator then sees -4.06 mV at the trial of B3 and answers low
        strobes = waveform.clock_edges(data["time"], data["strobe"], "rise")
        window = (data["time"] > strobes[2]) & (data["time"] < strobes[3])
        data["cmp"] = np.where(window, 0.0, data["cmp"])
    with pytest.raises(waveform.MeasureError, match="trial of B3 moved the output -1[78]"):
        powerup.measure(recorded(tmp_path / "p.txt", dead_b3), lsb=RECORDED_LSB_MV)


def test_powerup_lsb_needs_the_trim_reference(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTRIM", raising=False)
    with pytest.raises(waveform.MeasureError, match="SIGNOFF_VTRIM"):
        powerup.lsb_mv()
    monkeypatch.setenv("SIGNOFF_VTRIM", "0.9")
    assert powerup.lsb_mv() == pytest.approx(1.31, abs=0.02)


# ----------------------------------------------------------------------------
# report, the scripts' shared entry
# ----------------------------------------------------------------------------

def test_report_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    thd_record(tmp_path / "thd.txt", 0.15, 0.002, 0.0)
    assert thd.main() == 0
    assert capsys.readouterr().out.startswith("thd_dbc = -53.979")


def test_report_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_report_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 1
    assert "missing" in capsys.readouterr().err
