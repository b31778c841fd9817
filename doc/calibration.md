# Impedance calibration

The slice calibrates its driver against an off-chip 60 ohm resistor on the ZQ pin, with the offset of its comparator cancelled first. The method follows the paper on a full LPDDR4X PHY with output driver and on-die termination calibration using comparator offset compensation (section III, the calibration unit of the analog front end). A DAC centred on VDDQ/2 is first nulled against a VDDQ/2 reference, so that the comparator flips exactly where the reference lies. Successive approximation then sets the pull-up code against the ZQ resistor, with the DAC held at its null code, and finally sets the pull-down code against a replica of the trimmed pull-up. Unlike the paper, which compares against a bandgap reference, the reference here is the middle tap of the DAC's own resistor string, so the null holds as a ratio of the supply.

## Circuit

cal_slice contains the DAC, the comparator, three replicas of the driver's legs and a transmission-gate selector for the comparator's positive input. The DAC output always drives the negative input. The selector passes the ZQ pin while up is high and the midpoint of a replica pull-up and a replica pull-down while down is high. At every other time, in nulling, idle and reset alike, it passes the reference, whose switch is driven by NOR(up, down). The comparator input therefore never rests on switch leakage, which at 0 C leaves it without a defined level. A replica is enabled only in its own phase, so nothing draws current from the ZQ pin outside the pull-up phase.

| replica | pull-up bank on | pull-up code | pull-down bank on | pull-down code | pad |
|---|---|---|---|---|---|
| ZQ | up | trial | never | none | zq |
| upper | down | pu | never | none | middle |
| lower | never | none | down | trial | middle |

Each replica is a tx_replica, which holds tx_pod's twelve legs with their fins and resistors and drives each leg's gate from one static code gate. An on leg's gate therefore sits at the same rail as in tx_pod, and the legs of the bank that is off stay in place and leak into the pad as the driver's off bank does. The pre-drivers of tx_pod, which hold static levels in a replica, are left out. The lower replica takes its code through six 1-fin inverters in cal_slice, since its pull-down gates are one inverting stage from their code.

With the replicas of tx_pod whole, the loop deck held 685 BSIM-CMG devices, and with tx_replica it holds 565. Run side by side at ss and tt at c0e55d3, before and after, bench cal printed the same codes, impedances and residuals to every digit, and its CPU fell from 548 to 466 s at ss and from 609 to 508 s at tt on a shared machine.

cal_dac is a resistor string of 350 unit steps between VSS and VDD with 64 taps around the middle. Code 31 is VDDQ/2 and is also the ref output, which carries a 200 fF decoupling capacitor. The step is VDDQ/350 (2.0 mV at 0.7 V), so codes 0 to 62 span VDDQ/2 -62 to +62 mV and code 63 is +64 mV. A binary tree of transmission gates, six levels deep and driven by a buffered inverter pair for each bit, selects the tap. The string is 7 kohm and draws 100 uA from VDDQ at 0.7 V. vref_dac, the read reference, is described in its own section.

## Ports

| port | cal_slice direction | meaning |
|---|---|---|
| VDD, VSS | supply | VDDQ and ground |
| clk | in | comparator clock, 1 GHz |
| up, down | in | phase selects from the engine, at most one high; with both low the reference is selected |
| k0 to k5 | in | DAC code |
| trial0 to trial5 | in | trial code, to the ZQ replica's pull-up and the lower replica's pull-down |
| pu0 to pu5 | in | trimmed pull-up code, to the upper replica |
| zq | inout | ZQ pin, to the off-chip 60 ohm resistor to ground |
| q | out | comparator decision, high when the selected input is above the DAC |

| block | ports after VDD VSS |
|---|---|
| cal_dac | k0 k1 k2 k3 k4 k5 out ref |

| cal_engine port | width | direction | meaning |
|---|---|---|---|
| clk | 1 | in | word clock, 1 GHz |
| rst_n | 1 | in | asynchronous reset, low active |
| start | 1 | in | starts a calibration when the engine is idle |
| votes | 4 | in | comparator decisions a step (0 counts as 1) |
| comparator | 1 | in | q from cal_slice, synchronised by two flops |
| dac_code, trial_code | 6 each | out | codes applied to cal_slice |
| select_null, select_up, select_down | 1 each | out | phase selects |
| null_code, pu_code, pd_code | 6 each | out | kept results |
| busy, done | 1 each | out | calibration running, calibration ended |
| fail | 3 | out | flags of the null, pull-up and pull-down phases (bits 0, 1, 2) |

## Registers

| register | reset | meaning |
|---|---|---|
| null_code | 31 | DAC code at which the comparator balances against VDDQ/2 |
| pu_code | 32 | calibrated pull-up code |
| pd_code | 32 | calibrated pull-down code |
| fail | 0 | phase flags, cleared by start |
| votes | set by software | decisions a step, 15 in silicon, 1 in the noiseless transistor bench |

The long profile uses pu_code and pd_code directly. The short profile uses each code halved with halves rounded up. Both profiles terminate reads with odt_code, which is the long profile's pd_code.

## Sequence

The comparator is clocked on the falling edge of the engine clock. A code applied on a rising edge therefore has 1.5 ns to settle before the comparator decides, and the decision reaches the engine through the two synchroniser flops three cycles after it was applied. Each decision takes the SETTLE parameter (3) plus votes cycles.

1. Nulling. The selector passes ref and a six-bit search runs over the DAC code. The result k is compared with k + 1 by their vote counts, and the code whose count is nearer an even split is kept. With one vote the two counts tie and k is kept.
2. Pull-up. The ZQ replica is enabled and the search runs over its code against the DAC at the null code. To pick the nearer of k and k + 1, the DAC steps away from the null code by one step on each side in turn, testing k below and k + 1 above, and the first code whose decision flips is kept. The pad voltages of k and k + 1 are thus compared to within one DAC step.
3. Pull-down. The upper replica holds the new pull-up code, the lower replica is enabled, and the same search and rounding run over the pull-down code.

A phase fails when its search ends on code 0 or 63, when every decision went the same way, or when the rounding search leaves the DAC range without a flip. A failed phase sets its own flag and the flags of the phases after it, keeps the codes that were held before the start, skips the remaining phases and ends with done. With an open ZQ pin the pull-up search ends on code 0, and with ZQ at 30 ohm on a driver that cannot reach it, on code 63. Both end with the pull-up and pull-down flags set. With one vote a calibration takes 92 to 108 cycles, depending on how far the rounding search goes.

The comparator's input pair kicks back onto both inputs, and the DAC output behind six series gates recovers more slowly than the selected input, which sits behind one gate. With ideal sources on both inputs the comparator balanced within 2 mV at tt, but with the DAC on its negative input it did not flip within 15 mV. The null phase absorbs this offset along with the comparator's own, so the null code sits near 40 rather than 31 even with nominal devices. Two runs at tt that differed only in the time grid of the simulation found null codes 36 and 40 with the same driver codes, because the nulling and the impedance phases share the same offset.

## Verification

Bench cal closes the calibration on the transistor slice with cal_engine in ngspice's d_cosim, one vote a step. The engine runs in Icarus on the rising edge of the bench clock, and the comparator clock comes from the same source through a kit inverter. The bench clock starts high, so the comparator is in precharge at the operating point. Codes and phase selects reach the slice through kit inverters. The engine's null select has no input on the slice and is left unloaded. The comparator output is loaded by an inverter of the kit INVx1's fins, netlisted by hand, because the kit cell's extracted output network stalled the loop on a time step too small as q rose. The ZQ resistor is 60 ohm to ground with 200 fF of pad capacitance and does not spread with the corner. The bench then holds one tx_pod at VDDQ/2 with the found codes and reports the large-signal impedance (VDDQ - VDDQ/2) / I of the pull-up and VDDQ/2 / I of the pull-down. Read termination is measured with the driver off and termination on at odt_code, for each profile. The short-profile figure is whichever of its pull-up and pull-down lies farther from 120 ohm. The residual offset is the ZQ pin voltage, relative to the reference, at which the comparator flips with the slice held in its pull-up phase at the found codes and the pin ramped by a source.

The closed loop runs with a maximum time step of 5 ps at every corner and wire load, with the truncation error tolerance of its XSPICE devices set back to ngspice's default (`option xtrtol=7`), and the residual deck runs at 5 ps. The loop's transient ends when the engine's done output crosses VDDQ/2 (`stop when` in its control block), and the residual deck's when q falls after the ramp has begun. Both keep their full length as a time-out, 130 cycles after the start for the loop, so a loop whose engine never reports done and a comparator that never flips end without the stop, and the bench fails on the missing stop and on its failed measure. ngspice reports a met stop condition with a `doAnalyses:` line, sometimes carrying the text of an earlier recovered step failure, and the bench takes out only the line that follows the condition's own report before it checks the log. The loop deck has 565 BSIM-CMG devices, and every one is evaluated at every step, so the loop's CPU grows with the devices, idle ones too, and with the time points. At the house step of 1 ps the loop costs about 40 CPU minutes a corner.

The engine's own testbench runs every case in tests/cases/cal_engine.txt against a behavioural comparator with offset, each after a good calibration. Its cases cover the nearer of k and k + 1 on each side, a negative offset, fifteen votes, an open, shorted and 30 ohm ZQ pin, a comparator stuck high or low, and an offset beyond the DAC range. A separate Icarus test holds the comparator input unknown and finds no unknown output after reset.

## Results

Schematic, nominal devices, bench cal (`python3 bench/cal.py --corner C`, with `--wires 2` for the doubled wire load). Each column is one run at the loop step of its time (10 ps before the change to 5 ps described in the design note on the calibration bench's time step). The 5 ps runs at tt, ss and ff gave the same codes and impedances as the 10 ps runs.

| figure | tt | ss | ff | tt, wires 2 | ss, wires 2 | ff, wires 2 |
|---|---|---|---|---|---|---|
| null code | 40 | 41 | 40 | 39 | 39 | 39 |
| pull-up code | 31 | 40 | 25 | 31 | 40 | 25 |
| pull-down code | 31 | 39 | 26 | 31 | 39 | 26 |
| fail flags (null, pull-up, pull-down) | 000 | 000 | 000 | 000 | 000 | 000 |
| pull-up impedance (ohm) | 61.03 | 60.76 | 61.08 | 61.03 | 60.76 | 61.08 |
| pull-down impedance (ohm) | 61.34 | 60.41 | 60.24 | 61.34 | 60.41 | 60.24 |
| read termination, both profiles (ohm) | 61.34 | 60.41 | 60.24 | 61.34 | 60.41 | 60.24 |
| short-profile pull-up, code halved (ohm) | 118.24 | 121.51 | 117.47 | 118.24 | 121.51 | 117.47 |
| short-profile pull-down, code halved (ohm) | 118.85 | 117.81 | 120.48 | 118.85 | 117.81 | 120.48 |
| residual offset at the ZQ pin (mV) | -1.02 | -0.04 | -0.76 | -0.02 | -0.04 | -0.26 |
| calibration time (ns) | 96 | 100 | 100 | 96 | 100 | 108 |
| bench CPU time (s) | 110 | 127 | 170 | 113 | 103 | 164 |

The crossed corners, each run once outside sign-off, are ss_cold (ss devices at 0 C), ff_hot_low (ff devices at 100 C and 0.665 V), ss_passives_low (ss with rscale and cscale 0.85) and ff_passives_high (ff with rscale and cscale 1.15). Wires 1.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| null code | 39 | 42 | 40 | 40 |
| pull-up code | 37 | 28 | 34 | 32 |
| pull-down code | 37 | 28 | 33 | 33 |
| fail flags (null, pull-up, pull-down) | 000 | 000 | 000 | 000 |
| pull-up impedance (ohm) | 61.26 | 59.40 | 61.04 | 59.89 |
| pull-down impedance (ohm) | 60.76 | 59.79 | 60.41 | 59.51 |
| read termination, both profiles (ohm) | 60.76 | 59.79 | 60.41 | 59.51 |
| short-profile pull-up, code halved (ohm) | 119.30 | 118.79 | 122.08 | 119.78 |
| short-profile pull-down, code halved (ohm) | 118.33 | 119.59 | 117.27 | 115.51 |
| residual offset at the ZQ pin (mV) | -1.06 | -0.53 | -1.82 | -0.71 |
| calibration time (ns) | 100 | 100 | 92 | 96 |
| bench CPU time (s) | 167 | 176 | 163 | 170 |

The limit on the driver and termination rows is the specification's, 54 to 66 ohm at every corner. The short profile is reported against 108 to 132 ohm. The impedances are DC figures of one tx_pod at the found codes, so the doubled wire load changes them only through the codes, which it left unchanged. Over the ten runs the driver and termination figures span 59.40 ohm (pull-up at ff_hot_low) to 61.34 ohm (pull-down at tt), at most 2.2 % from 60 ohm, so the nearest limit is still 4.7 ohm away. The short profile spans 115.51 ohm (pull-down at ff_passives_high) to 122.08 ohm (pull-up at ss_passives_low). The null code moves by 3 codes over the runs (39 to 42), which is the comparator's offset with the DAC's own kickback, and the residual after the null stays within 1.82 mV. Bench cal runs on nominal devices. Bench mismatch takes the calibration over 32 seeds of device mismatch at tt, ss and ff, with cal_engine on figures measured on transistors and a transistor run at the found codes, and its figures are in the mismatch run's datasheet section. No run of the loop at the 1 ps step reached its end.
