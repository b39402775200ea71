# ============================================================================
# test_calsar.py : calsar unit testbench in Icarus
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "calsar.sv", ROOT / "tb" / "calsar_tb.sv"]


def run_testbench(folder):
    """Compile and run the testbench, return its exit code and output."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on the PATH")

    image = folder / "calsar_tb.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "calsar_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True,
                         text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return run_testbench(tmp_path_factory.mktemp("calsar"))


def test_calsar_testbench_passes(testbench):
    code, output = testbench
    assert code == 0, output
    assert "calsar_tb failures = 0" in output, output
    assert "FAIL" not in output, output


def test_calsar_testbench_covers_both_signs(testbench):
    code, output = testbench
    results = [line.split() for line in output.splitlines()
               if line.startswith("offset")]
    codes = [int(fields[4]) for fields in results]
    assert code == 0, output
    assert min(codes) == -31 and max(codes) == 31, output
    assert 0 in codes, output
