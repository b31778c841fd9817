# Mismatch run

Bench mismatch judges the calibration and the slicer nulls over 32 fixed seeds of device mismatch at tt, ss and ff. Each seed measures on transistors what the calibration decides on, runs cal_engine in Icarus Verilog on those figures with one vote a step, and checks the codes it finds with one short transistor run at those codes. The seeds are the same at every corner, so a seed is one piece of silicon seen at three corners.

## Mismatch

Every FinFET of the IP in a deck (every device of a subcircuit under analog/, cal_slice's own switches included) gets its own delvtrand, a normal draw of 20 mV sigma over the square root of its fin count. The bench's loads, clock buffers, kit cells and sources get none. The draw is fixed by the seed and the device's place in the slice (for example n.xcal.xcomparator.ninput_p), so a device keeps its draw in every deck of the seed, and the DC deck, which holds cal_dac and the three tx_replica instances on their own, draws them under their names inside cal_slice.

The draw reaches each device through an `alter` in a control block that the deck includes ahead of its own (mismatch.spice in the run folder), so no netlist is edited. The kit's BSIM-CMG model takes delvtrand as an instance parameter, and an `alter` inside a subcircuit takes effect at the next analysis. On this model a positive delvtrand raises a device's current, the opposite of a threshold shift of the same sign. The draw is symmetric, so no figure depends on it, but the signs of the draws are not threshold shifts.

## Decks

Each deck is a plain ngspice deck under bench/ that a designer can run with `ngspice -b` from its run folder, which holds the corner (corner.spice), the kit cells (cells.spice), the seed's draws (mismatch.spice) and the stimulus that the script writes.

| deck | what it holds | what it measures |
|---|---|---|
| mismatch_dc.sp | cal_dac at code 31, the three tx_replica instances of cal_slice, each pad held at VDDQ/2 | the 64 taps of cal_dac's string (its levels), and each replica's current at VDDQ/2 with all legs off and with each leg alone |
| mismatch_chain.sp | rx_bias, rx_preamp and rx_gain of one DQ in a read (short low), the pad swept about VREF | the chain's input offset at the pad, where rx_gain's outputs balance (reported) |
| mismatch_comparator.sp | cal_slice whole in its pull-up phase, the dac at a held code, the engine's clock through a kit INVx2, the ZQ pin driven by a halving search | the comparator's threshold at the ZQ pin with the dac behind its tree and its kickback, and the reference's level |
| mismatch_slicers.sp | rx_bias, rx_preamp and rx_gain of one DQ with four rx_slicer, short high and rx_preamp's tail off, four 2 GHz phases through kit inverters, the other DQs' slicer clocks, q into kit INVx1 | each slicer's decision at every trim code with the inputs shorted, or each slicer's threshold at its code by a differential test current ramped into the shorted inputs |
| mismatch_driver.sp | tx_pod with its pad held at VDDQ/2 | the pull-up and pull-down impedance at the found codes |

The halving search integrates a current whose sign follows the comparator's decision and whose size halves every 1 ns clock period, so the ZQ pin moves by the first move, half of it, a quarter and so on between decisions. It holds its start for two periods, while the dac's kickback builds up as in a calibration. Before cancellation it starts at VDDQ/2 with the dac at code 40, where the nominal null lies, and moves 32 mV first, which reaches 64 mV either way. After cancellation it holds the found null code and moves 4 mV first. The threshold is the pin's mean level over the last period, within 0.25 mV.

The trim sweep holds code 0 for two nibbles while the chain settles, then steps each slicer's code up by one just after each of its evaluations, so code c is decided in the evaluation that the sweep gives it. The sweep's mean differential across the shorted inputs is the null's own differential, the part of rx_gain's offset that the short switches leave. A threshold is read from a ramp of test current as the differential at the clock edge between the last evaluation of one decision and the first of the other. The ramp spans 12 mV either side of the shorted inputs' differential over 24 nibbles, set in volts from the transimpedance that a nominal run at the same corner measures. That nominal run also gives the trim step, as the slope of the thresholds at codes 0, 8, 24 and 31.

## Sequence of one seed

1. DC deck: cal_dac's levels and the replicas' leg currents. Chain deck: the receive chain's offset.
2. Comparator threshold before cancellation. Its offset as the null sees it is the threshold less cal_dac's level at code 40.
3. Trim sweep of the four slicers.
4. cal_engine (rtl/cal_engine.sv) in Icarus Verilog with bench/mismatch_engine.sv, one vote a step, null, pull-up, pull-down and the slicer nulls. The comparator decides whether the selected input less the dac's level exceeds its offset. The selected input is the reference, or the ZQ pin or the node between the replicas, each taken at VDDQ/2 plus the net current of its two sides over their summed conductance, each side a resistor through its current at VDDQ/2. A slicer decides as it did at that code in the sweep.
5. Driver deck at the found pull-up and pull-down codes.
6. Comparator threshold after cancellation, at the found null code, less the reference's level in the same run.
7. Each slicer's threshold at its found trim code.

The slicer's offset before trim is its threshold at the found code less the trim step times the code's distance from 16. Its offset after trim is its threshold at the found code, the differential at its own inputs at which its decision changes. The null trims each slicer against the shorted inputs' own differential, which lies within a few millivolts of zero, and with one vote a step the engine keeps code k where k and k + 1 straddle it, so the offset after trim lies between that differential less one step and the differential itself.

## Results

The figures come from the schematic, by `python3 bench/mismatch.py --corner C` at commit 07081f8 with the three corners run side by side on one machine of 8 cores, wires 1. The sign-off run of a clean clone at b1a8a1d gave the same figures to every digit printed, in 3169, 3076 and 3037 CPU s at tt, ss and ff. The limits are the specification's. Each figure is the worst of the 32 seeds, with the seed that gave it. An impedance is the seed's value furthest from 60 ohm. An offset is the largest magnitude, printed as a magnitude with its sign beside it.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| seeds, sigma of a one-fin device | 32, 20 mV | 32, 20 mV | 32, 20 mV | 32, 20 mV |
| pull-up impedance at VDDQ/2 | 54 to 66 ohm | 61.11 ohm (seed 2) | 60.90 ohm (seed 3) | 61.14 ohm (seed 2) |
| pull-down impedance at VDDQ/2 | 54 to 66 ohm | 61.40 ohm (seed 25) | 60.52 ohm (seed 15) | 60.27 ohm (seed 25) |
| comparator offset after cancellation | 6 mV or less | -2.39 mV (seed 13) | -2.40 mV (seed 2) | -3.10 mV (seed 6) |
| comparator offset before cancellation, as the null sees it (reported) | none | -38.50 mV (seed 6) | -38.84 mV (seed 6) | -39.11 mV (seed 6) |
| slicer offset after trim, worst of four | 8 mV or less | -7.08 mV (seed 9) | -6.84 mV (seed 9) | -6.85 mV (seed 15) |
| slicer offset before trim, worst of four (reported) | none | -22.84 mV (seed 4) | -23.15 mV (seed 4) | -23.65 mV (seed 4) |
| receive chain offset at the pad (reported) | none | 12.35 mV | -14.49 mV | 13.45 mV |
| shorted inputs' differential in the null (reported) | none | 5.07 mV | 5.54 mV | 4.28 mV |
| nominal trim step | | 2.95 mV | 2.55 mV | 3.73 mV |
| seeds with a fail flag | | 0 | 0 | 0 |

Every seed calibrated at every corner with no fail flag, and every seed found the pull-up and pull-down codes that bench cal finds with nominal devices (31 and 31 at tt, 40 and 39 at ss, 25 and 26 at ff). The replicas' legs are 12 to 512 fins, so their mismatch moves the impedance by tenths of an ohm, and the figures above lie within 0.15 ohm of bench cal's nominal ones. The null codes spread from 32 to 50 at tt, and the worst comparator offset before cancellation, -39.11 mV at ff, is about -18 mV of the dac tree's kickback and 21 mV of mismatch, inside the null's 62 mV. The slicer offsets before trim reach 23.65 mV against a trim range of 39.8 mV up and 42.8 mV down at ss at 0.4 V (slicer datasheet section).

The slicer offset after trim is set by two terms. With one vote a step the engine keeps the lower code of the two that straddle the null, so a slicer ends up to one trim step below the shorted inputs' differential. That differential is the part of rx_gain's own offset that the four short switches leave across its outputs, 4.3 to 5.5 mV at its largest. The worst seed at tt, seed 9, has a chain offset of 12.35 mV, a shorted differential of -3.91 mV, and its slicers end at -4.87 to -7.08 mV. The shorted differential is common to a DQ's four slicers and is trained out with the chain's offset by that DQ's read VREF, but the figure above is each slicer's own threshold at its inputs, with nothing taken out.

## Run time

One seed ran seven decks and one Icarus run in 96 CPU s at each corner in the runs above, with 24 workers on 8 cores, and a corner took 52.8 CPU minutes (3148 to 3166 CPU s) against the plan's 8. Alone with 6 workers, the tt corner took 91 CPU s a seed. The slicer decks are about 60 % of a seed, the comparator decks about 35 %, and the DC, chain and driver decks the rest. The decks are as short as the measurements allow: the transient decks hold 320 to 520 BSIM-CMG devices at about 1.5 CPU s a simulated nanosecond, a slicer sweep needs one evaluation a code (16 ns), a residual ramp 12 ns, and each comparator search 8 to 11 ns, at a 5 ps maximum step. A 10 ps step saved 16 % of a sweep deck at tt, but the slicer bench stops on a time step too small at 10 ps at ff, and 20 ps stopped this sweep at tt. The note "Mismatch run time" gives the measurements behind these choices.

## Not run

Mismatch of the resistors and capacitors, which the specification takes as ideal, and of the delay line, the divider, the driver's pre-driver and the transmit path, which no row of the mismatch run judges. The lane runs on nominal devices. The comparator's offset is found in its pull-up phase with the ZQ pin driven by a source, where the null phase sees the reference through its own switch. The slicers' chain offset, common to a DQ's four slicers and trained out by its read VREF, is not judged here.
