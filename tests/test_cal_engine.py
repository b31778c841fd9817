import re
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
ENGINE = ROOT / "rtl" / "cal_engine.sv"
CASES = HERE / "cases" / "cal_engine.txt"
FIELDS = ["offset_mv", "zq_ohm", "up_crossing", "down_crossing", "votes", "stuck",
          "null_code", "pu_code", "pd_code", "fail"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def read_cases(path=CASES):
    cases = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(FIELDS) + 1:
            raise ValueError(f"{path}: case line needs {len(FIELDS) + 1} fields: {line}")
        cases.append((words[0], dict(zip(FIELDS, words[1:]))))
    return cases


def build(folder, bench):
    target = folder / (bench + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ENGINE), str(HERE / (bench + ".sv"))],
                   check=True, capture_output=True, text=True)
    return target


def run(target, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(target), *plusargs], capture_output=True, text=True, timeout=60)
    return result.stdout


def summary(text):
    found = SUMMARY.findall(text)
    if not found:
        raise AssertionError("testbench printed no summary:\n" + text)
    passed, failed = (int(value) for value in found[-1])
    return passed, failed


@pytest.fixture(scope="module")
def engine_bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("cal_engine"), "cal_engine_tb")


@pytest.mark.parametrize("name,case", read_cases(), ids=[name for name, _ in read_cases()])
def test_case(engine_bench, name, case):
    text = run(engine_bench, [f"+{key}={value}" for key, value in case.items()])
    passed, failed = summary(text)
    assert failed == 0, text
    assert passed >= 12


def test_wrong_expectation_is_reported(engine_bench):
    name, case = read_cases()[1]
    case = dict(case, pu_code=str(int(case["pu_code"]) - 1))
    passed, failed = summary(run(engine_bench, [f"+{key}={value}" for key, value in case.items()]))
    assert failed == 1


def test_missing_case_argument_gives_no_summary(engine_bench):
    name, case = read_cases()[0]
    case.pop("fail")
    with pytest.raises(AssertionError):
        summary(run(engine_bench, [f"+{key}={value}" for key, value in case.items()]))


def test_garbled_case_line_raises(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("nearer_is_lower 9 60 30.2\n")
    with pytest.raises(ValueError):
        read_cases(path)


def test_reset_leaves_no_unknown_output(tmp_path):
    text = run(build(tmp_path, "cal_engine_reset_tb"))
    assert re.search(r"^reset_unknowns = 0$", text, re.MULTILINE), text
    passed, failed = summary(text)
    assert failed == 0 and passed == 21
