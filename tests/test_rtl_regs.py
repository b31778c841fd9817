import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_bench, simulate, summary


def test_register_map(tmp_path):
    text = simulate(compile_bench(tmp_path, "regs_tb", ["regs.sv"]))
    passed, failed = summary(text)
    assert failed == 0, text
    assert passed == 40
