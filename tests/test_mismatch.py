import numpy as np
import pytest

from conftest import load_bench
from dunstrobe import mismatch
from dunstrobe.slicer import MeasurementError

DECK = """top
.subckt leaf VDD VSS a y
Nsmall y a VSS VSS nmos_rvt l=20n nfin=1
Nlarge y a VDD VDD pmos_rvt l=20n nfin=16
.ends leaf
.subckt wrapper VDD VSS a y
Xinner VDD VSS a y leaf
Nbench y a VSS VSS nmos_rvt l=20n nfin=4
.ends wrapper
Xone VDD 0 in out leaf
Xtwo VDD 0 in out
+ wrapper
Nload out in 0 0 nmos_rvt l=20n nfin=2
"""


@pytest.fixture
def subcircuits():
    found = {}
    for name, ip in (("leaf", True), ("wrapper", False)):
        match = next(m for m in mismatch.SUBCKT.finditer(DECK) if m.group(1) == name)
        found[name] = (mismatch.joined(match.group(2)), ip)
    return found


def test_devices_of_the_ip_only(subcircuits):
    found = mismatch.devices(DECK, subcircuits)
    assert [(name, fins) for name, _, fins in found] == [
        ("n.xone.nsmall", 1), ("n.xone.nlarge", 16), ("n.xtwo.xinner.nsmall", 1), ("n.xtwo.xinner.nlarge", 16)]


def test_rename_keys_a_top_instance(subcircuits):
    found = mismatch.devices(DECK, subcircuits, {"Xone": "xslice.xone"})
    assert found[0][:2] == ("n.xone.nsmall", "n.xslice.xone.nsmall")
    assert found[2][1] == "n.xtwo.xinner.nsmall"


def test_device_without_fins_raises(subcircuits):
    broken = {"leaf": (["Nsmall y a VSS VSS nmos_rvt l=20n nfin={fins}"], True)}
    with pytest.raises(MeasurementError):
        mismatch.devices(DECK, broken)


def test_same_seed_same_draw_and_seeds_differ():
    assert mismatch.draw(7, "n.xcal.xcomparator.ninput_p", 12) == mismatch.draw(7, "n.xcal.xcomparator.ninput_p", 12)
    assert mismatch.draw(7, "n.xcal.xcomparator.ninput_p", 12) != mismatch.draw(8, "n.xcal.xcomparator.ninput_p", 12)
    assert mismatch.draw(7, "n.a", 1) != mismatch.draw(7, "n.b", 1)


def test_one_fin_sigma_is_twenty_millivolts():
    count = 4000
    draws = np.array([mismatch.draw(3, f"n.x{k}.nm", 1) for k in range(count)])
    error = mismatch.SIGMA_ONE_FIN / np.sqrt(2 * count)
    assert abs(draws.std(ddof=1) - 0.020) < 4 * error
    assert abs(draws.mean()) < 4 * 0.020 / np.sqrt(count)


def test_sigma_falls_with_the_root_of_the_fins():
    count = 4000
    draws = np.array([mismatch.draw(3, f"n.x{k}.nm", 16) for k in range(count)])
    assert abs(draws.std(ddof=1) - 0.005) < 4 * 0.005 / np.sqrt(2 * count)


def test_alters_give_each_device_its_draw():
    block = mismatch.alters(5, [("n.xone.nsmall", "n.xslice.xone.nsmall", 1)])
    value = mismatch.draw(5, "n.xslice.xone.nsmall", 1)
    assert block == f".control\nalter n.xone.nsmall delvtrand={value:.6e}\n.endc\n"


def search_waves(threshold, start=0.35, span=0.032, periods=8, period=1e-9, vdd=0.7):
    """A halving search on a comparator with a known threshold, sampled at 1 ps."""
    time = np.arange(0, (periods + 3) * period, 1e-12)
    clock = np.where((time % period) >= period / 2, vdd, 0.0)
    level, q, zq = start, np.zeros_like(time), np.zeros_like(time)
    high = level > threshold
    move = span
    for k, at in enumerate(time):
        if k and clock[k] > clock[k - 1]:
            high = level > threshold
            if at > 2.5 * period:
                level += -move if high else move
                move /= 2
        q[k] = vdd if high else 0.0
        zq[k] = level
    return time, zq, q, clock


def test_search_threshold_known_answer():
    time, zq, q, clock = search_waves(0.3473)
    assert mismatch.search_threshold(time, zq, q, clock, 0.7, 1e-9, 2.5e-9) == pytest.approx(0.3473, abs=3e-4)


def test_search_out_of_reach_raises():
    time, zq, q, clock = search_waves(0.45)
    with pytest.raises(MeasurementError):
        mismatch.search_threshold(time, zq, q, clock, 0.7, 1e-9, 2.5e-9)


def test_sweep_table_and_flip_code():
    rises = 1e-9 + 0.5e-9 * np.arange(34) + 20e-12
    high = np.arange(34) < 13
    table = mismatch.sweep_table(rises, high, 2e-9, 0.5e-9, 32)
    assert table == [code < 11 for code in range(32)]
    assert mismatch.flip_code(table) == 11
    assert mismatch.flip_code([True] * 32) == 32
    assert mismatch.flip_code([False] * 32) == 0


def test_flip_code_refuses_a_threshold_that_falls():
    with pytest.raises(MeasurementError):
        mismatch.flip_code([True, False, True] + [False] * 29)


def test_sweep_table_needs_every_slot():
    rises = 1e-9 + 0.5e-9 * np.arange(20)
    with pytest.raises(MeasurementError):
        mismatch.sweep_table(rises, np.ones(20, bool), 1e-9, 0.5e-9, 32)


def test_ramp_threshold_either_way():
    levels = np.linspace(-0.010, 0.010, 21)
    high = levels > 0.0031
    assert mismatch.ramp_threshold(None, high, levels) == pytest.approx(0.0035)
    assert mismatch.ramp_threshold(None, high[::-1], levels[::-1]) == pytest.approx(0.0035)


def test_ramp_threshold_with_swapped_sense_or_no_change_raises():
    levels = np.linspace(-0.010, 0.010, 21)
    with pytest.raises(MeasurementError):
        mismatch.ramp_threshold(None, levels < 0.0031, levels)
    with pytest.raises(MeasurementError):
        mismatch.ramp_threshold(None, np.ones(21, bool), levels)


def test_furthest_from_sixty_in_either_order_keeps_its_sign():
    assert mismatch.furthest({1: 61.0, 2: 55.5, 3: 64.0}) == (2, 55.5)
    assert mismatch.furthest({3: 64.0, 2: 55.5, 1: 61.0}) == (2, 55.5)
    assert mismatch.furthest({1: 59.0, 2: 66.5}) == (2, 66.5)


def test_largest_in_either_order_keeps_its_sign():
    assert mismatch.largest({1: 2.0, 2: -7.5, 3: 7.0}) == (2, -7.5)
    assert mismatch.largest({3: 7.0, 2: -7.5, 1: 2.0}) == (2, -7.5)
    with pytest.raises(MeasurementError):
        mismatch.largest({})


def engine_figures(offset=-0.0181, slicer_flips=(14, 9, 21, 12), vdd=0.7):
    """Figures with a known calibration: 2 mV dac steps, the pull-up crossing the ZQ resistor's
    current between codes 30 and 31 (nearer 30), the pull-down crossing that between 25 and 26
    (nearer 25), and each slicer's decision falling at its flip code."""
    figures = {"vdd": vdd, "comparator_offset": offset}
    figures.update({f"dac_level_{k}": vdd / 2 + (k - 31) * vdd / 350 for k in range(64)})
    unit = vdd / 2 / 60 / 30.3
    sink = 30 * unit / 25.3
    for code in (0, 1, 2, 4, 8, 16, 32):
        figures[f"zq_current_{code}"] = code * unit
        figures[f"upper_current_{code}"] = code * unit
        figures[f"lower_current_{code}"] = -code * sink
    for k, flip in enumerate(slicer_flips):
        figures.update({f"slicer_high_{k}_{code}": int(code < flip) for code in range(32)})
    return figures


def test_engine_on_known_figures(tmp_path):
    bench = load_bench("mismatch")
    engine = bench.compile_engine(tmp_path)
    codes = bench.engine_codes(engine, tmp_path, engine_figures())
    assert (codes["null_code"], codes["pu_code"], codes["pd_code"], codes["fail"]) == (40, 30, 25, 0)
    assert [codes[f"trim_{k}"] for k in range(4)] == [13, 8, 20, 11]


def test_engine_flags_a_slicer_out_of_reach(tmp_path):
    bench = load_bench("mismatch")
    engine = bench.compile_engine(tmp_path)
    codes = bench.engine_codes(engine, tmp_path, engine_figures(slicer_flips=(14, 9, 32, 12)))
    assert codes["fail"] == 0b1000


def test_engine_refuses_a_missing_figure(tmp_path):
    bench = load_bench("mismatch")
    engine = bench.compile_engine(tmp_path)
    figures = engine_figures()
    del figures["dac_level_17"]
    with pytest.raises(Exception):
        bench.engine_codes(engine, tmp_path, figures)


def test_the_dc_deck_draws_as_the_slice_does():
    bench = load_bench("mismatch")
    found = bench.deck_devices()
    slice_keys = {key for _, key, _ in found["mismatch_comparator"]}
    dc_keys = {key for _, key, _ in found["mismatch_dc"]}
    assert dc_keys < slice_keys
    assert all(key.startswith("n.xcal.") for key in dc_keys)
    assert all(name.startswith("n.xdriver.") for name, _, _ in found["mismatch_driver"])
