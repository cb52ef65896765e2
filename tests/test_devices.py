# ------------------------------------------------------------------
# test_devices.py: worst device voltages of an operating point
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOP = ["Xleft ina outa vcc 0 stage", "Xright inb outb vcc 0 stage", "Xtall int outt vcc 0 tall"]


def library():
    return [(CASES / "devices_netlist.sp").read_text()]


def voltages():
    return devices.read_voltages(CASES / "devices_op.txt")


def test_flattened_nodes_follow_the_ports():
    found = {path: (model, nodes) for path, model, nodes in devices.flatten(TOP, library())}
    assert found["xright.xq1"] == ("npn13g2", ["vcc", "inb", "outb"])
    assert found["xtall.xinner.xq2"] == ("npn13g2", ["xtall.xinner.col", "xtall.xinner.base", "xtall.mid"])
    assert found["xleft.xm1"] == ("sg13_lv_nmos", ["outa", "ina", "0", "0"])
    assert "xtall.xm2" not in found
    assert len(found) == 10


def test_known_case():
    figures = devices.worst(devices.flatten(TOP, library()), voltages())
    assert figures["vce_max_v"] == pytest.approx(1.35)
    assert figures["vce_max_device"] == "xright.xq1"
    assert figures["vbe_reverse_max_v"] == pytest.approx(0.6)
    assert figures["vbe_reverse_max_device"] == "xtall.xinner.xq2"
    assert figures["lv_mos_max_v"] == pytest.approx(2.3)
    assert figures["lv_mos_max_device"] == "xleft.xm1"


def test_followers_wired_backwards_conduct_nowhere():
    text = library()[0].replace("XQ1 vcc in out vss npn13G2", "XQ1 out in vcc vss npn13G2")
    with pytest.raises(ValueError, match="conducting"):
        devices.worst(devices.flatten(TOP, [text]), voltages())


def test_left_and_right_swapped():
    levels = voltages()
    for left, right in (("ina", "inb"), ("outa", "outb"), ("xleft.col", "xright.col"),
                        ("xleft.base", "xright.base")):
        levels[left], levels[right] = levels[right], levels[left]
    figures = devices.worst(devices.flatten(TOP, library()), levels)
    assert figures["vce_max_v"] == pytest.approx(1.35)
    assert figures["vce_max_device"] == "xleft.xq1"
    assert figures["lv_mos_max_v"] == pytest.approx(2.3)
    assert figures["lv_mos_max_device"] == "xright.xm1"


def test_reverse_junction_in_either_order():
    levels = voltages()
    levels["xleft.base"] = 0.8
    figures = devices.worst(devices.flatten(TOP, library()), levels)
    assert figures["vbe_reverse_max_v"] == pytest.approx(0.65)
    assert figures["vbe_reverse_max_device"] == "xleft.xq2"


def test_an_off_hbt_is_not_counted():
    levels = voltages()
    levels["xtall.mid"] = 0.4
    figures = devices.worst(devices.flatten(TOP, library()), levels)
    assert figures["vce_max_v"] == pytest.approx(2.1)
    assert figures["vce_max_device"] == "xtall.xinner.xq1"


def test_npn13g2v_and_hv_mos_are_left_out():
    levels = voltages()
    levels["outt"] = 0.0
    figures = devices.worst(devices.flatten(TOP, library()), levels)
    assert figures["vce_max_device"] == "xright.xq1"
    assert figures["lv_mos_max_device"] == "xleft.xm1"


def test_report_lines():
    lines = devices.report(CASES / "devices_op.txt", "\n".join(TOP), library(), prefix="held_")
    assert lines == ["held_vce_max_v = 1.3500", "held_vce_max_device: xright.xq1",
                     "held_vbe_reverse_max_v = 0.6000", "held_vbe_reverse_max_device: xtall.xinner.xq2",
                     "held_lv_mos_max_v = 2.3000", "held_lv_mos_max_device: xleft.xm1"]


def test_missing_node_fails():
    levels = voltages()
    del levels["xright.col"]
    with pytest.raises(ValueError, match="xright.col"):
        devices.worst(devices.flatten(TOP, library()), levels)


def test_nothing_conducting_fails():
    levels = {name: 0.0 for name in voltages()}
    with pytest.raises(ValueError, match="conducting"):
        devices.worst(devices.flatten(TOP, library()), levels)


def test_garbled_and_truncated_files_fail(tmp_path):
    with pytest.raises(ValueError):
        devices.read_voltages(CASES / "devices_op_garbled.txt")
    with pytest.raises(ValueError):
        devices.read_voltages(CASES / "operating_point_truncated.txt")
    with pytest.raises(ValueError):
        devices.read_voltages(CASES / "operating_point_nan.txt")
    with pytest.raises(FileNotFoundError):
        devices.read_voltages(tmp_path / "absent.raw")


def test_ports_that_do_not_match_fail():
    with pytest.raises(ValueError, match="ports"):
        devices.flatten(["Xleft ina outa 0 stage"], library())


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="subcircuit"):
        devices.flatten(TOP, [library()[0].replace(".ends stage", "")])


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="cml_nowhere"):
        devices.flatten(TOP + ["Xlost a b vcc 0 cml_nowhere"], library())
