import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from reduce_extracted import NetlistError, reduce  # noqa: E402

NETLIST = """* test cell
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 VSS VSS cap_cmim l=8.11u w=8.11u
X5 A B cap_cmim l=8.11u w=8.11u
Cw0 A B 1e-16
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "C"))}


def test_parallel_fingers_merge_with_turned_areas():
    reduced, counts = reduce(NETLIST)
    lines = devices(reduced)
    assert counts == {"transistors": 4, "merged": 2, "dummies": 1}
    assert "m=3" in lines["X0"]
    # X1 is turned round, so its drain area 1p counts as source area: mean as = (2 + 1 + 2)/3 p
    assert "ad=1.33333e-12" in lines["X0"] and "as=1.66667e-12" in lines["X0"]
    assert "m=1" in lines["X3"] and "l=1u" in lines["X3"]
    assert "X4" not in lines and "X5" in lines and "Cw0" in lines


def test_other_length_or_gate_is_not_merged():
    text = NETLIST.replace("X2 A G B", "X2 A A B")
    reduced, counts = reduce(text)
    assert counts["merged"] == 3


@pytest.mark.parametrize("line", [
    "X9 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p w=2u l=0.5u",
    "X9 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6x w=2u l=0.5u",
    "X9 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u m=2",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(NetlistError):
        reduce(NETLIST.replace(".ends cell", line + "\n.ends cell"))


def test_missing_file_fails(tmp_path):
    script = Path(__file__).parent.parent / "layout" / "reduce_extracted.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "reduce_extracted" in result.stderr
