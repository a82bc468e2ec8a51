import json
import os

import pytest

from autora import cost
from autora.cost import CostError


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def run_folder(folder, start, length):
    touch(folder / "run.sp", start)
    touch(folder / "run.log", start + length)


def signoff_folder(root, checks=None):
    root.mkdir(parents=True)
    (root / "report.json").write_text(json.dumps({"checks": checks or {"drc": {"seconds": 14.0}, "spec": {"seconds": 99.0}}}))
    run_folder(root / "spec" / "conv" / "tt", 1000, 300)
    run_folder(root / "spec" / "conv" / "slow", 1000, 200)
    run_folder(root / "spec" / "lo_only" / "tt_sample_1", 2000, 50)
    run_folder(root / "spec" / "lo_only" / "tt_sample_2", 2000, 70)
    # a command bench: a block run, then two ngspice runs beside it that it waits on, idle, until 3400
    model = root / "spec" / "model" / "fast"
    touch(model / "cells.spice", 2990)
    touch(model / "model_blocks.sp", 3000)
    touch(model / "model_blocks.log", 3100)
    for name, length in (("small", 80), ("large", 90)):
        touch(model / name / "model_tran.sp", 3001)
        touch(model / name / "model_tran.log", 3001 + length)
    touch(model / "command.log", 3400)
    return root


def test_known_spans(tmp_path):
    runs = cost.spec_runs(signoff_folder(tmp_path / "autora"))
    assert runs[("conv", "tt")] == pytest.approx(300)
    assert runs[("conv", "slow")] == pytest.approx(200)
    assert runs[("lo_only", "seeds")] == pytest.approx(120)
    assert runs[("model", "fast")] == pytest.approx(270)


def test_fault_reruns_and_checks(tmp_path):
    folder = signoff_folder(tmp_path / "autora")
    fault = folder / "faults" / "tia_nulling_resistor"
    touch(fault / "build.log.cmd", 5000)
    touch(fault / "build.log", 5040)
    signoff_folder(fault / "run", {"lvs": {"seconds": 3.0}})
    rows = {(what, corner): seconds for what, corner, seconds in cost.configuration(folder)}
    assert rows[("fault tia_nulling_resistor: rebuild", "")] == pytest.approx(40)
    assert rows[("fault tia_nulling_resistor: lvs (check)", "")] == pytest.approx(3)
    assert rows[("fault tia_nulling_resistor: conv", "tt")] == pytest.approx(300)
    assert rows[("drc (check)", "")] == pytest.approx(14)
    assert ("spec (check)", "") not in rows


def test_table_total(tmp_path):
    signoff_folder(tmp_path / "autora")
    signoff_folder(tmp_path / "autora_quad", {"lvs": {"seconds": 1.0}})
    text, total = cost.table(tmp_path, "abc1234", 8, 1500)
    assert total == pytest.approx(2 * (300 + 200 + 120 + 270) + 14 + 1)
    assert "abc1234" in text and "| autora_quad | 891 |" in text


def test_missing_report_fails(tmp_path):
    folder = signoff_folder(tmp_path / "autora")
    (folder / "report.json").unlink()
    with pytest.raises(CostError, match="no signoff run folders"):
        cost.table(tmp_path, "abc1234", 8, 1500)
    with pytest.raises(CostError, match="missing"):
        cost.check_seconds(folder)


def test_garbled_report_fails(tmp_path):
    folder = signoff_folder(tmp_path / "autora")
    (folder / "report.json").write_text("{checks")
    with pytest.raises(CostError, match="not JSON"):
        cost.configuration(folder)
    (folder / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": "long"}}}))
    with pytest.raises(CostError, match="no seconds"):
        cost.configuration(folder)


def test_run_with_one_file_fails(tmp_path):
    folder = signoff_folder(tmp_path / "autora")
    (folder / "spec" / "conv" / "tt" / "run.log").unlink()
    with pytest.raises(CostError, match="fewer than two files"):
        cost.spec_runs(folder)


def test_command_bench_without_decks_fails(tmp_path):
    folder = signoff_folder(tmp_path / "autora")
    for deck in (folder / "spec" / "model" / "fast").rglob("*.sp"):
        deck.unlink()
    with pytest.raises(CostError, match="no deck"):
        cost.spec_runs(folder)


def test_no_spec_folder_fails(tmp_path):
    with pytest.raises(CostError, match="simulated nothing"):
        cost.spec_runs(tmp_path)
