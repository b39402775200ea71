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

def tones_record(path, gains, periods=120, amplitude=0.08):
    time, clock = clock_record(periods)
    at = sampling_instants(periods)
    src = 0.6 + sum(amplitude * np.sin(2 * math.pi * f * time) for f in (1e3, 5e3, 30e3))
    out = 0.6 + sum(gain * amplitude * np.sin(2 * math.pi * f * (at - 3e-6))
                    for f, gain in zip((1e3, 5e3, 30e3), gains))
    return write(path, time, [held(time, out), clock, src])


def test_tones_known_gains(tmp_path):
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(), 1e5)
    figures = tones.measure(tones_record(tmp_path / "t.txt", (0.99, 0.97, 0.14)))
    assert figures["g5k_err_db"] == pytest.approx(20 * math.log10(0.97 / 0.99) - design_g5k, abs=1e-6)
    assert figures["att30k_db"] == pytest.approx(-20 * math.log10(0.14), abs=1e-4)


def test_tones_swapped_gains_change_sign(tmp_path):
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(), 1e5)
    figures = tones.measure(tones_record(tmp_path / "t.txt", (0.97, 0.99, 0.14)))
    assert figures["g5k_err_db"] == pytest.approx(20 * math.log10(0.99 / 0.97) - design_g5k, abs=1e-6)


def test_tones_dead_filter_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="gain at 1 kHz"):
        tones.measure(tones_record(tmp_path / "t.txt", (0.0, 0.0, 0.0)))


def test_tones_low_passband_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="gain at 1 kHz"):
        tones.measure(tones_record(tmp_path / "t.txt", (0.85, 0.84, 0.1)))


def test_tones_short_record_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="periods recorded"):
        tones.measure(tones_record(tmp_path / "t.txt", (1, 1, 0.1), periods=60))


# ----------------------------------------------------------------------------
# thd
# ----------------------------------------------------------------------------

def thd_record(path, amplitude, second, third, periods=70):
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

SCHEDULE = [(0, 40), (1, 14), (2, 14), (4, 16), (8, 18), (16, 20), (31, 22),
            (-1, 24), (-2, 14), (-4, 16), (-8, 18), (-16, 20), (-31, 22)]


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
    assert (figures["lsb_up_mv"], figures["lsb_down_mv"]) == pytest.approx((1.14, 1.14), abs=1e-6)
    assert (figures["bit_err_up_pct"], figures["bit_err_down_pct"]) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_trim_range_unequal_both_ways(tmp_path):
    up = trim.measure(trim_record(tmp_path / "a.txt", lambda c: c * (1.2e-3 if c > 0 else 1.0e-3)))
    down = trim.measure(trim_record(tmp_path / "b.txt", lambda c: c * (1.0e-3 if c > 0 else 1.2e-3)))
    assert (up["up_mv"], up["down_mv"]) == pytest.approx((37.2, 31.0), abs=1e-6)
    assert (down["up_mv"], down["down_mv"]) == pytest.approx((31.0, 37.2), abs=1e-6)
    assert (up["lsb_up_mv"], up["lsb_down_mv"]) == pytest.approx((1.2, 1.0), abs=1e-6)


def swapped(code):
    """B3 and B2 controls exchanged: 8 and 4 units trade places."""
    magnitude = abs(code)
    b3, b2 = (magnitude >> 3) & 1, (magnitude >> 2) & 1
    magnitude = magnitude & ~0b1100 | b3 << 2 | b2 << 3
    return math.copysign(magnitude, code) * 1.14e-3 if code else 0.0


def test_trim_swapped_bits_pass_the_range_but_not_the_bits(tmp_path):
    figures = trim.measure(trim_record(tmp_path / "r.txt", swapped))
    assert figures["up_mv"] == pytest.approx(31 * 1.14)
    assert figures["down_mv"] == pytest.approx(31 * 1.14)
    assert figures["bit_err_up_pct"] > 40 and figures["bit_err_down_pct"] > 40


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_dead_bit_is_caught_in_its_sign(tmp_path, sign):
    def dead_b3(code):
        dead = abs(code) & ~0b1000 if (code > 0) == (sign > 0) else abs(code)
        return math.copysign(dead, code) * 1.14e-3 if code else 0.0
    figures = trim.measure(trim_record(tmp_path / "b.txt", dead_b3))
    caught, other = ("bit_err_up_pct", "bit_err_down_pct")[::sign]
    assert figures[caught] == pytest.approx(100.0, abs=1e-6)
    assert figures[other] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bad", [4, 1])
def test_trim_worst_bit_in_either_place(tmp_path, bad):
    def shift(code):
        return code * 1.14e-3 * (1.3 if code == bad else 1.0)
    figures = trim.measure(trim_record(tmp_path / "b.txt", shift))
    weights = [16, 8, 4, 2, 1]
    fitted = 1.14 * (sum(w * w for w in weights) + 0.3 * bad * bad) / sum(w * w for w in weights)
    assert figures["lsb_up_mv"] == pytest.approx(fitted, rel=1e-6)
    assert figures["bit_err_up_pct"] == pytest.approx((1.3 * 1.14 / fitted - 1) * 100, rel=1e-4)


def test_trim_wrong_way_bits_fail(tmp_path):
    with pytest.raises(waveform.MeasureError, match="wrong way"):
        trim.measure(trim_record(tmp_path / "b.txt", lambda code: -code * 1.14e-3))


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


def powerup_record(path, untrimmed, residual, code, release_period=3, done_period=90, periods=110, trial=0.0182):
    """Reset released in one period, one strobe before the first decision, a trial
    step of the output for ten periods after it, done later."""
    time, clock = clock_record(periods, points=40)
    start = TCLK + release_period * PERIOD + 1e-6
    rstn = np.where(time > start, VDD, 0.0)
    first = TCLK + (release_period + 33) * PERIOD + PERIOD / 2 + 1e-9
    strobe = np.where((time > first) & (time < first + PERIOD / 2), VDD, 0.0)
    finish = TCLK + done_period * PERIOD + 3e-9
    done = np.where(time > finish, VDD, 0.0)
    vcm = np.full(time.size, 0.6)
    vout = np.where(time < finish, 0.6 + untrimmed, 0.6 + residual)
    vout = vout + np.where((time > first + PERIOD) & (time < first + 11 * PERIOD), trial, 0.0)
    pins = []
    for bit in (5, 4, 3, 2, 1, 0):
        pins.append(np.where(time > finish, VDD * ((1 if code < 0 else 0) if bit == 5 else (abs(code) >> bit) & 1), 0.0))
    return write(path, time, [vout, clock, vcm, rstn, done, strobe] + pins)


def test_powerup_known(tmp_path):
    figures = powerup.measure(powerup_record(tmp_path / "p.txt", 0.0123, -0.0007, -11))
    assert figures["untrimmed_mv"] == pytest.approx(12.3, abs=1e-6)
    assert figures["residual_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["code"] == -11
    assert figures["cal_cycles"] == 90 - 3


def test_powerup_positive_code(tmp_path):
    figures = powerup.measure(powerup_record(tmp_path / "p.txt", -0.0201, 0.0004, 18))
    assert figures["untrimmed_mv"] == pytest.approx(-20.1, abs=1e-6)
    assert figures["residual_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["code"] == 18


def test_powerup_dead_filter_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="moved 0.00 mV during calibration"):
        powerup.measure(powerup_record(tmp_path / "p.txt", 0.0, 0.0, 0, trial=0.0))


def test_powerup_small_trial_is_withheld(tmp_path):
    with pytest.raises(waveform.MeasureError, match="during calibration"):
        powerup.measure(powerup_record(tmp_path / "p.txt", 0.001, 0.0, 1, trial=0.008))


def test_powerup_without_done_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="done swings only"):
        powerup.measure(powerup_record(tmp_path / "p.txt", 0.01, 0.0, 3, done_period=200))


def test_powerup_short_tail_fails(tmp_path):
    with pytest.raises(waveform.MeasureError, match="after done"):
        powerup.measure(powerup_record(tmp_path / "p.txt", 0.01, 0.0, 3, done_period=100))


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
