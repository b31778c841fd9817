import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import edges, kit, launch, spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402
from dunstrobe.launch import UI  # noqa: E402

DECK = Path(__file__).resolve().parent / "strobe.sp"
CODES = (0, 143, 271)
DRIVER_CODES = {"long": {"tt": (32, 32), "ss": (41, 39), "ff": (25, 26)},
                "short": {"tt": (16, 16), "ss": (20, 20), "ff": (13, 13)}}
CHANNELS = {"long": "channel_strobe", "short": "channel_short"}
FIRST_EDGE = 250e-12
LEAD_UI = 4
BURST_UI = 32
ENABLE_UI = 12
POWER_UP = 100e-12
SETTLE = 12
COLUMNS = ["serial", "delayed", "strobe_t", "strobe_c", "pad_t", "pad_c", "dram_t", "dram_c", "supply"]
NODES = {"dcdl_input": "serial", "dcdl_output": "delayed", "split": ("strobe_t", "strobe_c"),
         "pad": ("pad_t", "pad_c"), "dram": ("dram_t", "dram_c")}


def strobe_bits():
    """Two bursts of 1010, the second moved by one UI, so each burst puts the ones on other mux inputs."""
    burst = [1 - k % 2 for k in range(BURST_UI)]
    return [0] * LEAD_UI + burst + [0] + burst + [0] * 3


def enable_time():
    return FIRST_EDGE + ENABLE_UI * UI


def levels(prefix, value, width):
    return "\n".join(f"V{prefix}{b} {prefix}{b} {'vdd_clock' if value >> b & 1 else '0'} 0" for b in range(width))


def stimulus(corner, timing, code, driver_codes):
    vdd = corner.vdd
    pu, pd = driver_codes
    lines = [launch.smooth_source("power", "power", [(POWER_UP, vdd)], 0.0, POWER_UP / 2),
             "Vsupply_strobe vdd_strobe power 0", "Vsupply_clock vdd_clock power 0",
             "Vodt odt vdd_clock 0",
             launch.smooth_source("enable", "enable_source", [(enable_time(), 0.0)], vdd),
             "Xenable 0 vdd_clock enable_source en INVx2_ASAP7_75t_R",
             "Cwire_en en 0 {cwire*wires}",
             levels("pu", pu, 6), levels("pd", pd, 6), levels("tc", code >> 4, 5), levels("tf", code & 15, 4),
             "Vdram_drive dram_drive 0 0",
             "Vdram_dq_level dram_dq_level 0 0", "Vdram_dqs_t_level dram_dqs_t_level 0 0",
             "Vdram_dqs_c_level dram_dqs_c_level 0 0",
             launch.phase_clocks(vdd, FIRST_EDGE, supply="vdd_clock"),
             launch.mux_inputs(strobe_bits(), timing, vdd, FIRST_EDGE + timing.phase_delay,
                               outputs=("s0", "s1", "s2", "s3"), supply="vdd_clock")]
    return "\n".join(lines) + "\n"


def profile_lines(profile):
    """Both strobe channels and the DRAM's write termination, on for the long profile only."""
    channel = CHANNELS[profile]
    return (f"Xchannel_t dqs_t_pad dram_dqs_t {channel}\nXchannel_c dqs_c_pad dram_dqs_c {channel}\n"
            f"Vdram_term dram_term 0 {1 if profile == 'long' else 0}\n")


def simulate(corner, timing, code, profile, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "corner.spi").write_text(corner.preamble())
    (folder / "cells.spi").write_text(kit.bench_cells(launch.CELLS))
    (folder / "stimulus.spi").write_text(stimulus(corner, timing, code, DRIVER_CODES[profile][corner.process]))
    (folder / "profile.spi").write_text(profile_lines(profile))
    spice.run_deck(DECK, folder, "strobe")
    time, waves = spice.read_wrdata(folder / "strobe.txt", len(COLUMNS))
    return time, dict(zip(COLUMNS, waves))


def duty_errors(time, waves, vdd):
    """Duty error of each burst at each point of the path, high time less half the period, in seconds.

    Both pads rest at ground, terminated, until en rises during the first
    burst, so the channels start from zero differential and carry no wander
    from a static preamble. Every point is judged from then on."""
    kept = time > enable_time() + UI
    time = time[kept]
    waves = {name: wave[kept] for name, wave in waves.items()}
    found = {}
    for name, node in NODES.items():
        if isinstance(node, tuple):
            signal, level = waves[node[0]] - waves[node[1]], 0.0
        else:
            signal, level = waves[node], vdd / 2
        found[name] = [error / 2 for error in edges.burst_duty_errors(time, signal, level, UI, bursts=2,
                                                                        settle=SETTLE)]
    return found


def mux_edge(time, waves, vdd):
    rising, falling = edges.transition_times(time, waves["serial"], 0.0, vdd)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("tx_mux4 output made no full swing")
    return max(rising.max(), falling.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    parser.add_argument("--profile", choices=sorted(CHANNELS), default="long")
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    codes = [int(code) for code in args.codes.split(",")]
    driver_codes = DRIVER_CODES[args.profile][corner.process]
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    timing = launch.flop_timing(corner, corner.folder / "flop")
    figures = {"launch_rise_ps": timing.launch_rise * 1e12, "launch_fall_ps": timing.launch_fall * 1e12,
               "phase_delay_ps": timing.phase_delay * 1e12}
    worst = {name: 0.0 for name in NODES}
    edge = 0.0
    for code in codes:
        time, waves = simulate(corner, timing, code, args.profile, corner.folder / f"code_{code}")
        edge = max(edge, mux_edge(time, waves, corner.vdd))
        for name, errors in duty_errors(time, waves, corner.vdd).items():
            for framing, error in enumerate(errors):
                figures[f"duty_error_{name}_code_{code}_framing_{framing}_ps"] = error * 1e12
                worst[name] = max(worst[name], abs(error))
    for name, error in worst.items():
        figures["duty_error_ps" if name == "dram" else f"duty_error_{name}_ps"] = error * 1e12
    figures["mux_edge_ps"] = edge * 1e12
    figures["pull_up_code"], figures["pull_down_code"] = driver_codes
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"strobe bench failed: {error}", file=sys.stderr)
        sys.exit(1)
