import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import edges, energy, impedance, kit, prbs, spice
from dunstrobe.corner import Corner
from dunstrobe.spice import ROOT

UNIT = 125e-12
PERIOD = 4 * UNIT
START = 1e-9
CYCLES = {"long": 20, "short": 8}
LINE_OHMS = 50
TERMINATION_OHMS = 60
CHANNELS = {"long": "channel_strobe.sp", "short": "channel_short.sp"}
CELLS = ["DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
REPORTED_CODES = (1, 2, 4, 8, 16, 32, 63)
SOURCE_EDGE = 15e-12
SOURCE_OHMS = 100


def code_sources(prefix, code, vdd):
    return "\n".join(f"V{prefix}{b} {prefix}{b} 0 {vdd if code >> b & 1 else 0:g}" for b in range(6))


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


def pwl(times_values):
    return "pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in times_values) + ")"


def data_source(name, node, bits, change_times, vdd):
    points, level = [(0, vdd * (1 - bits[0]))], vdd * (1 - bits[0])
    for bit, at in zip(bits, change_times):
        new = vdd * (1 - bit)
        if new != level:
            points += [(at, level), (at + SOURCE_EDGE, new)]
            level = new
    return f"V{name} {node} 0 {pwl(points)}"


def load(kind, pad, tag):
    if kind == "long":
        return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Xchannel_{tag} {pad} far_{tag} channel_strobe",
                          f"Cfar_{tag} far_{tag} 0 200f", f"Rterm_{tag} far_{tag} 0 {TERMINATION_OHMS}"])
    if kind == "short":
        return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Xchannel_{tag} {pad} far_{tag} channel_short",
                          f"Cfar_{tag} far_{tag} 0 200f"])
    return "\n".join([f"Cpad_{tag} {pad} 0 200f", f"Rload_{tag} {pad} 0 {LINE_OHMS}"])


def transient_deck(corner, profile, codes, bits):
    vdd = corner.vdd
    cycles = CYCLES[profile]
    pu, pd = codes
    lines = [f"driver transient {profile}", corner.preamble(), kit.bench_cells(CELLS),
             f"Vbench vdd 0 {vdd:g}", f"Vdata vdd_data 0 {vdd:g}", f"Vstrobe vdd_strobe 0 {vdd:g}",
             f"Ven en 0 {vdd:g}", "Vodt odt 0 0", code_sources("pu", pu, vdd), code_sources("pd", pd, vdd)]

    lines.append("* phases")
    for i in range(4):
        delay = START + i * UNIT - SOURCE_EDGE / 2
        lines.append(f"Vphase{i} phase_source{i} 0 pulse(0 {vdd:g} {delay:.4e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                     f"{PERIOD / 2 - SOURCE_EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"Rphase{i} phase_source{i} phase_input{i} {SOURCE_OHMS}")
        lines.append(f"Xphase{i}_first 0 vdd phase_input{i} phase_middle{i} INVx2_ASAP7_75t_R")
        lines.append(f"Xphase{i}_second 0 vdd phase_middle{i} ph{i} INVx4_ASAP7_75t_R")
    for name, i in (("rise", 0), ("fall", 2)):
        lines.append(f"Xclock_{name}_first 0 vdd phase_input{i} clock_middle_{name} INVx2_ASAP7_75t_R")
        lines.append(f"Xclock_{name}_second 0 vdd clock_middle_{name} clock_{name} INVx2_ASAP7_75t_R")

    lines.append("* data flops")
    for i in range(4):
        launch = [START + k * PERIOD - (PERIOD / 2 if i >= 2 else PERIOD) for k in range(cycles)]
        changes = [t - PERIOD / 4 for t in launch]
        nibble = [bits[4 * k + i] for k in range(cycles)]
        clock = "clock_rise" if i >= 2 else "clock_fall"
        lines.append(data_source(f"flop_input{i}", f"flop_input{i}", nibble, changes, vdd))
        lines.append(f"Xflop{i} 0 vdd {clock} flop_input{i} d{i} DFFHQNx1_ASAP7_75t_R")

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

    stop = START + cycles * PERIOD + PERIOD
    lines += [".control", f"tran 1p {stop:.4e} 0 1p",
              "wrdata wave.data v(din_data) v(din_strobe) v(pad_data) v(pad_strobe) i(vdata) i(vstrobe)",
              "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    log = spice.run(sweep_deck(corner), folder, "sweep")
    tables = {side: impedance.code_table(log, side, corner.vdd) for side in impedance.SIDES}
    extra = spice.measures(log, ["idle_current", "termination_current"])
    return tables, extra


def transient(corner, folder, profile, codes, bits):
    name = f"transient_{profile}"
    sub = Path(folder) / name
    spice.run(transient_deck(corner, profile, codes, bits), sub, name)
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
        near = figures[f"code_60_{side}"]
        figures[f"step_60_{side}_pct"] = impedance.step_percent(table, near if near < 63 else near - 1)
        figures[f"reversals_{side}"] = impedance.reversals(table)
    figures["idle_leakage_ua"] = abs(extra["idle_current"]) * 1e6
    figures["termination_63_ohm"] = impedance.ohms(0.0, vdd / 2, extra["termination_current"])

    bits = [int(bit) for bit in prbs.prbs7(4 * max(CYCLES.values()))]
    runs = {"long": (figures["code_60_pullup"], figures["code_60_pulldown"]),
            "short": (figures["code_120_pullup"], figures["code_120_pulldown"])}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {profile: pool.submit(transient, corner, folder, profile, codes, bits)
                for profile, codes in runs.items()}
        waves = {profile: job.result() for profile, job in jobs.items()}
    figures.update(long_figures(waves["long"], vdd, tables["pullup"][figures["code_60_pullup"]]))
    figures.update(short_figures(waves["short"], vdd, tables["pullup"][figures["code_120_pullup"]]))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
