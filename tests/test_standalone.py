import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_standalone_deck_runs_with_the_kit_alone():
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = subprocess.run(["ngspice", "-b", "standalone_tt.sp"], cwd=BENCHES, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert result.returncode == 0, result.stderr[-2000:]
    assert not re.search(r"^\s*(error|fatal)", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
    assert float(printed["z_sensor_mohm"]) == pytest.approx(3.91, rel=0.02)
    assert float(printed["mismatch_pct"]) < 3.0
