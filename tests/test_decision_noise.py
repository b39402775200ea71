# ============================================================================
# test_decision_noise.py : reduced noise deck against the noise estimate
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "meas"))
import decision_noise  # noqa: E402
import noise  # noqa: E402
import waveform  # noqa: E402

LIVE_LOG = (ROOT / "tests" / "cases" / "noise_live.log").read_text()


# ----------------------------------------------------------------------------
# Synthetic sources
# ----------------------------------------------------------------------------

def listing(sources, device_totals=()):
    total = math.sqrt(sum(value ** 2 for _, value in sources))
    lines = ["inoise_total = 1.0e-03", f"onoise_total = {total:.10e}"]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in device_totals]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in sources]
    return "\n".join(lines) + "\n"


def loop_sources(loop):
    """OTA, switch and bias sources of one loop, sized by the loop's place in the list."""
    scale = 1 + noise.LOOPS.index(loop) / 10
    device = f"n.xota{loop}.xm1.nsg13_lv_pmos"
    return [
        (f"{device}_flicker", 0.0),
        (f"{device}_flicker", 50e-6 * scale),
        (f"{device}_idid", 120e-6 * scale),
        (f"{device}_igig", 90e-6 * scale),
        (f"r.xota{loop}.xcc.r1_thermal", 10e-6),
        (f"n.xsc{loop}.xtop1.nsg13_lv_nmos_idid", 60e-6),
        (f"n.xbias{1 if loop[1] == 'i' else 2}.xmo{loop}.nsg13_lv_nmos_idid", 20e-6),
    ]


def vcmi_sources(phase):
    instance = f"xbias{phase}"
    return [
        (f"n.{instance}.xrtop.nr1_body thermal noise", 22e-6),
        (f"n.{instance}.xrbot.nr1_body thermal noise", 22e-6),
        (f"n.{instance}.xmina.nsg13_lv_pmos_idid", 80e-6 + 10e-6 * phase),
    ]


def device_totals(sources):
    return [("n.xota1i.xm1.nsg13_lv_pmos", 1e-3)] if any("xota1i" in name for name, _ in sources) else []


def reduced_folder(folder):
    """The two listings of fit_noise.sp with the same sources as the testbench's eight."""
    loops = [source for loop in noise.LOOPS for source in loop_sources(loop)]
    vcmi = vcmi_sources(1) + vcmi_sources(2) + [("r.xtp21.xu1.rs_thermal", 1e-6),
                                                  ("n.xota2h.xm1.nsg13_lv_pmos_idid", 0.2e-6)]
    (folder / "noise_loops.txt").write_text(listing(loops, device_totals(loops)))
    (folder / "noise_vcmi.txt").write_text(listing(vcmi))
    return folder


def bench_listings():
    texts = {f"noise_{loop}": listing(loop_sources(loop), device_totals(loop_sources(loop)))
             for loop in noise.LOOPS}
    texts["noise_vcmi1"] = listing(vcmi_sources(1) + [("n.xota2h.xm1.nsg13_lv_pmos_idid", 0.2e-6)])
    texts["noise_vcmi2"] = listing(vcmi_sources(2) + [("r.xtp21.xu1.rs_thermal", 1e-6)])
    return texts


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature, corner", [(27.0, "typ"), (-40.0, "wcs"), (125.0, "bcs")])
def test_reduced_runs_give_the_testbench_estimate(tmp_path, temperature, corner):
    reduced = decision_noise.estimate(LIVE_LOG, reduced_folder(tmp_path), temperature, corner)
    bench = noise.estimate(LIVE_LOG, bench_listings(), temperature, corner)
    assert reduced == pytest.approx(bench, rel=1e-6)


def test_device_totals_stay_out(tmp_path):
    base = decision_noise.estimate(LIVE_LOG, reduced_folder(tmp_path), 27.0, "typ")
    loops = [source for loop in noise.LOOPS for source in loop_sources(loop)]
    (tmp_path / "noise_loops.txt").write_text(listing(loops))
    assert decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ") == pytest.approx(base)


def test_bias_sources_stay_out_of_the_ota_part(tmp_path):
    base = decision_noise.estimate(LIVE_LOG, reduced_folder(tmp_path), 27.0, "typ")
    loops = [source for loop in noise.LOOPS for source in loop_sources(loop)]
    loops.append(("n.xbias1.xmo9.nsg13_lv_nmos_idid", 500e-6))
    (tmp_path / "noise_loops.txt").write_text(listing(loops))
    assert decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ") == pytest.approx(base)


# ----------------------------------------------------------------------------
# What cannot be estimated
# ----------------------------------------------------------------------------

def test_missing_listing_fails(tmp_path):
    reduced_folder(tmp_path)
    (tmp_path / "noise_vcmi.txt").unlink()
    with pytest.raises(waveform.MeasureError, match="noise_vcmi.txt is missing"):
        decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ")


def test_dead_ota_fails(tmp_path):
    reduced_folder(tmp_path)
    loops = [(name, value) for loop in noise.LOOPS for name, value in loop_sources(loop)
             if loop != "3i" or "xota" not in name]
    (tmp_path / "noise_loops.txt").write_text(listing(loops))
    with pytest.raises(waveform.MeasureError, match="loop 3i"):
        decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ")


def test_silent_divider_fails(tmp_path):
    reduced_folder(tmp_path)
    vcmi = [(name, 0.0 if "xbias2.xr" in name else value) for name, value in vcmi_sources(1) + vcmi_sources(2)]
    (tmp_path / "noise_vcmi.txt").write_text(listing(vcmi))
    with pytest.raises(waveform.MeasureError, match="divider of xbias2"):
        decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ")


def test_output_off_vcm_fails(tmp_path):
    log = LIVE_LOG.replace("out2h_v = 6.0048556054e-01", "out2h_v = 1.1e+00")
    with pytest.raises(waveform.MeasureError, match="loop 2h"):
        decision_noise.estimate(log, reduced_folder(tmp_path), 27.0, "typ")


def test_garbled_value_fails(tmp_path):
    reduced_folder(tmp_path)
    text = (tmp_path / "noise_loops.txt").read_text()
    (tmp_path / "noise_loops.txt").write_text(text.replace("n.xsc2i.xtop1.nsg13_lv_nmos_idid = 6",
                                                           "n.xsc2i.xtop1.nsg13_lv_nmos_idid = x6"))
    with pytest.raises(waveform.MeasureError, match="noise_loops"):
        decision_noise.estimate(LIVE_LOG, tmp_path, 27.0, "typ")


def test_start_points_cover_both_bias_copies():
    lines = decision_noise.start_points()
    assert lines and all(".nodeset" in line for line in lines)
    assert sum("xbias1." in line for line in lines) == sum("xbias2." in line for line in lines) > 0
    assert not any("v(xbias." in line for line in lines)
