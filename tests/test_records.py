import shutil
from pathlib import Path

import pytest

from autora import records
from autora.records import RecordError, RunFailed

CASES = Path(__file__).parent / "cases"
MISMATCH_RUN = CASES / "mismatch_run"


@pytest.fixture
def mismatch_run(tmp_path):
    out = tmp_path / "mismatch"
    shutil.copytree(MISMATCH_RUN, out)
    return out


def test_known_spread():
    samples, word = records.read_samples(MISMATCH_RUN)
    assert word == "extracted layout of autora_quad (capacitance only), with the other blocks as schematics"
    assert [seed for seed, _ in samples] == [1, 2, 3]
    found = records.spread(samples)
    assert found["if_offset_signed_mv"][:2] == pytest.approx((0.5, 4.5))
    assert found["if_offset_mv"][:2] == pytest.approx((7 / 6, 3 * (21 / 36) ** 0.5))
    assert found["lo_rf_iso_db"][:2] == pytest.approx((42.0, 6.0))


@pytest.mark.parametrize("netlist, word", [
    ("schematic", "extracted layout of autora_quad, autora_tia (capacitance only), with the other blocks as schematics"),
    ("configured", "extracted layout of autora_quad, autora_tia (capacitance only)"),
])
def test_netlist_word_names_the_extracted_cells(netlist, word):
    assert records.netlist_word({(netlist, frozenset({"autora_tia", "autora_quad"}))}) == word


def test_netlist_word_of_mixed_runs_fails():
    with pytest.raises(RecordError, match="not one kind"):
        records.netlist_word({("configured", frozenset({"autora_quad"})), ("schematic", frozenset())})


def test_worst_seed_in_either_order():
    samples, _ = records.read_samples(MISMATCH_RUN)
    for ordered in (samples, samples[::-1]):
        found = records.spread(ordered)
        assert found["lo_rf_iso_db"][2:] == (40.0, 1)
        assert found["if_offset_mv"][2:] == (2.0, 3)
        assert found["if_offset_signed_mv"][2:] == (2.0, 3)
    flipped = [(seed, {**figures, "if_offset_signed_mv": -figures["if_offset_signed_mv"]}) for seed, figures in samples]
    assert records.spread(flipped)["if_offset_signed_mv"][2:] == (-2.0, 3)


def test_garbled_figure_fails():
    with pytest.raises(RecordError, match="not a figure"):
        records.read_figures(CASES / "post_garbled.log")


def test_missing_figure_fails(mismatch_run):
    log = mismatch_run / "spec" / "lo_only" / "tt_sample_2" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("lo_rf_iso_db")))
    with pytest.raises(RecordError, match="no figure lo_rf_iso_db"):
        records.read_samples(mismatch_run)


def test_failed_run_fails(mismatch_run):
    (mismatch_run / "spec" / "lo_only" / "tt_sample_3" / "post.log").write_text("error: lo_only: run too short\n")
    with pytest.raises(RunFailed, match="run too short"):
        records.read_samples(mismatch_run)
    (mismatch_run / "spec" / "lo_only" / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(RunFailed, match="no post.log"):
        records.read_samples(mismatch_run)


def test_values_that_disagree_fail(mismatch_run):
    values = mismatch_run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt sample 2,44,", "tt sample 2,45,"))
    with pytest.raises(RecordError, match="values.csv"):
        records.read_samples(mismatch_run)


def test_garbled_values_fail(mismatch_run):
    values = mismatch_run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where", "row;where"))
    with pytest.raises(RecordError, match="header"):
        records.read_samples(mismatch_run)
    values.unlink()
    with pytest.raises(RecordError, match="no values.csv"):
        records.read_samples(mismatch_run)


def write_crossings(out, change=None):
    """A crossings run folder in which every figure sits inside its limit, with one changed or removed."""
    good = {"conv": {"gain_db": 14.0, "if_mhz": 2.0}, "comp": {"gain_dev_db": 0.1}, "stb": {"pm_deg": 70.0},
            "vref_stb": {"pm_deg": 60.0}, "startup": {"settle_us": 4.0},
            "lo_only": {"lo_rf_iso_db": 50.0, "if_offset_mv": 3.0}}
    corners = [corner["name"] for corner in records.read_config(records.CROSSING_SETS["crossings"].config)["corner"]][:4]
    rows = ["row,where,value,unit,netlist"]
    for corner in corners:
        for bench, figures in good.items():
            figures = dict(figures)
            if change and change[:2] == (bench, corner):
                figures[change[2]] = change[3]
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* autora_tia\n")
            if figures.get("fail") is None:
                (folder / "post.log").write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()
                                                         if value is not None))
        rows.append(f"conv_gain,{corner},{good['conv']['gain_db']:g},dB,schematic")
    (out / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return corners


def test_crossings_all_met(tmp_path):
    write_crossings(tmp_path)
    text, failed = records.crossings(tmp_path, "make crossings", "0c4b8bf")
    assert failed == []
    assert text.count("| met |") == 4 * 8 and "missed" not in text.split("## Misses")[0]
    assert "Every figure is from the schematic." in text


def test_netlist_kind_read_from_each_run(mismatch_run):
    cells = mismatch_run / "spec" / "lo_only" / "tt_sample_2" / "cells.spice"
    cells.write_text(cells.read_text().replace("* autora_quad, extracted by the project\n", ""))
    with pytest.raises(RecordError, match="not one kind"):
        records.read_samples(mismatch_run)
    cells.unlink()
    with pytest.raises(RecordError, match="no cells.spice"):
        records.read_samples(mismatch_run)


def test_crossing_miss_is_listed(tmp_path):
    corners = write_crossings(tmp_path, ("stb", "ss_hot_wcs", "pm_deg", 54.0))
    text, failed = records.crossings(tmp_path, "make crossings", "0c4b8bf")
    assert len(failed) == 1 and "stb at ss_hot_wcs: pm_deg = 54.000 deg" in failed[0]
    assert "| stb | pm_deg | 54.000 deg | at least 55 | missed |" in text
    assert corners[1] == "ss_hot_wcs"


def test_crossing_failed_run_is_listed(tmp_path):
    write_crossings(tmp_path, ("comp", "ff_hot_wcs", "fail", True))
    text, failed = records.crossings(tmp_path, "make crossings", "0c4b8bf")
    assert len(failed) == 1 and "comp at ff_hot_wcs" in failed[0] and "no post.log" in failed[0]
    assert "| comp | gain_dev_db | run failed | at most 1 | missed |" in text


def test_crossing_missing_figure_fails(tmp_path):
    write_crossings(tmp_path, ("conv", "ss_cold_bcs", "if_mhz", None))
    with pytest.raises(RecordError, match="no figure if_mhz"):
        records.crossings(tmp_path, "make crossings", "0c4b8bf")


@pytest.mark.parametrize("swing", [0.2, 40.0])
def test_lobuf_crossings_judge_the_buffer_rows(tmp_path, swing):
    corners = [corner["name"] for corner in
               records.read_config(records.CROSSING_SETS["lobuf_crossings"].config)["corner"]][:7]
    for corner in corners:
        folder = tmp_path / "spec" / "lobuf" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench lobuf\n* autora_lobuf, extracted by the project\n")
        value = swing if corner == corners[-1] else 0.2
        (folder / "post.log").write_text(f"gain_lost_db = 0.01\nlo_off_swing_mv = {value:g}\nlo_off_rest_share = 0.99\n")
    rows = [f"lobuf_lo_margin,{corner},0.01,dB,layout" for corner in corners]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + rows) + "\n")
    text, failed = records.crossings(tmp_path, "make lobuf-crossings", "0c4b8bf", kind="lobuf_crossings")
    assert text.startswith("# Corner crossings of the LO buffer")
    assert "Every figure is from the extracted layout of autora_lobuf (capacitance only)." in text
    assert text.count("| met |") == 3 * 7 - len(failed)
    assert len(failed) == (swing > 10) and (not failed or f"lobuf at {corners[-1]}: lo_off_swing_mv" in failed[0])


def test_run_names_its_commit(mismatch_run):
    assert "at commit 0c4b8bf with uncommitted changes" in records.mismatch(mismatch_run, "make mismatch", "0c4b8bf-dirty")
    with pytest.raises(RecordError, match="not a commit"):
        records.mismatch(mismatch_run, "make mismatch", "")
