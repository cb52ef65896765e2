# ------------------------------------------------------------------
# test_netlist.py: hierarchy walk and thermal nodesets
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import netlist  # noqa: E402

LEAF = """
.subckt pair a b e vss
XQ1 a b e vss npn13G2 Nx=1
XQ2 b a e vss npn13G2 Nx=2
XM1 e b vss vss sg13_lv_nmos w=1u l=1u
XR1 a
+ b vss rppd w=1e-6 l=2e-6
.ends
"""

LEVEL = """
* two pairs and a follower
.subckt stage in out vss
Xleft in out tail vss pair
Xright out in tail vss pair
XQ3 vcc in out vss npn13G2v Nx=1 $ follower
.ends stage
"""


def test_paths_of_every_hbt():
    table = netlist.subcircuits([LEAF, LEVEL])
    paths = netlist.hbt_paths(["Xtop a b 0 stage", "Vsupply vcc 0 1"], table)
    assert paths == ["xtop.xleft.xq1", "xtop.xleft.xq2", "xtop.xright.xq1",
                     "xtop.xright.xq2", "xtop.xq3"]


def test_nodesets_name_thermal_nodes():
    text = netlist.thermal_nodesets("Xone a b 0 stage\nXtwo a b 0 pair\n", [LEAF, LEVEL], per_line=4)
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0] == (".nodeset v(xone.xleft.xq1.t)=0 v(xone.xleft.xq2.t)=0 "
                        "v(xone.xright.xq1.t)=0 v(xone.xright.xq2.t)=0")
    assert lines[1] == ".nodeset v(xone.xq3.t)=0 v(xtwo.xq1.t)=0 v(xtwo.xq2.t)=0"


def test_model_is_last_word_before_parameters():
    assert netlist.instance_model("XR1 a b vss rppd w=1e-6 l=2e-6") == "rppd"
    assert netlist.instance_model("Xs a b c sub") == "sub"


def test_deck_without_hbt_fails():
    with pytest.raises(ValueError, match="no HBT"):
        netlist.thermal_nodesets("Xr a b 0 rppd w=1u l=1u\n", [LEAF])


@pytest.mark.parametrize("text, message", [
    (".subckt open a\nXQ1 a a a a npn13G2\n", "no .ends"),
    (".ends\n", "without .subckt"),
    ("+ a b\n", "continuation"),
    (".subckt outer a\n.subckt inner b\n.ends\n.ends\n", "nested"),
])
def test_garbled_library_fails(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.subcircuits([text])


def test_recursive_hierarchy_fails():
    looped = ".subckt loop a\nXself a loop\n.ends\n"
    with pytest.raises(ValueError, match="deeper"):
        netlist.hbt_paths(["Xtop a loop"], netlist.subcircuits([looped]))
