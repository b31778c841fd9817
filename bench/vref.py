import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import prbs, spice, vref
from dunstrobe.corner import Corner
from dunstrobe.pwl import Waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "vref.sp"
UNIT = 125e-12
EDGE = 20e-12
DATA_START = 1e-9
DATA_BITS = 2 * prbs.PERIOD
START_CODE = 20
STEPS = [("up", 34e-9, 60), ("down", 64e-9, 0)]
STOP = 94e-9
GRID = 1e-12


def stimulus(vdd):
    """PRBS7 at the dram driver and the code bits, as B sources of tanh edges."""
    ramp = EDGE / 0.6
    data = Waveform(0).bits(prbs.prbs7(DATA_BITS), DATA_START, UNIT, ramp, vdd)
    data.edge(DATA_START + DATA_BITS * UNIT, ramp, 0)
    lines = ["* prbs7 at the dram driver", data.smooth_source("Vdram", "dram"), "* vref code"]
    for b in range(6):
        bit = Waveform(vdd * (START_CODE >> b & 1))
        for _, at, code in STEPS:
            bit.edge(at, ramp, vdd * (code >> b & 1))
        lines.append(bit.smooth_source(f"Vcode{b}", f"v{b}"))
    return "\n".join(lines) + "\n"


def simulate(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "corner.sp").write_text(corner.preamble())
    (folder / "stimulus.sp").write_text(stimulus(corner.vdd))
    spice.run_deck(DECK, folder, "vref")
    return vref.read_waves(folder / "vref.txt")


def figures(corner, time, vref_wave, pad):
    vdd = corner.vdd
    lsb = vref.STEP * vdd
    found = {}

    found["start_error_mv"] = 1e3 * (np.interp(DATA_START, time, vref_wave) - vref.tap_voltage(START_CODE, vdd))

    start = DATA_START + prbs.PERIOD * UNIT
    stop = DATA_START + DATA_BITS * UNIT
    if STEPS[0][1] <= stop:
        raise ValueError("the first code step falls inside the data")
    found["kickback_mv"] = vref.kickback_mv(time, vref_wave, start, stop)
    grid = np.arange(start, stop, GRID)
    found["pad_correlation"] = vref.correlation(np.interp(grid, time, vref_wave), np.interp(grid, time, pad))

    ends = [at for _, at, _ in STEPS[1:]] + [STOP]
    settling = {name: vref.settle_ns(time, vref_wave, at, end, vref.tap_voltage(code, vdd), lsb)
                for (name, at, code), end in zip(STEPS, ends)}
    for name, value in settling.items():
        found[f"settle_{name}_ns"] = value
    found["settle_ns"] = vref.slowest(settling)[1]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    began = time.process_time()
    try:
        found = figures(corner, *simulate(corner, corner.folder / "vref"))
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"bench vref: {error}")
    found["cpu_s"] = time.process_time() - began + spice.child_cpu()
    for name, value in found.items():
        print(f"vref.{name} = {value:.3f}" if name != "cpu_s" else f"vref.{name} = {value:.0f}")


if __name__ == "__main__":
    main()
