#!/usr/bin/env python3
# ============================================================================
# leapfrog.py : exact LDI leapfrog design, response to capacitors
# ============================================================================
"""Exact LDI leapfrog design of an odd all-pole ladder (Davis and Trick's method).

Run as a script, it reads design/filter.toml and writes cells/caps.spice.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "design" / "filter.toml"
CAPS = ROOT / "cells" / "caps.spice"

INTEGRATORS = ("integ1", "integ2", "integ3")

# Branches of each integrator: name, ratio key, role. The ratio is referred to
# the integrator's own integrating capacitor.
BRANCHES = {
    "integ1": (("c1i", "int"), ("c1in", "vin"), ("c1d", "damp"), ("c12", "v2")),
    "integ2": (("c2i", "int"), ("c21", "v1"), ("c23", "v3")),
    "integ3": (("c3i", "int"), ("c32", "v2"), ("c3d", "damp")),
}


class SpecError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def _number(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be finite")
    return float(value)


def _section(spec, name):
    if not isinstance(spec.get(name), dict):
        raise SpecError(f"missing section [{name}]")
    return spec[name]


def check_spec(spec):
    """Return the specification as plain numbers, or raise SpecError."""
    response = _section(spec, "response")
    caps = _section(spec, "capacitors")
    trim = _section(spec, "trim")
    kit = _section(spec, "kit")

    order = _number(response, "order", "[response]")
    if order != 3:
        raise SpecError(f"[response]: order {order:g} is not built; this script designs the third-order leapfrog only")
    ripple = _number(response, "ripple_db", "[response]")
    if ripple <= 0:
        raise SpecError(f"[response]: ripple_db must be above zero, not {ripple:g}")
    edge = _number(response, "band_edge_hz", "[response]")
    clock = _number(response, "clock_hz", "[response]")
    if clock <= 0 or edge <= 0:
        raise SpecError("[response]: band_edge_hz and clock_hz must be above zero")
    if edge >= clock / 2:
        raise SpecError(f"[response]: band edge {edge:g} Hz is at or above half the clock ({clock / 2:g} Hz)")

    smallest = caps.get("smallest_pf")
    if not isinstance(smallest, list) or len(smallest) != 3:
        raise SpecError("[capacitors]: smallest_pf must list three capacitances, one for each integrator")
    for value in smallest:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SpecError(f"[capacitors]: smallest_pf holds {value!r}, not a capacitance above zero")
    rounding = _number(caps, "unit_rounding", "[capacitors]")
    if not 0 < rounding < 0.1:
        raise SpecError("[capacitors]: unit_rounding must lie between 0 and 0.1")
    error = _number(caps, "max_ratio_error", "[capacitors]")
    if not 0 < error < 0.1:
        raise SpecError("[capacitors]: max_ratio_error must lie between 0 and 0.1")
    grid = _number(caps, "grid_um", "[capacitors]")
    if not 0 < grid <= 0.1:
        raise SpecError("[capacitors]: grid_um must lie above 0 and at most 0.1")

    side = _number(trim, "unit_side_um", "[trim]")
    reference = _number(trim, "reference_v", "[trim]")
    bits = _number(trim, "bits", "[trim]")
    if side <= 0 or reference <= 0 or bits < 1 or bits != int(bits):
        raise SpecError("[trim]: unit_side_um and reference_v must be above zero and bits a whole number of 1 or more")
    wiring = _number(trim, "wiring_ff", "[trim]") if "wiring_ff" in trim else 0.0
    if wiring < 0:
        raise SpecError("[trim]: wiring_ff must not be negative")

    rules = {key: _number(kit, key, "[kit]") for key in
             ("mim_area_ff_um2", "mim_perimeter_ff_um", "mim_min_width_um", "mim_min_area_um2")}
    if side < rules["mim_min_width_um"] or side * side < rules["mim_min_area_um2"]:
        raise SpecError(f"[trim]: a {side:g} um unit is below the kit's minimum MIM width "
                        f"{rules['mim_min_width_um']:g} um or area {rules['mim_min_area_um2']:g} um2")

    return {"order": int(order), "ripple_db": ripple, "band_edge_hz": edge, "clock_hz": clock,
            "smallest_pf": [float(value) for value in smallest], "unit_rounding": rounding,
            "max_ratio_error": error, "grid_um": grid,
            "trim_side_um": side, "trim_reference_v": reference, "trim_bits": int(bits),
            "trim_wiring_ff": wiring, **rules}


def read_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    return check_spec(raw)


# ----------------------------------------------------------------------------
# Prototype and LDI poles (thesis section 3.3.1)
# ----------------------------------------------------------------------------

def ladder_elements(order, ripple_db):
    """Element values g1..gn of the doubly terminated Chebyshev ladder, unit terminations."""
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def prewarped_edge(edge_hz, clock_hz):
    return 2 * clock_hz * math.sin(math.pi * edge_hz / clock_hz)


def ldi_pole(s, period):
    """The root inside the unit circle of z = (2 + s^2 T^2 +- sqrt(s^2 T^2 (4 + s^2 T^2))) / 2."""
    x = complex(s) ** 2 * period ** 2
    root = np.sqrt(x * (4 + x))
    return min(((2 + x + root) / 2, (2 + x - root) / 2), key=abs)


def coefficients(poles):
    """f1, f2, f3 of the denominator f1 z^3 + f2 z^2 + f3 z - 1 (equations 3.12)."""
    product = np.prod(poles)
    f1 = 1 / product
    f2 = -np.sum(poles) / product
    f3 = np.sum(1 / np.asarray(poles))
    return tuple(float(np.real(value)) for value in (f1, f2, f3))


def denominator(a):
    """f1, f2, f3 of the minus-half-delay leapfrog in terms of a1, a2, a3 (equations 3.9)."""
    a1, a2, a3 = a
    return ((a1 + 1) * (a3 + 1),
            (a1 + a3) * (a2 - 2) + a1 * a3 * (2 * a2 - 1) - 3,
            (a1 + a3) * (1 - a2) + 3)


def gain_constants(f, start):
    """Every real positive root a1, a2, a3 of equations 3.9, by the closed form (3.13, 3.14).

    Newton's method from the nominal constants must land on one of them.
    """
    from scipy import optimize
    f1, f2, f3 = f
    big_a = 2 * (f1 - 1)
    big_b = f3 - f2 - 3 * (f1 + 1)
    big_c = f1 + f2 + f3 - 1
    found = []
    disc2 = big_b ** 2 - 4 * big_a * big_c
    for sign2 in (1, -1) if disc2 >= 0 else ():
        a2 = (-big_b + sign2 * math.sqrt(disc2)) / (2 * big_a)
        if a2 == 1:
            continue
        big_d = (3 - f3) / (1 - a2)
        disc3 = big_d ** 2 - 4 * big_d - 2 * big_a
        for sign3 in (1, -1) if disc3 >= 0 else ():
            a3 = (-big_d + sign3 * math.sqrt(disc3)) / 2
            a1 = -big_d - a3
            if min(a1, a2, a3) > 0 and max(abs(x - y) for x, y in zip(denominator((a1, a2, a3)), f)) < 1e-9:
                found.append((a1, a2, a3))
    if not found:
        raise SpecError("no real positive gain constants solve the coefficient equations")
    newton = optimize.fsolve(lambda a: np.subtract(denominator(a), f), start, xtol=1e-13)
    if min(max(abs(x - y) for x, y in zip(root, newton)) for root in found) > 1e-9:
        raise SpecError("Newton's method from the nominal constants found no root of the closed form")
    return found


def nominal_constants(elements, ripple_db, edge_rad, period):
    """T / (g / edge) with g normalized to the 3 dB frequency, as the thesis tabulates them.

    They only seed Newton's method, so the normalization does not reach the design.
    """
    order = len(elements)
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    three_db = math.cosh(math.acosh(1 / epsilon) / order)
    return tuple(period * edge_rad / (g * three_db) for g in elements)


# ----------------------------------------------------------------------------
# Node responses and scaling (thesis section 4.2)
# ----------------------------------------------------------------------------

def node_responses(a, z):
    """V1, I2, V3 per unit E of the flowgraph of Fig. 3.3(e), solved as a linear system at each z."""
    a1, a2, a3 = a
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    half = np.sqrt(z)
    integ = half / (z - 1)
    out = np.zeros((3, z.size), dtype=complex)
    for index, (k, h) in enumerate(zip(integ, half)):
        # V1 = a1 I (-E - h V1 + I2); I2 = a2 I (-V1 - V3); V3 = a3 I (I2 - h V3)
        matrix = np.array([[1 + a1 * k * h, -a1 * k, 0],
                           [a2 * k, 1, a2 * k],
                           [0, -a3 * k, 1 + a3 * k * h]])
        out[:, index] = np.linalg.solve(matrix, np.array([-a1 * k, 0, 0]))
    return out


def peak(function):
    """Largest magnitude of function(z) on the unit circle, 0 <= wT <= pi."""
    from scipy import optimize
    grid = np.linspace(1e-6, math.pi, 4001)
    values = np.abs(function(np.exp(1j * grid)))
    best = int(np.argmax(values))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    refined = optimize.minimize_scalar(lambda w: -abs(function(np.exp(1j * w))[0]),
                                       bounds=(low, high), method="bounded", options={"xatol": 1e-12})
    return max(float(values[best]), -float(refined.fun))


def node_peaks(a):
    return tuple(peak(lambda z, row=row: node_responses(a, z)[row]) for row in range(3))


def branch_ratios(a, m):
    """Scaled branch ratios, each referred to its own integrating capacitor."""
    a1, a2, a3 = a
    m1, m2, m3 = m
    return {
        "integ1": {"int": 1.0, "vin": a1 / m1, "damp": a1, "v2": a1 * m2 / m1},
        "integ2": {"int": 1.0, "v1": a2 * m1 / m2, "v3": a2 * m3 / m2},
        "integ3": {"int": 1.0, "v2": a3 * m2 / m3, "damp": a3},
    }


# ----------------------------------------------------------------------------
# Capacitors (thesis section 4.3)
# ----------------------------------------------------------------------------

def unit_side_um(capacitance_ff, area_ff_um2, perimeter_ff_um):
    """Side of a square cap_cmim of the given capacitance."""
    return (-4 * perimeter_ff_um + math.sqrt(16 * perimeter_ff_um ** 2 + 4 * area_ff_um2 * capacitance_ff)) / (2 * area_ff_um2)


def square_capacitance_ff(side_um, area_ff_um2, perimeter_ff_um):
    return area_ff_um2 * side_um ** 2 + 4 * perimeter_ff_um * side_um


def trim_unit_ff(spec):
    """One trim unit as drawn: the MIM square and its bottom-plate wiring to TOP."""
    return square_capacitance_ff(spec["trim_side_um"], spec["mim_area_ff_um2"],
                                 spec["mim_perimeter_ff_um"]) + spec["trim_wiring_ff"]


def cell_capacitance_ff(width_um, length_um, area_ff_um2, perimeter_ff_um):
    return area_ff_um2 * width_um * length_um + 2 * perimeter_ff_um * (width_um + length_um)


def on_grid(length_um, grid_um, up=False):
    steps = length_um / grid_um
    return (math.ceil(steps - 1e-9) if up else round(steps)) * grid_um


@dataclass
class Array:
    units: int
    cell: tuple = None     # (width, length) in um of the one trimmed cell, if any


@dataclass
class Integrator:
    name: str
    ratios: dict
    smallest_pf: float
    arrays: dict = field(default_factory=dict)
    unit_ff: float = 0.0
    unit_side_um: float = 0.0
    area_ff_um2: float = 1.5
    perimeter_ff_um: float = 0.04

    def capacitance_ff(self, role):
        array = self.arrays[role]
        cell = cell_capacitance_ff(*array.cell, self.area_ff_um2, self.perimeter_ff_um) if array.cell else 0.0
        return array.units * self.unit_ff + cell

    def capacitance_pf(self, role):
        return self.capacitance_ff(role) / 1000

    def ratio_error(self, role):
        """Built ratio of a branch to the integrating capacitor, against its target."""
        return self.capacitance_ff(role) / self.capacitance_ff("int") / self.ratios[role] - 1

    @property
    def total_pf(self):
        return sum(self.capacitance_pf(role) for role in self.arrays)

    @property
    def total_in_cmin(self):
        return sum(self.ratios.values()) / min(self.ratios.values())


def unit_count(ratios, smallest_pf, rounding, rules):
    """Fewest units in the smallest capacitor whose whole-unit rounding stays within rounding."""
    smallest_ratio = min(ratios.values())
    relative = [ratio / smallest_ratio for ratio in ratios.values()]
    for count in range(1, 200):
        side = unit_side_um(smallest_pf * 1000 / count, rules["mim_area_ff_um2"], rules["mim_perimeter_ff_um"])
        if side < rules["mim_min_width_um"] or side * side < rules["mim_min_area_um2"]:
            break
        if max(abs(max(1, round(count * value)) / (count * value) - 1) for value in relative) <= rounding:
            return count
    raise SpecError(f"no unit count up to 200 keeps whole-unit rounding within {rounding:g}")


def trimmed_cell(capacitance_ff, spec):
    """Near-square cap_cmim of the given capacitance, sides on the grid."""
    area, perimeter, grid = spec["mim_area_ff_um2"], spec["mim_perimeter_ff_um"], spec["grid_um"]
    width = on_grid(unit_side_um(capacitance_ff, area, perimeter), grid)
    length = on_grid((capacitance_ff - 2 * perimeter * width) / (area * width + 2 * perimeter), grid)
    if min(width, length) < spec["mim_min_width_um"] or width * length < spec["mim_min_area_um2"]:
        raise SpecError(f"a {width:g} x {length:g} um trimmed cell is below the kit's minimum MIM")
    return width, length


def size_array(target_ff, unit_ff, tolerance, spec):
    """Whole units where they come within tolerance, else one unit traded for a trimmed cell."""
    share = target_ff / unit_ff
    whole = max(1, round(share))
    if abs(whole / share - 1) <= tolerance or share < 1:
        return Array(whole)
    units = whole - 1
    return Array(units, trimmed_cell(target_ff - units * unit_ff, spec))


def size_integrator(name, ratios, smallest_pf, spec):
    """Unit and arrays of one integrator.

    The smallest capacitor is whole units and sets the scale. The integrating
    capacitor follows from it, and every branch from the integrating capacitor
    as built, so each ratio is held against the capacitor it is divided by.
    """
    count = unit_count(ratios, smallest_pf, spec["unit_rounding"], spec)
    side = on_grid(unit_side_um(smallest_pf * 1000 / count, spec["mim_area_ff_um2"], spec["mim_perimeter_ff_um"]),
                   spec["grid_um"], up=True)
    unit_ff = square_capacitance_ff(side, spec["mim_area_ff_um2"], spec["mim_perimeter_ff_um"])
    integ = Integrator(name, ratios, smallest_pf, {}, unit_ff, side, spec["mim_area_ff_um2"], spec["mim_perimeter_ff_um"])

    # Whole units are kept only within a tenth of the bound, because a 0.5 dB
    # response moves about 9 mdB of ripple for each 0.1 % on one ratio.
    tolerance = spec["max_ratio_error"] / 10
    smallest = min(ratios, key=ratios.get)
    integrating_ff = count * unit_ff / ratios[smallest]
    integ.arrays["int"] = size_array(integrating_ff, unit_ff, tolerance, spec)
    for role, ratio in ratios.items():
        if role == "int":
            continue
        if role == smallest:
            integ.arrays[role] = Array(count)
        else:
            integ.arrays[role] = size_array(ratio * integ.capacitance_ff("int"), unit_ff, tolerance, spec)

    worst = max((role for role in ratios if role != "int"), key=lambda role: abs(integ.ratio_error(role)))
    if abs(integ.ratio_error(worst)) > spec["max_ratio_error"]:
        raise SpecError(f"{name}: the {worst} branch is {integ.ratio_error(worst):+.2e} off its ratio, "
                        f"beyond {spec['max_ratio_error']:g}")
    if min(integ.capacitance_pf(role) for role in ratios) < smallest_pf * (1 - 1e-12):
        raise SpecError(f"{name}: a capacitor is below the smallest {smallest_pf:g} pF")
    return integ


@dataclass
class Design:
    spec: dict
    elements: list
    edge_rad: float
    s_poles: np.ndarray
    z_poles: np.ndarray
    f: tuple
    nominal: tuple
    a: tuple
    m: tuple
    ratios: dict
    integrators: dict
    trim_unit_ff: float
    trim_lsb_mv: float
    built_poles: np.ndarray
    built_ripple_db: float
    built_edge_hz: float


def design(spec):
    from scipy import signal
    order, period = spec["order"], 1 / spec["clock_hz"]
    elements = ladder_elements(order, spec["ripple_db"])
    edge = prewarped_edge(spec["band_edge_hz"], spec["clock_hz"])
    _, prototype, _ = signal.cheb1ap(order, spec["ripple_db"])
    s_poles = np.sort_complex(prototype * edge)
    z_poles = np.array([ldi_pole(s, period) for s in s_poles])
    f = coefficients(z_poles)
    nominal = nominal_constants(elements, spec["ripple_db"], edge, period)

    # The equations are symmetric in a1 and a3; the root with less capacitance is built
    candidates = []
    for a in gain_constants(f, nominal):
        m = node_peaks(a)
        ratios = branch_ratios(a, m)
        integrators = {name: size_integrator(name, ratios[name], smallest, spec)
                       for name, smallest in zip(INTEGRATORS, spec["smallest_pf"])}
        total = sum(integ.total_pf for integ in integrators.values())
        candidates.append((total, a, m, ratios, integrators))
    _, a, m, ratios, integrators = min(candidates, key=lambda candidate: candidate[0])
    unit = trim_unit_ff(spec)
    lsb = unit * spec["trim_reference_v"] / (integrators["integ1"].capacitance_pf("vin") * 1000) * 1000
    caps = built_capacitors(integrators)
    ripple, band_edge = passband(caps, spec["clock_hz"], spec["ripple_db"])
    return Design(spec, elements, edge, s_poles, z_poles, f, nominal, a, m, ratios, integrators, unit, lsb,
                  built_poles(caps), ripple, band_edge)


# ----------------------------------------------------------------------------
# The circuit as built: branch equations, phases and signs of the integrators
# ----------------------------------------------------------------------------

def built_capacitors(integrators):
    """Capacitances in pF by branch name (c1i, c1in, ...) of sized integrators."""
    return {branch: integrators[name].capacitance_pf(role)
            for name in INTEGRATORS for branch, role in BRANCHES[name]}


def state_matrices(caps):
    """x[n] = A x[n-1] + B vin[n] + G vos, with x = (V1, V2, V3) after phase 2 of cycle n.

    Integrator 2 integrates in phase 1 on V1 and V3 held from the previous phase 2
    (delaying, non-inverting). Integrators 1 and 3 integrate in phase 2 on VIN and
    the new V2 (non-delaying, inverting), with their damping capacitors across the
    OTA in phase 2 and cleared in phase 1. Each OTA offset adds C vos for every
    branch capacitor that reaches its summing node.
    """
    c = caps
    k21, k23 = c["c21"] / c["c2i"], c["c23"] / c["c2i"]
    d1 = c["c1i"] + c["c1d"]
    d3 = c["c3i"] + c["c3d"]
    # V2[n] = V2[n-1] + k21 V1[n-1] + k23 V3[n-1] + (k21 + k23) vos2
    row2 = np.array([k21, 1.0, k23])
    # V1[n] = (c1i V1[n-1] - c1in vin - c12 V2[n] + (c1in + c12 + c1d) vos1) / d1
    row1 = np.array([c["c1i"], 0.0, 0.0]) / d1 - c["c12"] / d1 * row2
    # V3[n] = (c3i V3[n-1] - c32 V2[n] + (c32 + c3d) vos3) / d3
    row3 = np.array([0.0, 0.0, c["c3i"]]) / d3 - c["c32"] / d3 * row2
    a_matrix = np.vstack([row1, row2, row3])
    b_vector = np.array([-c["c1in"] / d1, 0.0, 0.0])
    g2 = np.array([0.0, k21 + k23, 0.0])
    g_matrix = np.array([[(c["c1in"] + c["c12"] + c["c1d"]) / d1, -c["c12"] / d1 * g2[1], 0.0],
                         [0.0, g2[1], 0.0],
                         [0.0, -c["c32"] / d3 * g2[1], (c["c32"] + c["c3d"]) / d3]])
    return a_matrix, b_vector, g_matrix


def simulate(caps, vin, vos=(0.0, 0.0, 0.0)):
    """Sample-by-sample charge model; returns V1, V2, V3 after each cycle's phase 2."""
    c = caps
    v1 = v2 = v3 = 0.0
    out = np.zeros((3, len(vin)))
    for n, sample in enumerate(vin):
        v2 = v2 + (c["c21"] * (v1 + vos[1]) + c["c23"] * (v3 + vos[1])) / c["c2i"]
        v1 = (c["c1i"] * v1 - c["c1in"] * sample - c["c12"] * v2
              + (c["c1in"] + c["c12"] + c["c1d"]) * vos[0]) / (c["c1i"] + c["c1d"])
        v3 = (c["c3i"] * v3 - c["c32"] * v2 + (c["c32"] + c["c3d"]) * vos[2]) / (c["c3i"] + c["c3d"])
        out[:, n] = (v1, v2, v3)
    return out


def built_response(caps, frequency_hz, clock_hz):
    """V1, V2, V3 per unit VIN at the given frequencies, from the branch equations."""
    a_matrix, b_vector, _ = state_matrices(caps)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float)) / clock_hz)
    systems = np.eye(3) - a_matrix[None, :, :] / z[:, None, None]
    rhs = np.broadcast_to(b_vector.astype(complex)[:, None], (z.size, 3, 1))
    return np.linalg.solve(systems, rhs)[:, :, 0].T


def built_poles(caps):
    a_matrix, _, _ = state_matrices(caps)
    return np.sort_complex(np.linalg.eigvals(a_matrix))


def passband(caps, clock_hz, ripple_db):
    """Ripple and band edge of VOUT from the branch equations.

    The ripple runs from the highest peak to the lowest valley ahead of the
    roll-off, and the band edge is the highest frequency within ripple_db of
    that peak.
    """
    from scipy import optimize

    def gain(frequency):
        return 20 * np.log10(np.abs(built_response(caps, frequency, clock_hz)[2]))

    grid = np.linspace(0.0, clock_hz / 2, 20001)
    curve = gain(grid)

    def refine(index, sign):
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
        found = optimize.minimize_scalar(lambda f: -sign * gain([f])[0], bounds=(low, high),
                                         method="bounded", options={"xatol": 1e-6})
        return max(sign * curve[index], -found.fun) * sign

    inner = np.arange(1, grid.size - 1)
    peaks = [0] + list(inner[(curve[inner] > curve[inner - 1]) & (curve[inner] >= curve[inner + 1])])
    valleys = list(inner[(curve[inner] < curve[inner - 1]) & (curve[inner] <= curve[inner + 1])])
    if not valleys:
        raise SpecError("the built response has no passband valley")
    top = max(refine(index, 1) for index in peaks)
    bottom = min(refine(index, -1) for index in valleys)

    above = np.nonzero(curve >= top - ripple_db)[0]
    last = int(above[-1])
    if last == grid.size - 1:
        raise SpecError("the built response stays within the ripple up to half the clock")
    edge = optimize.brentq(lambda f: gain([f])[0] - (top - ripple_db), grid[last], grid[last + 1], xtol=1e-6)
    return top - bottom, edge


def offset_gains(caps):
    """DC gain from each OTA's input offset to VOUT."""
    a_matrix, _, g_matrix = state_matrices(caps)
    return np.linalg.solve(np.eye(3) - a_matrix, g_matrix)[2]


BOLTZMANN = 1.380649e-23

# Switched branches and the integrator whose summing node each one charges
SWITCHED = (("c1in", 0), ("c12", 0), ("c1d", 0), ("c21", 1), ("c23", 1), ("c32", 2), ("c3d", 2))


def output_power(a_matrix, vector):
    """Sum over n of (V3 of A^n vector)^2: VOUT variance per unit variance of a white disturbance."""
    from scipy.linalg import solve_discrete_lyapunov
    covariance = solve_discrete_lyapunov(a_matrix, np.outer(vector, vector))
    return float(covariance[2, 2])


def charge_vectors(caps):
    """State change per coulomb landing on each summing node."""
    _, _, g_matrix = state_matrices(caps)
    sums = (caps["c1in"] + caps["c12"] + caps["c1d"], caps["c21"] + caps["c23"], caps["c32"] + caps["c3d"])
    return [g_matrix[:, index] / (sums[index] * 1e-12) for index in range(3)]


def ktc_noise_vrms(caps, temperature_c, scale=1.0, trim_pf=0.0):
    """Output noise of the switched capacitors, 2 kT C of charge a cycle on each branch.

    caps are in pF at typical; scale is the corner's capacitance factor.
    """
    a_matrix, _, _ = state_matrices(caps)
    vectors = charge_vectors(caps)
    kelvin = temperature_c + 273.15
    variance = 0.0
    for branch, index in SWITCHED + (("trim", 0),):
        farad = (trim_pf if branch == "trim" else caps[branch]) * 1e-12 * scale
        variance += 2 * BOLTZMANN * kelvin * farad * output_power(a_matrix, vectors[index] / scale)
    return math.sqrt(variance)


def ota_noise_vrms(caps, integrating, holding):
    """Output noise of the OTAs from the sampled noise variance at each OTA output (V^2).

    Noise at the end of an integrating phase stays in that integrator's output.
    In holding, OTA 2's noise reaches only the branches that read V2 in phase 2,
    and OTA 3's lands on the output sample itself.
    """
    a_matrix, _, _ = state_matrices(caps)
    d1 = caps["c1i"] + caps["c1d"]
    d3 = caps["c3i"] + caps["c3d"]
    read_v2 = np.array([-caps["c12"] / d1, 0.0, -caps["c32"] / d3])
    variance = (integrating[0] * output_power(a_matrix, np.array([1.0, 0.0, 0.0]))
                + integrating[1] * output_power(a_matrix, read_v2 + np.array([0.0, 1.0, 0.0]))
                + integrating[2] * output_power(a_matrix, np.array([0.0, 0.0, 1.0]))
                + holding[1] * output_power(a_matrix, read_v2)
                + holding[2])
    return math.sqrt(variance)


def tone_figures(caps, clock_hz):
    """Design gain at 5 kHz relative to 1 kHz, and attenuation at 30 kHz, of the output samples.

    A tone at or above half the clock has no figure (None).
    """
    response = np.abs(built_response(caps, [1e3, 5e3, 30e3], clock_hz)[2])
    dc = abs(built_response(caps, [0.0], clock_hz)[2][0])
    below = [tone < clock_hz / 2 for tone in (1e3, 5e3, 30e3)]
    g5k = 20 * math.log10(response[1] / response[0]) if below[0] and below[1] else None
    att30k = -20 * math.log10(response[2] / dc) if below[2] else None
    return g5k, att30k


# ----------------------------------------------------------------------------
# Reading the generated netlist back
# ----------------------------------------------------------------------------

def read_caps(path=CAPS, area_ff_um2=1.5, perimeter_ff_um=0.04):
    """Capacitance in pF of each branch subcircuit of caps.spice, summed over its cap_cmim units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\w+)\s.*?\n(.*?)^\.ends", text):
        total = 0.0
        for width, length in re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", body):
            w, l = float(width), float(length)
            total += area_ff_um2 * w * l + 2 * perimeter_ff_um * (w + l)
        found[name.lower()] = total / 1000
    wanted = [branch for name in INTEGRATORS for branch, _ in BRANCHES[name]]
    missing = [branch for branch in wanted if not found.get(branch)]
    if missing:
        raise SpecError(f"{path}: no capacitor units for {', '.join(missing)}")
    return {branch: found[branch] for branch in wanted}


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def caps_netlist(result, generator="design/leapfrog.py", source="design/filter.toml"):
    lines = [
        "* " + "=" * 76,
        "* caps.spice : generated integrator capacitor arrays",
        "* " + "=" * 76,
        f"* Generated by {generator} from {source}. Do not edit; run make design.",
        "",
    ]
    for name in INTEGRATORS:
        integ = result.integrators[name]
        side = f"{integ.unit_side_um:.3f}"
        lines.append(f"* {name}: unit {integ.unit_ff:.2f} fF, {side} um square")
        for branch, role in BRANCHES[name]:
            array = integ.arrays[role]
            lines.append(f".subckt {branch} PLUS MINUS")
            lines += [f"xu{index} PLUS MINUS cap_cmim w={side}u l={side}u" for index in range(1, array.units + 1)]
            if array.cell:
                lines.append(f"xt PLUS MINUS cap_cmim w={array.cell[0]:.3f}u l={array.cell[1]:.3f}u")
            lines += [f".ends {branch}", ""]
    return "\n".join(lines)


def report(result):
    spec = result.spec
    rows = [
        f"edge             {result.edge_rad:.1f} rad/s",
        "s poles          " + "  ".join(f"{p.real:.1f}{p.imag:+.1f}j" for p in result.s_poles),
        "f1 f2 f3         " + "  ".join(f"{x:.5f}" for x in result.f),
        "nominal b        " + "  ".join(f"{x:.5f}" for x in result.nominal),
        "a1 a2 a3         " + "  ".join(f"{x:.4f}" for x in result.a),
        "m1 m2 m3         " + "  ".join(f"{x:.4f}" for x in result.m),
        "",
        "capacitors       units  trimmed cell (um)       pF        ratio    error",
    ]
    caps = built_capacitors(result.integrators)
    for name in INTEGRATORS:
        integ = result.integrators[name]
        rows.append(f"{name}           unit {integ.unit_ff:.2f} fF, {integ.unit_side_um:.3f} um square, "
                    f"{integ.total_in_cmin:.2f} Cmin")
        for branch, role in BRANCHES[name]:
            array = integ.arrays[role]
            cell = f"{array.cell[0]:7.3f} x {array.cell[1]:7.3f}" if array.cell else " " * 17
            ratio = integ.capacitance_ff(role) / integ.capacitance_ff("int")
            error = f"{integ.ratio_error(role) * 100:+.4f} %" if role != "int" else ""
            rows.append(f"  {branch:14s} {array.units:5d}  {cell}   {caps[branch]:9.4f}  {ratio:9.6f}  {error}")
    total = sum(integ.total_pf for integ in result.integrators.values())
    gains = offset_gains(caps)
    g5k, att30k = tone_figures(caps, spec["clock_hz"])
    edge_error = (result.built_edge_hz / spec["band_edge_hz"] - 1) * 100
    rows += [
        f"total            {total:.2f} pF",
        "",
        "                 target              built",
    ]
    for index, (target, built) in enumerate(zip(np.sort_complex(result.z_poles), result.built_poles), 1):
        rows.append(f"z pole {index}         {target.real:.5f}{target.imag:+.5f}j   {built.real:.5f}{built.imag:+.5f}j")
    rows += [
        f"ripple (dB)      {spec['ripple_db']:<20.5f}{result.built_ripple_db:.5f}",
        f"band edge (Hz)   {spec['band_edge_hz']:<20.1f}{result.built_edge_hz:.1f} ({edge_error:+.4f} %)",
        "",
        "offset gains     " + "  ".join(f"{x:.3f}" for x in gains),
        f"trim unit        {result.trim_unit_ff:.3f} fF, LSB {result.trim_lsb_mv:.3f} mV, "
        f"range {result.trim_lsb_mv * (2 ** spec['trim_bits'] - 1):.1f} mV",
    ]
    if g5k is not None:
        rows.append(f"g5k              {g5k:.4f} dB")
    if att30k is not None:
        rows.append(f"att30k           {att30k:.3f} dB")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Exact LDI leapfrog design")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--out", default=str(CAPS))
    args = parser.parse_args(argv)
    try:
        result = design(read_spec(args.spec))
    except SpecError as error:
        print(f"leapfrog: {error}", file=sys.stderr)
        return 2
    print(report(result))
    Path(args.out).write_text(caps_netlist(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
