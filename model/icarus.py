#!/usr/bin/env python3
# ============================================================================
# icarus.py : Icarus compile and run of the model's benches
# ============================================================================
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "corlap.sv"
CALSAR = ROOT / "rtl" / "calsar.sv"
BENCHES = ROOT / "tb"

class RunError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not on the PATH")
    return path


def run_folder(given=None):
    """The folder to build and run in: the one given, else $SIGNOFF_DIR.

    Folders inside the source tree are refused, except under build/.
    """
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("no run folder: give --out DIR or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise RunError(f"{folder} lies in the source tree; runs go under build/ or outside")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(top, sources, folder):
    """Compile a bench with -Wall; any message, warning or not, fails it."""
    image = Path(folder) / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise RunError(f"iverilog failed on {top} (exit {result.returncode}):\n{messages}")
    return image


def run_bench(image, plusargs, folder, log_name):
    """Run a compiled bench, keep its output as a log, and return it.

    A non-zero exit, $fatal or $error fails the run.
    """
    command = [tool("vvp"), "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", output, re.M):
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise RunError(f"{Path(image).name} failed (exit {result.returncode}), see {log_name}:\n{tail}")
    return output


def figure(output, name, kind=float):
    """The value of the one line 'name = value' in a bench's output."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise RunError(f"the bench printed {name} {len(found)} times, not once")
    try:
        value = kind(found[0])
    except ValueError:
        raise RunError(f"{name} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} is {found[0]}")
    return value
