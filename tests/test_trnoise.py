"""trnoise sizing tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "trnoise_rc.sp"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_trnoise_density_matches_the_static_bench_sizing(tmp_path):
    print("trnoise(NA, NT) through an RC low-pass must give sqrt(2 NA^2 NT / (4 RC)), the density the static bench assumes")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"(?m)^rms_b\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout[-2000:]
    expected = math.sqrt(2 * 1.0 ** 2 * 0.3013e-9 / (4 * 1e3 * 10e-12))
    assert float(found[1]) == pytest.approx(expected, rel=0.05)
