# ------------------------------------------------------------------
# test_logic_reset.py: the Icarus reset test and its runner
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_reset(root, **environment):
    return subprocess.run(["bash", str(root / "tb" / "reset.sh")], capture_output=True, text=True,
                          env={**os.environ, **environment}, timeout=300)


def unknown_outputs(result):
    figures = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(figures) == 1, result.stdout + result.stderr
    return int(figures[0])


def test_clean_logic_has_no_unknown_output(tmp_path):
    result = run_reset(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result) == 0


def test_unreset_output_is_counted(tmp_path):
    """idle left unknown in reset: one bit in each of the two instances."""
    root = project_copy(tmp_path)
    sequencer = root / "rtl" / "rx_sequencer.sv"
    text = sequencer.read_text()
    planted = text.replace("      idle         <= 1'b0;\n    end else begin",
                           "      idle         <= 1'bx;\n    end else begin", 1)
    assert planted != text
    sequencer.write_text(planted)
    result = run_reset(root)
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result) == 2


def test_unreadable_netlist_fails(tmp_path):
    result = run_reset(project_copy(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    root = project_copy(tmp_path)
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname", "mkdir", "grep", "tee"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run_reset(root, PATH=str(tools))
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stdout
