# ------------------------------------------------------------------
# test_cpu_report.py: CPU minutes by bench from run folders
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402


def write_run(root, relative, text):
    path = root / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_runs_sum_by_bench_and_part(tmp_path):
    write_run(tmp_path, "lane/spec/offset/typical_sample_1", "raw_mv = 2\nbench_cpu_s = 600.0\n")
    write_run(tmp_path, "lane/spec/offset/slow_sample_1", "bench_cpu_s = 120.0\n")
    write_run(tmp_path, "lane/spec/lane/typical", "bit_errors = 0\nbench_cpu_s = 30.5\n")
    write_run(tmp_path, "lane/faults/trim_sense_reversed/spec/model/typical", "bench_cpu_s = 330\n")
    write_run(tmp_path, "lane/spec/ctle/slow", "boost_max_db = 8.8\n")
    table = cpu_report.collect(tmp_path)
    assert table[("lane", "spec", "offset")] == [2, 2, 720.0]
    assert table[("lane", "spec", "lane")] == [1, 1, 30.5]
    assert table[("lane", "faults/trim_sense_reversed/spec", "model")] == [1, 1, 330.0]
    assert table[("lane", "spec", "ctle")] == [1, 0, 0.0]
    lines = cpu_report.report(table)
    assert lines[1].split()[-1] == "12.0" and lines[1].split()[2] == "offset"
    assert lines[-1] == "benches' CPU: 18.0 min; 1 runs printed no bench_cpu_s (deck benches)"


def test_cpu_script_prints_the_commands_own_time(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "benches" / "cpu.sh"), sys.executable, "-c",
                           "import time\nstart = time.process_time()\n"
                           "while time.process_time() - start < 0.5: pass\nprint('x = 1')"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0] == "x = 1"
    assert 0.4 <= float(lines[1].split(" = ")[1]) <= 1.5


def test_cpu_script_keeps_a_failing_commands_status():
    done = subprocess.run(["bash", str(ROOT / "benches" / "cpu.sh"), "bash", "-c", "exit 3"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 3 and done.stdout.startswith("bench_cpu_s = ")


@pytest.mark.parametrize("text", ["bench_cpu_s = fast\n", "bench_cpu_s = -1\n", "bench_cpu_s = nan\n",
                                  "bench_cpu_s = 1\nbench_cpu_s = 2\n"])
def test_garbled_figures_fail(tmp_path, text):
    write_run(tmp_path, "lane/spec/offset/typical_sample_1", text)
    with pytest.raises(ValueError):
        cpu_report.collect(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_report.collect(tmp_path)
    with pytest.raises(ValueError):
        cpu_report.collect(tmp_path / "absent")
