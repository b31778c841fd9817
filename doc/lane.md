# Lane bench

bench/lane.py runs the whole slice on transistors at one corner, with the codes that the logic found on the model at the same corner, and compares every bit that it writes and reads back. It is bench lane of the sign-off configuration and runs standalone as `python3 bench/lane.py --corner tt [--wires 2] --folder F`.

## Sequence

| step | simulation | result |
|---|---|---|
| model | bench model's block decks at the corner, then dunstrobe_ctrl trained on the model (see the model's datasheet) | pu_code, pd_code, odt_code, tx_delay, rx_delay, vref_read of DQ 0 and the write framing of both profiles, and the instant of bit 0's eye centre at the slicer inputs |
| launch timing | the kit-flop deck of dunstrobe/launch.py | clock-to-Q delay and edge of the kit flip-flop that stands for ser8to4 |
| write | bench/lane_write.sp: 128 bits of PRBS7 through tx_mux4, tx_pod and the long channel, DRAM terminated with 60 ohm | bits stored by the DRAM sampler, write eye, energy, strobe duty error |
| read | bench/lane_read.sp: the DRAM returns the stored bits in two bursts of 64, with the read gate closed and rx_div reset between them | bits decided by the four slicers, signed margin, phase spacing |
| short write | bench/lane_short.sp, at tt and ss with wires 1 only: 128 bits of PRBS7 on the short route at the short profile's codes, no DRAM termination | short-profile write eye and energy, held to the model's |

The short write runs only where its rows are judged, tt for the energy and ss for the agreement, each with wires 1. Elsewhere the lane prints no short-profile figure.

The lane runs no calibration loop and no pilot. Its codes are those of DQ 0, whose chain and slicers carry no offset in the model, as the lane's nominal transistors carry none. Its slicer trims are DQ 0's from the logic's slicer nulls on the model, where DQ 0's slicers carry no drawn offset, so they lie within a code of 16 (16, 15, 16 and 15 at tt in the lane run at 05c17cd). Each slicer decision is assigned to the bit whose eye centre lies within half a UI of its sampling edge, with bit 0's centre at the model's read data delay plus half a UI after the DRAM's first data edge at its pad. A bit with no decision or with two counts as an error, so nothing is realigned after the fact. The model's write eye is computed on the same 128 bits with the same aggressor seeds and compared with the transistors' eye.

## Decks

The three decks are plain ngspice decks. Each includes corner.spice (the corner's header and leaf cells), cells.spice (kit cells) and its stimulus file from the run folder, which bench/lane.py writes, so a deck can be rerun there with `ngspice -b`. The stimulus holds the code ties, the clocks, the mux inputs, the controls, the aggressors, the DRAM model's sources and the .tran line.

A write holds dq_write and strobe_write with strobe_drive, with odt tied low. A read holds dq_read and strobe_read, with the DQ's tx_pod and strobe_drive terminating. en is tied low and every driver's input is held low, so a read carries no tx_mux4, mux inputs or transmit phases, which would only toggle there. In a write, the four 2 GHz phases are tanh-of-sine sources, each through a kit INVx2 and INVx4, so every phase carries the same load. The mux inputs are tanh-edge sources through a kit INVx1 each, timed from the kit-flop deck as ser8to4 launches them (d3 and d2 on the rising and d1 and d0 on the falling edge of ph0). The write's en, the read's odt, the read gate, the divider reset and vref_dac's pre come through kit inverters. Every bench source is a B source of tanh edges, so none sets a breakpoint. The neighbour DQs of the long channel carry PRBS7 of seeds 0x35 and 0x4B through 60 ohm at both ends, driven from the controller's end in a write and from the DRAM's end in a read. Each sequence starts where the data's first bit meets its bit 16 in a write and its bit 72 in a read, so the crosstalk pattern does not depend on the lead before the data. Each pad has 200 fF at both ends.

In a read, one 20 uA bench reference feeds rx_bias, whose other outputs end in their amplifiers' diode loads, each receive phase carries the clock pins of seven more slicers (bench/slicer_clock_load.sp) besides its own, and rclk carries two kit flip-flop clock pins. Every run starts from zero with the supplies ramping in 200 ps, because the decks find no reliable operating point. vref_dac's pre is held high through the ramp and released as dunstrobe_ctrl releases it, on the second rising edge of clk_word after reset. The lane takes reset's release at the end of the supplies' ramp (0.2 ns) and the logic's count of word cycles (ctrl_precharge_release_cycles, 2) as whole nanoseconds, the latest the fall can come, so pre falls at 2.2 ns. Its precharge puts VREF within half an LSB of its tap 0.2 ns after pre falls at every corner (bench vref). The first read burst's data starts 1 ns after pre falls, its static preamble 0.25 ns after VREF has settled, and the lane prints VREF's error as each burst's first bit reaches the pad. The phases of a write start at 1 ns and its data 16 UI later. The maximum time step is 5 ps.

## Figures

| figure | definition |
|---|---|
| errors, bits | write and read errors over every bit, and the bits compared |
| write_eye_mv, write_eye_ui | inner eye height at the DRAM's sampling instants and width at its VREF, DQ at the DRAM pad, folded on the strobe crossings; the VREF is the mode-register level of the DRAM VREF code that the logic trained, against which the DRAM's sampler decides every bit |
| write_centre_ps | the DRAM's strobe crossing less the centre of that eye's opening at the trained VREF, signed, so a negative figure samples early |
| write_energy_pj | energy from the DQ transmit supply (tx_mux4, tx_pod, termination current) plus one eighth of the strobe transmit supply, over 127 bits |
| write_strobe_duty_ps | high time less half the period of the differential strobe at the DRAM pad, after the first 16 UI of the burst |
| read_margin_ps | smallest signed distance from a slicer's sampling edge to a zero crossing of its differential input within one UI, negative where the input has the wrong sign |
| read_phase_spacing_min_ps, read_phase_spacing_max_ps | shortest and longest interval between successive sampling edges inside the read bursts |
| agree_height_pct, agree_width_pct | difference of the model's write eye from the transistors', in percent of the transistors', both at the trained DRAM VREF |
| model_write_centre_ps, model_short_write_centre_ps | the model's own write centre at the same codes, as bench model prints it |
| short_eye_mv, short_eye_ui, short_energy_pj, short_strobe_duty_ps, short_write_centre_ps | the same figures for the short write, at the short profile's trained DRAM VREF |
| short_agree_height_pct, short_agree_width_pct | the model's short write eye against the transistors' |
| read_vref_error_first_mv, read_vref_error_second_mv | VREF less the tap voltage of vref_read as each burst's first bit reaches the controller's pad |
| cpu_seconds_per_bit | CPU time of the write and read decks over the bits compared |
| cpu_model_minutes | CPU time of bench model and the kit-flop deck |
| cpu_short_seconds | CPU time of the short write, where it runs |
| cpu_s, wall_s | CPU time of the bench and every process that it ran, and its wall time |

## Run time

ngspice evaluates every device at every iteration, so a deck's CPU follows its devices and its simulated time. The figures below are from tt on the same machine, with other benches sharing its cores, which moves a deck's CPU by 10 to 20 % from one run to the next. The lane before these changes took 419 CPU s on the write deck, 636 on the read deck and 228 on the short write, 1283 s in all. The lane with the write deck's two small cuts described below took 1004 s on the write and read decks together and 205 s on the short write, 1209 s in all. Those two cuts were then taken out again. Run back to back under the same load, each deck before and after gave the figures of the table.

| deck | simulated time (ns) | devices | iterations | CPU (s) |
|---|---|---|---|---|
| write, before | 19.98 | 1272 | 31336 | 473 |
| read, before | 29.25 | 2009 | 30726 | 685 |
| read, after | 21.75 | 1805 | 24436 | 484 |

| cut | deck | change | saving |
|---|---|---|---|
| short write where judged | short write | runs at tt and ss with wires 1 only | the whole deck in four of the six sign-off runs of the lane |
| vref_dac's precharge | read | the first burst's data at 2.5 ns instead of 10 ns | 7.5 ns of 29.25 ns, 20 % of the iterations |
| idle devices | read | tx_mux4, its four mux-input drivers, the four transmit phase chains and en's driver left out (108 devices), pre's driver added (4) | 104 devices |
| vref_dac's tree | read | single switches in place of transmission gates (252 to 126 devices), with 26 devices of precharge | 100 devices |

The devices cut from the read deck took its load time per iteration from 19.7 ms to 17.6 ms. Five changes were tried on the write deck and not kept. odt tied low in place of its kit inverter (4 devices) and the phases and data 0.5 ns earlier (1 % of the iterations, since the phases alone toggle there) together moved the write eye by 0.08 mV and 0.0012 UI and the short eye by 0.8 mV, the spread that any shift of the time points gives, for too small a saving, so the write and short decks stay as they were. A lead of 8 UI instead of 16 saved 1.0 ns more but moved the strobe's duty error from 1.67 ps to 1.99 ps (see the note on the write lead). trtol=14 cut the iterations by 15 % and the time points by 17 % over the first 4 ns, but over the whole deck it moved write_eye_ui by 0.0055 UI and agree_width_pct by 0.8 points against the same stimulus at the default, where a shift of the time points alone moves them by about 0.001 UI and 0.2 points. abstol=1e-10 with vntol=1e-5 cut the iterations by 2.7 % over the first 4 ns and left the time points as they were. Trap, KLU and the 5 ps maximum step stay.

The three decks still take about twice the 600 CPU s aimed at for them at tt on this machine. The delay line's 808 devices are 64 % of the write deck's devices and 45 % of the read deck's, and the device load is 87 to 89 % of a deck's CPU.

Results are in the README, with the run that made them. With `--plots FOLDER` the bench draws the transistor write eye into FOLDER, and with `--redraw --folder RUN` it draws it again from the write waveforms of a finished run without simulating. doc/plots/lane_write_eye_tt.png was drawn that way from the tt run folder of the sign-off run of a clean clone (schematic).
