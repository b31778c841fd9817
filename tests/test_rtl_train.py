import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import TESTS, compile_sources, rtl_sources, simulate

DQS = 8
STEP = 4
# the walks step from the centre on a grid of STEP codes, and the burst's last bit runs into the
# idle bus, so an edge may lie up to two steps from the stand-in's nominal one
EDGE = 2 * STEP


# the stand-in's figures, as train_tb sets them
def read_skew(d):
    return 4.0 * d - 14.0


def write_skew(d):
    return 10.0 - 3.0 * d


def chain_offset(d):
    return 6.0 * d - 21.4


def slicer_offset(d, k):
    return 2.5 * k - 4.0 + d


def trim(d, k):
    return 16 + math.ceil(slicer_offset(d, k) / 3.0) - 1


# every slicer of the DQ must read the low level (120 mV) and 340 mV high, each with its residual after the null
def vref_window(d, offset=None, low_mv=120.0):
    offset = chain_offset(d) if offset is None else offset
    residual = [slicer_offset(d, k) - 3.0 * (trim(d, k) - 16) for k in range(4)]
    low = math.floor((low_mv + offset + max(residual)) / 7.0 - 10.0) + 1
    high = math.ceil((340.0 + offset + min(residual)) / 7.0 - 10.0) - 1
    return low, high


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_sources(tmp_path_factory.mktemp("train"), "train_tb",
                           rtl_sources() + [TESTS / "slice_standin.sv"])


VALUES = ("cycles", "first_tx_delay", "dram_vref", "fail", "codes", "short_codes", "gate_delay", "rx_delay",
          "tx_delay", "trained", "settled_bursts", "unsettled_bursts", "walk_up_cycles", "walk_top", "dram_limit")
LANES = ("vref", "slip", "write_offset", "read_edges", "vref_edges", "vref_floor", "dram_edges", "write_edges")


def parse(text):
    """train_tb's figures, every one of them present and whole"""
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}
    lanes = {}
    for name, lane, first, second in re.findall(r"^(\w+) (\d+) = (\d+)(?: (\d+))?$", text, re.MULTILINE):
        lanes[(name, int(lane))] = (int(first), int(second)) if second else int(first)
    trims = {(int(d), int(k)): int(v) for d, k, v in re.findall(r"^trim (\d) (\d) = (\d+)$", text, re.MULTILINE)}
    mode = re.findall(r"^dram_mode = (\d+) ([01])$", text, re.MULTILINE)
    missing = [name for name in VALUES if name not in values]
    missing += [f"{name} {d}" for name in LANES for d in range(DQS) if (name, d) not in lanes]
    missing += [f"trim {d} {k}" for d in range(DQS) for k in range(4) if (d, k) not in trims]
    if len(mode) != 1:
        missing.append("dram_mode")
    if missing:
        raise ValueError("train_tb printed no " + ", ".join(missing))
    values["dram_mode"] = tuple(int(value) for value in mode[0])
    return values, lanes, trims


def run(bench, mode, *plusargs):
    text = simulate(bench, [f"+mode={mode}", *plusargs])
    return (*parse(text), text)


# The stand-in's write eye of DQ d lies between these levels, with the DRAM's VREF at 70 mV plus 7 mV a
# code. Its keep-outs from the UI boundaries are 20 ps at the middle level and tilt by 24 ps over the
# eye's height, so its centre in time moves by 24 ps times the VREF's place in the eye less a half.
def write_levels(d):
    return 139.7 + 3.0 * d, 489.7 + 3.0 * d


def dram_window(d, low_mv=None, high_mv=None):
    low, high = write_levels(d)
    low = low if low_mv is None else low_mv
    high = high if high_mv is None else high_mv
    return math.floor((low - 70.0) / 7.0) + 1, math.ceil((high - 70.0) / 7.0) - 1


def dram_middle():
    windows = [dram_window(d) for d in range(DQS)]
    return (max(low for low, _ in windows) + min(high for _, high in windows)) // 2


def write_shift(d, code):
    low, high = write_levels(d)
    return 24.0 * ((70.0 + 7.0 * code - low) / (high - low) - 0.5)


DRAM_START = 15


def test_known_dram_windows():
    assert dram_window(0) == (10, 59)
    assert dram_window(7) == (13, 62)
    assert dram_middle() == 36
    assert dram_window(5, low_mv=40.0)[0] < 0
    assert dram_window(5, high_mv=600.0)[1] > 63
    assert round(write_shift(0, DRAM_START), 1) == -9.6
    assert round(write_shift(7, 36), 1) == -0.9


@pytest.mark.parametrize("mode", ["normal", "spurious"])
def test_training_lands_on_the_stand_in_eyes(bench, mode):
    values, lanes, trims, text = run(bench, mode)
    assert values["fail"] == 0, text
    # every write burst after a move of the DRAM's VREF waited for it to settle
    assert values["settled_bursts"] > 20 and values["unsettled_bursts"] == 0
    assert values["trained"] & 4
    assert values["codes"] == (40 << 16) | (40 << 8) | 30
    assert values["short_codes"] == (40 << 16) | (20 << 8) | 15
    assert values["gate_delay"] == (4 << 8) | 6
    assert abs(values["rx_delay"] - 122.5) <= 6
    # the DRAM's VREF at the middle of the range that every DQ passes, in its register and its mode register
    assert values["dram_vref"] == dram_middle()
    assert values["dram_mode"] == (dram_middle(), 1)
    # every whole UI of write offset gives the same eye one UI later, and the widest is taken
    offset = lanes[("write_offset", 0)]
    assert abs(values["tx_delay"] - 125 * offset - 77.0) <= 4
    # the write centre at the starting VREF lies where the tilted eyes put it, and moves back once the
    # VREF is trained
    early = sum(write_shift(d, DRAM_START) for d in range(DQS)) / DQS
    assert abs(values["first_tx_delay"] - 125 * offset - (77.0 + early)) <= 4
    assert values["tx_delay"] - values["first_tx_delay"] >= 6
    for d in range(DQS):
        assert lanes[("write_offset", d)] == offset
        left, right = lanes[("read_edges", d)]
        assert abs(left - (read_skew(d) + 64)) <= EDGE and abs(right - (read_skew(d) + 181)) <= EDGE
        left, right = lanes[("write_edges", d)]
        nominal = write_skew(d) + 125 * offset
        assert abs(left - (nominal + 35)) <= EDGE and abs(right - (nominal + 120)) <= EDGE
        assert lanes[("vref_edges", d)] == vref_window(d)
        assert lanes[("vref_floor", d)] == 0
        assert lanes[("vref", d)] == sum(vref_window(d)) // 2
        assert lanes[("dram_edges", d)] == dram_window(d)
        assert lanes[("slip", d)] == 0
        for k in range(4):
            assert trims[(d, k)] == trim(d, k)


# the VREF burst, bit 0 first, and the highest zero that the stand-in's intersymbol interference gives it
VREF_BURST = [int(bit) for bit in "1011010110111101"]


def level_mv(bits, n, isi_mv):
    return 340.0 if bits[n] else 120.0 + isi_mv * sum(bits[max(0, n - 4):n])


def lifted_zero_mv(bits, isi_mv):
    return max(level_mv(bits, n, isi_mv) for n, bit in enumerate(bits) if not bit)


# bit n of a burst is decided by slicer n mod 4, each with its own residual
def burst_window(d, bits, isi_mv):
    residual = [slicer_offset(d, k) - 3.0 * (trim(d, k) - 16) for k in range(4)]
    edge = [(level_mv(bits, n, isi_mv) + chain_offset(d) + residual[n % 4]) / 7.0 - 10.0 for n in range(16)]
    low = max(math.floor(edge[n]) + 1 for n in range(16) if not bits[n])
    high = min(math.ceil(edge[n]) - 1 for n in range(16) if bits[n])
    return low, high


def test_known_vref_windows():
    assert lifted_zero_mv(VREF_BURST, 10.0) == 160.0
    assert lifted_zero_mv([1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], 10.0) == 140.0
    assert vref_window(2, low_mv=160.0) == (12, 37)
    assert burst_window(2, [1] * 4 + [0] * 12, 0.0) == vref_window(2)
    assert vref_window(0) == (5, 35)
    assert vref_window(2) == (7, 37)
    assert vref_window(3, -60.0) == (-1, 30)
    assert vref_window(3, -230.0) == (-25, 5)
    assert vref_window(3, 300.0) == (51, 81)


# A zero after ones reads higher, and only some bursts of the DRAM's running pattern hold one after
# four ones. Every step of the VREF walk reads the VREF burst, which does, so each DQ's edges are
# those of its burst whatever bursts the running pattern gave.
def test_vref_edges_follow_the_vref_burst_with_intersymbol_interference(bench):
    values, lanes, _, text = run(bench, "isi")
    assert values["fail"] == 0, text
    for d in range(DQS):
        window = burst_window(d, VREF_BURST, 10.0)
        assert window[0] > vref_window(d)[0]
        assert lanes[("vref_edges", d)] == window, d
        assert lanes[("vref", d)] == sum(window) // 2


def test_silent_dram_fails_the_gate_and_keeps_the_delays(bench):
    values, lanes, _, text = run(bench, "silent")
    assert values["fail"] == 16, text
    assert values["trained"] & 4 == 0
    assert values["codes"] == (40 << 16) | (40 << 8) | 30
    assert values["rx_delay"] == 0 and values["tx_delay"] == 0 and values["gate_delay"] == 0
    assert values["cycles"] < 20000


def test_calibration_that_never_ends_times_out(bench):
    values, _, _, text = run(bench, "hung_calibration")
    assert values["fail"] == 0x81, text
    assert values["trained"] & 4 == 0
    assert values["codes"] == (32 << 16) | (32 << 8) | 32
    assert 16384 <= values["cycles"] < 17000


def test_low_edge_below_the_dac_takes_code_zero(bench):
    values, lanes, _, text = run(bench, "floor")
    assert values["fail"] == 0, text
    low, high = vref_window(3, -60.0)
    assert low < 0
    assert lanes[("vref_edges", 3)] == (0, high)
    assert lanes[("vref_floor", 3)] == 1
    assert lanes[("vref", 3)] == high // 2
    assert lanes[("vref_edges", 2)] == vref_window(2)
    assert lanes[("vref_floor", 2)] == 0


@pytest.mark.parametrize("mode", ["floor_narrow", "ceiling"])
def test_clipped_vref_edge_fails_the_read_step(bench, mode):
    values, lanes, _, text = run(bench, mode)
    assert values["fail"] == 0x20, text
    assert values["trained"] & 4 == 0
    assert values["rx_delay"] == 0 and values["tx_delay"] == 0
    assert lanes[("vref", 3)] == (3 if mode == "floor_narrow" else 57)


# A write VREF eye clipped at either end of the mode register, or a write channel with no eye, fails the
# write step and leaves every code as it was, and the DRAM's mode registers are written back from the
# profile's registers.
@pytest.mark.parametrize("mode", ["write_floor", "write_ceiling", "write_open"])
def test_write_step_failure_keeps_the_codes(bench, mode):
    values, lanes, _, text = run(bench, mode)
    assert values["fail"] == 0x40, text
    assert values["trained"] & 4 == 0
    assert values["rx_delay"] == 0 and values["tx_delay"] == 0
    assert values["dram_vref"] == DRAM_START
    assert values["dram_mode"] == (DRAM_START, 1)
    assert values["cycles"] < 40000
    for d in range(DQS):
        assert lanes[("vref", d)] == 20
        assert lanes[("dram_edges", d)] == (0, 0)


def test_missing_or_garbled_figures_fail(bench):
    text = simulate(bench, ["+mode=normal"])
    parse(text)
    with pytest.raises(ValueError):
        parse(text.replace("dram_edges 3 = ", "dram_edges 3 := "))
    with pytest.raises(ValueError):
        parse("\n".join(line for line in text.splitlines() if not line.startswith("dram_vref")))
    with pytest.raises(ValueError):
        parse(text.replace("dram_mode = 36 1", "dram_mode = 36"))
    with pytest.raises(ValueError):
        parse(simulate(bench, []))


# The longest DRAM VREF walk: every DQ passes from code 0 to 62, the walk starts at code 0 with write latency 15,
# and the stand-in's read edge puts the trained read latency at 15. The walk up ends within its limit and the
# walk down fails at code 0 as a clipped eye. With a limit one step short the walk up times out.
LONGEST_WALK_EDGE = "+first_edge=17560"


@pytest.fixture(scope="module")
def short_limit_bench(tmp_path_factory):
    return compile_sources(tmp_path_factory.mktemp("train_short_limit"), "train_tb",
                           rtl_sources() + [TESTS / "slice_standin.sv"], defines=["DRAM_STEPS=62"])


def test_longest_dram_walk_ends_within_its_limit(bench):
    values, _, _, text = run(bench, "long_walk", LONGEST_WALK_EDGE)
    assert values["gate_delay"] >> 8 == 15, text
    assert values["fail"] == 0x40, text
    assert values["walk_top"] == 63
    assert values["walk_up_cycles"] < values["dram_limit"]
    assert values["unsettled_bursts"] == 0
    assert values["dram_mode"] == (0, 1)


def test_dram_walk_limit_one_step_short_times_out(short_limit_bench):
    values, _, _, text = run(short_limit_bench, "long_walk", LONGEST_WALK_EDGE)
    assert values["gate_delay"] >> 8 == 15, text
    assert values["fail"] == 0xC0, text
    assert values["walk_up_cycles"] >= values["dram_limit"]
    assert values["dram_mode"] == (0, 1)
