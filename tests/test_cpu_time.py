import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/lib/cpu_time.sh"


def test_fails_outside_ngspice():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout


def test_prints_the_cpu_time_of_the_calling_ngspice(tmp_path):
    deck = (ROOT / "tests/cases/cpu_time.sp").read_text().replace("CPU_TIME_SCRIPT", str(SCRIPT))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^cpu_s = ([0-9.]+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1
    assert 0 <= float(found[0]) < 60
