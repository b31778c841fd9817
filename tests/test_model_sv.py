import subprocess
from pathlib import Path

import pytest

from dunstrobe import model

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables"

pytestmark = pytest.mark.usefixtures("icarus")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "harness.vvp"
    sources = sorted(str(p) for p in (ROOT / "model").glob("*.sv") if p.name != "ctrl_harness.sv")
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + sources, check=True)
    return path


@pytest.fixture(scope="module")
def trained(logic_trained):
    return {**logic_trained["codes"], "chain_offset_mv": logic_trained["chain_offset_mv"],
            "calibration": model.calibrate(model.load(TABLES))}


def run(program, *arguments):
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("harness_") and " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = value
    return result, figures


def code_arguments(codes, chain):
    arguments = [f"+tables={TABLES}", f"+tx_delay={codes.tx_delay}", f"+rx_delay={codes.rx_delay}",
                 f"+dram_vref={codes.dram_vref}", f"+write_offset={codes.write_offset}",
                 f"+pu_code={codes.pu_code}", f"+pd_code={codes.pd_code}"]
    arguments += [f"+vref_read_{dq}={code}" for dq, code in enumerate(codes.vref_read)]
    arguments += [f"+offset_mv_{dq}={value:.3f}" for dq, value in enumerate(chain)]
    return arguments


@pytest.mark.parametrize("profile", ["long", "short"])
def test_trained_codes_carry_bursts_without_error(program, trained, profile):
    arguments = code_arguments(trained[profile], trained["chain_offset_mv"])
    if profile == "short":
        arguments.append("+channel=short")
    result, figures = run(program, *arguments)
    assert result.returncode == 0, result.stderr
    assert int(figures["harness_bits"]) == 1024
    assert int(figures["harness_errors"]) == 0


def test_calibration_on_the_model_lands_next_to_the_python_codes(program, trained):
    result, figures = run(program, *code_arguments(trained["long"], trained["chain_offset_mv"]))
    assert abs(int(figures["harness_pu_code"]) - trained["calibration"]["pu_code"]) <= 1
    assert abs(int(figures["harness_pd_code"]) - trained["calibration"]["pd_code"]) <= 1


def test_a_transmit_delay_half_a_ui_off_gives_errors(program, trained):
    codes = trained["long"]
    shifted = model.Codes(**{**codes.__dict__, "tx_delay": (codes.tx_delay + 67) % 512})
    result, figures = run(program, *code_arguments(shifted, trained["chain_offset_mv"]))
    assert int(figures["harness_errors"]) > 50


def test_open_zq_rails_the_pull_up(program, trained):
    result, figures = run(program, "+zq_ohm=1e9", *code_arguments(trained["long"], trained["chain_offset_mv"]))
    assert int(figures["harness_pu_code"]) == 0


def test_missing_tables_stop_the_model(program, tmp_path):
    result, figures = run(program, f"+tables={tmp_path}")
    assert "harness_errors" not in figures
    assert "cannot open" in result.stdout + result.stderr


def test_the_write_strobe_is_timed_as_the_python_model_times_it(tmp_path):
    program = tmp_path / "clock_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "model_tables.sv"),
                    str(ROOT / "tests" / "clock_probe_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+tables={TABLES}"], capture_output=True, text=True,
                            timeout=120)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    tables = model.load(TABLES)
    assert float(printed["long_clock_ps"]) == pytest.approx(model.clock_delay(tables.long["strobe"]) * 1e12, abs=0.2)
    assert float(printed["short_clock_ps"]) == pytest.approx(model.clock_delay(tables.short["strobe"]) * 1e12,
                                                              abs=0.2)
    assert float(printed["long_half_ps"]) - float(printed["long_clock_ps"]) > 10
