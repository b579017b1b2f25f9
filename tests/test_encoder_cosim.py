# ---------------------------------------------------------------------------
# tests/test_encoder_cosim.py: encoder deck through ngspice and d_cosim
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "encoder_cosim.sp"
SOURCES = [ROOT / "rtl" / "gibfold_encoder_cosim.sv", ROOT / "rtl" / "gibfold_encoder.sv"]


def test_deck_reads_every_code_two_cycles_late(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"

    # The deck names the compiled model relative to where ngspice starts
    binary = tmp_path / "build" / "rtl" / "gibfold_encoder_cosim.vvp"
    binary.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gibfold_encoder_cosim",
                    "-o", str(binary), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)

    # ngspice hangs when d_cosim cannot open its model, so the run is bounded
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    cycles = re.search(r"^encoder_cosim_cycles = (\d+)", log, re.M)
    failures = re.search(r"^encoder_cosim_failures = (\d+)", log, re.M)
    assert result.returncode == 0 and cycles and failures, log
    assert int(cycles.group(1)) == 71
    assert int(failures.group(1)) == 0, log
    assert "mismatched XSPICE/co-simulator" not in log
