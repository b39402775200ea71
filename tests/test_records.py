# ============================================================================
# test_records.py : longer model records
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import icarus  # noqa: E402
import records  # noqa: E402


def run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_residuals_by_corner_and_failures(tmp_path):
    run(tmp_path / "tt_sample_1", "residual_mv = 0.5000\nresidual_signed_mv = -0.5000\ncode = 1\n")
    run(tmp_path / "tt_sample_2", "residual_mv = 2.2500\nresidual_signed_mv = 2.2500\ncode = -2\n")
    run(tmp_path / "slow_sample_1", "residual_mv = 1.0000\n")
    run(tmp_path / "tt_sample_3", "calmodel: the fit failed (exit 1)\n")
    found, failed = records.residuals(tmp_path)
    assert sorted(found["tt"]) == pytest.approx([0.5, 2.25])
    assert list(found["slow"]) == pytest.approx([1.0])
    assert failed == [("tt_sample_3", "calmodel: the fit failed (exit 1)")]


def test_residual_printed_twice_is_a_failure(tmp_path):
    run(tmp_path / "tt_sample_1", "residual_mv = 0.5\nresidual_mv = 0.7\n")
    found, failed = records.residuals(tmp_path)
    assert not found and failed[0][0] == "tt_sample_1"


def test_no_runs_fail(tmp_path):
    with pytest.raises(icarus.RunError, match="no run folders"):
        records.residuals(tmp_path)


def test_calibration_command_fails_on_a_failed_run(tmp_path, capsys):
    run(tmp_path / "tt_sample_1", "residual_mv = 0.5\n")
    run(tmp_path / "tt_sample_2", "")
    assert records.main(["calibration", str(tmp_path)]) == 1
    assert "tt_sample_2: no residual: no log" in capsys.readouterr().out
