# Read reference DAC

vref_dac sets the read VREF of one DQ, the level against which rx_preamp compares the pad. Each DQ has its own, so that its code (vref_read) also absorbs that DQ's receive chain offset. It is a 6-bit resistor string whose taps run from 10 % to 73 % of VDDQ in 1 % steps, with a binary tree of transmission gates that selects the tap and a capacitor that holds the output against the data.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | VDDQ and ground |
| v0 to v5 | input | static code, v5 the most significant bit |
| vref | output | read VREF to rx_preamp's inn, VDDQ × (0.10 + 0.01 × code) |

The codes used by training are 0 to 60, which span 10 to 70 % of VDDQ. Codes 61 to 63 reach 73 %.

## Circuit

The string is 10 kohm from VSS to VDD: 1 kohm below tap 0, 63 steps of 100 ohm and 2.7 kohm above tap 63. It draws 70 uA at 0.7 V. Because the output drives only gates, the output voltage is the tap voltage at DC and the ratio holds over rscale.

Each code bit drives an inverter and a buffer, and the pair switches one level of the tree. The tree has six levels of transmission gates with slvt devices of 32 fins each, and the decoder's inverters have 8 NMOS and 12 PMOS fins to drive the 64 gates of the first level. The six gates in series and the string set the output resistance, which rises toward the top of the range because the NMOS half of each gate loses overdrive there, so the step up to code 60 is the slower one.

The output carries 650 fF to VSS, scaled by cscale. The data reaches VREF through rx_preamp's input pair, whose common tail follows the pad, and through the gate capacitance of the VREF-side device. The tree's time constant spans tens of UI, so the capacitor alone divides that charge down. The tree is wide so that the same capacitor still settles well inside 20 ns at ss. Every node has a DC path in every code, and no deck sets an initial condition on VREF.

## Verification

Bench vref is the deck bench/vref.sp, run by `python3 bench/vref.py --corner C --folder F`. The script writes the corner (models, parameters and leaf cells) and the stimulus into F/vref, runs ngspice there and measures the waves that the deck writes. The deck can then be rerun by hand from that folder with `ngspice -b` and the path of bench/vref.sp.

The pad is driven by a 40 ohm source with 20 ps tanh edges, carries 200 fF and is terminated by 60 ohm to ground, which stands for tx_pod's pull-down at odt_code. The pad feeds rx_preamp's inp, VREF its inn, and rx_gain follows rx_preamp. Each amplifier takes 20 uA from its own bench current, and rx_preamp's short input is held low. rx_gain's outputs carry no slicers, whose load would reach VREF only through rx_gain's input capacitance. The code bits come from sources with 20 ps tanh edges.

The run holds code 20 (30 % of VDDQ) while two periods of PRBS7 (254 bits) cross the pad from 1 ns. The kickback is the peak-to-peak excursion of VREF over the second period, after the step in the pad's mean level has settled. The correlation of VREF with the pad over the same period is reported too. With the pad then held low, the code steps from 20 to 60 at 34 ns and from 60 to 0 at 64 ns. The settling time of each step runs from the code edge to the last instant at which VREF lies more than 1 LSB (1 % of VDDQ) from the ideal tap voltage, and a step that has not settled 30 ns after its edge fails the run. The figure is the slower of the two steps. The start of the run checks that the operating point puts VREF on the tap voltage of code 20.

The block's budget is a kickback of 2 mV peak to peak or less and settling within 1 LSB in 20 ns or less.

## Results

Schematic, bench vref (`python3 bench/vref.py --corner C`, with `--wires 2` where the row says so), with rx_preamp as widened for four clocked slicers, with its short input. The crossed corners are ss_cold (ss devices at 0 C), ff_hot_low (ff devices at 100 C and 0.665 V), ss_passives_low (ss with rscale and cscale 0.85) and ff_passives_high (ff with rscale and cscale 1.15). The operating-point error is VREF against the ideal tap voltage of code 20 before the data starts.

| corner | kickback (mV pp) | correlation with the pad | settling 20 to 60 (ns) | settling 60 to 0 (ns) | operating-point error (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.94 | 0.96 | 9.7 | 6.0 | -0.01 | 44 |
| ss | 0.79 | 0.96 | 13.3 | 8.3 | -0.04 | 37 |
| ff | 1.17 | 0.96 | 7.0 | 4.4 | -0.00 | 45 |
| ss_cold | 0.76 | 0.96 | 13.1 | 8.0 | -0.00 | 44 |
| ff_hot_low | 1.11 | 0.96 | 7.4 | 4.7 | -0.06 | 48 |
| ss_passives_low | 0.98 | 0.96 | 8.5 | 5.5 | -0.03 | 41 |
| ff_passives_high | 0.93 | 0.97 | 11.3 | 6.9 | -0.01 | 38 |
| ss, wires 2 | 0.79 | 0.96 | 13.4 | 8.4 | -0.04 | 45 |
| ff, wires 2 | 1.17 | 0.96 | 7.1 | 4.4 | -0.00 | 45 |

The largest kickback is at ff and ff_hot_low, where the devices are fast and cscale is 0.85, and the slowest settling at ss and ss_cold, where the tree's gates are slowest and cscale is 1.15. Doubling the wire load moves no figure by more than 0.1 ns or 0.01 mV. Bench vref was not run with mismatch, nor with wires doubled at tt or the crossed corners. The kickback is measured with rx_gain unloaded by slicers, and the DRAM driver and termination are resistors, so the lane's VREF may differ from these figures by the slicers' kick through rx_gain.
