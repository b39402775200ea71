#!/usr/bin/env python3
# ============================================================================
# params.py : parameter file of the real-number model
# ============================================================================
"""Parameter file of model/corlap.sv.

One "name value" pair a line in SI units, '#' starts a comment, and every
name below appears exactly once. Charges are the term that a branch adds to
the numerator of integrator 1's charge equation (design/leapfrog.py,
simulate), so a charge that raises VOUT is negative.
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import leapfrog  # noqa: E402

BITS = 5
CAPACITORS = ("c1in", "c12", "c1d", "c1i", "c21", "c23", "c2i", "c32", "c3d", "c3i")

# ---- names, units and meaning
NAMES = {
    **{name: "F, branch capacitance" for name in CAPACITORS},
    **{f"gain{k}": "V/V, DC gain of OTA k in its integrator" for k in (1, 2, 3)},
    **{f"vos{k}": "V, input offset of integrator k, its switches' charge included" for k in (1, 2, 3)},
    **{f"left{k}": "share of a step still unsettled at the end of integrator k's phase" for k in (1, 2, 3)},
    "vcmp": "V, comparator offset: CMP is high when VOUT - VCM exceeds it",
    **{f"qup{k}": "C, charge of upward trim bit k into integrator 1 each period" for k in range(BITS)},
    **{f"qdown{k}": "C, charge of downward trim bit k into integrator 1 each period" for k in range(BITS)},
    "vnoise": "V, rms output noise that each comparator decision sees",
}


class ParamError(ValueError):
    pass


def read(path):
    """{name: value} of a parameter file, every name present once and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamError(f"cannot read the model's parameter file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ParamError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, word = words
        if name not in NAMES:
            raise ParamError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParamError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ParamError(f"{path}:{number}: {name} has no number: {word!r}") from None
        if not math.isfinite(value):
            raise ParamError(f"{path}:{number}: {name} is {word}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return values


def write(path, values, heading=()):
    """Parameter file with a comment heading, in the order of NAMES."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    width = max(len(name) for name in NAMES)
    lines += [f"{name:<{width}}  {values[name]:.9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal(caps_pf=None, spec=None):
    """Parameters of an ideal circuit with the built capacitors: no offset or noise, full gain and settling."""
    caps_pf = leapfrog.read_caps() if caps_pf is None else caps_pf
    spec = leapfrog.read_spec() if spec is None else spec
    unit_ff = leapfrog.trim_unit_ff(spec)
    charge = unit_ff * 1e-15 * spec["trim_reference_v"]
    values = {name: caps_pf[name] * 1e-12 for name in CAPACITORS}
    values.update({f"gain{k}": 1e9 for k in (1, 2, 3)})
    values.update({f"vos{k}": 0.0 for k in (1, 2, 3)})
    values.update({f"left{k}": 0.0 for k in (1, 2, 3)})
    values["vcmp"] = 0.0
    values.update({f"qup{k}": -charge * 2 ** k for k in range(BITS)})
    values.update({f"qdown{k}": charge * 2 ** k for k in range(BITS)})
    values["vnoise"] = 0.0
    return values


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: params.py OUT  (writes the ideal parameters)")
    write(sys.argv[1], ideal(), ("ideal parameters of the built capacitors", "written by model/params.py"))
