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
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "encoder.py")], capture_output=True,
                            text=True, timeout=600, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^cases: 1196$", result.stdout, re.M)
    assert re.search(r"^failures = 0$", result.stdout, re.M)
    assert "FAIL" not in result.stdout


def test_case_summary_must_match_the_listed_failures():
    sys.path.insert(0, str(ROOT / "benches"))
    import encoder
    listed = "FAIL bubble at 15: code 40, expected 41\ngibfold_model_encoder_tb: 20 cases, 1 failures\n"
    assert encoder.parse_cases(listed) == (20, ["FAIL bubble at 15: code 40, expected 41"])
    import pytest
    with pytest.raises(encoder.BenchError, match="lists 0"):
        encoder.parse_cases("gibfold_model_encoder_tb: 20 cases, 1 failures\n")
    with pytest.raises(encoder.BenchError, match="one summary"):
        encoder.parse_cases("FAIL x\n")
