import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import antenna  # noqa: E402

CASES = Path(__file__).parent / "cases" / "antenna"


def test_clean_report_has_no_violation():
    assert antenna.violations(CASES / "clean.lyrdb", "autora_quad") == {}


def test_violations_are_counted_by_rule():
    assert antenna.violations(CASES / "violation.lyrdb", "antbad") == {"Ant.a": 2}


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(CASES / "clean.lyrdb", "autora_tia")


def test_truncated_report_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(CASES / "truncated.lyrdb", "autora_quad")


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.violations(tmp_path / "none.lyrdb", "autora_quad")


def test_report_with_no_antenna_rule_fails(tmp_path):
    text = (CASES / "violation.lyrdb").read_text()
    other = tmp_path / "other.lyrdb"
    other.write_text(text.replace("Ant.", "M1."))
    with pytest.raises(antenna.AntennaError):
        antenna.violations(other, "antbad")


def test_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(antenna.AntennaError):
        antenna.check("autora_quad")
