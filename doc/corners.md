# Crossed corners

The locked corners pair slow devices with hot, low-supply conditions and fast devices with cold, high-supply ones, and spread the on-die passives with the devices. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside sign-off, with wires 1. dunstrobe/corner.py names them, so `python3 bench/NAME.py --corner ss_cold` runs one.

| corner | devices | supply | temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 C | 1.15 |
| ff_hot_low | ff | 0.665 V | 100 C | 0.85 |
| ss_passives_low | ss | 0.665 V | 100 C | 0.85 |
| ff_passives_high | ff | 0.735 V | 0 C | 1.15 |

## Results

Every figure is from the schematic (the model's from the model on block figures measured on the schematic at that corner), printed by the bench named.

| bench | figure | budget or limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| cal | pull-up, pull-down ohm | 54 to 66 | 61.26, 60.76 | 59.40, 59.79 | 61.04, 60.41 | 59.89, 59.51 |
| cal | short profile pull-up, pull-down ohm | 108 to 132 | 119.30, 118.33 | 118.79, 119.59 | 122.08, 117.27 | 119.78, 115.51 |
| vref | kickback mV, settling ns | 2, 20 | 0.76, 13.1 | 1.11, 7.4 | 0.98, 8.5 | 0.93, 11.3 |
| dcdl | range ps, largest fine step ps, reversals | 187.5, 3, 0 | 588.4, 1.22, 0 | 444.4, 0.95, 0 | 632.7, 1.27, 0 | 368.8, 0.80, 0 |
| dcdl | fine steps a coarse step, duty error ps | 15.3 to 16.7, 3 | 15.80 to 15.88, 1.56 | 15.54 to 15.75, 1.48 | 16.31 to 16.55, 1.91 | 15.78 to 16.12, 1.45 |
| divider | phase error ps, toggles at 5 GHz | 5 | 0.69, yes | 0.45, yes | 0.07, yes | 0.73, yes |
| receiver | chain gain at 4 GHz, four clocked slicers | 4 | 5.99 | 5.72 | 4.60 | 11.8 |
| receiver | preamplifier gain at 6 GHz | 2 | 2.12 | 2.28 | **1.87** | 3.75 |
| receiver | null residual mV | 1 | 0.006 | 0.22 | 0.17 | 0.006 |
| receiver | squarer duty error ps | 3 | **-3.38** | 2.81 | -2.07 | 0.97 |
| strobe | strobe duty error at the DRAM pad ps (high less low pulse) | | 8.34 | 5.12 | 12.22 | 2.98 |
| driver | short-profile launch edge ps | 20 | | | **22.1** | |
| model | short eye mV, UI | 150, 0.6 | 240.1, 0.684 | 237.8, 0.692 | 246.9, 0.671 | 268.5, 0.708 |
| model | errors, training us | 0, 30 | 0, 9.7 | 0, 10.0 | 0, 9.4 | 0, 10.5 |

No row of the specification fails at a crossed corner. Three block budgets do (in bold): the preamplifier's gain at 6 GHz at ss_passives_low, where its tail runs out of headroom at 0.45 V input common mode; the squarer's duty error at ss_cold, whose spread between ss_cold and ff_hot_low is about 6 ps, more than one fin ratio can centre; and the short-profile launch edge at ss_passives_low. The notes on rx_preamp's tail headroom, rx_squarer's cold duty and the short edge at low passives give each case. The write strobe's duty error, largest at ss and ss_passives_low, comes from the delay line's share in the slice and stands in signoff/pending with the locked corners. The passives corners repeat ss and ff exactly in the blocks without on-die R or C (rx_div, rx_slicer), as they should. Bench lane was not run at the crossed corners, nor was any bench with wires doubled there.
