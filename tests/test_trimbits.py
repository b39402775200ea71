# ============================================================================
# test_trimbits.py : single trim bits on records with known answers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "design"))
import leapfrog  # noqa: E402
import trimbits  # noqa: E402
import waveform  # noqa: E402

UNIT = 1.935e-15          # one trim unit's charge at 0.9 V
SUM = -0.299              # summing node against VCM


def farads():
    return {name: value * 1e-12 for name, value in leapfrog.read_caps().items()}


def weight_of(code, up=(1, 2, 4, 8, 16), down=(1, 2, 4, 8, 16)):
    """Units that a single-bit or zero code switches, by the given bit weights."""
    if code == 0:
        return 0.0
    bit = int(math.log2(abs(code)))
    return (up if code > 0 else down)[bit]


def segment(caps, charge_of, pole_scale=1.0, codes=trimbits.CODES, base=0.4e-3, start=2e-3):
    """Held samples of the first integrator, whose pole is pole_scale times the capacitors'."""
    damped = caps["c1i"] + caps["c1d"]
    pole = pole_scale * caps["c1i"] / damped
    state = [start]
    for code in codes:
        state.append(pole * state[-1] + base + charge_of(code) / damped)
    state = np.array(state)
    ripple = 20e-6 * np.where(np.arange(state.size) % 2, 1.0, -1.0)
    return {"held_cap1": state - SUM, "held_sum1": SUM + ripple - ripple.mean()}, list(codes)


def binary(code, **weights):
    """Upward codes lower V1, so their charge is negative."""
    return -math.copysign(UNIT * weight_of(code, **weights), code) if code else 0.0


def test_charges_and_pole_recovered():
    caps = farads()
    values, pole = trimbits.charges([segment(caps, binary, pole_scale=0.98)], caps)
    assert pole == pytest.approx(0.98 * caps["c1i"] / (caps["c1i"] + caps["c1d"]), rel=1e-9)
    for bit in range(5):
        assert values[f"qup{bit}"] == pytest.approx(-UNIT * (1 << bit), rel=1e-6)
        assert values[f"qdown{bit}"] == pytest.approx(UNIT * (1 << bit), rel=1e-6)
    figures = trimbits.bit_figures(values)
    assert figures["lsb_up_fc"] == pytest.approx(1.935, rel=1e-6)
    assert figures["bit_err_up_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["bit_err_down_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["carry_err_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_runs_join_with_bases_of_their_own():
    caps = farads()
    first = segment(caps, binary, codes=trimbits.CODES[:6])
    second = segment(caps, binary, codes=(0,) + trimbits.CODES[6:], base=0.5e-3, start=-1e-3)
    values, _ = trimbits.charges([first, second], caps)
    assert values["qup0"] == pytest.approx(-UNIT, rel=1e-6)
    assert values["qdown4"] == pytest.approx(16 * UNIT, rel=1e-6)


def test_swapped_bits_fail():
    caps = farads()
    values, _ = trimbits.charges([segment(caps, lambda code: binary(code, up=(1, 2, 8, 4, 16),
                                                                     down=(1, 2, 8, 4, 16)))], caps)
    figures = trimbits.bit_figures(values)
    assert figures["bit_err_up_pct"] > 40 and figures["bit_err_down_pct"] > 40


@pytest.mark.parametrize("sign", [1, -1])
def test_dead_bit_is_caught_in_its_sign(sign):
    caps = farads()
    dead = (1, 2, 4, 0, 16)
    weights = {"up": dead} if sign > 0 else {"down": dead}
    values, _ = trimbits.charges([segment(caps, lambda code: binary(code, **weights))], caps)
    figures = trimbits.bit_figures(values)
    caught, other = ("bit_err_up_pct", "bit_err_down_pct")[::sign]
    assert figures[caught] == pytest.approx(100.0, abs=1e-3)
    assert figures[other] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("bad", [4, 0])
def test_worst_bit_in_either_place(bad):
    caps = farads()
    up = tuple(1.3 * (1 << bit) if bit == bad else 1 << bit for bit in range(5))
    values, _ = trimbits.charges([segment(caps, lambda code: binary(code, up=up))], caps)
    figures = trimbits.bit_figures(values)
    squares = sum(4 ** bit for bit in range(5))
    fitted = 1.935 * (squares + 0.3 * 4 ** bad) / squares
    assert figures["lsb_up_fc"] == pytest.approx(fitted, rel=1e-6)
    worst = max(abs(1.3 * 1.935 / fitted - 1), abs(1.935 / fitted - 1)) * 100
    assert figures["bit_err_up_pct"] == pytest.approx(worst, rel=1e-4)
    assert figures["bit_err_down_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_heavy_top_bit_fails_the_carry_alone(sign):
    caps = farads()
    heavy = (1, 2, 4, 8, 17.6)
    weights = {"up": heavy} if sign > 0 else {"down": heavy}
    values, _ = trimbits.charges([segment(caps, lambda code: binary(code, **weights))], caps)
    figures = trimbits.bit_figures(values)
    assert max(figures["bit_err_up_pct"], figures["bit_err_down_pct"]) < 10
    lsb = figures["lsb_up_fc" if sign > 0 else "lsb_down_fc"]
    step = (17.6 - 15) * 1.935 / lsb
    assert figures["carry_err_lsb"] == pytest.approx(step - 1, rel=1e-4)
    assert figures["carry_err_lsb"] > 0.5


def test_carry_of_a_light_bit():
    assert trimbits.carry_error([1.0, 2.0, 3.2, 8.0, 16.0], 1.0) == pytest.approx(0.8)
    assert trimbits.carry_error([1.0, 2.0, 4.0, 8.0, 16.0], 1.0) == pytest.approx(0.0)


def test_wrong_way_bits_fail():
    caps = farads()
    values, _ = trimbits.charges([segment(caps, lambda code: -binary(code))], caps)
    with pytest.raises(waveform.MeasureError, match="wrong way"):
        trimbits.bit_figures(values)


def test_integrator_off_its_pole_fails():
    caps = farads()
    with pytest.raises(waveform.MeasureError, match="pole"):
        trimbits.charges([segment(caps, binary, pole_scale=0.5)], caps)


def test_missing_code_fails():
    caps = farads()
    codes = tuple(code for code in trimbits.CODES if code != -4)
    with pytest.raises(waveform.MeasureError, match="code -4"):
        trimbits.charges([segment(caps, binary, codes=codes)], caps)


def test_takes_no_arguments():
    assert trimbits.main(["nokit"]) == 2


def test_needs_the_corner():
    assert trimbits.main([]) == 1
