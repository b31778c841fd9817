import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import calibration, impedance, kit, spice
from dunstrobe.corner import Corner

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
PERIOD = 1e-9
EDGE = 20e-12
CLOCK_SOURCE_OHMS = 100
ZQ_OHMS = 60
PAD_CAPACITANCE = 200e-15
FIN_AREA = 1.08e-15
FIN_PERIMETER = 8e-8
RESET_END = 3.2e-9
START_BEGIN = 4.2e-9
RUN_CYCLES = 130
# The loop runs at a 5 ps maximum step, not the usual 1 ps, because its deck, then of 685
# BSIM-CMG devices, cost about 40 CPU minutes a corner at 1 ps. At 10 ps both the residual
# deck and the tt loop stalled on a time step too small.
MAX_STEP = 5e-12
RESIDUAL_STEP = 5e-12
RAMP_CYCLES = 24
RAMP_SPAN = 6e-3
DRIVEN = ["null", "up", "down"] + [f"k{5 - i}" for i in range(6)] \
    + [f"trial{5 - i}" for i in range(6)] + [f"pu{5 - i}" for i in range(6)]


def compile_engine(folder):
    target = (Path(folder) / "cal_cosim.vvp").resolve()
    command = ["iverilog", "-g2012", "-o", str(target),
               str(ROOT / "rtl" / "cal_engine.sv"), str(ROOT / "bench" / "cal_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    return target


def loop_deck(corner, engine, max_step=MAX_STEP):
    vdd = corner.vdd
    half = vdd / 2
    lines = ["calibration closed on transistors", corner.preamble(),
             (ROOT / "analog" / "cal_slice.sp").read_text(), kit.cells(CELLS, floor=kit.SHORT_FLOOR),
             f"Vsupply VDD 0 {vdd:g}"]

    lines.append("* clock, reset and start")
    lines.append(clock_source(vdd))
    lines.append(f"Rclock clock_source clock_input {CLOCK_SOURCE_OHMS}")
    lines.append("Xclock_driver 0 VDD clock_input clk INVx2_ASAP7_75t_R")
    lines.append(f"Vreset reset_level 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + EDGE:g} {vdd:g})")
    lines.append(f"Vstart start_level 0 pwl(0 0 {START_BEGIN:g} 0 {START_BEGIN + EDGE:g} {vdd:g} "
                 f"{START_BEGIN + PERIOD:g} {vdd:g} {START_BEGIN + PERIOD + EDGE:g} 0)")

    lines.append("* engine")
    lines.append("Asense [clock_input reset_level start_level q] [clock_bit reset_bit start_bit q_bit] sense")
    lines.append(f".model sense adc_bridge in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p")
    driven = " ".join(f"~{name}_bit" for name in DRIVEN)
    lines.append(f"Aengine [clock_bit reset_bit start_bit q_bit] [{driven} busy_bit done_bit "
                 "fail_bit2 fail_bit1 fail_bit0] engine")
    lines.append(f'.model engine d_cosim simulation="ivlng" sim_args=["{engine}"] delay=10p')
    lines.append(f"Adrive [{' '.join(f'{name}_bit' for name in DRIVEN)} done_bit] "
                 f"[{' '.join(f'{name}_bar' for name in DRIVEN)} done_level] drive")
    lines.append(f".model drive dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} "
                 f"t_rise={EDGE:g} t_fall={EDGE:g}")
    # the slice selects its reference from up and down, so null drives nothing
    for name in DRIVEN[1:]:
        lines.append(f"X{name}_driver 0 VDD {name}_bar {name} INVx1_ASAP7_75t_R")

    lines.append("* calibration slice, zq pin and comparator load")
    lines.append("Xcal VDD 0 clk up down " + " ".join(f"k{i}" for i in range(6)) + " "
                 + " ".join(f"trial{i}" for i in range(6)) + " " + " ".join(f"pu{i}" for i in range(6))
                 + " zq q cal_slice")
    lines.append(f"Rzq zq 0 {ZQ_OHMS}")
    lines.append(f"Cpad_zq zq 0 {PAD_CAPACITANCE:g}")
    lines.append(q_load())

    # XSPICE cuts trtol to 1 for decks with A devices, and at that tolerance a close
    # comparator decision drove the step to nothing as the latch regenerated.
    # the transient ends when the engine reports done, and at RUN_CYCLES if it never does
    lines += [".control", "option xtrtol=7", f"stop when v(done_level) > {half:g}",
              f"tran 1p {START_BEGIN + RUN_CYCLES * PERIOD:g} 0 {max_step:g}",
              f"meas tran done_time when v(done_level) = {half:g} rise = 1",
              "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_source(vdd):
    """The bench clock, high at time zero so that the comparator starts in precharge.

    With the reference selected in reset, both comparator inputs sit at VDDQ/2
    exactly, and a latch held in evaluation at the operating point is a balanced
    regenerative pair through which gmin and source stepping lose convergence."""
    return (f"Vclock clock_source 0 pulse({vdd:g} 0 {PERIOD / 2:g} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})")


def q_load():
    """The synchroniser's input on q, an inverter of the kit's INVx1 fins netlisted by hand.

    The kit cell's extracted network of milliohm resistors and attofarad capacitors on
    its output stalled the loop on a time step too small as q rose (tt, 37.1 ns)."""
    junctions = f"asej={3 * FIN_AREA:g} adej={3 * FIN_AREA:g} psej={3 * FIN_PERIMETER:g} pdej={3 * FIN_PERIMETER:g}"
    return "\n".join([f"Nq_load_n q_load q 0 0 nmos_rvt l=20n nfin=3 {junctions}",
                      f"Nq_load_p q_load q VDD VDD pmos_rvt l=20n nfin=3 {junctions}",
                      "Cq_load q_load 0 {cwire*wires}"])


def code_sources(prefix, code, vdd):
    return [f"V{prefix}{b} {prefix}{b} 0 {vdd if code >> b & 1 else 0:g}" for b in range(6)]


def impedance_deck(corner, settings):
    """One tx_pod held at VDDQ/2, one operating point for each (name, din, en, odt, pu, pd)."""
    vdd = corner.vdd
    lines = ["calibrated impedance at half supply", corner.preamble(),
             f"Vsupply VDD 0 {vdd:g}", "Vdin din 0 0", "Ven en 0 0", "Vodt odt 0 0",
             *code_sources("pu", 0, vdd), *code_sources("pd", 0, vdd),
             f"Vpad pad 0 {vdd / 2:g}",
             "Xdriver VDD 0 din en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad tx_pod",
             ".control"]
    for name, din, en, odt, pu, pd in settings:
        lines += [f"alter vdin dc = {vdd * din:g}", f"alter ven dc = {vdd * en:g}",
                  f"alter vodt dc = {vdd * odt:g}"]
        lines += [f"alter vpu{b} dc = {vdd if pu >> b & 1 else 0:g}" for b in range(6)]
        lines += [f"alter vpd{b} dc = {vdd if pd >> b & 1 else 0:g}" for b in range(6)]
        lines += ["op", f"let {name} = i(vpad)", f"print {name}"]
    lines += ["echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def residual_deck(corner, null_code, pu_code, max_step=RESIDUAL_STEP):
    """The slice held in its pull-up phase at the found codes, with the zq pin ramped
    down through VDDQ/2 by a source, so that q flips at the threshold the pull-up met.
    The transient ends when q falls, and at the ramp's end if it never does."""
    vdd = corner.vdd
    half = vdd / 2
    begin = 2 * PERIOD
    end = begin + RAMP_CYCLES * PERIOD
    top = half + RAMP_SPAN / 2
    lines = ["comparator residual at the found codes", corner.preamble(),
             (ROOT / "analog" / "cal_slice.sp").read_text(), kit.cells(CELLS, floor=kit.SHORT_FLOOR),
             f"Vsupply VDD 0 {vdd:g}", f"Vup up 0 {vdd:g}", "Vdown down 0 0",
             *code_sources("k", null_code, vdd), *code_sources("trial", pu_code, vdd),
             *code_sources("pu", pu_code, vdd),
             f"Vramp zq 0 pwl(0 {top:g} {begin:g} {top:g} {end:g} {top - RAMP_SPAN:g})",
             clock_source(vdd),
             f"Rclock clock_source clock_input {CLOCK_SOURCE_OHMS}",
             "Xclock_driver 0 VDD clock_input clk INVx2_ASAP7_75t_R",
             "Xcal VDD 0 clk up down " + " ".join(f"k{i}" for i in range(6)) + " "
             + " ".join(f"trial{i}" for i in range(6)) + " " + " ".join(f"pu{i}" for i in range(6))
             + " zq q cal_slice",
             q_load(),
             ".control", f"stop when v(q) < {half:g} when time > {begin:g}",
             f"tran 1p {end + PERIOD:g} 0 {max_step:g}",
             f"meas tran flip_time when v(q) = {half:g} fall = 1 from = {begin:g}",
             "meas tran ramp_at_flip find v(zq) at = flip_time",
             f"meas tran ref_level find v(xcal.ref) at = {begin:g}",
             "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibrate(corner, folder, max_step=MAX_STEP):
    """Close the calibration loop on transistors and return the engine's codes.

    odt_code is the long profile's calibrated pull-down code. The fail flags are
    returned, not raised, so that the bench can print them before it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    engine = compile_engine(folder)
    log = spice.run(loop_deck(corner, engine, max_step), folder, "loop", calibration.stopped)
    results = calibration.engine_results(log)
    results["done_ns"] = spice.measures(log, ["done_time"])["done_time"] * 1e9
    results["profiles"] = calibration.profile_codes(results["pu_code"], results["pd_code"])
    results["odt_code"] = results["profiles"]["long"]["odt"]
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--residual-step", type=float, default=RESIDUAL_STEP)
    args = parser.parse_args()
    watch = spice.Stopwatch()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder / "cal"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd

    results = calibrate(corner, folder, args.max_step)
    loop_cpu = spice.child_cpu()
    null_code, pu_code, pd_code, fail = (results[name] for name in ("null_code", "pu_code", "pd_code", "fail"))
    profiles = results["profiles"]
    settings = [("pullup_current", 1, 1, 0, pu_code, 0),
                ("pulldown_current", 0, 1, 0, 0, pd_code),
                ("short_pullup_current", 1, 1, 0, profiles["short"]["pu"], 0),
                ("short_pulldown_current", 0, 1, 0, 0, profiles["short"]["pd"])]
    settings += [(f"{name}_odt_current", 0, 0, 1, 0, codes["odt"]) for name, codes in profiles.items()]
    currents = spice.measures(spice.run(impedance_deck(corner, settings), folder, "impedance"),
                              [setting[0] for setting in settings])
    ohms = {name: impedance.ohms(vdd if "pullup" in name else 0.0, vdd / 2, currents[name])
            for name in currents}
    before_residual = spice.child_cpu()
    residual_log = spice.run(residual_deck(corner, null_code, pu_code, args.residual_step), folder, "residual",
                             calibration.stopped)
    residual = calibration.residual_mv(residual_log, RAMP_SPAN / (RAMP_CYCLES * PERIOD), PERIOD)
    residual_cpu = spice.child_cpu() - before_residual

    print(f"null_code = {null_code}")
    print(f"pu_code = {pu_code}")
    print(f"pd_code = {pd_code}")
    print(f"short_pu_code = {profiles['short']['pu']}")
    print(f"short_pd_code = {profiles['short']['pd']}")
    print(f"odt_code = {profiles['long']['odt']}")
    for name, flag in calibration.fail_flags(fail).items():
        print(f"fail_{name} = {flag}")
    print(f"comparator_offset_estimate_mv = {calibration.offset_estimate_mv(null_code, vdd):.2f}")
    print(f"residual_offset_mv = {residual:.2f}")
    print(f"calibration_ns = {results['calibration_ns']:.1f}")
    print(f"loop_ns = {results['done_ns']:.1f}")
    print(f"pullup_ohm = {ohms['pullup_current']:.2f}")
    print(f"pulldown_ohm = {ohms['pulldown_current']:.2f}")
    print(f"odt_long_ohm = {ohms['long_odt_current']:.2f}")
    print(f"odt_short_ohm = {ohms['short_odt_current']:.2f}")
    print(f"odt_ohm = {calibration.worst([ohms['long_odt_current'], ohms['short_odt_current']], 60):.2f}")
    print(f"short_pullup_ohm = {ohms['short_pullup_current']:.2f}")
    print(f"short_pulldown_ohm = {ohms['short_pulldown_current']:.2f}")
    print(f"short_ohm = {calibration.worst([ohms['short_pullup_current'], ohms['short_pulldown_current']], 120):.2f}")
    print(f"loop_cpu_s = {loop_cpu:.0f}")
    print(f"residual_cpu_s = {residual_cpu:.0f}")
    for name, value in watch.figures().items():
        print(f"{name} = {value:.0f}")
    if fail:
        sys.exit(f"calibration failed with flags {fail:03b}")


if __name__ == "__main__":
    main()
