# Real-number model

The model gives the voltage at any pad of the slice at any instant from figures that block simulations measure at the corner. It exists in two forms that read the same tables. model/ holds the SystemVerilog model, whose top dunstrobe_model has the analog side of dunstrobe_ctrl's ports, so the logic closes its loops and trains around it in Icarus Verilog. That is the only training. dunstrobe/model.py holds the same channel sums and the short profile's pad integration, and computes the eyes, the bathtub and the error-rate estimate at the codes that the logic returned, fast enough to check 260,000 bits in seconds. It trains nothing.

Bench model (`python3 bench/model.py --corner X [--wires 2] --folder F`) measures the blocks in seven short transistor decks, writes the tables, runs the link budget for the step responses at the measured driver impedance and edge, trains both profiles with the logic on the SystemVerilog model and prints the model's rows at the logic's codes. Every figure below is from the model on block figures measured on the schematic.

## Tables

Bench model writes its tables into F/model/tables. The typical set, from the tt run, is committed under model/tables and is read when no folder is given. Each file names its generator in its first line.

| file | contents | source |
|---|---|---|
| driver_iv.txt | current into the pad of each of the six pull-up and six pull-down legs, pad from -0.2 to 0.95 V in 5 mV steps | bench/model_driver.sp, one DC sweep a leg, the banks' idle leakage taken out |
| driver_pad.txt | the driver's own capacitance at the pad at mid-swing, with every leg off (code 0) and every leg selected (code 63), fF | bench/model_driver.sp, one AC point at 2 GHz for each |
| blocks.txt | scalar block figures, `name value` a line | bench/model_launch.sp, bench/model_receive.sp, bench/model_read.sp, bench/model_trim.sp and the stated figures listed under Limitations |
| dcdl.txt | delay of each of the 512 codes, ps | bench/model_dcdl.sp at six codes |
| vref_dac.txt, cal_dac.txt | output of each of the 64 codes, V (cal_dac as output less its reference) | bench/model_dac.sp at five codes, straight-line fit |
| steps_long.txt | step responses of the long profile, 1 ps a row, 4096 rows | budget/link_budget.py --steps |
| steps_short.txt | step responses of the short profile, and the line's input current and far pad voltage for a unit step of the near pad | budget/link_budget.py --steps |

The driver's banks are measured a leg at a time, so the I-V at any code is the sum of its legs. The delay table interpolates the coarse delay between the measured coarse codes 0, 1, 16 and 31 and adds the mean fine step measured at coarse 0 and 31, so it holds no boundary step of its own. Bench dcdl measures every code.

## Block measurements

| deck | circuit | stimulus | result |
|---|---|---|---|
| model_driver.sp | tx_pod | pad swept by a source, one leg on at a time, data high for pull-up legs and low for pull-down legs | driver_iv.txt |
| model_launch.sp | the DQ's tx_mux4 and tx_pod, and strobe_write and strobe_drive with the transmit delay line at code 0, at the calibrated codes, each pad into 50 ohm | phases from dunstrobe.launch.phase_clocks, mux inputs from dunstrobe.launch.mux_inputs timed by the kit flop's measured timing, the DQ on 1000 nibbles and the strobe on four idle UI and eight UI of 1010 | launch_ps from the phase edge to the DQ pad's mid-swing, the pad edge from 20 to 80 %, and strobe_launch_ps from the phase edge to the strobe pair's crossing less the delay line at code 0 |
| model_dcdl.sp | dcdl with a kit INVx2 at its input and its output loaded as in bench dcdl | one rising and one falling edge after the supply ramp, each run ending 150 ps or more after its code's falling output edge at ss with wires doubled | delay of codes (0,0), (0,15), (1,0), (16,0), (31,0) and (31,15), mean of rising and falling edges |
| model_dac.sp | vref_dac and cal_dac | codes 0, 16, 32, 48 and 63 | vref_dac.txt, cal_dac.txt |
| model_receive.sp | rx_preamp and rx_gain loaded with four rx_slicers (clock low, trim 16), 20 uA bench references | pad and VREF at 0.2 V, AC on the pad, then .noise at the chain's differential output | receive_gain (low-frequency gain), receive_pole_ghz (3 dB frequency), noise_mv |
| model_read.sp | dq_read and strobe_read at receive code 0 and read VREF code 20, the drivers as ODT at odt_code, rx_bias through bench/bias_load.sp's byte_bias from one 20 uA reference, seven slicers' clock load a phase (bench/slicer_clock_load.sp), two kit DFFHQNx1 clock pins on rclk, the long channel with quiet aggressors and the strobe channels | the DRAM model's read burst of 24 PRBS7 bits at the far pads, gate and divider reset through kit INVx2 timed as the lane times them, the run ending as the gate closes | receive_delay_ps, strobe_receive_ps, phase0_ps to phase3_ps, first_bit_phase, and the lane's read_data_delay_ps |
| model_trim.sp | dq_read with its slicers at trim codes 0, 15, 17 and 31, seven slicers' clock load a phase, byte_bias | four 2 GHz phases from dunstrobe.launch.phase_clocks, the pad on a straight ramp of 0.6 mV/ns through VREF code 20, crossing it half a UI before a rising edge of ph0, over 65 mV of slicer input each side at the chain's AC gain after 1 ns of settling | slicer_trim_mv |

The decks are plain ngspice decks that include corner.spice (the corner's header and leaf cells), cells.spice (kit cells), codes.spice (the calibrated driver codes) and their stimulus files (launch_stimulus.spice, read_stimulus.spice, trim_stimulus.spice) from the run folder, and each can be run there with `ngspice -b`. The launch and read decks ramp their supplies from zero and start with uic, because the delay line's operating point does not converge. The driver's edge is given to the link budget as a linear ramp of the 20 to 80 % time over 0.6.

The read deck pairs the burst's data edges in order at the DRAM pad, at the controller pad's crossing of VREF and at the slicer inputs' zero crossing. receive_delay_ps is the mean pad-to-slicer delay less the same delay of the pad wave through the chain's pole alone, since the model applies the pole first. It pairs the strobe crossings at the controller pads inside the gate with the delay line's output edges, and each rising phase edge with the line edge before it, and fails if a phase skips or repeats a crossing. strobe_receive_ps is the mean crossing-to-phase delay less the delay line's code 0, and each phase's error is its own mean less that mean. The trim deck takes each slicer's threshold as the slicer input midway between its last low and first high decision, and the step as the slope of threshold over code. Each slicer decides once every 500 ps, so the ramp's slope sets the resolution of a threshold, 5.2 mV of slicer input at tt, and the ramp's span only needs to hold the four thresholds. The thresholds of codes 0 and 31 lie 39 to 47 mV from the chain's zero at ss and tt, and the deck's own gain is 13 % (ss) and 24 % (tt) above the AC gain that sets the span, so the span reaches 73 and 80 mV and holds them with 30 mV or more to spare. A slicer that does not flip inside it stops the bench. VREF comes from vref_dac inside dq_read, because with an ideal source in its place the threshold of code 17 moved by 3.5 mV (see the note "An ideal VREF moves the trim deck's thresholds").

## Run time

The decks stop where their measurements end, and the delay-line and launch decks use ngspice's KLU solver (see the note "Model bench over its CPU budget"). In the sign-off run of a clean clone at 5f56aa9 (`.ci/run` with an empty HOME, 8 cores, bench model as `python3 bench/model.py --corner X --folder F`) each corner took the CPU seconds below, user and system time of its child processes. The logic's two runs grew with write VREF training and the short pad's integration, which takes 15 to 18 CPU s at a code pair in Icarus Verilog.

| step | tt | ss | ff |
|---|---|---|---|
| block measurements with the link budget (block_cpu_s) | 377 | 338 | 321 |
| the logic's training and traffic on both profiles (logic_cpu_s) | 71 | 115 | 106 |
| the whole bench (cpu_s) | 468 | 470 | 445 |
| wall time | 471 | 472 | 446 |

## Channel

The far pad voltage of a write is the settled low level plus the sum over past transitions of the bit change times the amplitude times the step response at the time since the transition. The two aggressors of the long channel add their own coupled step responses with the full supply as amplitude. A transition older than the table holds its last value. The step tables come from the link budget, which solves the three coupled lines by modes (see Step tables for the model in the channel datasheet), with pads, the driver at the impedance measured at the corner, the aggressors' 60 ohm ends and the DRAM termination. The amplitude on the long profile is the settled far-pad high level that the pull-up's I-V table gives into the termination and line resistance, over the settled level of the table's own driver impedance, so the driver's nonlinearity sets the launched level.

On the short profile the line is unterminated and the driver swings rail to rail, across its whole I-V table. There the model integrates the near pad node on a 1 ps grid: the pad capacitance with the driver's own capacitance at the code (straight between the two measured codes), the driver's pull-up and pull-down currents from the I-V table at the pad voltage (blended over the measured edge), and the line's input current, which is the pad voltage's history convolved with the line's current step response. The far pad is the near pad's history convolved with the line's far-end response. Each step solves the pad voltage by the I-V table's monotonic residual.

The read path at the controller pad is the DRAM's 40 ohm, 30 ps driver through the channel into the 60 ohm ODT (at the impedance of odt_code), with the aggressors' near-end coupling on the long profile. The slicer input is that voltage through the receive chain's pole and delay, times its gain, against the DQ's read VREF, plus the DQ's chain offset and the slicer's offset less its trim.

## Timing

| instant | sum |
|---|---|
| DQ bit n at the DRAM pad | the superposed or integrated channel of the bits launched launch_ps after the phase edge of each UI |
| strobe crossing n at the DRAM | phase edge of UI n + strobe_launch_ps + dcdl(tx_delay) + the strobe channel's settled 1010 crossing delay |
| read strobe edge n at the controller pad | DRAM edge n + the read step's half-value time |
| sampling edge n | read strobe edge n + strobe_receive_ps + dcdl(rx_delay) + phase((n + first_bit_phase) mod 4) |
| read data at the slicer | pad voltage delayed by receive_delay_ps through the chain's pole |

The settled 1010 crossing delay is the time from each edge of a long 1010 pattern to its crossing of the pattern's mid level at the far end, summed on the strobe column of the step table (clock_delay in dunstrobe/model.py, clock_time in model/model_tables.sv). A lossy line carries a toggling pattern's crossings ahead of a lone step's half-value point, by 21.4 ps on the long strobe channel and 28.6 ps on the short one at tt (note "The model timed the write strobe by a lone step, 20 ps late"). The read strobe still takes the read step's half-value time, which the same note finds 19.7 ps late against its own data at the controller's pad.

rx_div starts on the first rising edge of its clock after its reset is released, so which strobe crossing makes rph0 depends on the sense of the receive path. bench model measures first_bit_phase, the phase that the crossing aligned with a read burst's bit 0 makes, and stops if it is neither 1 nor 2. With 2 the preamble's first (rising) crossing makes rph0 and the model's divider counts from the first gated edge. With 1 the SystemVerilog divider ignores a rising crossing as its first edge and a read can sample at most 1 UI late (see the note "The strobe's first preamble edge makes no phase").

## Framing for the lane

The lane's decks (bench/lane_write.sp and bench/lane_read.sp) use the terms of bench/lane_new.py. The conventions below are the model's, with the figures that bench model prints at the corner.

A write sends data bit 0 in mux UI LEAD_UI and moves the strobe's 1010 framing write_offset UI earlier, so the framing's first 1 sits in mux UI LEAD_UI - write_offset. The DRAM pad crossing that this first rising framing edge makes samples data bit 0, and the k-th crossing after it samples bit k. In the model that crossing reaches the DRAM pad strobe_launch_ps + dcdl(tx_delay) + the strobe channel's settled 1010 crossing delay after the phase edge of its UI. The lane prints write_centre_ps, that crossing less the centre of the write eye at the DRAM's trained VREF, and bench model prints the model's own as long_write_centre_ps and short_write_centre_ps.

A read's bit 0 is centred at the slicer inputs read_data_delay_ps + UI/2 after the DRAM's first data edge, which is dram.Read.start (the centre of the DRAM source's first data edge), with the long channel between, and bit k is centred k UI later. read_data_delay_ps is the mean over the burst's data edges of the slicer inputs' zero crossing less the DRAM source edge, from the transistors of bench/model_read.sp, and is the data_delay that the lane's read_back takes.

## Training

dunstrobe_ctrl with the rest of rtl/ trains each profile on the SystemVerilog model in model/ctrl_harness.sv: a reset, the read latency register at 4, a train pulse with 15 votes on the selected profile, then 64 reads of the DRAM's own PRBS7 against the logic's checker and 16 host bursts written and read back. The run on the short profile has the model on the short channel (+channel=short). Its figures are printed as logic_long_* and logic_short_*, among them each DQ's read and write delay edges, read VREF edges and floor bit, DRAM VREF edges, trims and bit-slip. train() reads the codes back from the logic's CODES, TX_DELAY, RX_DELAY, DRAM_VREF, LANE and TRIM registers. The write_offset is the logic's for DQ 0. A profile whose run ends without done or with a fail flag keeps the codes that the logic left in its registers, prints long_trained or short_trained as 0, and counts every bit of the logic's own reads and writes as an error, since they check nothing. No other codes stand in, so the model's rows at that corner are judged at those codes. training_us is the logic's long-profile time.

The model's slicers carry offsets drawn in bench model with 8 mV sigma from seed 1 (DQ 0's at zero, as the lane's nominal transistors have none), given to the model with +slicer_offset_mv_D_K, and the logic's slicer nulls trim them. The chain offsets stay at zero in this training. train_seq trains each DQ's read VREF after write training, whose read-backs run at the starting read VREF, and with the drawn chain offsets (DQ 3 at -24.4 mV) the long profile failed its write step at ss (note "Chain offsets fail write training at ss").

Before the logic runs, bench model picks the driver codes nearest 60 ohm from the I-V table (dunstrobe.model.calibrate) for its launch and read decks and as the link budget's reference impedance. They set only the conditions under which the tables are measured, and every row and the lane take the logic's codes.

The Python side then computes, at the logic's codes of each profile, the write eye at the DRAM pad at the trained DRAM VREF, the model's own write centre, the bathtub and the error counts below. Each slicer's residual offset is its drawn offset less the logic's trim.

## Error-rate estimate

Each profile writes and reads 8192 bits of PRBS7 on each of eight DQs at the logic's codes, 262,144 bits in all, with the aggressor seeds moved by one for each DQ. Each decision adds Gaussian noise of noise_mv rms, referred to the pad, and Gaussian jitter of jitter_ps rms on the sampling instant. A read decision adds the residual offset of the slicer that samples its bit. noise_mv is the receive chain's output noise from the .noise run of model_receive.sp, integrated from 0.1 to 20 GHz, over its low-frequency gain, and the DRAM's sampler is given the same noise. The jitter is a stated 1 ps rms. The bathtub width is the span of sampling phases over which the mean error rate of the PRBS7 period, from the settled intersymbol interference with the same noise and with the jitter taken through each bit's slope, stays below 1e-12. model.errors and model.bits add the logic's own reads and host writes on the SystemVerilog model, 10,240 bits a profile, which carry the same noise from +noise_seed (1 unless given). All figures are estimates from the model.

## SystemVerilog model

`dunstrobe_model #(DQS = 8)` has the ports of the contract on the analog side, with the opposite direction, and two inputs added at the end.

| port | direction | meaning |
|---|---|---|
| clk_word | in | 1 GHz word clock, which clocks cal_comp and the DRAM's commands |
| clk_q | in | 2 GHz ph0, whose edges open the mux's four UIs |

| plusarg | effect |
|---|---|
| +tables=DIR | folder of tables, model/tables when absent |
| +channel=short | short-profile channel (no write termination); the long channel otherwise |
| +zq_ohm=R | ZQ resistor, 0 for a short |
| +cal_stuck=0 or 1 | comparator stuck low or high |
| +offset_mv_D=X | chain offset of DQ D at the preamplifier input |
| +spurious_strobe | one extra strobe edge 8 UI before each read burst's first data edge, ahead of the preamble |
| +no_dram_strobe | accepted; the DRAM model drives no strobe outside read bursts in any case |
| +noise_seed=N | seed of the noise and jitter draws, 1 when absent |
| +noiseless | no noise and no jitter, for known-answer runs |
| +slicer_offset_mv_D_K=X | offset of DQ D's slicer K, which replaces the drawn one |
| +quiet_release | no toggles on the strobe after the DRAM releases it |
| +missing_strobe_edges=N | the read burst's last N strobe edges left out |

The channel is the board's, not a register, so it is a plusarg. cal_q is high when the selected input is above the DAC's output, which is cal_dac_code's value centred on VDDQ/2: in the null phase the input is VDDQ/2, in the pull-up phase the ZQ node with the pull-up at cal_trial, and in the pull-down phase the node between the pull-up at pu_code and the pull-down at cal_trial, each solved on the I-V table. The comparator's own offset is 5 mV. A slicer decides high when its input plus its offset exceeds its threshold, and each trim step above 16 raises the threshold by slicer_trim_mv. Slicer offsets are drawn with 8 mV sigma from a fixed seed.

The DRAM model stores, on a write command, the first 16 strobe crossings that complete after it, a crossing more than 3 UI after the one before starting a burst. A read command drives 16 bits 8 ns after it, from its four-burst FIFO (command 2) or its own PRBS7 (command 3), edge-aligned with the strobe after a preamble of two strobe periods low and one toggle, with one and a half periods of postamble held low. It then releases the strobe, and the receiver's offset and noise on the released pads give an even run of two to six edges at irregular spacing from a fixed seed, which the read gate must block. Its VREF is 10 % of VDDQ plus 1 % a code, and follows its VREF mode register through the lag given in the DRAM bench model's datasheet (section VREF settling). Its termination mode register is written with the VREF register, and a write burst against a termination that the channel does not hold (the long channel terminated, the short one open) stops the run, because the step tables fold termination into the channel. The divider counts strobe edges passed by the gate while div_rstb is high, rph(k) fires on counted edge k mod 4, and rclk is high from rph1 to rph3. With first_bit_phase 1 a rising crossing at the pads is not counted as the first edge. In loopback the receive line takes the transmit strobe's edges after the transmit delay line.

### Short pad

On the short profile the DRAM pad's write voltage comes from model_short_pad (model/short_pad.sv), which carries the same physics as Lane.integrated in dunstrobe/model.py. At the first write with a pull-up and pull-down code pair it integrates the near pad on the 1 ps grid, as Lane.integrated does, with the pad and driver capacitance, the two banks' currents from the I-V table at the codes blended over the measured edge, and the line's current and far-pad responses from steps_short.txt. It does this for a lone rise and fall and for a de Bruijn stream that holds every pattern of 7 bits once, and stores the far pad of each pattern on the 1 ps grid over one UI. Each later sample looks its pattern up and adds the terms below.

| term | content | source |
|---|---|---|
| pattern | far pad of the last 7 bits, with the bits before them held at the oldest bit's level | de Bruijn stream |
| older bits | residual of each transition before the pattern's own, as after a lone rise or fall | lone rise and fall |
| line current past 450 ps | the slow tail of line_current, which Lane.integrated keeps to 4,094 ps, through the pad node's small-signal gain at the pattern's state and a 115 ps pole | unit rise's changes in 5 ps blocks |
| far response past 450 ps | line_far less one, of the same changes | unit rise's changes in 5 ps blocks |

A slot of the lookup opens at the grid point at or before the start of a bit's edge, launch_ps less half of edge_ps, and a far-pad sample takes the slot it falls in. The driver is low whenever drive_en is low, so the idle bus before and between bursts is the all-zero pattern with the line at rest, as Lane.integrated takes zero bits.

Against Lane.integrated at the same codes, on 20 idle bits, 254 bits of PRBS7 (seed 0x7F), 45 idle bits, 60 bits of seed 0x35 and 12 idle bits, sampled at 25 instants of every UI (9,750 instants), the lookup differs by the figures below at the base tables of each corner (`python3 bench/model.py --corner X --folder F`). The integration takes about 18 s of CPU at each code pair in Icarus Verilog 13, nearly all in the 450 ps sums of each grid point.

| corner | short codes (pull-up, pull-down) | worst difference (mV) | rms difference (mV) |
|---|---|---|---|
| tt | 16, 16 | 0.76 | 0.22 |
| ss | 21, 20 | 0.90 | 0.24 |
| ff | 13, 13 | 0.79 | 0.23 |

With 8 bits a pattern instead of 7 the lookup moves by 0.31, 0.48 and 0.28 mV at most at tt, ss and ff on the same instants, and the 8-bit lookup is 0.69 and 0.71 mV from Lane.integrated at tt and ss. The 7-bit table is kept because 8 bits double the integration. tests/test_short_pad.py checks the lookup against a one-pole RC charged through a linear I-V table computed by hand, and against Lane.integrated on the committed tt tables within 1 mV.

The integration at a code pair takes 15 to 18 CPU s in Icarus Verilog, so the logic's run on the short profile costs 60 to 90 CPU s against 12 to 19 CPU s with the linear step it replaced, from runs of bench/model.py's `logic(tables, profile, folder)` on each corner's tables before and after the change, three at a time on the shared machine, before write VREF training entered the logic.

### Noise

model_noise (model/noise.sv) draws Gaussian noise with $dist_normal from one seed. Every DRAM write sample adds noise of noise_mv rms at the pad, and every slicer decision adds the same noise referred through receive_gain. Each strobe crossing at the DRAM and each slicer sampling edge moves by jitter of jitter_ps rms, one draw an instant shared by its eight DQs. Both sigmas come from blocks.txt and nothing else. +noiseless sets every draw to zero.

Icarus Verilog shares an automatic task's variables between the threads that fork...join_none leaves behind, so future instants are held in model_events, which sleeps to the whole picosecond at or after the earliest of them and runs its handler there. Each handler gets the exact instant, so only the output events are on the 1 ps grid.

## Functions for the lane

| function | returns |
|---|---|
| `train(corner, folder)` in bench/model.py | (figures, codes, tables folder): the printed figures, a `dunstrobe.model.Codes` for each of "long" and "short", and the folder of the corner's tables |
| `dunstrobe.model.write_eye(tables, bits, codes, aggressor_seeds=(0x35, 0x4B), profile="long", vref=None)` | (height in mV, width in UI) of the write eye at the DRAM pad for those bits, at the DRAM VREF of the codes as the lane's sampler takes it, or at vref ("midpoint" takes the middle of the eye's own inner levels); tables is a folder or loaded tables, codes a Codes or a dict with pu_code and pd_code and optionally dram_vref |
| `dunstrobe.model.short_write_eye(tables, bits, codes, vref=None)` | the same on the short profile, with no aggressors |
| `dunstrobe.model.evaluate(tables, codes, chain_mv, slicer_mv, seed=1, bits=8192)` | the eyes, write centres, bathtub, slicer residuals and error counts of both profiles at the given codes |
| `dunstrobe.model.load(folder)` | the tables, which fails on a missing, garbled or unnamed file |

## Results

The table comes from the model stage of the lane runs at commit 04ca931 (`python3 bench/lane.py --corner X --folder F`, which runs bench model's train() at the corner, single wires), on block figures measured on the schematic, with the model's eyes and counts computed again from their tables and the logic's printed codes by `dunstrobe.model.evaluate`, as bench model computes them. The logic trained both profiles with no fail flag at every corner. The write eyes are at the DRAM pad on PRBS7 at the logic's codes and at its trained DRAM VREF. The rows short_eye_mv, short_eye_ui, model_errors and model_bits are met at every corner, the short eye's width by 0.014 UI at ss. With the codes of a 66 ohm calibration halved, the short eye at its own midpoint VREF falls under 0.6 UI at every corner. That case is reported and not judged.

| figure | tt | ss | ff |
|---|---|---|---|
| short_eye_mv (150 or more) | 224.5 | 209.2 | 234.4 |
| short_eye_ui (0.6 or more) | 0.642 | 0.614 | 0.634 |
| errors (0) | 0 | 0 | 0 |
| bits (100,000 or more), of which the logic's own | 282,624, 20,480 | 282,624, 20,480 | 282,624, 20,480 |
| training_us, long and short (30 or less, stretch) | 16.16, 17.71 | 15.52, 17.04 | 16.83, 18.22 |
| bathtub_ui at 1e-12 (reported) | 0.664 | 0.656 | 0.664 |
| long_eye_mv, long_eye_ui | 127.6, 0.762 | 121.5, 0.759 | 133.5, 0.760 |
| long_write_centre_ps, short_write_centre_ps | 0.68, 2.32 | 3.47, 1.10 | 0.67, 1.15 |
| short_eye_mv_66_ohm, short_eye_ui_66_ohm, midpoint VREF | 203.7, 0.587 | 181.9, 0.555 | 204.6, 0.577 |
| worst slicer residual after the logic's nulls | 3.26 mV | 4.73 mV | 3.97 mV |
| pull-up, pull-down and odt codes, long | 31, 31, 31 | 40, 39, 39 | 25, 26, 26 |
| pull-up and pull-down codes, short | 16, 16 | 20, 20 | 13, 13 |
| tx_delay, write_offset, rx_delay, long | 142, 1, 172 | 88, 1, 84 | 200, 1, 264 |
| tx_delay, write_offset, rx_delay, short | 422, 3, 180 | 90, 1, 92 | 382, 2, 274 |
| DRAM VREF and its edges on every DQ, long | 13 (5 to 22) | 13 (4 to 22) | 13 (5 to 22) |
| DRAM VREF and its edges on every DQ, short | 40 (21 to 59) | 39 (21 to 58) | 40 (22 to 59) |
| write delay edges, DQ 0, long and short | 86 to 198, 378 to 466 | 48 to 124, 62 to 118 | 128 to 268, 326 to 438 |
| read VREF on every DQ, long and short | 17, 17 | 16 or 17, 16 | 17, 18 |
| launch_ps, strobe_launch_ps | 94.3, 104.6 | 130.2, 144.7 | 73.0, 80.8 |
| strobe_receive_ps, receive_delay_ps | 133.4, 9.2 | 168.8, 10.4 | 108.8, 8.5 |
| phase0_ps to phase3_ps | 0.0, -0.1, 0.2, -0.1 | -0.7, 0.7, -0.7, 0.7 | -0.4, 0.4, -0.4, 0.4 |
| noise_mv, slicer_trim_mv | 0.41, 2.94 | 0.55, 2.52 | 0.38, 3.75 |

The short profile's trained tx_delay takes another write offset at tt and ff, where the widest passing run at the trained VREF lies one or two UI further along the delay line. The figures of runs before the logic trained the DRAM's VREF, with the model's own Python training, are in the history of this file and are not repeated here.

The fault tests/faults/tx_pod_half_pulldown_leg.patch halves pull-down bit 4. Calibration on the long profile still lands on bit 5, but the short profile's pull-down (code 16 at tt) is bit 4 alone. bench model at tt on a patched copy of commit 04ca931 with bench/model.py as of 0c68d63 (`python3 bench/model.py --corner tt --folder F` run in the copy) printed short_trained = 0: the logic's write step failed on the short profile, and at the codes that it left the short eye is 118.4 mV high with no opening at the DRAM's VREF (short_eye_ui = 0), with 26,235 errors in 282,624 bits. The fault is aimed at the project's row short_eye_mv_tt, the same figure and limit at tt alone. In the sign-off run of a clean clone at 5f56aa9 signoff ran the patched copy once, at tt, in 471 CPU s, and counted the fault caught.

Of the doubled wire loads the model ran in the lane runs at wires 2, whose figures this table does not give.

## Limitations

Four figures stay stated, and none of them follows corner or wire load.

| figure | value | reason |
|---|---|---|
| slicer_offset_sigma_mv | 8 mV | the mismatch run has not been made on rx_slicer |
| chain_offset_sigma_mv | 10 mV | the mismatch run has not been made on rx_preamp and rx_gain |
| comparator_residual_mv | -1.38 mV | cal_comp is not simulated by bench model |
| jitter_ps | 1 ps rms | no jitter source is simulated |

The receive timing is measured at receive code 0 and read VREF code 20 on the long channel, and the short profile uses the same figures. The strobe launch is measured on the 1010 framing at transmit code 0 into 50 ohm, and the model gives both strobe edges its mean, so the strobe's duty error at the DRAM is not in the model. The trim step is a fit over codes 0, 15, 17 and 31 at the chain's own common mode with VREF code 20.

The SystemVerilog model carries no aggressors, where the Python sums carry both on the long profile, so the logic trains the long profile without them. On the long profile it uses one step table for every pull-up code. Its noise and jitter are the tables' figures from a fixed seed, and its chain offsets are zero in bench model's training. The read strobe is timed by the read step's half-value time. bit_slip is 0 on every DQ, as the logic trains it.

The mismatch seeds were not run on the model.
