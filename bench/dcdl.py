import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import delay, kit, spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402

PERIOD = 250e-12
SETTLE = 250e-12
EDGE = 10e-12
LEAD = 85e-12
GUARD = 40e-12
DRIVER = "INVx2_ASAP7_75t_R"
PER_DECK = 5
TOP = delay.COARSE_CODES - 1
FULL = delay.FINE_CODES - 1


def bits(value, width):
    return [(value >> b) & 1 for b in range(width)]


def rising_edges(count):
    return [SETTLE + k * PERIOD for k in range(count)]


def switch_times(estimate, count):
    """Instants at which the fine code for each rising edge is applied, after the
    output's previous falling edge and LEAD ahead of the rising edge it is for,
    so that the switches of the fine stage are fully on when the edge arrives."""
    return [t + estimate - LEAD for t in rising_edges(count)]


def fine_source(name, values, estimate, vdd):
    """A PWL source holding each fine code over one rising edge, one per bit."""
    lines = []
    for b in range(4):
        points, level = [(0.0, 0.0)], 0.0
        for when, value in zip(switch_times(estimate, len(values)), values):
            new = vdd * ((value >> b) & 1)
            if new != level:
                points += [(max(when, EDGE), level), (max(when, EDGE) + EDGE, new)]
                level = new
        text = " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in points)
        lines.append(f"V{name}_f{b} {name}_f{b} 0 pwl({text})")
    return lines


def deck(corner, lines_under_test, stop):
    lines = ["dcdl code sweep", corner.preamble(), kit.cells([DRIVER]),
             "* the supply ramps from zero because the operating point of the line does not converge",
             "Vdd VDD 0 pwl(0 0 20p {vdd})", "Vss VSS 0 0",
             f"Vclock clock 0 pulse({{vdd}} 0 {SETTLE * 1e12 - 10:g}p 20p 20p "
             f"{PERIOD / 2 * 1e12 - 20:g}p {PERIOD * 1e12:g}p)"]
    for k, (coarse, fines, estimate) in enumerate(lines_under_test):
        name = f"line{k}"
        pins = " ".join("VDD" if bit else "VSS" for bit in bits(coarse, 5))
        lines += fine_source(name, fines, estimate, corner.vdd)
        lines += [f"Xdrive{k} VSS VDD clock in{k} {DRIVER}",
                  f"Cw_in{k} in{k} VSS {{cwire*wires}}",
                  f"X{name} VDD VSS in{k} VSS VSS {pins} {' '.join(f'{name}_f{b}' for b in range(4))} "
                  f"out{k} dcdl",
                  f"Cload{k} out{k} VSS 1f",
                  f"Xload{k} VSS VDD out{k} sink{k} {DRIVER}"]
    probes = " ".join(f"v(in{k}) v(out{k})" for k in range(len(lines_under_test)))
    lines += [f".tran 1p {stop * 1e12:.0f}p uic", ".control", "run",
              f"wrdata waves.txt {probes}", "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, folder, lines_under_test, stop):
    """Delays of every (coarse, fine) code that the lines under test step through."""
    folder = Path(folder)
    spice.run(deck(corner, lines_under_test, stop), folder, folder.name)
    time, waves = spice.read_wrdata(folder / "waves.txt", 2 * len(lines_under_test))
    table = {}
    for k, (coarse, fines, estimate) in enumerate(lines_under_test):
        # the power-up state of the line reaches the output one line delay after the supply,
        # so each edge is looked for near its estimated arrival
        found = delay.edge_delays(time, waves[2 * k], waves[2 * k + 1], corner.vdd / 2,
                                  "rise", after=SETTLE - 20e-12, count=len(fines),
                                  expected=estimate or None)
        switches = switch_times(estimate, len(fines)) + [float("inf")]
        for n, fine in enumerate(fines):
            arrival = rising_edges(len(fines))[n] + found[n]
            if arrival - switches[n] < GUARD or switches[n + 1] < arrival:
                raise delay.DelayError(f"code ({coarse}, {fine}) arrived {arrival * 1e12:.1f} ps, "
                                       "outside the time its fine code was held")
            table[(coarse, fine)] = found[n]
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    root = corner.folder / "dcdl"

    # insertion and coarse step set the fine-code schedule
    probe = measure(corner, root / "probe", [(0, [0], 0.0), (2, [0], 0.0)], SETTLE + 250e-12)
    insertion = probe[(0, 0)]
    coarse = (probe[(2, 0)] - insertion) / 2

    def estimate(c):
        return insertion + c * coarse

    def stop(c, edges):
        return SETTLE + (edges - 1) * PERIOD + 1.15 * estimate(c + 1) + 40e-12

    decks = [[(0, list(range(delay.FINE_CODES)), estimate(0)),
              (TOP, list(range(delay.FINE_CODES)), estimate(TOP))]]
    middle = list(range(1, TOP))
    for start in range(0, len(middle), PER_DECK):
        decks.append([(c, [0, FULL], estimate(c)) for c in middle[start:start + PER_DECK]])
    stops = [stop(TOP, delay.FINE_CODES)] + [stop(group[-1][0], 2) for group in decks[1:]]

    def run(index):
        return measure(corner, root / f"deck{index}", decks[index], stops[index])

    table = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for part in pool.map(run, range(len(decks))):
            table.update(part)

    for name, value in delay.figures(table).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, delay.DelayError) as error:
        print(f"dcdl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
