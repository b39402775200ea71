# ============================================================================
# test_design.py : exact LDI leapfrog design against the thesis
# ============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import leapfrog  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def result():
    return leapfrog.design(leapfrog.read_spec())


def exact_capacitors(result):
    """Capacitances with the exact scaled ratios, before unit rounding."""
    caps = {}
    for name in leapfrog.INTEGRATORS:
        ratios = result.ratios[name]
        integrating = result.integrators[name].smallest_pf / min(ratios.values())
        for branch, role in leapfrog.BRANCHES[name]:
            caps[branch] = integrating * ratios[role]
    return caps


# ----------------------------------------------------------------------------
# Example 3.1 of the thesis
# ----------------------------------------------------------------------------
# The thesis rounded Omega_c to 67748 rad/s, its element values to five
# figures and its poles to five decimals before the next step, so its
# coefficients carry errors of up to 2 parts in 10^5.

def test_poles(result):
    poles = sorted(result.z_poles, key=lambda p: (round(p.real, 3), p.imag))
    real = [p for p in poles if abs(p.imag) < 1e-12]
    pair = [p for p in poles if p.imag > 0]
    assert len(real) == 1 and len(pair) == 1
    assert real[0].real == pytest.approx(0.52440, abs=1e-5)
    assert pair[0].real == pytest.approx(0.47354, abs=1e-5)
    assert pair[0].imag == pytest.approx(0.51544, abs=1e-5)


def test_coefficients(result):
    for value, printed in zip(result.f, (3.89237, -5.72753, 3.84007)):
        assert value == pytest.approx(printed, rel=2e-5)


def test_gain_constants(result):
    assert [round(x, 4) for x in result.a] == [0.5912, 0.5877, 1.4462]


def test_nominal_constants(result):
    for value, printed in zip(result.nominal, (0.47284, 0.42510, 0.47284)):
        assert value == pytest.approx(printed, rel=1e-4)


def test_gain_constants_solve_the_coefficients(result):
    assert leapfrog.denominator(result.a) == pytest.approx(result.f, abs=1e-10)


def test_both_symmetric_roots_found(result):
    roots = leapfrog.gain_constants(result.f, result.nominal)
    assert len(roots) == 2
    assert roots[0][0] == pytest.approx(roots[1][2]) and roots[0][2] == pytest.approx(roots[1][0])


# ----------------------------------------------------------------------------
# Node responses against Mason's formula, thesis equations 4.1 to 4.3
# ----------------------------------------------------------------------------

def mason(a, z):
    a1, a2, a3 = a
    d = (z ** 3 * (a1 + 1) * (a3 + 1) + z ** 2 * ((a1 + a3) * (a2 - 2) + a1 * a3 * (2 * a2 - 1) - 3)
         + z * ((a1 + a3) * (1 - a2) + 3) - 1)
    v1 = -a1 * np.sqrt(z) * (z ** 2 * (1 + a3) + z * (a2 * a3 - a3 - 2) + 1) / d
    i2 = a1 * a2 * z * (z * (1 + a3) - 1) / d
    v3 = a1 * a2 * a3 * z ** 1.5 / d
    return np.array([v1, i2, v3])


@pytest.mark.parametrize("a", [(0.5912, 0.5877, 1.4462), (0.3, 0.9, 2.1)])
def test_node_responses_match_mason(a):
    z = np.exp(1j * np.linspace(0.01, math.pi - 0.01, 97))
    assert leapfrog.node_responses(a, z) == pytest.approx(mason(a, z), rel=1e-9, abs=1e-12)


def test_node_peaks(result):
    assert [round(x, 4) for x in result.m] == [0.5874, 0.6154, 0.5000]


def test_scaled_ratios(result):
    expected = {"integ1": {"vin": 1.0064, "damp": 0.5912, "v2": 0.6193},
                "integ2": {"v1": 0.5610, "v3": 0.4775},
                "integ3": {"v2": 1.7799, "damp": 1.4462}}
    for name, roles in expected.items():
        for role, value in roles.items():
            assert result.ratios[name][role] == pytest.approx(value, abs=1e-4)


# ----------------------------------------------------------------------------
# The branches as built, simulated phase by phase
# ----------------------------------------------------------------------------

def charge_model(caps, vin, vos=(0.0, 0.0, 0.0)):
    """Charge on each summing-node island, phase by phase, from the built branches.

    Voltages are deviations from VCM on bottom plates and outputs, and from VCMI
    on top plates and summing nodes. A summing node sits at its OTA's offset.
    A branch's top plate carries its charge from VCMI onto the summing node.
    """
    c = caps
    v1 = v2 = v3 = 0.0
    out = np.zeros((3, len(vin)))
    for n, sample in enumerate(vin):
        # phase 1: integrator 2's branches leave VCMI charged to V1 and V3 and
        # join its summing node, while their bottoms go to VCM
        island = c["c2i"] * (vos[1] - v2) + c["c21"] * (0 - v1) + c["c23"] * (0 - v3)
        v2 = vos[1] - (island - (c["c21"] + c["c23"]) * vos[1]) / c["c2i"]

        # phase 2: the branches of integrators 1 and 3 leave VCMI and VCM empty
        # and take VIN, the new V2 and their own output
        island = c["c1i"] * (vos[0] - v1)
        v1 = vos[0] - (island - c["c1in"] * (vos[0] - sample) - c["c12"] * (vos[0] - v2)) / (c["c1d"] + c["c1i"])
        island = c["c3i"] * (vos[2] - v3)
        v3 = vos[2] - (island - c["c32"] * (vos[2] - v2)) / (c["c3d"] + c["c3i"])
        out[:, n] = (v1, v2, v3)
    return out


def test_charge_model_matches_script(result):
    caps = exact_capacitors(result)
    rng = np.random.default_rng(7)
    vin = rng.normal(size=64)
    vos = (0.3, -0.2, 0.1)
    assert charge_model(caps, vin, vos) == pytest.approx(leapfrog.simulate(caps, vin, vos), abs=1e-12)


def test_built_branches_give_the_ldi_poles(result):
    caps = exact_capacitors(result)
    impulse = np.zeros(80)
    impulse[0] = 1.0
    response = charge_model(caps, impulse)[2]
    # third-order linear prediction of the impulse response
    rows = np.array([response[k:k + 3][::-1] for k in range(1, 60)])
    coefficients, *_ = np.linalg.lstsq(rows, response[4:63], rcond=None)
    poles = np.roots(np.concatenate(([1.0], -coefficients)))
    expected = result.z_poles
    for pole in expected:
        assert min(abs(poles - pole)) < 1e-6


def test_built_branches_unity_dc_gain(result):
    caps = exact_capacitors(result)
    out = charge_model(caps, np.ones(200))
    assert out[2, -1] == pytest.approx(1.0, abs=1e-9)


def test_built_branches_unity_node_peaks(result):
    caps = exact_capacitors(result)
    impulse = np.zeros(256)
    impulse[0] = 1.0
    nodes = charge_model(caps, impulse)
    spectrum = np.abs(np.fft.rfft(nodes, n=1 << 16, axis=1))
    assert spectrum.max(axis=1) == pytest.approx([1.0, 1.0, 1.0], abs=2e-4)


def test_offset_gains(result):
    gains = leapfrog.offset_gains(leapfrog.built_capacitors(result.integrators))
    assert np.abs(gains) == pytest.approx([2.20, 1.09, 1.12], abs=0.015)


def test_offset_gains_by_simulation(result):
    caps = exact_capacitors(result)
    for index, gain in enumerate(leapfrog.offset_gains(caps)):
        vos = [0.0, 0.0, 0.0]
        vos[index] = 1.0
        assert charge_model(caps, np.zeros(300), vos)[2, -1] == pytest.approx(gain, abs=1e-9)


def test_design_tone_figures(result):
    g5k, att30k = leapfrog.tone_figures(exact_capacitors(result), result.spec["clock_hz"])
    assert g5k == pytest.approx(-0.091, abs=0.001)
    assert att30k == pytest.approx(17.26, abs=0.01)


# ----------------------------------------------------------------------------
# Capacitors and the trim unit
# ----------------------------------------------------------------------------

def test_capacitors(result):
    caps = leapfrog.built_capacitors(result.integrators)
    expected = {"c1i": 1.69, "c1in": 1.70, "c1d": 1.00, "c12": 1.05, "c2i": 4.19, "c21": 2.35,
                "c23": 2.00, "c3i": 2.00, "c32": 3.56, "c3d": 2.89}
    for branch, value in expected.items():
        assert caps[branch] == pytest.approx(value, rel=0.007)
    assert sum(caps.values()) == pytest.approx(22.4, abs=0.1)
    for name, smallest in zip(leapfrog.INTEGRATORS, (1.0, 2.0, 2.0)):
        built = min(result.integrators[name].capacitance_pf(role) for role in result.ratios[name])
        assert smallest <= built <= smallest * 1.005


def test_total_capacitance_in_cmin(result):
    assert [round(result.integrators[name].total_in_cmin, 2) for name in leapfrog.INTEGRATORS] == [5.44, 4.27, 4.23]


def test_trim_unit_meets_kit_minimum(result):
    # cap_cmim rules of the kit's DRC deck: Mim.a width 1.14 um, Mim.f area 1.30 um2
    side = result.spec["trim_side_um"]
    assert side >= 1.14
    assert side * side >= 1.30
    # the MIM square's 2.15 fF and 0.34 fF of drawn wiring to TOP
    assert result.trim_unit_ff == pytest.approx(2.49, abs=0.005)
    assert result.trim_lsb_mv == pytest.approx(1.314, abs=0.002)
    assert result.trim_lsb_mv * (2 ** result.spec["trim_bits"] - 1) >= 25.0


# ----------------------------------------------------------------------------
# Rounding: ratios, ripple and band edge of the capacitors written
# ----------------------------------------------------------------------------

SPECS = ("design/filter.toml", "tests/cases/spec_half_db.toml", "tests/cases/spec_slow_clock.toml")

# Whole units of the earlier script: 50.00, 181.82 and 222.22 fF
WHOLE_UNITS = {"c1i": 34 * 0.05, "c1in": 34 * 0.05, "c1d": 20 * 0.05, "c12": 21 * 0.05,
               "c2i": 23 * 2 / 11, "c21": 13 * 2 / 11, "c23": 2.0,
               "c3i": 2.0, "c32": 16 * 2 / 9, "c3d": 13 * 2 / 9}


@pytest.fixture(scope="module", params=SPECS)
def any_result(request):
    return leapfrog.design(leapfrog.read_spec(ROOT / request.param))


def test_passband_of_exact_capacitors(result):
    ripple, edge = leapfrog.passband(exact_capacitors(result), 1e5, 0.1)
    assert ripple == pytest.approx(0.1, abs=1e-6)
    assert edge == pytest.approx(11000.0, abs=0.01)


def test_passband_of_whole_units():
    ripple, edge = leapfrog.passband(WHOLE_UNITS, 1e5, 0.1)
    assert ripple == pytest.approx(0.1062, abs=0.0005)
    assert edge / 11000.0 - 1 == pytest.approx(0.0045, abs=0.0003)


def test_every_ratio_within_the_bound(any_result):
    bound = any_result.spec["max_ratio_error"]
    assert bound <= 0.001
    for name in leapfrog.INTEGRATORS:
        integ = any_result.integrators[name]
        for role in integ.ratios:
            assert abs(integ.ratio_error(role)) <= bound


def test_built_ripple_and_band_edge(any_result):
    spec = any_result.spec
    assert any_result.built_ripple_db == pytest.approx(spec["ripple_db"], abs=0.005)
    assert any_result.built_edge_hz == pytest.approx(spec["band_edge_hz"], rel=0.001)


def test_built_poles(any_result):
    for pole in any_result.z_poles:
        assert min(abs(any_result.built_poles - pole)) < 1e-4


def test_built_poles_by_simulation(any_result):
    caps = leapfrog.built_capacitors(any_result.integrators)
    impulse = np.zeros(80)
    impulse[0] = 1.0
    response = charge_model(caps, impulse)[2]
    rows = np.array([response[k:k + 3][::-1] for k in range(1, 60)])
    coefficients, *_ = np.linalg.lstsq(rows, response[4:63], rcond=None)
    poles = np.roots(np.concatenate(([1.0], -coefficients)))
    for pole in any_result.built_poles:
        assert min(abs(poles - pole)) < 1e-6


def test_smallest_capacitors(any_result):
    for name, smallest in zip(leapfrog.INTEGRATORS, any_result.spec["smallest_pf"]):
        built = min(any_result.integrators[name].capacitance_pf(role) for role in any_result.ratios[name])
        assert smallest <= built <= smallest * 1.005


def test_cells_meet_kit_minimum_on_grid(any_result):
    spec = any_result.spec
    for integ in any_result.integrators.values():
        sides = [integ.unit_side_um] + [side for array in integ.arrays.values() if array.cell for side in array.cell]
        for side in sides:
            assert side >= spec["mim_min_width_um"]
            assert side / spec["grid_um"] == pytest.approx(round(side / spec["grid_um"]), abs=1e-6)
        for array in integ.arrays.values():
            if array.cell:
                assert array.cell[0] * array.cell[1] >= spec["mim_min_area_um2"]
                # one unit traded for a cell of half to one and a half units
                share = leapfrog.cell_capacitance_ff(*array.cell, 1.5, 0.04) / integ.unit_ff
                assert 0.5 - 1e-3 <= share <= 1.5 + 1e-3


def test_total_capacitance_stays_small(result):
    assert sum(integ.total_pf for integ in result.integrators.values()) <= 22.5


def test_no_tone_at_or_above_half_the_clock(tmp_path, capsys):
    spec = leapfrog.read_spec(CASES / "spec_slow_clock.toml")
    g5k, att30k = leapfrog.tone_figures(leapfrog.built_capacitors(leapfrog.design(spec).integrators), spec["clock_hz"])
    assert g5k is not None and att30k is None
    assert leapfrog.main(["--spec", str(CASES / "spec_slow_clock.toml"), "--out", str(tmp_path / "caps.spice")]) == 0
    printed = capsys.readouterr().out
    assert "g5k" in printed and "att30k" not in printed


def test_report_prints_built_figures(result, capsys, tmp_path):
    assert leapfrog.main(["--out", str(tmp_path / "caps.spice")]) == 0
    printed = capsys.readouterr().out
    ripple = re.search(r"(?m)^ripple \(dB\)\s+(\S+)\s+(\S+)", printed)
    edge = re.search(r"(?m)^band edge \(Hz\)\s+(\S+)\s+(\S+)", printed)
    assert float(ripple[1]) == 0.1 and float(ripple[2]) == pytest.approx(result.built_ripple_db, abs=1e-5)
    assert float(edge[1]) == 11000.0 and float(edge[2]) == pytest.approx(result.built_edge_hz, abs=0.05)
    built = re.findall(r"(?m)^z pole \d\s+\S+\s+(\S+)j$", printed)
    assert len(built) == 3
    for text, pole in zip(built, result.built_poles):
        assert complex(text + "j") == pytest.approx(pole, abs=1e-5)


def test_trim_cell_uses_the_unit(result):
    text = (ROOT / "cells" / "trim.spice").read_text()
    units = re.findall(r"(?m)^xc(b\d)u\d+\s+TOP\s+BOTB\d\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
    side = result.spec["trim_side_um"]
    assert {(float(w), float(l)) for _, w, l in units} == {(side, side)}
    counts = {bit: sum(1 for name, _, _ in units if name == bit) for bit in ("b4", "b3", "b2", "b1", "b0")}
    assert counts == {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}


def test_caps_netlist_is_current(result, tmp_path):
    out = tmp_path / "caps.spice"
    assert leapfrog.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "cells" / "caps.spice").read_text()


def test_read_caps_round_trip(result):
    read = leapfrog.read_caps()
    for branch, value in leapfrog.built_capacitors(result.integrators).items():
        assert read[branch] == pytest.approx(value, rel=1e-3)


def test_read_caps_refuses_a_missing_branch(tmp_path):
    text = (ROOT / "cells" / "caps.spice").read_text()
    broken = tmp_path / "caps.spice"
    broken.write_text(re.sub(r"(?s)\.subckt c23 .*?\.ends c23", "", text))
    with pytest.raises(leapfrog.SpecError, match="c23"):
        leapfrog.read_caps(broken)


# ----------------------------------------------------------------------------
# Garbled specifications
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("spec_missing_key.toml", "missing key 'band_edge_hz'"),
    ("spec_text_number.toml", "'ripple_db' must be a number"),
    ("spec_edge_at_half_clock.toml", "at or above half the clock"),
    ("spec_ripple_zero.toml", "ripple_db must be above zero"),
    ("spec_order_five.toml", "order 5 is not built"),
    ("spec_trim_unit_small.toml", "below the kit's minimum MIM"),
    ("spec_not_toml.toml", "Expected"),
    ("spec_ratio_bound_tight.toml", "off its ratio"),
])
def test_garbled_spec_is_refused(case, message, tmp_path, capsys):
    out = tmp_path / "caps.spice"
    assert leapfrog.main(["--spec", str(CASES / case), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_spec_file_is_refused(tmp_path, capsys):
    out = tmp_path / "caps.spice"
    assert leapfrog.main(["--spec", str(tmp_path / "none.toml"), "--out", str(out)]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()
