# Lane bench

bench/lane.py runs the whole slice on transistors at one corner and compares every bit that it writes and reads back. It is bench lane of the sign-off configuration and runs standalone as `python3 bench/lane.py --corner tt [--wires 2]`.

## Sequence

| step | simulation | result |
|---|---|---|
| calibration | the loop of bench cal: cal_engine in d_cosim against cal_slice and the 60 ohm ZQ resistor, one vote a step | pu_code, pd_code, odt_code |
| write pilot | transmit halves of both slices, a single rising edge on DQ and on the strobe at delay code 0 | the write strobe's lag behind DQ at the DRAM pad |
| read pilot | receive halves, the DRAM reads 11001100 at delay code 0 | channel delay, data delay to the slicers, phase of the divider edges, read levels and the VREF at its pilot code |
| delay steps | three dcdl instances at codes (0, 0), (8, 0) and (0, 15) pass one edge each | coarse and fine step |
| write | 128 bits of PRBS7 from the launch flops through tx_mux4, tx_pod and the long channel, DRAM terminated with 60 ohm | bits stored by the DRAM sampler, write eye, energy |
| read | the DRAM returns the stored bits in two bursts of 64, with the read gate closed and rx_div reset between them | bits decided by the four slicers |

Until the training logic exists, the delay codes, the read VREF and the bit alignment come from a computation on the pilot and delay-step figures of the same run. The transmit code makes the strobe lag DQ by (m + 1/2) UI at the DRAM, and the framed strobe pattern starts m UI early, so that the first strobe edge samples bit 0. The receive code places the divider's rising edges half a UI after the data edges at the slicers. The data delay is the mean of the pilot's first rising edge and the falling edge after it, taken at the slicer inputs' zero crossing, because the pilot runs at its own VREF code and an off-centre VREF moves rising edges late and falling edges early by the same time. The read VREF is the middle of the read levels. Each slicer decision is assigned to the bit whose computed eye centre lies within half a UI of its sampling edge, and a bit with no decision or with two counts as an error, so nothing is realigned after the fact.

## Deck

A write run holds dq_write and strobe_write with strobe_drive, and a read run holds dq_read and strobe_read with dq_write and strobe_drive terminating. The half that a run does not use is left out to save time, and the strobe drivers' data inputs are tied low in a read, the level that the static transmit strobe path holds then. The clocks are four 2 GHz bench pulses, each through a kit INVx2 and INVx4, and the mux inputs come from kit DFFHQNx1 flip-flops clocked as ser8to4 launches (d3 and d2 on the rising and d1 and d0 on the falling edge of ph0). The enables, the read gate and the divider reset come through kit inverters. The neighbour DQs of the long channel carry PRBS7 of seeds 0x35 and 0x4B through 60 ohm at both ends. Each pad has 200 fF at both ends. Supplies and bias currents ramp up in 200 ps from an all-zero start, and the read VREF starts at its nominal level. The maximum time step is 5 ps.

## Figures

| figure | definition |
|---|---|
| errors | write errors plus read errors over every bit |
| bits | bits compared, write plus read |
| write_eye_mv, write_eye_ui | inner eye height at the DRAM's sampling instants and width at its VREF, DQ at the DRAM pad, folded on the strobe crossings |
| write_energy_pj | energy from the DQ transmit supply (launch flops, tx_mux4, tx_pod, termination current) plus one eighth of the strobe transmit supply, over 127 bits of the write burst |
| read_margin_ps | smallest signed distance from a slicer's sampling edge to a zero crossing of its differential input within one UI, negative where the input has the wrong sign for the bit sent at that edge |
| cpu_seconds_per_bit | CPU time of all the lane's simulations divided by the bits compared |

Results are in the table of the README, with the run that made them. With `--plots FOLDER` the bench draws the write eye at the DRAM pad into FOLDER, and with `--redraw --folder RUN` it draws it again from the write waveforms of a finished run without simulating. doc/plots/lane_write_eye_tt.png was drawn that way from the run folder of `signoff sim signoff/dunstrobe.toml lane --corner tt` (schematic).
