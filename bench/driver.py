import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import edges, energy, impedance, kit, launch, prbs, spice
from dunstrobe.corner import Corner
from dunstrobe.spice import ROOT

UNIT = 125e-12
PERIOD = 4 * UNIT
START = 1e-9
CYCLES = {"long": 20, "short": 8}
LINE_OHMS = 50
TERMINATION_OHMS = 60
CHANNELS = {"long": "channel_strobe.sp", "short": "channel_short.sp"}
CELLS = launch.CELLS
REPORTED_CODES = (1, 2, 4, 8, 16, 32, 63)
# the supplies rise from zero, so the transients start from the all-zero state and need no operating point
POWER_UP = 100e-12


def code_sources(prefix, code, vdd):
    return "\n".join(f"V{prefix}{b} {prefix}{b} 0 {vdd if code >> b & 1 else 0:g}" for b in range(6))


def code_ties(prefix, code):
    return "\n".join(f"V{prefix}{b} {prefix}{b} {'power' if code >> b & 1 else '0'} 0" for b in range(6))


def sweep_deck(corner):
    vdd = corner.vdd
    lines = ["driver impedance sweep", corner.preamble(),
             f"Vsupply vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}", "Vodt odt 0 0", f"Vdin din 0 {vdd:g}",
             code_sources("pu", 0, vdd), code_sources("pd", 0, vdd),
             f"Vpad pad 0 {vdd / 2:g}",
             "Xdriver vdd 0 din en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad tx_pod",
             ".control"]
    for side, data, bank, other in (("pullup", vdd, "pu", "pd"), ("pulldown", 0, "pd", "pu")):
        lines.append(f"alter vdin dc = {data:g}")
        lines += [f"alter v{other}{b} dc = {vdd:g}" for b in range(6)]
        for code in impedance.CODES:
            lines += [f"alter v{bank}{b} dc = {vdd if code >> b & 1 else 0:g}" for b in range(6)]
            name = impedance.current_name(side, code)
            lines += ["op", f"let {name} = i(vpad)", f"print {name}"]
        lines += [f"alter v{bank}{b} dc = 0" for b in range(6)]
    lines += [f"alter vdin dc = {vdd:g}", "alter ven dc = 0"]
    lines += [f"alter vpd{b} dc = {vdd:g}" for b in range(6)] + [f"alter vpu{b} dc = {vdd:g}" for b in range(6)]
    lines += ["op", "let idle_current = i(vpad)", "print idle_current"]
    lines += ["alter vodt dc = " + f"{vdd:g}", "op", "let termination_current = i(vpad)", "print termination_current"]
    lines += ["echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(kind, pad, tag):
    if kind == "long":
        return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Xchannel_{tag} {pad} far_{tag} channel_strobe",
                          f"Cfar_{tag} far_{tag} 0 200f", f"Rterm_{tag} far_{tag} 0 {TERMINATION_OHMS}"])
    if kind == "short":
        return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Xchannel_{tag} {pad} far_{tag} channel_short",
                          f"Cfar_{tag} far_{tag} 0 200f"])
    return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Rload_{tag} {pad} 0 {LINE_OHMS}"])


def transient_deck(corner, profile, codes, bits, timing):
    vdd = corner.vdd
    pu, pd = codes
    lines = [f"driver transient {profile}", corner.preamble(), kit.bench_cells(CELLS),
             launch.smooth_source("power", "power", [(POWER_UP, vdd)], 0.0, POWER_UP / 2),
             "Vbench vdd power 0", "Vdata vdd_data power 0", "Vstrobe vdd_strobe power 0",
             "Ven en power 0", "Vodt odt 0 0", code_ties("pu", pu), code_ties("pd", pd),
             "* phases", launch.phase_clocks(vdd, START, supply="vdd"),
             "* launch", launch.mux_inputs(bits, timing, vdd, START + timing.phase_delay, supply="vdd")]

    lines.append("* data path")
    lines.append("Xmux_data vdd_data 0 d0 d1 d2 d3 ph0 ph1 ph2 ph3 din_data tx_mux4")
    lines.append("Xpod_data vdd_data 0 din_data en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad_data tx_pod")
    lines.append(load(profile, "pad_data", "data"))
    lines.append(f".include {ROOT / 'bench' / CHANNELS[profile]}")
    lines.append("* strobe pair")
    lines.append("Xmux_strobe vdd_strobe 0 vdd_strobe 0 vdd_strobe 0 ph0 ph1 ph2 ph3 din_strobe tx_mux4")
    lines.append("Xstrobe_complement 0 vdd din_strobe din_strobe_c INVx1_ASAP7_75t_R")
    for tag, din in (("strobe", "din_strobe"), ("strobe_c", "din_strobe_c")):
        lines.append(f"Xpod_{tag} vdd_strobe 0 {din} en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad_{tag} tx_pod")
        lines.append(load("long" if profile == "long" else "launch", f"pad_{tag}", tag))

    stop = START + CYCLES[profile] * PERIOD + PERIOD
    lines += [".control", f"tran 1p {stop:.4e} 0 1p uic",
              "wrdata wave.data v(din_data) v(din_strobe) v(pad_data) v(pad_strobe) i(vdata) i(vstrobe)",
              "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    log = spice.run(sweep_deck(corner), folder, "sweep")
    tables = {side: impedance.code_table(log, side, corner.vdd) for side in impedance.SIDES}
    extra = spice.measures(log, ["idle_current", "termination_current"])
    return tables, extra


def transient(corner, folder, profile, codes, bits, timing):
    name = f"transient_{profile}"
    sub = Path(folder) / name
    spice.run(transient_deck(corner, profile, codes, bits[:4 * CYCLES[profile]], timing), sub, name)
    return spice.read_wrdata(sub / "wave.data", 6)


def long_figures(wave, vdd, pullup_ohms):
    time, (mux_data, mux_strobe, pad_data, pad_strobe, supply_data, supply_strobe) = wave
    settled = time > START + 2 * PERIOD
    t = time[settled]
    figures = {}
    edge_list = [edges.transition_times(t, signal[settled], 0.0, vdd) for signal in (mux_data, mux_strobe)]
    figures["mux_edge_ps"] = 1e12 * max(max(rising.max(), falling.max()) for rising, falling in edge_list)
    figures["mux_duty_error_ps"] = 1e12 * abs(edges.duty_error(t, mux_strobe[settled], vdd / 2, UNIT))
    figures["mux_data_duty_error_ps"] = 1e12 * abs(edges.duty_error(t, mux_data[settled], vdd / 2, UNIT))
    launched = vdd * LINE_OHMS / (LINE_OHMS + pullup_ohms)
    rising, falling = edges.transition_times(t, pad_data[settled], 0.0, launched)
    figures["pad_edge_long_ps"] = 1e12 * max(rising.max(), falling.max())
    window = (START + 2 * PERIOD, START + (CYCLES["long"] - 1) * PERIOD)
    count = round((window[1] - window[0]) / UNIT)
    data_energy = energy.per_bit(time, -supply_data, vdd, *window, count)
    strobe_energy = energy.per_bit(time, -supply_strobe, vdd, *window, count)
    figures["energy_data_pj"] = 1e12 * data_energy
    figures["energy_strobe_pj"] = 1e12 * strobe_energy
    figures["energy_write_pj"] = 1e12 * (data_energy + strobe_energy / 8)
    return figures


def short_figures(wave, vdd, pullup_ohms):
    time, (_, _, pad_data, pad_strobe, _, _) = wave
    settled = time > START + 2 * PERIOD
    t = time[settled]
    figures = {}
    rising, falling = edges.transition_times(t, pad_data[settled], 0.0, vdd)
    figures["settle_edge_short_ps"] = 1e12 * max(rising.max(), falling.max())
    launched = vdd * LINE_OHMS / (LINE_OHMS + pullup_ohms)
    rising, falling = edges.transition_times(t, pad_strobe[settled], 0.0, launched)
    figures["launch_edge_short_ps"] = 1e12 * max(rising.max(), falling.max())
    figures["pad_duty_error_ps"] = 1e12 * abs(edges.duty_error(t, pad_strobe[settled], launched / 2, UNIT))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder / "driver"
    vdd = corner.vdd
    figures = {}

    tables, extra = sweep(corner, folder)
    for side, table in tables.items():
        for code in REPORTED_CODES:
            figures[f"r{code}_{side}_ohm"] = table[code]
        for target in (60, 120, 240):
            figures[f"code_{target}_{side}"] = impedance.nearest_code(table, target)
            figures[f"r_{target}_{side}_ohm"] = table[figures[f"code_{target}_{side}"]]
        near = figures[f"code_60_{side}"]
        figures[f"step_60_{side}_pct"] = impedance.step_percent(table, near if near < 63 else near - 1)
        figures[f"reversals_{side}"] = impedance.reversals(table)
    figures["idle_leakage_ua"] = abs(extra["idle_current"]) * 1e6
    figures["termination_63_ohm"] = impedance.ohms(0.0, vdd / 2, extra["termination_current"])

    bits = [int(bit) for bit in prbs.prbs7(4 * max(CYCLES.values()))]
    runs = {"long": (figures["code_60_pullup"], figures["code_60_pulldown"]),
            "short": (figures["code_120_pullup"], figures["code_120_pulldown"])}
    timing = launch.flop_timing(corner, folder / "flop")
    waves = {profile: transient(corner, folder, profile, codes, bits, timing) for profile, codes in runs.items()}
    figures.update(long_figures(waves["long"], vdd, tables["pullup"][figures["code_60_pullup"]]))
    figures.update(short_figures(waves["short"], vdd, tables["pullup"][figures["code_120_pullup"]]))

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
