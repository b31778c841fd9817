import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dunstrobe import model

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables"
CASES = Path(__file__).resolve().parent / "cases"
UI = model.UI
TAU = 40e-12


def one_pole(points=4096):
    return 1 - np.exp(-np.arange(points) * model.STEP / TAU)


def linear_tables(up_ohm=100.0, down_ohm=100.0, vdd=0.7, steps=None, long_steps=None):
    """Tables whose legs are ideal resistors, leg k carrying 2^k units; code 63 gives the given ohms."""
    volts = np.linspace(-0.2, 0.95, 231)
    units = np.array([2 ** k for k in range(model.LEGS)], dtype=float) / 63
    pullup = units[:, None] * (vdd - volts)[None, :] / up_ohm
    pulldown = -units[:, None] * volts[None, :] / down_ohm
    figures = {name: 0.0 for name in model.BLOCK_FIGURES}
    figures.update(vdd=vdd, edge_ps=1.0, receive_gain=1.0, receive_pole_ghz=100.0, slicer_trim_mv=3.0)
    short = steps or {}
    return model.Tables(figures, volts, pullup, pulldown, np.zeros(512), np.zeros(64), np.zeros(64),
                        long_steps or {}, short)


def test_superposition_matches_a_hand_computed_one_pole_channel():
    bits = [0, 1, 1, 0, 1]
    edge_times, deltas = model.transitions(bits, 0.0, 0.0)
    times = np.array([1.5, 2.5, 3.5, 4.5, 6.0]) * UI

    def rise(t):
        return np.where(t > 0, 1 - np.exp(-t / TAU), 0.0)

    hand = rise(times - 1 * UI) - rise(times - 3 * UI) + rise(times - 4 * UI)
    summed = model.superpose(times, edge_times, deltas, one_pole())
    assert np.allclose(summed, hand, atol=1e-3)
    assert summed[2] < 0.25 and summed[1] > 0.9


def test_superposition_holds_the_settled_value_past_the_table():
    bits = [1] + [0] * 60
    edge_times, deltas = model.transitions(bits, 0.0, 0.0)
    short_table = one_pole(512)
    late = model.superpose([3e-9, 7e-9], edge_times, deltas, short_table)
    assert np.allclose(late, 0.0, atol=1e-6)
    edge_times, deltas = model.transitions([1] * 61, 0.0, 0.0)
    assert np.allclose(model.superpose([7e-9], edge_times, deltas, short_table), short_table[-1])


def test_crossing_delay_of_one_pole_is_tau_ln_2():
    assert model.crossing_delay(one_pole()) == pytest.approx(TAU * math.log(2), abs=0.05e-12)


def test_crossing_delay_fails_on_a_flat_response():
    with pytest.raises(model.ModelError):
        model.crossing_delay(np.zeros(100))


def test_widest_window_in_both_orders():
    passing = [True, True, False, True, True, True, False]
    assert model.widest(passing) == (3, 5)
    assert model.widest(passing[::-1]) == (1, 3)
    assert model.widest([False, False]) is None


def test_nearest_code_in_both_orders_and_ties():
    values = [math.inf, 90.0, 61.0, 58.0, 40.0]
    assert model.nearest(values, 60.0) == 2
    assert model.nearest([math.inf] + values[1:][::-1], 60.0) == 3
    assert model.nearest([math.inf, 62.0, 58.0], 60.0) == 1


def test_calibration_of_ideal_resistor_legs():
    tables = linear_tables(up_ohm=30.0, down_ohm=20.0)
    found = model.calibrate(tables)
    assert found["pu_code"] == 32
    assert found["pd_code"] == round(63 * 20.0 / (30.0 * 63 / 32))
    assert found["short_pu_code"] == 16
    assert found["pullup_ohm"] == pytest.approx(30.0 * 63 / 32)


def test_driver_current_signs():
    tables = linear_tables()
    assert model.driver_current(tables, "pullup", 63, 0.35) == pytest.approx(0.35 / 100.0)
    assert model.driver_current(tables, "pulldown", 63, 0.35) == pytest.approx(-0.35 / 100.0)
    assert model.impedance(tables, "pulldown", 63) == pytest.approx(100.0)


def test_pad_integration_charges_the_pad_through_the_driver():
    """An open line that carries the pad voltage to the far end unchanged leaves
    the pad capacitance alone on the driver: an RC rise of 100 ohm and 200 fF."""
    points = 4096
    steps = {"line_current": np.zeros(points), "line_far": np.concatenate([[0.0], np.ones(points - 1)])}
    tables = linear_tables(steps=steps)
    tables.figures["launch_ps"] = 0.0
    tables.figures["strobe_launch_ps"] = 0.0
    lane = model.Lane(tables, "short", model.Codes(63, 63, 63))
    stream = [0, 0] + [1] * 8
    times = 2 * UI + np.array([20e-12, 40e-12, 100e-12, 300e-12])
    far = lane.integrated(stream, times)
    expected = 0.7 * (1 - np.exp(-(times - 2 * UI) / (100.0 * model.PAD)))
    assert np.allclose(far, expected, atol=0.02)


def test_driver_capacitance_runs_straight_between_its_two_codes():
    tables = dataclasses.replace(linear_tables(), driver_farad=(80e-15, 59e-15))
    assert model.driver_capacitance(tables, 0) == pytest.approx(80e-15)
    assert model.driver_capacitance(tables, 63) == pytest.approx(59e-15)
    assert model.driver_capacitance(tables, 21) == pytest.approx(73e-15)


def test_pad_integration_adds_the_driver_capacitance_to_the_pad():
    """The open line of the test above with 100 fF of driver capacitance: the RC is 100 ohm and 300 fF."""
    points = 4096
    steps = {"line_current": np.zeros(points), "line_far": np.concatenate([[0.0], np.ones(points - 1)])}
    tables = dataclasses.replace(linear_tables(steps=steps), driver_farad=(100e-15, 100e-15))
    tables.figures["launch_ps"] = 0.0
    lane = model.Lane(tables, "short", model.Codes(63, 63, 63))
    times = 2 * UI + np.array([20e-12, 40e-12, 100e-12, 300e-12])
    far = lane.integrated([0, 0] + [1] * 8, times)
    expected = 0.7 * (1 - np.exp(-(times - 2 * UI) / (100.0 * (model.PAD + 100e-15))))
    assert np.allclose(far, expected, atol=0.02)
    assert far[1] < 0.7 * (1 - np.exp(-40e-12 / (100.0 * model.PAD))) - 0.05


def test_loader_fails_without_the_driver_capacitance(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    (folder / "driver_pad.txt").unlink()
    with pytest.raises(model.ModelError):
        model.load(folder)
    shutil.copy(CASES / "model_table_garbled.txt", folder / "driver_pad.txt")
    with pytest.raises(model.ModelError):
        model.load(folder)


def test_table_reader_fails_on_missing_garbled_or_unnamed_files(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.txt", 2)
    shutil.copy(CASES / "model_table_garbled.txt", tmp_path / "garbled.txt")
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "garbled.txt", 2)
    (tmp_path / "unnamed.txt").write_text("0 1.0\n1 2.0\n")
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "unnamed.txt", 2)
    with pytest.raises(model.ModelError):
        model.read_table(TABLES / "dcdl.txt", 2, rows=64)


def test_figures_reader_fails_on_a_missing_or_repeated_name(tmp_path):
    text = (TABLES / "blocks.txt").read_text().splitlines()
    (tmp_path / "blocks.txt").write_text("\n".join(line for line in text if not line.startswith("edge_ps")))
    with pytest.raises(model.ModelError):
        model.read_figures(tmp_path / "blocks.txt")
    (tmp_path / "blocks.txt").write_text("\n".join(text + ["vdd 0.7"]))
    with pytest.raises(model.ModelError):
        model.read_figures(tmp_path / "blocks.txt")


def test_the_logic_codes_carry_both_profiles_without_error(logic_trained):
    tables = model.load(TABLES)
    found = model.evaluate(tables, logic_trained["codes"], logic_trained["chain_offset_mv"],
                           logic_trained["slicer_offset_mv"], bits=512)
    # two profiles, eight DQs, a write and a read of 512 bits each
    assert found["bits"] == 2 * 8 * 2 * 512
    assert found["errors"] == 0
    assert found["long_eye_ui"] > 0 and found["short_eye_ui"] > 0


def test_a_dram_vref_off_the_eye_gives_write_errors(logic_trained):
    tables = model.load(TABLES)
    codes = dict(logic_trained["codes"])
    codes["long"] = dataclasses.replace(codes["long"], dram_vref=60)
    found = model.evaluate(tables, codes, logic_trained["chain_offset_mv"], logic_trained["slicer_offset_mv"],
                           bits=256)
    assert found["errors"] > 1000
    assert found["long_eye_ui"] == 0


def test_write_eye_of_the_lane_closes_for_a_mistimed_or_weak_driver():
    tables = model.load(TABLES)
    bits = model.prbs7(128, 0x7F)
    height, width = model.write_eye(tables, bits, {"pu_code": 32, "pd_code": 32}, vref="midpoint")
    assert height > 0 and width > 0
    weak_height, _ = model.write_eye(tables, bits, {"pu_code": 4, "pd_code": 4}, vref="midpoint")
    assert weak_height < height / 2
    short_height, short_width = model.short_write_eye(tables, bits, {"pu_code": 16, "pd_code": 16}, "midpoint")
    assert short_height > height
    with pytest.raises(model.ModelError):
        model.write_eye(tables, [1, 0, 1], {"pu_code": 32, "pd_code": 32})


def test_write_eye_of_the_lane_is_taken_at_the_dram_vref():
    tables = model.load(TABLES)
    bits = model.prbs7(128, 0x7F)
    _, centred = model.write_eye(tables, bits, {"pu_code": 32, "pd_code": 32}, vref="midpoint")
    _, high = model.write_eye(tables, bits, {"pu_code": 32, "pd_code": 32, "dram_vref": 24})
    assert high < centred - 0.3


def test_long_write_eye_of_a_one_pole_line():
    """38 ohm legs into 2 ohm of line and 60 ohm settle at 0.7 * 60 / (38 + 2 + 60) = 420 mV, and
    VREF code 20 is 0.7 * 0.30 = 210 mV, the midpoint. A 25 ps pole crosses it 25 ln 2 ps after
    each edge, so the eye is 1 UI wide. At its centre, 62.5 ps later, the worst one and the worst
    zero each lie half of exp(-62.5 / 25) = 0.0821 of the swing from their levels, so the eye is
    420 * (1 - 0.0821) = 385.5 mV high."""
    grid = np.arange(4096) * model.STEP
    settled = model.TERMINATION_OHM / (60.0 + model.LINE_OHM + model.TERMINATION_OHM)
    steps = {"write": settled * (1 - np.exp(-grid / 25e-12)), "aggressor": np.zeros(grid.size)}
    tables = linear_tables(up_ohm=38.0, down_ohm=38.0, long_steps=steps)
    lane = model.Lane(tables, "long", model.Codes(63, 63, 63, dram_vref=20))
    eye = lane.write_eye(model.periodic_stream(0x7F, 3), settle=127)
    assert eye.vref == pytest.approx(0.210)
    assert eye.height_mv == pytest.approx(385.5, abs=1.0)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)


def test_write_centre_of_a_one_pole_line():
    """The data of the one-pole line above crosses VREF 25 ln 2 = 17.33 ps after each edge, so its
    eye is centred 17.33 + 62.5 = 79.83 ps after the edge. A strobe step first whole at 100 ps
    crosses half-way at 99.5 ps, which puts the DRAM's crossing 19.67 ps after the eye's centre, and
    one first whole at 40 ps puts it 40.33 ps before."""
    grid = np.arange(4096) * model.STEP
    settled = model.TERMINATION_OHM / (60.0 + model.LINE_OHM + model.TERMINATION_OHM)
    steps = {"write": settled * (1 - np.exp(-grid / 25e-12)), "aggressor": np.zeros(grid.size),
             "strobe": (np.arange(grid.size) >= 100).astype(float)}
    tables = linear_tables(up_ohm=38.0, down_ohm=38.0, long_steps=steps)
    lane = model.Lane(tables, "long", model.Codes(63, 63, 63, dram_vref=20))
    centre = lane.write_centre(model.periodic_stream(0x7F, 3), (), settle=127)
    assert centre * 1e12 == pytest.approx(19.67, abs=0.3)
    early = dataclasses.replace(tables, long=dict(steps, strobe=(np.arange(grid.size) >= 40).astype(float)))
    lane = model.Lane(early, "long", model.Codes(63, 63, 63, dram_vref=20))
    assert lane.write_centre(model.periodic_stream(0x7F, 3), (), settle=127) * 1e12 == pytest.approx(-40.33, abs=0.3)


def test_clock_delay_of_a_delayed_one_pole_line():
    """A 1010 pattern through a 100 ps pole settles between exp(-1.25) / (1 + exp(-1.25)) = 0.2227 and
    0.7773 of the step, so each edge crosses the middle 100 ln(2 / (1 + exp(-1.25))) = 44.12 ps after
    it leaves the 200 ps delay, where a lone step takes 100 ln 2 = 69.31 ps."""
    grid = np.arange(4096) * model.STEP
    step = np.where(grid >= 200e-12, 1 - np.exp(-(grid - 200e-12) / 100e-12), 0.0)
    assert model.clock_delay(step) * 1e12 == pytest.approx(244.12, abs=0.3)
    assert model.crossing_delay(step) * 1e12 == pytest.approx(269.31, abs=0.6)
    with pytest.raises(model.ModelError):
        model.clock_delay(np.zeros(4096))


def test_short_write_eye_of_an_open_line():
    """The open line of the pad tests leaves 100 ohm legs charging 200 fF, a 20 ps pole, between
    0 and 700 mV, and VREF code 40 is 0.7 * 0.50 = 350 mV, the midpoint. The eye is 1 UI wide, and
    at its centre the worst one and the worst zero each lie half of exp(-62.5 / 20) = 0.044 of the
    swing from their levels, so the eye is 700 * (1 - 0.044) = 669.2 mV high. The 1 ps
    integration step lengthens the pole by 2.5 %, which takes 2.4 mV off."""
    points = 4096
    far = np.concatenate([[0.0], np.ones(points - 1)])
    steps = {"write": far, "line_current": np.zeros(points), "line_far": far}
    tables = linear_tables(steps=steps)
    lane = model.Lane(tables, "short", model.Codes(63, 63, 63, dram_vref=40))
    eye = lane.write_eye(model.periodic_stream(0x7F, 3), settle=127)
    assert eye.vref == pytest.approx(0.350)
    assert eye.height_mv == pytest.approx(669.2 - 2.4, abs=1.5)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)


def test_slicer_residual_is_the_offset_less_the_logic_trim():
    tables = linear_tables()
    offsets = np.zeros((model.DQS, 4))
    offsets[0] = [9.0, -9.0, 0.5, 60.0]
    trims = np.full((model.DQS, 4), model.TRIM_MID)
    trims[0] = [19, 13, 16, 31]
    residual = model.slicer_residuals(tables, offsets, trims)
    assert np.allclose(residual[0], [0.0, 0.0, 0.5, 60.0 - 15 * 3.0])
    assert np.allclose(residual[1:], 0.0)
    with pytest.raises(model.ModelError):
        model.slicer_residuals(tables, offsets, trims[:4])
    trims[3, 2] = 32
    with pytest.raises(model.ModelError):
        model.slicer_residuals(tables, offsets, trims)


def test_short_eye_closes_as_the_calibrated_impedance_rises():
    tables = model.load(TABLES)
    nominal, _, codes = model.short_eye_at(tables, 60.0)
    weak, _, weak_codes = model.short_eye_at(tables, 66.0)
    assert weak_codes.pu_code < codes.pu_code
    assert weak < nominal
