# ============================================================================
# test_noise.py : output noise estimate on listings with known answers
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
import noise  # noqa: E402
import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIVE_LOG = (CASES / "noise_live.log").read_text()
DEAD_LOG = (CASES / "noise_dead_ota.log").read_text()
CAPS = leapfrog.read_caps()
CLOCK = leapfrog.read_spec()["clock_hz"]
FREQUENCY = np.logspace(0, 9, 181)


# ----------------------------------------------------------------------------
# Synthetic listings
# ----------------------------------------------------------------------------

def listing(sources, device_totals=()):
    """A .noise listing as ngspice prints it, its total the sum of the sources."""
    total = math.sqrt(sum(value ** 2 for _, value in sources))
    lines = ["inoise_total = 1.0e-03", f"onoise_total = {total:.10e}"]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in device_totals]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in sources]
    return "\n".join(lines) + "\n"


def loop_listing(loop, thermal=150e-6, flicker=50e-6, switch=60e-6):
    device = f"n.xota{loop}.xm1.nsg13_lv_pmos"
    sources = [
        (f"{device}_flicker", 0.0),
        (f"{device}_flicker", flicker),
        (f"{device}_idid", thermal * 0.8),
        (f"{device}_igig", thermal * 0.6),
        (f"r.xota{loop}.xcc.r1_thermal", 0.0),
        (f"n.xsc{loop}.xtop1.nsg13_lv_nmos_idid", switch),
        (f"n.xbias1.xmo1b.nsg13_lv_nmos_idid", 20e-6),
    ]
    # the compiled model's own device total, which is not the sum of its sources
    return listing(sources, [(device, 3 * thermal)])


def vcmi_listing(phase, divider=22e-6, buffer=90e-6):
    instance = f"xbias{phase}"
    return listing([
        (f"n.{instance}.xrtop.nr1_body thermal noise", divider),
        (f"n.{instance}.xrbot.nr1_body thermal noise", divider),
        (f"n.{instance}.xrtop.nr1_body 1/f noise", 0.0),
        (f"n.{instance}.xmina.nsg13_lv_pmos_idid", buffer),
    ])


def listings(**changes):
    texts = {f"noise_{loop}": loop_listing(loop, **changes.get(loop, {})) for loop in noise.LOOPS}
    texts.update({f"noise_vcmi{phase}": vcmi_listing(phase, **changes.get(f"vcmi{phase}", {})) for phase in "12"})
    return texts


def run(texts=None, log=LIVE_LOG, temperature=27.0, corner="typ", spectra=None):
    return noise.estimate(log, listings() if texts is None else texts, temperature, corner, spectra=spectra)


def lorentzian(rms, corner_hz, frequency=FREQUENCY):
    """One-sided density (V/sqrt(Hz)) of a first-order low-pass noise of the given rms."""
    return rms * np.sqrt(2 / (math.pi * corner_hz) / (1 + (frequency / corner_hz) ** 2))


def spectrum_text(density, frequency=FREQUENCY):
    return "".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ktc_part():
    assert run()["vn_ktc_uvrms"] == pytest.approx(91.4, abs=0.5)
    hot = run(temperature=125.0, corner="bcs")["vn_ktc_uvrms"]
    assert hot == pytest.approx(91.4 * math.sqrt(398.15 / 300.15 / 0.9), rel=0.01)


def test_parts_add_to_the_total():
    figures = run()
    parts = ("vn_ktc_uvrms", "vn_vcmi_uvrms", "vn_ota_thermal_uvrms", "vn_ota_flicker_uvrms")
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(sum(figures[name] ** 2 for name in parts)))


def test_output_sample_takes_ota3_holding_noise_once():
    low = run(listings(**{"3h": {"thermal": 100e-6}}))["vn_ota_thermal_uvrms"]
    high = run(listings(**{"3h": {"thermal": 200e-6}}))["vn_ota_thermal_uvrms"]
    assert high ** 2 - low ** 2 == pytest.approx(200.0 ** 2 - 100.0 ** 2, rel=1e-6)


def test_ota1_holding_noise_reaches_no_sample():
    base = run()
    louder = run(listings(**{"1h": {"thermal": 900e-6, "flicker": 300e-6}}))
    assert louder["vn_ota_thermal_uvrms"] == pytest.approx(base["vn_ota_thermal_uvrms"])
    assert louder["vn_ota_flicker_uvrms"] == pytest.approx(base["vn_ota_flicker_uvrms"])


def test_flicker_and_thermal_apart():
    base = run()
    louder = run(listings(**{"3h": {"flicker": 100e-6}}))
    assert louder["vn_ota_thermal_uvrms"] == pytest.approx(base["vn_ota_thermal_uvrms"])
    assert louder["vn_ota_flicker_uvrms"] ** 2 - base["vn_ota_flicker_uvrms"] ** 2 == pytest.approx(
        100.0 ** 2 - 50.0 ** 2, rel=1e-6)


def test_switches_and_bias_stay_out_of_the_ota_part():
    base = run()
    noisy = run(listings(**{loop: {"switch": 500e-6} for loop in noise.LOOPS}))
    assert noisy == pytest.approx(base)


def test_vcmi_scales_with_its_rms():
    base = run()["vn_vcmi_uvrms"]
    doubled = run(listings(vcmi1={"divider": 44e-6, "buffer": 180e-6},
                           vcmi2={"divider": 44e-6, "buffer": 180e-6}))["vn_vcmi_uvrms"]
    assert doubled == pytest.approx(2 * base)


def test_vcmi_step_leaves_the_output():
    a_matrix, b_matrix, read = noise.vcmi_matrices(CAPS, noise.TRIM_PF)
    state = np.linalg.solve(np.eye(5) - a_matrix, b_matrix @ np.array([1.0, 1.0]))
    assert read @ state + 1.0 == pytest.approx(0.0, abs=1e-12)


def test_vcmi_against_a_sample_by_sample_run():
    rng = np.random.default_rng(7)
    cycles = 40000
    a_matrix, b_matrix, read = noise.vcmi_matrices(CAPS, noise.TRIM_PF)
    samples = rng.standard_normal((cycles + 1, 2)) * [2e-5, 1e-5]
    state = np.zeros(5)
    out = np.zeros(cycles)
    for n in range(cycles):
        state = a_matrix @ state + b_matrix @ samples[n]
        out[n] = read @ state + samples[n + 1, 0]
    expected = noise.vcmi_noise_vrms(CAPS, 4e-10, 1e-10, noise.TRIM_PF)
    assert np.std(out[100:]) == pytest.approx(expected, rel=0.03)


def test_wideband_spectrum_matches_uncorrelated_samples():
    wide = lorentzian(1.0, 1e8)
    rms = math.sqrt(np.trapezoid(wide ** 2, FREQUENCY))
    expected = noise.vcmi_noise_vrms(CAPS, rms ** 2, rms ** 2, noise.TRIM_PF)
    assert noise.vcmi_spectrum_noise_vrms(CAPS, FREQUENCY, wide, wide, CLOCK, noise.TRIM_PF) == pytest.approx(
        expected, rel=0.02)


def test_slow_noise_mostly_leaves_the_output():
    # only the 1/f^2 skirt of a 10 Hz corner reaches the band
    slow = lorentzian(1.0, 10.0)
    uncorrelated = noise.vcmi_noise_vrms(CAPS, 1.0, 1.0, noise.TRIM_PF)
    assert noise.vcmi_spectrum_noise_vrms(CAPS, FREQUENCY, slow, slow, CLOCK, noise.TRIM_PF) < 0.05 * uncorrelated


def test_spectrum_against_a_sample_by_sample_run():
    # first-order noise, 20 us correlation time, sampled at both phase ends
    rng = np.random.default_rng(11)
    cycles = 40000
    period = 1 / CLOCK
    tau = 20e-6
    decay = math.exp(-period / 2 / tau)
    a_matrix, b_matrix, read = noise.vcmi_matrices(CAPS, noise.TRIM_PF)
    level = rng.standard_normal()
    samples = np.zeros((cycles + 1, 2))
    for n in range(cycles + 1):
        for phase in range(2):
            level = decay * level + math.sqrt(1 - decay ** 2) * rng.standard_normal()
            samples[n, phase] = level
    state = np.zeros(5)
    out = np.zeros(cycles)
    for n in range(cycles):
        state = a_matrix @ state + b_matrix @ samples[n]
        out[n] = read @ state + samples[n + 1, 0]
    density = lorentzian(1.0, 1 / (2 * math.pi * tau))
    expected = noise.vcmi_spectrum_noise_vrms(CAPS, FREQUENCY, density, density, CLOCK, noise.TRIM_PF)
    assert np.std(out[100:]) == pytest.approx(expected, rel=0.03)


def test_estimate_takes_the_spectra():
    rms = math.hypot(22e-6, 22e-6, 90e-6)
    slow = lorentzian(rms, 1e3)
    figures = run(spectra={phase: (FREQUENCY, slow) for phase in noise.PHASES})
    direct = noise.vcmi_spectrum_noise_vrms(CAPS, FREQUENCY, slow, slow, CLOCK, noise.TRIM_PF)
    assert figures["vn_vcmi_uvrms"] == pytest.approx(direct * 1e6)
    assert figures["vn_vcmi_uvrms"] < run()["vn_vcmi_uvrms"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_spectrum_off_its_listing_fails():
    rms = math.hypot(22e-6, 22e-6, 90e-6)
    spectra = {phase: (FREQUENCY, lorentzian(rms, 1e3)) for phase in noise.PHASES}
    spectra["vcmi2"] = (FREQUENCY, lorentzian(2 * rms, 1e3))
    with pytest.raises(waveform.MeasureError, match="spectrum of vcmi2"):
        run(spectra=spectra)


def test_missing_spectrum_fails():
    rms = math.hypot(22e-6, 22e-6, 90e-6)
    with pytest.raises(waveform.MeasureError, match="missing"):
        run(spectra={"vcmi1": (FREQUENCY, lorentzian(rms, 1e3))})


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("e+00", "x+00", 1),
    lambda text: "\n".join(text.splitlines()[:50]),
    lambda text: "\n".join(reversed(text.splitlines())),
])
def test_garbled_spectrum_fails(garble):
    with pytest.raises(waveform.MeasureError):
        noise.read_spectrum(garble(spectrum_text(lorentzian(1e-5, 1e3))), "spectrum_vcmi1.txt")


def test_dead_ota_withholds_the_estimate():
    with pytest.raises(waveform.MeasureError, match="off VCM"):
        run(log=DEAD_LOG)


def test_quiet_ota_withholds_the_estimate():
    with pytest.raises(waveform.MeasureError, match="live OTA"):
        run(listings(**{"2i": {"thermal": 20e-6, "flicker": 1e-6}}))


def test_silent_divider_withholds_the_estimate():
    with pytest.raises(waveform.MeasureError, match="rhigh"):
        run(listings(vcmi2={"divider": 0.0}))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("onoise_total = ", "onoise_total = abc"),
    lambda text: text.replace("onoise_total = ", "onoise_total = 2"),
    lambda text: text + "onoise_total = 1.0e-04\n",
    lambda text: "\n".join(line for line in text.splitlines() if "_idid" not in line),
])
def test_garbled_listing_fails(garble):
    texts = listings()
    texts["noise_2h"] = garble(texts["noise_2h"])
    with pytest.raises(waveform.MeasureError):
        run(texts)


def test_missing_listing_fails():
    texts = listings()
    del texts["noise_vcmi1"]
    with pytest.raises(waveform.MeasureError, match="missing"):
        run(texts)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("out2h_v", "out2x_v"),
    lambda text: text.replace("vcm_v = ", "vcm_v = x"),
    lambda text: text + "out1i_v = 6.0e-01\n",
])
def test_garbled_log_fails(garble):
    with pytest.raises(waveform.MeasureError):
        run(log=garble(LIVE_LOG))


def test_unknown_capacitor_corner_fails():
    with pytest.raises(waveform.MeasureError, match="unknown"):
        run(corner="nokit")


@pytest.mark.parametrize("unset", ["SIGNOFF_CAP", "SIGNOFF_TEMP"])
def test_unset_corner_variable_fails(unset, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LIVE_LOG)
    for name, text in listings().items():
        (tmp_path / f"{name}.txt").write_text(text)
    for phase in noise.PHASES:
        (tmp_path / f"spectrum_{phase}.txt").write_text(spectrum_text(lorentzian(math.hypot(22e-6, 22e-6, 90e-6), 1e3)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    capsys.readouterr()
    monkeypatch.delenv(unset)
    assert noise.main() == 1
    assert "vn_uvrms" not in capsys.readouterr().out


def test_missing_spectrum_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LIVE_LOG)
    for name, text in listings().items():
        (tmp_path / f"{name}.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "spectrum_vcmi1.txt is missing" in capsys.readouterr().err
