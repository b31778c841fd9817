import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_sources, rtl_sources, simulate, summary


def test_reset_leaves_no_unknown_output(tmp_path):
    text = simulate(compile_sources(tmp_path, "dunstrobe_ctrl_reset_tb", rtl_sources()))
    assert re.search(r"^reset_unknowns = 0$", text, re.MULTILINE), text
    passed, failed = summary(text)
    assert failed == 0 and passed == 41
