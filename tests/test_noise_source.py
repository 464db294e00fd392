# ============================================================================
# test_noise_source.py  290 K source convention of the noise bench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("temperature", [-20, 27, 85])
def test_pad_reads_3_db(tmp_path, temperature):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = (CASES / "pad_3db.sp").read_text().replace(".control", f".temp {temperature}\n.control", 1)
    (tmp_path / "pad.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^nf_db = (\S+)$", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    assert float(found[0]) == pytest.approx(3.0, abs=0.01)
