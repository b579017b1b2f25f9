# ---------------------------------------------------------------------------
# test_encoder_cases.py: the encoder cases around the model
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_encoder_passes_every_case(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_encoder_bench.py")], capture_output=True,
                            text=True, timeout=600, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^cases: 1196$", result.stdout, re.M)
    assert re.search(r"^failures = 0$", result.stdout, re.M)
    assert "FAIL" not in result.stdout
