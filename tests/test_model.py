# ============================================================================
# test_model.py : real-number model, its runners and parameter reader
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design"))
import calibrate  # noqa: E402
import icarus  # noqa: E402
import leapfrog  # noqa: E402
import logic  # noqa: E402
import params  # noqa: E402
import response  # noqa: E402

CASES = ROOT / "tests" / "cases"
CLOCK_HZ = 1e5


@pytest.fixture(scope="module")
def caps():
    return leapfrog.read_caps()


@pytest.fixture(scope="module")
def ideal():
    return params.ideal()


def parameter_file(folder, values, name="params.txt"):
    path = Path(folder) / name
    params.write(path, values)
    return path


def lsb_v(values, caps):
    """Output step of trim bit 0 upward, through the DC gain of vos1."""
    charge = (values["c1in"] + values["c12"] + values["c1d"])
    return values["qup0"] / charge * leapfrog.offset_gains(caps)[0]


# ----------------------------------------------------------------------------
# Tone fit and output parsing
# ----------------------------------------------------------------------------

def test_fit_finds_level_amplitude_and_phase():
    n = np.arange(80)
    samples = 0.1 + 0.3 * np.cos(2 * math.pi * 0.05 * n + 0.7)
    level, tone = response.fit(samples, 0.05)
    assert level == pytest.approx(0.1, abs=1e-12)
    assert tone == pytest.approx(0.3 * np.exp(0.7j), abs=1e-12)
    _, inverted = response.fit(-samples, 0.05)
    assert inverted == pytest.approx(-tone, abs=1e-12)


@pytest.mark.parametrize("samples, cycles", [
    (np.ones(80), 0.0),
    (np.ones(80), 0.5),
    (np.ones(10), 0.001),
    (np.array([1.0, np.nan, 2.0, 3.0]), 0.1),
])
def test_fit_refuses_what_it_cannot_tell(samples, cycles):
    with pytest.raises(icarus.RunError):
        response.fit(samples, cycles)


@pytest.mark.parametrize("output", [
    "sample 0 0.1 0.2\n",
    "sample 0 0.1 0.2\nsample 2 0.1 0.2\n",
    "sample 0 0.1 0.2\nsample 1 0.1 x\n",
    "sample 0 0.1 0.2\nsample 1 0.1\n",
])
def test_garbled_samples_are_refused(output):
    with pytest.raises(icarus.RunError):
        response.read_samples(output, 2)


@pytest.mark.parametrize("output", ["", "code = 3\ncode = 4\n", "code = nan\n", "code = three\n"])
def test_figure_must_be_printed_once_as_a_number(output):
    with pytest.raises(icarus.RunError):
        icarus.figure(output, "code", float)


def test_runs_stay_out_of_the_source_tree():
    with pytest.raises(icarus.RunError, match="source tree"):
        icarus.run_folder(ROOT / "model" / "run")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_reader_takes_back_what_was_written(tmp_path, ideal):
    assert params.read(parameter_file(tmp_path, ideal)) == pytest.approx(ideal, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("params_missing.txt", "missing left2"),
    ("params_repeated.txt", "c12 is given twice"),
    ("params_bad_number.txt", "gain2 has no number"),
    ("params_garbled.txt", "expected 'name value'"),
    ("params_unknown.txt", "unknown parameter vcmp1"),
    ("params_no_noise.txt", "missing vnoise"),
    ("params_noise_garbled.txt", "vnoise has no number"),
])
def test_reader_refuses_a_bad_file(case, message):
    with pytest.raises(params.ParamError, match=message):
        params.read(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("no_such_file.txt", "cannot open the parameter file"),
    ("params_garbled.txt", "expected 'name value'"),
    ("params_missing.txt", "missing left2"),
    ("params_repeated.txt", "c12 is given twice"),
    ("params_bad_number.txt", "gain2 has no finite number"),
    ("params_unknown.txt", "unknown parameter vcmp1"),
    ("params_no_noise.txt", "missing vnoise"),
    ("params_noise_garbled.txt", "vnoise has no finite number"),
    ("params_noise_negative.txt", "vnoise, the decision noise, is below zero"),
])
def test_model_stops_on_a_bad_file(tmp_path, case, message):
    with pytest.raises(icarus.RunError, match=message):
        response.run(CASES / case, tmp_path, [1e3])


# ----------------------------------------------------------------------------
# Model against the design equations
# ----------------------------------------------------------------------------

def test_ideal_model_has_the_built_response(tmp_path, caps, ideal):
    tones = (1e3, 5e3, 30e3)
    results = response.run(parameter_file(tmp_path, ideal), tmp_path, tones)
    expected = leapfrog.built_response(caps, tones, CLOCK_HZ)[2]
    for row, design in zip(results, expected):
        assert 20 * math.log10(abs(row["gain"]) / abs(design)) == pytest.approx(0, abs=0.01)
        assert math.degrees(np.angle(row["gain"] / design)) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("integrator, offset", [(1, 2e-3), (2, -3e-3), (3, 3e-3)])
def test_offset_reaches_the_output_by_its_dc_gain(tmp_path, caps, ideal, integrator, offset):
    values = dict(ideal, **{f"vos{integrator}": offset})
    [row] = response.run(parameter_file(tmp_path, values), tmp_path, [1e3])
    expected = leapfrog.offset_gains(caps)[integrator - 1] * offset
    assert row["level_v"] == pytest.approx(expected, rel=0.01)


def test_finite_gains_set_the_dc_level(tmp_path, ideal):
    values = dict(ideal, gain1=200.0, gain2=100.0, gain3=300.0, left1=0.05, left2=0.05, left3=0.05,
                  vos1=2e-3, vos2=-1e-3, vos3=1.5e-3)
    [row] = response.run(parameter_file(tmp_path, values), tmp_path, [1e3])
    c = values
    s1, s2, s3 = c["c1in"] + c["c12"] + c["c1d"], c["c21"] + c["c23"], c["c32"] + c["c3d"]
    # DC charge balances, each summing node at vos - v/gain
    matrix = np.array([[-s1 / c["gain1"] - c["c1d"], -c["c12"], 0.0],
                       [c["c21"], -s2 / c["gain2"], c["c23"]],
                       [0.0, -c["c32"], -s3 / c["gain3"] - c["c3d"]]])
    level = np.linalg.solve(matrix, [-s1 * c["vos1"], -s2 * c["vos2"], -s3 * c["vos3"]])[2]
    assert row["level_v"] == pytest.approx(level, rel=1e-6)
    assert abs(level - leapfrog.offset_gains(leapfrog.read_caps()) @ [2e-3, -1e-3, 1.5e-3]) > 1e-5


# ----------------------------------------------------------------------------
# Calibration and logic benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_lsb, code", [(10.4, -10), (-20.3, 20)])
def test_calibration_reaches_the_code_that_nulls_the_offset(tmp_path, caps, ideal, offset_lsb, code):
    lsb = lsb_v(ideal, caps)
    values = dict(ideal, vos1=offset_lsb * lsb / leapfrog.offset_gains(caps)[0])
    figures = calibrate.run(parameter_file(tmp_path, values), tmp_path)
    residual_lsb = offset_lsb + code
    assert figures["code"] == code
    assert figures["residual_signed_mv"] == pytest.approx(residual_lsb * lsb * 1e3, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(abs(residual_lsb) * lsb * 1e3, abs=0.01)
    assert figures["cal_cycles"] == 89


# ----------------------------------------------------------------------------
# Decision noise
# ----------------------------------------------------------------------------

SEEDS = range(1, 61)


def final_codes(folder, values, seeds=SEEDS):
    """Final code of a calibration for each noise seed, one compile for them all."""
    image = icarus.compile_bench("calibrate_tb", [icarus.MODEL, icarus.CALSAR, calibrate.BENCH], folder)
    path = parameter_file(folder, values)
    codes = []
    for seed in seeds:
        output = icarus.run_bench(image, {"params": path, "seed": seed}, folder, "calibrate.log")
        codes.append(icarus.figure(output, "code", int))
        calibrate.check_decisions(output, codes[-1])
    return np.array(codes)


def nulling_offset(values, caps, offset_lsb):
    return dict(values, vos1=offset_lsb * lsb_v(values, caps) / leapfrog.offset_gains(caps)[0])


def test_noiseless_decisions_give_one_code(tmp_path, caps, ideal):
    codes = final_codes(tmp_path, nulling_offset(ideal, caps, 10.4))
    assert set(codes) == {-10}


def test_noise_of_one_lsb_spreads_the_code_about_the_nulling_one(tmp_path, caps, ideal):
    values = nulling_offset(ideal, caps, 10.4)
    codes = final_codes(tmp_path, dict(values, vnoise=lsb_v(ideal, caps)))
    assert len(set(codes)) >= 3
    assert np.all(np.abs(codes + 10) <= 3)
    assert np.mean(codes) == pytest.approx(-10, abs=0.5)
    assert 0.5 <= np.std(codes) <= 1.5

    # a tenth of the noise leaves the nulling code nearly everywhere
    quiet = final_codes(tmp_path, dict(values, vnoise=0.1 * lsb_v(ideal, caps)))
    assert np.mean(quiet == -10) >= 0.9
    assert np.std(quiet) < np.std(codes) / 2


def test_a_seed_repeats_its_codes(tmp_path, caps, ideal):
    values = dict(nulling_offset(ideal, caps, 10.4), vnoise=lsb_v(ideal, caps))
    first = final_codes(tmp_path, values, range(1, 11))
    assert np.array_equal(first, final_codes(tmp_path, values, range(1, 11)))
    assert not np.array_equal(first, final_codes(tmp_path, values, range(11, 21)))


def test_noise_without_a_seed_is_refused(tmp_path, ideal):
    path = parameter_file(tmp_path, dict(ideal, vnoise=1e-3))
    with pytest.raises(icarus.RunError, match=r"give the noise seed as \+seed=N"):
        calibrate.run(path, tmp_path)


def test_tones_need_no_seed(tmp_path, ideal):
    [row] = response.run(parameter_file(tmp_path, dict(ideal, vnoise=1e-3)), tmp_path, [1e3])
    assert row["level_v"] == pytest.approx(0.0, abs=1e-9)


def test_noise_seed_follows_the_corner_and_the_sample():
    assert calibrate.noise_seed("tt", "3") == calibrate.noise_seed("tt", "3")
    assert len({calibrate.noise_seed(corner, sample) for corner in ("tt", "slow", "fast")
                for sample in ("", "1", "2")}) == 9


def test_logic_bench_and_reset_test_pass(tmp_path):
    _, _, figures = logic.run(tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_reset_test_counts_a_register_left_unreset(tmp_path):
    source = (ROOT / "rtl" / "calsar.sv").read_text()
    line = "            sign      <= 1'b0;\n"
    assert source.count(line) == 1
    broken = tmp_path / "calsar.sv"
    broken.write_text(source.replace(line, ""))
    _, _, figures = logic.run(tmp_path, calsar=broken)
    assert figures["unknown_outputs"] > 0


# ----------------------------------------------------------------------------
# decisions of the calibration runner
# ----------------------------------------------------------------------------

def decisions(pairs, noise=None):
    noise = noise or [0.0] * len(pairs)
    return "\n".join(f"decision cmp={answer} vout_mv={level:.6f} noise_mv={sample:.6f}"
                     for (answer, level), sample in zip(pairs, noise)) + "\n"


# An offset of -5.5 mV and a 1.1 mV LSB: sign 0 (upward), B4 and B3 over,
# B2 kept, B1 over, B0 kept: code +5
TRAJECTORY = [(0, -5.5), (1, 12.1), (1, 3.3), (0, -1.1), (1, 1.1), (0, -0.05)]


def test_decisions_lead_to_the_code():
    assert calibrate.check_decisions(decisions(TRAJECTORY), 5) == [False, True, True, False, True, False]


def test_stuck_code_is_refused():
    with pytest.raises(icarus.RunError, match="not 5"):
        calibrate.check_decisions(decisions(TRAJECTORY), 0)


def test_idle_calibration_is_refused():
    with pytest.raises(icarus.RunError, match="0 decisions"):
        calibrate.check_decisions("residual_mv = 0.3\n", 0)


def test_answer_against_vout_is_refused():
    wrong = [(1, -5.5)] + TRAJECTORY[1:]
    with pytest.raises(icarus.RunError, match="decision 1"):
        calibrate.check_decisions(decisions(wrong), -10)


def test_answer_is_judged_against_the_threshold():
    # a comparator offset of -15 mV makes every answer high near VCM
    high = [(1, -5.5), (1, -10.0), (1, -7.0), (1, -6.0), (1, -5.8), (1, -5.6)]
    assert calibrate.check_decisions(decisions(high), -31, threshold_mv=-15.0) == [True] * 6


def test_answer_that_the_noise_explains_is_taken():
    # VOUT 2.5 mV high and a noise sample 3 mV low: the comparator saw -0.5 mV
    noisy = [(0, 2.5)] + TRAJECTORY[1:]
    with pytest.raises(icarus.RunError, match="decision 1"):
        calibrate.check_decisions(decisions(noisy), 5)
    assert calibrate.check_decisions(decisions(noisy, [-3.0] + [0.0] * 5), 5)[0] is False


def test_answer_against_vout_and_noise_is_refused():
    # VOUT 1 mV low alone is too close to judge; with 4 mV of noise it is clear
    wrong = [(0, -1.0)] + TRAJECTORY[1:]
    assert calibrate.check_decisions(decisions(wrong), 5)[0] is False
    with pytest.raises(icarus.RunError, match="decision 1 .* noise"):
        calibrate.check_decisions(decisions(wrong, [4.0] + [0.0] * 5), 5)
