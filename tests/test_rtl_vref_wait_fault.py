import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import ROOT, compile_sources, figures, model_sources, simulate

PATCH = ROOT / "tests" / "faults" / "train_seq_no_vref_wait.patch"

pytestmark = pytest.mark.usefixtures("icarus")


def patched_copy(folder):
    """rtl/, model/ and bench/ copied and the deliberate bug applied, which must apply cleanly"""
    for part in ("rtl", "model", "bench"):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    return folder


# A walk that launches each step's bursts with its mode-register write judges codes that the lagging DRAM
# has not reached, so bench logic's lagged case must end with another DRAM VREF or a fail flag.
def test_walk_without_vref_waits_fails_the_lagged_case(tmp_path):
    root = patched_copy(tmp_path / "copy")
    rtl = [root / "rtl" / "dunstrobe_map.sv"] + sorted(
        path for path in (root / "rtl").glob("*.sv") if path.name != "dunstrobe_map.sv")
    bench = compile_sources(tmp_path / "run", "logic_tb", rtl + model_sources(root), root / "bench", root)
    text = simulate(bench, ["+noiseless", "+lag_comparison"], timeout=900, cwd=root)
    values = figures(text)
    assert "checks" in values and "failures" in values, text[-2000:]
    assert "unlagged_dram_vref" in values and "lagged_dram_vref" in values, text[-2000:]
    assert values["failures"] > 0
    assert (values["lagged_dram_vref"] != values["unlagged_dram_vref"]
            or "check failed: nominal: trained without a fail flag" in text), text[-2000:]
