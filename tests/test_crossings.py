# ============================================================================
# test_crossings.py : crossings tables from a known log
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import tables  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = CASES / "crossings_log.txt"
VALUES = CASES / "crossings_values.csv"


def test_log_is_read():
    header, figures, rows, notes, status = tables.read_log(LOG)
    assert header["commit"] == "0000000" and status == 1
    assert figures[("tg_ron", "fast_low")]["ron_max_kohm"] == 120.5
    assert ("stab", "fast_low") not in figures
    assert rows["pm_ota1"]["worst"] == 86.7 and rows["pm_ota1"]["corner"] == "tt"
    assert notes == ["stab fast_low: the margins are withheld"]


def test_misses_on_both_sides_and_against_tt():
    _, figures, _, _, _ = tables.read_log(LOG)
    found = {(key, corner) for key, corner, _, _ in tables.misses(figures)}
    # 120.5 kohm over a greatest, 0.2 mV over a greatest, 3.0 uA at 1.5 of tt
    assert found == {("tg_ron.ron_max_kohm", "fast_low"), ("tg_ron.droop_mv", "tt"), ("bias_op.ib1_ua", "fast_low")}
    low = {("ota_op", "tt"): {"sat_min_mv": 49.0}}
    assert [(key, corner) for key, corner, _, _ in tables.misses(low)] == [("ota_op.sat_min_mv", "tt")]


def test_document_is_rewritten_between_markers(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text(f"# head\n\n{tables.BEGIN}\nstale table\n{tables.END}\n\ntail\n")
    # written, but refused, since most runs printed no figures
    assert tables.main([str(LOG), str(VALUES), str(doc)]) == 1
    text = doc.read_text()
    assert text.startswith("# head") and text.endswith("tail\n") and "stale table" not in text
    assert "exit status 1" in text
    assert "| ron_max_kohm | 120.5* |" in text
    assert "No figures were printed at slow_bcs" in text
    assert "stab fast_low: the margins are withheld" in text


@pytest.mark.parametrize("drop", ["exit: 1", "command: "])
def test_unfinished_log_is_refused(tmp_path, drop):
    log = tmp_path / "crossings.log"
    log.write_text("".join(line + "\n" for line in LOG.read_text().splitlines() if not line.startswith(drop)))
    with pytest.raises(tables.LogError):
        tables.read_log(log)


def test_garbled_values_are_refused(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npm_ota1,tt,high,deg,schematic\n")
    with pytest.raises(tables.LogError):
        tables.read_values(values)


def test_document_without_markers_is_refused(tmp_path, capsys):
    doc = tmp_path / "crossings.md"
    doc.write_text("# head\n")
    assert tables.main([str(LOG), str(VALUES), str(doc)]) == 2
    assert "markers" in capsys.readouterr().err
    assert tables.main([str(tmp_path / "none.log"), str(VALUES), str(doc)]) == 2
