import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402

SETTLE = 250e-12
HOLD = 400e-12
EDGE = 20e-12
SKEW = 15e-12
CODES = [(0, 0), (31, 15), (0, 0), (15, 15), (16, 0), (15, 0), (7, 15), (8, 0), (23, 0), (24, 15), (1, 0)]


def code_sources(prefix, vdd):
    """PWL sources for c0..c4 and f0..f3 stepping through CODES.

    Each bit switches SKEW later than the one below it, so a change passes
    through the intermediate codes that a real register would show."""
    lines = []
    for b in range(9):
        values = [((c >> b) & 1) if b < 5 else ((f >> (b - 5)) & 1) for c, f in CODES]
        points, level = [(0.0, vdd * values[0])], values[0]
        for n, value in enumerate(values[1:], start=1):
            if value != level:
                when = SETTLE + n * HOLD + b * SKEW
                points += [(when, vdd * level), (when + EDGE, vdd * value)]
                level = value
        name = f"c{b}" if b < 5 else f"f{b - 5}"
        text = " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)
        lines.append(f"V{prefix}_{name} {prefix}_{name} 0 pwl({text})")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder / "dcdl_glitch"
    stop = SETTLE + len(CODES) * HOLD
    lines = ["dcdl code changes with a held input", corner.preamble(),
             "* the supply ramps from zero because the operating point of the line does not converge",
             "Vdd VDD 0 pwl(0 0 20p {vdd})", "Vss VSS 0 0"]
    for held in ("low", "high"):
        pins = " ".join(f"{held}_c{b}" for b in range(5)) + " " + " ".join(f"{held}_f{b}" for b in range(4))
        level = "VSS" if held == "low" else "VDD"
        lines += code_sources(held, corner.vdd)
        lines += [f"Xline_{held} VDD VSS {level} VSS VSS {pins} out_{held} dcdl",
                  f"Cload_{held} out_{held} VSS 1f"]
    lines += [f".tran 1p {stop * 1e12:.0f}p uic", ".control", "run",
              "wrdata waves.txt v(out_low) v(out_high)", "echo dunstrobe_run_complete", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "glitch")
    time, (low, high) = spice.read_wrdata(folder / "waves.txt", 2)
    after = time > SETTLE
    if not np.any(after):
        raise spice.SimulationError("no samples after the settling time")
    excursion = max(float(low[after].max()), float(corner.vdd - high[after].min()))
    print(f"glitch_mv = {excursion * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"dcdl glitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
