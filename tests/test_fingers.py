import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

CASE = """* two devices of two fingers, the second finger flipped
.subckt pair A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=2u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.1p ps=0.5u w=2u l=0.13u pre_layout=0
X2 B G S VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X3 B G S VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
C0 A B 1.5e-15
.ends
"""


def test_fingers_join_with_their_areas_by_net():
    lines = fingers.join(CASE.splitlines())
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 3
    first = devices[0].split()
    assert first[1:5] == ["A", "G", "S", "VSS"]
    params = dict(word.split("=") for word in first[6:])
    assert params["w"] == "4u" and params["ng"] == "2"
    # the flipped finger's source side (0.1p) is on A, its drain side (0.4p) on S
    assert params["ad"] == "0.3p" and params["as"] == "1p"
    assert params["pd"] == "1.5u" and params["ps"] == "5u"
    assert "l=0.5u" in devices[2] and "ng=1" in devices[2]
    assert "C0 A B 1.5e-15" in lines


def test_unreadable_value_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join(["X0 A G S VSS sg13_lv_nmos ad=0.2q pd=1u as=0.6p ps=3u w=2u l=0.13u"])


def test_missing_area_fails():
    with pytest.raises(fingers.NetlistError, match="no ad"):
        fingers.join(["X0 A G S VSS sg13_lv_nmos pd=1u as=0.6p ps=3u w=2u l=0.13u"])


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode == 1 and "no extracted netlist" in run.stderr
