# Lane bench

bench/lane.py runs the whole slice on transistors at one corner, with the codes that the logic found on the model at the same corner, and compares every bit that it writes and reads back. It is bench lane of the sign-off configuration and runs standalone as `python3 bench/lane.py --corner tt [--wires 2] --folder F`.

## Sequence

| step | simulation | result |
|---|---|---|
| model | bench model's block decks at the corner, then dunstrobe_ctrl trained on the model (see the model's datasheet) | pu_code, pd_code, odt_code, tx_delay, rx_delay, vref_read of DQ 0 and the write framing of both profiles, and the instant of bit 0's eye centre at the slicer inputs |
| launch timing | the kit-flop deck of dunstrobe/launch.py | clock-to-Q delay and edge of the kit flip-flop that stands for ser8to4 |
| write | bench/lane_write.sp: 128 bits of PRBS7 through tx_mux4, tx_pod and the long channel, DRAM terminated with 60 ohm | bits stored by the DRAM sampler, write eye, energy, strobe duty error |
| read | bench/lane_read.sp: the DRAM returns the stored bits in two bursts of 64, with the read gate closed and rx_div reset between them | bits decided by the four slicers, signed margin, phase spacing |
| short write | bench/lane_short.sp: 128 bits of PRBS7 on the short route at the short profile's codes, no DRAM termination | short-profile write eye and energy, held to the model's |

The lane runs no calibration loop and no pilot. Its codes are those of DQ 0, whose chain and slicers carry no offset in the model, as the lane's nominal transistors carry none. The slicer trims stay at mid code, because the model's trims cancel offsets drawn for its other DQs. Each slicer decision is assigned to the bit whose eye centre lies within half a UI of its sampling edge, with bit 0's centre at the model's read data delay plus half a UI after the DRAM's first data edge at its pad. A bit with no decision or with two counts as an error, so nothing is realigned after the fact. The model's write eye is computed on the same 128 bits with the same aggressor seeds and compared with the transistors' eye.

## Decks

The three decks are plain ngspice decks. Each includes corner.spice (the corner's header and leaf cells), cells.spice (kit cells) and its stimulus file from the run folder, which bench/lane.py writes, so a deck can be rerun there with `ngspice -b`. The stimulus holds the code ties, the clocks, the mux inputs, the controls, the aggressors, the DRAM model's sources and the .tran line.

A write holds dq_write and strobe_write with strobe_drive, and a read holds dq_read and strobe_read with dq_write and strobe_drive terminating, with the strobe drivers' inputs held low. The four 2 GHz phases are tanh-of-sine sources, each through a kit INVx2 and INVx4, so every phase carries the same load. The mux inputs are tanh-edge sources through a kit INVx1 each, timed from the kit-flop deck as ser8to4 launches them (d3 and d2 on the rising and d1 and d0 on the falling edge of ph0). Enables, the read gate and the divider reset come through kit inverters. Every bench source is a B source of tanh edges, so none sets a breakpoint. The neighbour DQs of the long channel carry PRBS7 of seeds 0x35 and 0x4B through 60 ohm at both ends, driven from the controller's end in a write and from the DRAM's end in a read. Each pad has 200 fF at both ends.

In a read, one 20 uA bench reference feeds rx_bias, whose other outputs end in their amplifiers' diode loads, each receive phase carries the clock pins of seven more slicers (bench/slicer_clock_load.sp) besides its own, and rclk carries two kit flip-flop clock pins. Every run starts from zero with the supplies ramping in 200 ps, because the decks find no reliable operating point. The first read burst therefore starts 10 ns into the run, after vref_dac's decoupling has settled to within half an LSB. The maximum time step is 5 ps.

## Figures

| figure | definition |
|---|---|
| errors, bits | write and read errors over every bit, and the bits compared |
| write_eye_mv, write_eye_ui | inner eye height at the DRAM's sampling instants and width at its VREF, DQ at the DRAM pad, folded on the strobe crossings |
| write_energy_pj | energy from the DQ transmit supply (tx_mux4, tx_pod, termination current) plus one eighth of the strobe transmit supply, over 127 bits |
| write_strobe_duty_ps | high time less half the period of the differential strobe at the DRAM pad, after the first 16 UI of the burst |
| read_margin_ps | smallest signed distance from a slicer's sampling edge to a zero crossing of its differential input within one UI, negative where the input has the wrong sign |
| read_phase_spacing_min_ps, read_phase_spacing_max_ps | shortest and longest interval between successive sampling edges inside the read bursts |
| agree_height_pct, agree_width_pct | difference of the model's write eye from the transistors', in percent of the transistors' |
| short_eye_mv, short_eye_ui, short_energy_pj, short_strobe_duty_ps | the same figures for the short write |
| short_agree_height_pct, short_agree_width_pct | the model's short write eye against the transistors' |
| cpu_seconds_per_bit | CPU time of the write and read decks over the bits compared |
| cpu_model_minutes | CPU time of bench model and the kit-flop deck |

Results are in the README, with the run that made them. With `--plots FOLDER` the bench draws the transistor write eye into FOLDER, and with `--redraw --folder RUN` it draws it again from the write waveforms of a finished run without simulating. doc/plots/lane_write_eye_tt.png was drawn that way from the tt run folder of the sign-off run of a clean clone (schematic).
