# ------------------------------------------------------------------------
# test_cpu_time.py  CPU table of a sign-off run
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_time.py"


def table(csv_path):
    return subprocess.run([sys.executable, str(SCRIPT), "table", str(csv_path)],
                          capture_output=True, text=True, timeout=60)


def test_runs_summed_by_bench(tmp_path):
    path = tmp_path / "cpu.csv"
    path.write_text("pid,folder,command,cpu_s\n"
                    "1,build/signoff/kurvane/spec/mod_dc/tt,python3,10.0\n"
                    "2,build/signoff/kurvane/spec/mod_dc/tt/mod,ngspice,400.0\n"
                    "3,build/signoff/kurvane/spec/mod_dc/ss_hot/int1,ngspice,20.0\n"
                    "4,build/signoff/kurvane/spec/comp/tt,ngspice,14.0\n"
                    "5,.,python3,3.0\n")
    result = table(path)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()}
    assert rows["kurvane:mod_dc"] == ["2", "20.0", "410.0", "430.0"]
    assert rows["kurvane:comp"] == ["1", "14.0", "14.0", "14.0"]
    assert rows["total"] == ["4", "447.0"]


def test_empty_record_fails(tmp_path):
    path = tmp_path / "cpu.csv"
    path.write_text("pid,folder,command,cpu_s\n")
    assert table(path).returncode != 0


def test_missing_record_fails(tmp_path):
    assert table(tmp_path / "none.csv").returncode != 0
