#!/usr/bin/env python3
# ============================================================================
# fit.py : block simulations that give the model its parameters
# ============================================================================
"""Parameters of the real-number model at one corner and mismatch sample.

A sign-off command bench runs it from the project's root. It reads the
integrators' capacitors from the netlist, simulates four short decks through
the corner's header and netlist, and writes model.params in the run folder.
The fourth sizes the output noise that each comparator decision sees.

The model's V1 and VOUT are the held levels at the end of phase 1, where the
comparator and the benches read VOUT, and V2 the held level at the end of
phase 2. The charge that each top-plate switch leaves when it opens is then
part of a held level, and each offset makes its integrator's equation hold
in these variables.
"""
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "model"
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(HERE))
import decision_noise  # noqa: E402
import leapfrog  # noqa: E402
import params  # noqa: E402
import trim  # noqa: E402
import waveform  # noqa: E402

CORE_DECK = HERE / "fit_core.sp"
COMP_DECK = HERE / "fit_comp.sp"
GAIN_DECK = HERE / "fit_gain.sp"
NOISE_DECK = HERE / "fit_noise.sp"
CELL_FILES = [ROOT / "cells" / name for name in ("caps.spice", "integ1.spice", "integ2.spice", "integ3.spice",
                                                   "integ2_sc.spice", "integ3_sc.spice")]
STANDARD_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CAPACITOR_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# ---- core record
# Single bits alternate in sign, so V1 stays within about 10 mV of its
# level and an error in the pole moves no charge by more than 1 %. Code
# zero comes first, and again first in every later run, so each run has
# the base that its own charges are measured from.
CODES = (0, 16, -16, 8, -8, 4, -4, 2, -2, 1, -1)
PERIOD = 10e-6
FIRST_FALL = 1e-6         # t0 of fit_core.sp
CODE_DELAY = 0.5e-6       # after the start of phase 1, once phase 2's switches are open
CODE_EDGE = 2e-9
TAIL = 30e-9              # record kept past the last falling edge
LEAD = 10e-9              # samples this long before a clock edge
HOLD_WINDOW = 0.4e-6
LATE_WINDOW = 1e-6

# ---- simulator settings of the core record: reltol, trtol, xmu, largest step
# The offsets need Newton's tolerance at reltol 1e-4: at 1e-3 the third
# integrator's came out 0.2 mV off, at 3e-4 0.1 mV at slow. The step control
# can be loose: trtol 200 takes a third of the time points of trtol 20. The
# trapezoidal rule then rings from step to step; damping it (xmu 0.3) and
# the sampling windows keep the offsets within 5 uV of a trtol 20 record,
# and the damped rule is 25 % faster. Such a record stops on 'timestep too
# small' at a phase edge in about one run in three, at one setting and not
# at its neighbour, and Gear did no better; the fit then keeps the whole
# periods and runs on from there at the next setting. Only trtol 20 with
# 0.1 us steps never stopped, at four times the cost, so it runs the rest of
# the record once every other setting has stopped.
SETTINGS = ((1e-4, 200, 0.3, 1e-6), (3e-4, 200, 0.5, 1e-6), (1e-4, 200, 0.5, 1e-6), (3e-4, 200, 0.35, 1e-6))
CAREFUL = (1e-4, 20, 0.5, 0.1e-6)
MAX_RUNS = 12
SIGNALS = ("clk", "vcm", "vin", "v2h", "v1", "sum1", "v2", "sum2", "v3", "sum3") + trim.PINS

# ---- branches of each switched-capacitor cell, by the nets they join
BRANCH_NETS = {
    "integ1_sc": {"c1i": ("sum", "out"), "c1in": ("top", "bin"), "c12": ("top", "b12"), "c1d": ("top", "bd")},
    "integ2_sc": {"c2i": ("sum", "out"), "c21": ("top", "b21"), "c23": ("top", "b23")},
    "integ3_sc": {"c3i": ("sum", "out"), "c32": ("top", "b32"), "c3d": ("top", "bd")},
}

# ---- limits of a live circuit
MIN_GAIN = 100.0
MAX_OFFSET_V = 20e-3
MAX_SPREAD_V = 1e-3       # of one integrator's offset from period to period
MAX_LEFT = 0.05
MAX_SWING_V = 0.1         # of V1 and VOUT about VCM in the core record

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
FATAL = re.compile(r"(?im)^error\b.*$")
STOPPED = re.compile(r"(?im)^error: incomplete or empty netlist$")


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    corner: str
    process: str
    vdd: float
    temp: float
    cap: str
    seed: str
    folder: Path
    header: Path
    netlist: Path
    pdk_root: Path


def environment(env=None):
    """The corner and files of this run, from the variables signoff sets."""
    env = os.environ if env is None else env
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CAP", "SIGNOFF_SEED",
             "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if name not in env]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; run as a signoff command bench")
    if env["SIGNOFF_CAP"] not in CAPACITOR_CORNER:
        raise FitError(f"SIGNOFF_CAP is {env['SIGNOFF_CAP']!r}, not one of {', '.join(CAPACITOR_CORNER)}")
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise FitError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    run = Run(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], vdd, temp, env["SIGNOFF_CAP"],
              env["SIGNOFF_SEED"].strip(), Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
              Path(env["SIGNOFF_NETLIST"]), Path(env["PDK_ROOT"]))
    for path in (run.header, run.netlist, run.pdk_root / STANDARD_CELLS):
        if not path.is_file():
            raise FitError(f"{path} is missing")
    if not run.folder.is_dir():
        raise FitError(f"the run folder {run.folder} is missing")
    return run


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def spice_number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt, names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is not None:
                found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(words)
    return found


def pair_capacitance(name, definitions, area, perimeter, depth=0):
    """Capacitance between each pair of a subcircuit's nets: {(net, net): farads}, nets sorted.

    cap_cmim units take the kit's area and perimeter capacitance (F per um2
    and per um), C elements their value, and subcircuits are opened down to
    the capacitors they hold.
    """
    if depth > 8:
        raise FitError(f"subcircuit {name} nests too deep")
    ports, elements = definitions[name]
    table = {}

    def add(first, second, farads):
        if first != second:
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + farads

    for words in elements:
        kind = words[0][0]
        try:
            if kind == "c" and len(words) >= 4:
                add(words[1], words[2], spice_number(words[3].removeprefix("c=")))
            elif kind == "x":
                model = [word for word in words[1:] if "=" not in word][-1]
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if model == "cap_cmim":
                    width, length = spice_number(settings["w"]) * 1e6, spice_number(settings["l"]) * 1e6
                    add(nodes[0], nodes[1], area * width * length + 2 * perimeter * (width + length))
                elif model in definitions:
                    inner_ports = definitions[model][0]
                    if len(inner_ports) != len(nodes):
                        raise FitError(f"{words[0]} in {name} has {len(nodes)} nodes for {model}'s {len(inner_ports)}")
                    where = dict(zip(inner_ports, nodes))
                    inner = pair_capacitance(model, definitions, area, perimeter, depth + 1)
                    for (first, second), farads in inner.items():
                        if first in where and second in where:
                            add(where[first], where[second], farads)
        except (KeyError, IndexError, ValueError) as error:
            raise FitError(f"cannot read {' '.join(words)!r} in {name}: {error}") from None
    return table


def capacitors(netlist_text, cell_texts, area_f_um2, perimeter_f_um, scale):
    """Branch capacitances (F) of the three integrators, as the decks simulate them.

    The netlist's subcircuits come first and the project's cell files fill in
    the rest, which is the order in which ngspice takes them in the decks.
    The MIM units scale with the corner; extracted wiring does not.
    """
    definitions = subcircuits(netlist_text)
    if "integ1_sc" not in definitions:
        raise FitError("the netlist holds no integ1_sc")
    for text in cell_texts:
        for name, value in subcircuits(text).items():
            definitions.setdefault(name, value)
    values = {}
    for cell, branches in BRANCH_NETS.items():
        if cell not in definitions:
            raise FitError(f"no subcircuit {cell} in the netlist or the cell files")
        mim = pair_capacitance(cell, definitions, area_f_um2 * scale, perimeter_f_um * scale)
        for branch, nets in branches.items():
            farads = mim.get(tuple(sorted(nets)), 0.0)
            if not farads > 0:
                raise FitError(f"{cell} holds no capacitance between {nets[0].upper()} and {nets[1].upper()} "
                               f"for {branch}")
            values[branch] = farads
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(template, run, extra=()):
    """A runnable deck: the template's title, the corner's header and netlist, the kit's
    standard cells and the temperature as a parameter, then the template with its
    includes made absolute and the extra lines ahead of .control."""
    lines = template.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise FitError(f"{template} has no title line")
    out = [lines[0], f'.include "{run.header}"', f'.include "{run.netlist}"',
           f'.include "{run.pdk_root / STANDARD_CELLS}"', f".param celsius={run.temp:g}"]
    placed = False
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match:
            line = f'.include "{(template.parent / match.group(1).strip(chr(34))).resolve()}"'
        if line.strip().lower() == ".control" and not placed:
            out += list(extra)
            placed = True
        out.append(line)
    if not placed:
        raise FitError(f"{template} has no .control section")
    return "\n".join(out) + "\n"


def ngspice(text, name, folder, stopped_is_fine=False):
    """Run one deck in the run folder; its log on success, FitError otherwise.

    A transient that stops on 'timestep too small' makes ngspice print an
    error about an empty netlist and exit with status 1; with stopped_is_fine
    the deck's own report of how far it got decides instead.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, check=False)
    except FileNotFoundError:
        raise FitError("ngspice is not on the PATH") from None
    log.write_text(result.stdout)
    stopped = stopped_is_fine and STOPPED.search(result.stdout)
    text = STOPPED.sub("", result.stdout) if stopped else result.stdout
    fatal = FATAL.search(text)
    if (result.returncode != 0 and not stopped) or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit status {result.returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}); see {log}")
    return result.stdout


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_sources(codes=CODES, setting=SETTINGS[0]):
    """PWL sources of the six trim pins (code n is set in phase 1 of period n), the stop
    time and the simulator settings of one core record."""
    levels = {pin: [] for pin in range(6)}
    for code in codes:
        magnitude = abs(code)
        if magnitude > 31:
            raise FitError(f"code {code} is beyond the 5-bit array")
        levels[5].append(int(code < 0))
        for bit in range(5):
            levels[bit].append((magnitude >> bit) & 1)
    lines = []
    for pin in range(5, -1, -1):
        points = [f"0 {{{levels[pin][0]}*vdd}}"]
        for index in range(1, len(codes)):
            if levels[pin][index] != levels[pin][index - 1]:
                start = FIRST_FALL + PERIOD * index - PERIOD / 2 + CODE_DELAY
                points.append(f"{start * 1e6:.4f}u {{{levels[pin][index - 1]}*vdd}} "
                              f"{(start + CODE_EDGE) * 1e6:.4f}u {{{levels[pin][index]}*vdd}}")
        lines.append(f"vcode{pin}  code{pin}  0  pwl({' '.join(points)})")
    stop = FIRST_FALL + PERIOD * len(codes) + TAIL
    tolerance, step_control, damping, max_step = setting
    settings = [f".param tstop={stop:.6e}", ".csparam tstop={tstop}",
                f".csparam tolerance={tolerance:g} stepcontrol={step_control:g} damping={damping:g} "
                f"maxstep={max_step:g}"]
    return settings + lines


# ----------------------------------------------------------------------------
# Core record
# ----------------------------------------------------------------------------

def window_mean(time, values, ends, width):
    """Mean of a waveform over the window of the given width before each instant."""
    grid = np.linspace(-width, 0.0, 201)
    return np.array([np.mean(waveform.sample(time, values, end + grid)) for end in np.atleast_1d(ends)])


def whole_periods(data, codes):
    """The record cut after its last whole period, and the codes of those periods."""
    time = data["time"]
    falls = waveform.clock_edges(time, data["clk"], "fall")
    count = min(falls.size - 1, len(codes))
    if count < 1:
        return None, []
    keep = time <= falls[count] + TAIL
    return {name: values[keep] for name, values in data.items()}, list(codes[:count])


def core_samples(data, codes=CODES):
    """The record sampled at the end of each phase, relative to VCM.

    held_*: before each falling clock edge (end of phase 1), periods 0..N.
    end_*: before each rising edge (end of phase 2), periods 1..N.
    *_cap: an integrating capacitor's voltage (output minus summing node),
    which carries the integrator's charge without the references' ripple.
    late_*: the last microsecond of an integrating phase.
    Every sample is a mean over a window, since the trapezoidal rule rings
    from one long time step to the next at trtol 200; 0.4 us windows moved
    the offsets by 5 uV where the record did not ring.
    """
    time = data["time"]
    held = waveform.end_of_phase1(time, data["clk"], LEAD)
    ends = waveform.clock_edges(time, data["clk"], "rise") - LEAD
    count = len(codes)
    if held.size != count + 1 or ends.size != count:
        raise waveform.MeasureError(f"the core record holds {held.size} falling and {ends.size} rising clock edges, "
                                    f"not {count + 1} and {count}")
    if not np.all((ends > held[:-1]) & (ends < held[1:])):
        raise waveform.MeasureError("the clock edges of the core record are out of order")
    read = trim.codes(data, ends)
    if list(read) != list(codes):
        raise waveform.MeasureError(f"the trim pins read {list(read)}, not the codes {list(codes)}")

    def at(name, instants):
        return window_mean(time, data[name] - data["vcm"], instants, HOLD_WINDOW)

    def cap(index, instants, width=HOLD_WINDOW):
        return window_mean(time, data[f"v{index}"] - data[f"sum{index}"], instants, width)

    return {
        "held_cap1": cap(1, held), "held_sum1": at("sum1", held), "late_cap1": cap(1, ends, LATE_WINDOW),
        "end_cap2": cap(2, ends), "end_sum2": at("sum2", ends), "late_cap2": cap(2, held[1:], LATE_WINDOW),
        "held_cap3": cap(3, held), "held_sum3": at("sum3", held), "late_cap3": cap(3, ends, LATE_WINDOW),
        "held_v1": at("v1", held), "held_v3": at("v3", held),
        "end_vin": at("vin", ends), "end_v2h": at("v2h", ends),
    }


def code_steps(records, alpha=None):
    """Steps of state[n] = alpha state[n-1] + base + step(code n), by least squares.

    records is a list of (states, codes), each holding one more state than
    codes and a period at code zero, whose step is zero. Every record has a
    base of its own, since each comes from a run with its own numerical error.
    With alpha None it is fitted too, which needs more periods than unknowns.
    Returns ({code: step}, [base of each record], alpha, rms residual).
    """
    rows, owners, targets, previous = [], [], [], []
    for index, (states, codes) in enumerate(records):
        states = np.asarray(states, dtype=float)
        codes = list(codes)
        if states.size != len(codes) + 1:
            raise waveform.MeasureError(f"{states.size} states for {len(codes)} codes")
        if 0 not in codes:
            raise waveform.MeasureError("a run of the core record holds no period at code zero")
        rows += codes
        owners += [index] * len(codes)
        targets.append(states[1:])
        previous.append(states[:-1])
    distinct = sorted(set(rows) - {0})
    columns = np.array([[1.0 if owner == index else 0.0 for index in range(len(records))]
                        + [1.0 if code == value else 0.0 for value in distinct] for owner, code in zip(owners, rows)])
    target = np.concatenate(targets)
    before = np.concatenate(previous)
    if alpha is None:
        columns = np.column_stack([before, columns])
        if columns.shape[0] <= columns.shape[1]:
            raise waveform.MeasureError(f"{len(rows)} periods cannot fit the pole, the bases and "
                                        f"{len(distinct)} codes")
    else:
        target = target - alpha * before
    solution, _, rank, _ = np.linalg.lstsq(columns, target, rcond=None)
    if rank < columns.shape[1]:
        raise waveform.MeasureError("the codes and states do not determine every step")
    residual = target - columns @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if alpha is None:
        alpha, solution = float(solution[0]), solution[1:]
    bases = [float(value) for value in solution[:len(records)]]
    steps = {0: 0.0, **dict(zip(distinct, (float(value) for value in solution[len(records):])))}
    return steps, bases, alpha, rms


def unsettled_share(final, early, previous):
    """Slope of (final - early) on (final - previous), with an intercept: the share of a step
    still to come at the early instant, apart from a fixed charge. Returns (share, its standard error)."""
    final, early, previous = (np.asarray(values, dtype=float) for values in (final, early, previous))
    step = final - previous
    gap = final - early
    if step.size < 4 or np.ptp(step) <= 0:
        raise waveform.MeasureError("too few distinct steps to tell settling from switch charge")
    basis = np.column_stack([step, np.ones_like(step)])
    solution, *_ = np.linalg.lstsq(basis, gap, rcond=None)
    residual = gap - basis @ solution
    spread = np.sum((step - step.mean()) ** 2)
    error = math.sqrt(np.sum(residual ** 2) / max(step.size - 2, 1) / spread)
    return float(solution[0]), error


def fit_core(segments, caps):
    """Trim charges, offsets and settling of the integrators from the sampled core record.

    segments is a list of (samples, codes), one for each run of the core deck,
    every run starting from its own operating point. Returns (values,
    precision, levels): parameters, standard errors where the record repeats
    itself, and the levels of the first integrator's held inputs.
    """
    c = caps
    damped1, damped3 = c["c1i"] + c["c1d"], c["c3i"] + c["c3d"]
    inputs1 = c["c1in"] + c["c12"] + c["c1d"]
    inputs3 = c["c32"] + c["c3d"]
    share21, share23 = c["c21"] / c["c2i"], c["c23"] / c["c2i"]
    values, precision = {}, {}
    held1, each2, each3, settling, inputs = [], [], [], {1: [], 2: [], 3: []}, []
    for samples, codes in segments:
        count = len(codes)

        # ---- V1 and VOUT held in phase 1, V2 held in phase 2
        v1 = samples["held_cap1"] + np.mean(samples["held_sum1"])
        v2 = np.concatenate([[np.nan], samples["end_cap2"] + np.mean(samples["end_sum2"])])
        vout = samples["held_cap3"] + np.mean(samples["held_sum3"])
        held1.append((v1, codes))
        inputs.append((samples["end_vin"], samples["end_v2h"]))

        # ---- integrator 2, integrating in phase 1 on V1 and VOUT held from phase 2
        later = np.arange(2, count + 1)
        each2.append((v2[later] - v2[later - 1] - share21 * v1[later - 1] - share23 * vout[later - 1])
                     / (share21 + share23))

        # ---- integrator 3, damped, on the new V2
        every = np.arange(1, count + 1)
        each3.append((damped3 * vout[every] - c["c3i"] * vout[every - 1] + c["c32"] * v2[every]) / inputs3)

        # ---- settling: what still arrives after the end of each integrating phase
        cap1, cap2, cap3 = samples["held_cap1"], samples["end_cap2"], samples["held_cap3"]
        settling[1].append((cap1[1:], samples["late_cap1"], cap1[:-1]))
        settling[2].append((cap2[1:], samples["late_cap2"][:count - 1], cap2[:-1]))
        settling[3].append((cap3[1:], samples["late_cap3"], cap3[:-1]))

    # ---- integrator 1: trim charges, and its offset from the longest run
    steps, bases, _, _ = code_steps(held1, c["c1i"] / damped1)
    for code in [sign * (1 << bit) for bit in range(params.BITS) for sign in (1, -1)]:
        if code not in steps:
            raise waveform.MeasureError(f"the core record holds no period at code {code}")
    for bit in range(params.BITS):
        values[f"qup{bit}"] = steps[1 << bit] * damped1
        values[f"qdown{bit}"] = steps[-(1 << bit)] * damped1
    longest = max(range(len(segments)), key=lambda index: len(segments[index][1]))
    vin = float(np.mean(inputs[longest][0]))
    v2h = float(np.mean(inputs[longest][1]))
    values["vos1"] = (bases[longest] * damped1 + c["c1in"] * vin + c["c12"] * v2h) / inputs1

    # ---- integrators 2 and 3, one estimate a period
    each2, each3 = np.concatenate(each2), np.concatenate(each3)
    if each2.size < 2 or each3.size < 2:
        raise waveform.MeasureError("the core record holds too few periods for the offsets of integrators 2 and 3")
    for index, each in ((2, each2), (3, each3)):
        values[f"vos{index}"] = float(np.mean(each))
        precision[f"vos{index}"] = float(np.std(each)) / math.sqrt(each.size)
    for index in (1, 2, 3):
        final, early, previous = (np.concatenate(part) for part in zip(*settling[index]))
        values[f"left{index}"], precision[f"left{index}"] = unsettled_share(final, early, previous)

    # A share below zero is the record's noise, since these records cannot
    # resolve the settling; the model takes it as settled.
    unresolved = [index for index in (1, 2, 3) if values[f"left{index}"] < 0]
    for index in unresolved:
        values[f"left{index}"] = 0.0

    # ---- a live circuit
    for name, key in (("V1", "held_v1"), ("VOUT", "held_v3")):
        swing = max(float(np.max(np.abs(samples[key]))) for samples, _ in segments)
        if swing > MAX_SWING_V:
            raise waveform.MeasureError(f"{name} moved {swing * 1000:.1f} mV from VCM in the core record, "
                                        "so an integrator is not working")
    for index, each in ((2, each2), (3, each3)):
        if np.ptp(each) > MAX_SPREAD_V:
            raise waveform.MeasureError(f"integrator {index}'s offset spreads over {np.ptp(each) * 1000:.2f} mV "
                                        "from period to period, so it does not follow its charge equation")
    for index in (1, 2, 3):
        if abs(values[f"vos{index}"]) > MAX_OFFSET_V:
            raise waveform.MeasureError(f"integrator {index}'s offset is {values[f'vos{index}'] * 1000:.2f} mV, "
                                        "beyond a working OTA's")
        if abs(values[f"left{index}"]) > MAX_LEFT:
            raise waveform.MeasureError(f"integrator {index} leaves {values[f'left{index}']:.3f} of a step unsettled")
    return values, precision, {"vin": vin, "v2h": v2h}


def core_record(run, codes=CODES):
    """Sampled runs of the core record and the settings that ran them.

    Each run starts from an operating point at code zero. A run that stops
    early gives its whole periods, and the next run takes the remaining codes
    at the next setting of the list. Once the list is spent, the careful
    setting takes all the codes left: at tt samples 20 and 22 every fast
    setting stopped again at the first phase edge after each restart.
    """
    segments, runs = [], []
    start, choice = 0, 0
    while start < len(codes):
        if len(runs) == MAX_RUNS:
            raise FitError(f"the core record still lacks periods {start + 1} to {len(codes)} after {MAX_RUNS} runs")
        careful = choice >= len(SETTINGS)
        if careful and runs and runs[-1][1] == CAREFUL and runs[-1][2] == 0:
            raise FitError(f"the core record stops in period {start + 1} at every setting")
        setting = CAREFUL if careful else SETTINGS[choice]
        rest = codes[start:]
        these = list(rest) if start == 0 else [0] + list(rest)
        name = f"fit_core_{len(runs) + 1}"
        log = ngspice(compose(CORE_DECK, run, code_sources(these, setting)), name, run.folder, stopped_is_fine=True)
        reached, _ = read_echo(log, "core record reached", 2, name)
        record = run.folder / f"{name}.txt"
        (run.folder / "core.txt").replace(record)
        data, done = whole_periods(waveform.read_wrdata(record, SIGNALS), these)
        progress = len(done) - (len(these) - len(rest))
        if progress > 0:
            segments.append((core_samples(data, done), done))
        runs.append((start, setting, max(progress, 0), reached))
        start += max(progress, 0)
        if len(done) < len(these) and not careful:
            choice += 1
    return segments, runs


def read_echo(log, label, count, name):
    """The numbers that a deck echoed after 'fit: LABEL'."""
    match = re.search(rf"(?m)^fit: {label}\s+(.*)$", log)
    if not match:
        raise FitError(f"{name} printed no '{label}' line")
    numbers = []
    for word in match.group(1).replace(",", " ").split():
        try:
            numbers.append(float(word))
        except ValueError:
            continue
    if len(numbers) < count or not all(math.isfinite(value) for value in numbers[:count]):
        raise FitError(f"{name}: cannot read {count} numbers from {match.group(0)!r}")
    return numbers[:count]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def periods(start, count):
    return f"period {start + 1}" if count == 1 else f"periods {start + 1} to {start + count}"


def run_capacitors(run):
    """The integrators' branch capacitors of this run's netlist, at its MIM corner."""
    spec = leapfrog.read_spec()
    try:
        netlist_text = run.netlist.read_text()
        cell_texts = [path.read_text() for path in CELL_FILES]
    except OSError as error:
        raise FitError(f"cannot read {error.filename}: {error.strerror}") from None
    return capacitors(netlist_text, cell_texts, spec["mim_area_ff_um2"] * 1e-15,
                      spec["mim_perimeter_ff_um"] * 1e-15, CAPACITOR_CORNER[run.cap])


def fit(run):
    scale = CAPACITOR_CORNER[run.cap]
    caps = run_capacitors(run)
    seconds = {}

    # ---- core record
    before = child_seconds()
    segments, runs = core_record(run)
    seconds["core"] = child_seconds() - before
    values, precision, levels = fit_core(segments, caps)

    # ---- OTA gains
    before = child_seconds()
    log = ngspice(compose(GAIN_DECK, run), "fit_gain", run.folder)
    seconds["gain"] = child_seconds() - before
    for index, gain in enumerate(read_echo(log, "gains", 3, "fit_gain"), 1):
        if not gain > MIN_GAIN:
            raise FitError(f"OTA {index} has a DC gain of {gain:.3g} in its integrator, so it is not working")
        values[f"gain{index}"] = gain

    # ---- comparator
    before = child_seconds()
    log = ngspice(compose(COMP_DECK, run), "fit_comp", run.folder)
    seconds["comparator"] = child_seconds() - before
    trip, bracket, strobes = read_echo(log, "comparator trip", 3, "fit_comp")
    values["vcmp"] = trip
    precision["vcmp"] = bracket / 2

    # ---- decision noise
    # The listings are removed once read, since each holds near 2 MB and
    # calmodel runs 90 times in a check.
    before = child_seconds()
    log = ngspice(compose(NOISE_DECK, run, decision_noise.start_points()), "fit_noise", run.folder)
    seconds["noise"] = child_seconds() - before
    noise = decision_noise.estimate(log, run.folder, run.temp, run.cap)
    for name in (decision_noise.LOOP_RUN, decision_noise.VCMI_RUN):
        (run.folder / f"{name}.txt").unlink()
    values["vnoise"] = noise["vn_uvrms"] * 1e-6

    values.update(caps)
    sample = f"mismatch sample seed {run.seed}" if run.seed else "no mismatch"
    codes = " ".join(f"{code:+d}" if code else "0" for code in CODES)
    errors = [f"{name} {precision[name] * 1e6:.1f} uV" for name in ("vos2", "vos3")]
    errors += [f"{name} {precision[name]:.1e}" for name in ("left1", "left2", "left3")]
    heading = [
        f"corlap model parameters, corner {run.corner} ({run.process}, {run.vdd:g} V, {run.temp:g} C, "
        f"capacitors {run.cap}), {sample}",
        "written by model/fit.py from block simulations of this corner and sample:",
        f"  core: bias, clocks, three integrators and trim array, {len(CODES)} periods at codes {codes}, in "
        + "; ".join(f"{periods(start, done)} at reltol {setting[0]:.0e} trtol {setting[1]:g} xmu {setting[2]:g}"
                    for start, setting, done, _ in runs if done),
        "  gains: each OTA in its integrating phase, AC at 0.1 Hz",
        f"  comparator: bisection of its trip point, {int(strobes)} strobes, to +-{bracket / 2 * 1e6:.0f} uV",
        f"  capacitors: cap_cmim units and wiring of the netlist, MIM at {scale:g} of typical, no MIM mismatch",
        f"  noise: .noise of the held loops and VCMI at 5 points a decade, the noise testbench's estimate, "
        f"{noise['vn_uvrms']:.1f} uVrms (kT/C {noise['vn_ktc_uvrms']:.1f}, VCMI {noise['vn_vcmi_uvrms']:.1f}, "
        f"OTA thermal {noise['vn_ota_thermal_uvrms']:.1f}, OTA flicker {noise['vn_ota_flicker_uvrms']:.1f})",
        f"  VIN and V2 of the first integrator sat {levels['vin'] * 1e6:+.0f} and {levels['v2h'] * 1e6:+.0f} uV "
        "from VCM, taken out of vos1",
        "standard errors from the spread over the record's periods: " + ", ".join(errors),
    ]
    params.write(run.folder / "model.params", values, heading)
    return values, precision, seconds


# Every error a fit can end in
ERRORS = (FitError, waveform.MeasureError, leapfrog.SpecError, params.ParamError)


def fitted():
    """Fit this corner and sample as signoff set them; the run and its parameter file."""
    run = environment()
    _, _, seconds = fit(run)
    spent = ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items())
    print(f"fit: wrote {run.folder / 'model.params'}; simulation CPU time {spent}")
    return run, run.folder / "model.params"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("fit: takes no arguments; signoff sets the corner in the environment", file=sys.stderr)
        return 2
    try:
        fitted()
    except ERRORS as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
