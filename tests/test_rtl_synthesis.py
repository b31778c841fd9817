import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import ROOT, rtl_sources

MODULES = ["prbs7", "ser8to4", "des4to8", "rx_fifo", "read_gate", "regs", "cal_engine", "train_seq", "dunstrobe_ctrl"]
LATCHES = "t:$_DLATCH_* t:$dlatch t:$_SR_* t:$sr t:$_DLATCHSR_* t:$dlatchsr"


def synthesise(top, sources):
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; "
              f"synth -top {top} -flatten; select -assert-none {LATCHES}; stat")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=ROOT, timeout=300)


@pytest.mark.parametrize("top", MODULES)
def test_module_synthesises_without_latches(top):
    result = synthesise(top, rtl_sources())
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"latch inferred|warning", result.stdout + result.stderr, re.IGNORECASE)


def test_a_latch_is_caught(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text("module held (input logic enable, input logic d, output logic q);\n"
                      "  always_latch if (enable) q = d;\nendmodule\n")
    assert synthesise("held", [source]).returncode != 0
