import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice")


def load_bench(name):
    """A bench script as a module, so that tests reach its functions."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def model_bench():
    return load_bench("model")


@pytest.fixture(scope="session")
def lane_bench():
    return load_bench("lane")


@pytest.fixture(scope="session")
def logic_trained(model_bench, tmp_path_factory):
    """Both profiles trained by dunstrobe_ctrl on the SystemVerilog model with the committed
    tables, as bench model trains them: the codes, and the offsets drawn for the model."""
    from dunstrobe import model
    tables_folder = ROOT / "model" / "tables"
    tables = model.load(tables_folder)
    chain, slicer = model_bench.offsets(tables)
    folder = tmp_path_factory.mktemp("logic")
    codes = {}
    for profile in model.PROFILES:
        ran = model_bench.logic(tables_folder, profile, folder, chain, slicer)
        assert ran["ctrl_fail"] == 0, f"training failed on the {profile} profile"
        codes[profile] = model_bench.logic_codes(ran)
    return {"codes": codes, "chain_offset_mv": chain, "slicer_offset_mv": slicer}


@pytest.fixture(scope="module")
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is needed and {' and '.join(missing)} is not on PATH")
