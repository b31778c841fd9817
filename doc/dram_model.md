# DRAM bench model

The DRAM end of every lane bench is a bench model, not part of the IP. It is the subcircuit `dram` in bench/dram.sp, driven by control sources that dunstrobe/dram.py writes for each run, and a write sampler in dunstrobe/dram.py that decides bits from the simulated pad waveforms. Because it is bench-side, it is built from behavioural sources. Its edges are real ramps and its terminations and driver have real impedances, so the channel sees the loads it would see from a DRAM.

## Subcircuit

The three pad ports come first. The other five are control nets, driven only by the sources that the generator writes.

| port | direction | function |
|---|---|---|
| dq | inout | DQ pad |
| dqs_t | inout | true strobe pad |
| dqs_c | inout | complement strobe pad |
| term | input | termination control, 0 V off and 1 V on |
| drive | input | read driver control, 0 V high impedance and 1 V driving |
| dq_level | input | DQ level, 0 V or the corner's vdd |
| dqs_t_level | input | true strobe level |
| dqs_c_level | input | complement strobe level |

| parameter | default | meaning |
|---|---|---|
| rterm | 60 | ground termination of each pad, ohm |
| rdrive | 40 | read driver impedance, pull-up and pull-down, ohm |
| cpad | 200f | pad and ESD capacitance of each pad, F |

Each termination is a conductance of v(term)/rterm from the pad to ground, so a ramp on term from 0 to 1 V is the switching time of the bench switch. The read driver is pseudo-open-drain with VDDQ equal to the corner's vdd. A high bit pulls up through rdrive and a low bit pulls down through rdrive, which is exactly a source at the level behind rdrive. It is drawn that way, with its conductance scaled by v(drive). The channel models carry no end capacitance, so the DRAM end's pad capacitance is in this model. The lane bench places the controller end's own 200 fF.

## Generator

`dram.netlist(vdd, dq, dqs_t, dqs_c, reads=(), termination=(), name="dram", ui=125e-12, edge=30e-12, switching=250e-12)` returns the five PWL control sources and the instance line `Xdram`, whose control nets are prefixed by `name`. The deck must include `dram.SUBCIRCUIT`.

| argument | meaning |
|---|---|
| vdd | corner supply, the high level of every driven pad |
| dq, dqs_t, dqs_c | deck nets at the DRAM pads |
| reads | list of `dram.Read(start, bits)`, where start is the time of the first data edge and bits is an even count |
| termination | list of `(on, off)` times, off may be None. Switching starts at each time |
| edge | driver ramp, 0 to 100 % |
| switching | termination ramp, 0 to 100 % |

Termination is on for long-profile writes and off for short-profile writes. It must be off while the DRAM drives, and a read whose driven interval overlaps a termination window raises ValueError.

## Read timing

A read burst of N bits starting at S is driven as below. Strobe and data edges are centred on the times given, so the strobe is edge-aligned with DQ at the DRAM pad.

| interval or edge | dq | dqs_t | dqs_c |
|---|---|---|---|
| before S - 6 UI - edge | high impedance | high impedance | high impedance |
| S - 6 UI to S - 2 UI, static preamble | low | low | high |
| S - 2 UI, preamble toggle | low | rises | falls |
| S - 1 UI | low | falls | rises |
| S + k UI, bit k | bit k | rises for even k, falls for odd k | complement |
| S + N UI to S + (N + 3) UI, postamble | low | low | high |
| after S + (N + 3) UI + edge | high impedance | high impedance | high impedance |

The static preamble is two strobe periods and the postamble one and a half. The single toggle before the first data edge is needed because the receive path's insertion delay is longer than half a UI, so a strobe whose first edge marks bit 0 would leave bit 0 of every burst unsampled. A receiver that gates the strobe opens its gate in the static preamble, and the toggle's two crossings come before the first data crossing.

## Write sampler

`dram.sample(time, dq, dqs_t, dqs_c, vref=None, start=None, stop=None, count=None, hysteresis=0.02)` returns `Samples(times, values, bits, vref)`. It finds every crossing of dqs_t - dqs_c in both directions, samples DQ there by linear interpolation and decides each bit against vref. A crossing counts only once the difference has passed from beyond one hysteresis level to beyond the other, so an idle strobe near 0 V differential gives none. With count given, exactly the first count crossings at or after start are taken, and fewer raise `SamplerError`.

vref is the mode-register value in volts, which `dram.mode_register_vref(code, vdd)` gives for a code (10 % of VDDQ at code 0 and 1 % a code). The lane passes the level of the DRAM VREF code that the logic trained. When vref is None the sampler takes the midpoint of the inner eye at the crossings (`dram.midpoint_vref`), found by splitting the samples into two levels. A burst of one level has no midpoint and raises. `dram.strobe_crossings(time, dqs_t, dqs_c, hysteresis)` gives the crossings alone.

The architecture's write-training FIFO is not in this model. A bench that needs it reads back the bits that `sample` decided.

## VREF settling

A DRAM's VREF follows a write of its mode register through a lag. The logic assumes the short and long VREF times of an LPDDR4-class part, within 100 ns of a step of one code and within 250 ns of a larger step, settled meaning within a tenth of a code (0.1 % of VDDQ) of the new code. The lane writes no mode register during its run, so this model's sampler decides against the trained code's level as settled.

The SystemVerilog DRAM model of the model top (model/dram.sv), on which the logic trains, carries the lag, and its sampler decides every write against the lagging level. A write of n codes starts a first-order lag from the level at that instant toward the new code, with a time constant of t / ln(10 n), where t is 100 ns for one code and 250 ns for more. A step from a settled level therefore comes within a tenth of a code at exactly its settling time, as slowly as the assumed part may settle. A write that leaves the code as it was changes nothing.

| step | time constant | within a tenth of a code after |
|---|---|---|
| 1 code | 43.4 ns | 100 ns |
| 2 codes | 83.5 ns | 250 ns |
| 10 codes | 54.3 ns | 250 ns |
| 63 codes | 38.8 ns | 250 ns |

The model variable vref_lag turns the lag off. Only bench logic clears it, for one training of each profile whose trained DRAM VREF the training with the lag must match (logic datasheet, section Verification). With the lag on, bench logic at commit 50adb92 trained DRAM VREF 13 on the long profile and 40 on the short one, the same codes as with it off.
