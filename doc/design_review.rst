Design review
=============

The plan was reviewed before design work by reading and hand calculation. Findings R1 to R9 came
from the first review and C1 to C4 from a second one. L1 to L11 come from the review of the
first landing, and A1 to A4 from the review of its fixes. S1 to S10 come from the review of the
second landing, and P1 to P5 from the review of its fixes. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. A run named here is a bench of
signoff/dunstrobe.toml or a pytest test under tests/. "Not built" means that the part that the
test needs does not exist yet, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The controller's write strobe, or an idle bus at 0 V differential with a receiver offset,
       clocks rx_div between bursts, so its state and the word alignment change from burst to burst.
     - Serious
     - The received strobe is blocked at a NAND gate ahead of the receive delay line (strobe_slice)
       and rx_div is held in reset outside a read. The gate opens in the static part of the
       preamble and closes in the postamble, and the divider leaves reset before the gate opens.
     - Bench lane reads two bursts with the gate closed and reopened between them, and compares
       every bit of both at a fixed, computed alignment. Bench divider and
       tests/test_divider_bench.py check the reset state and the first edge after release. Bench
       logic has a case with a spurious strobe edge before the preamble.
   * - R2
     - Slicer nulls run before any read, so with no DRAM strobe the slicers are never clocked.
     - Serious
     - The receive delay line has a loopback select (dcdl input alt) fed from the transmit strobe.
     - Bench logic's case with no DRAM strobe during calibration: the slicer nulls run through
       the loopback, and the worst residual on the model is 2.64 mV.
   * - R3
     - A calibration with ZQ open, shorted or at 30 ohm ends on rail codes with no flag.
     - Serious
     - Each SAR phase of cal_engine checks for an end code or a missing flip, sets its fail flag
       and restores the previous codes.
     - The Icarus self-check of cal_engine (tests/test_cal_engine.py) with ZQ open and ZQ at
       30 ohm, and bench logic's cases with ZQ open, 0 ohm and 30 ohm and the comparator stuck
       high and low. The case of an open channel is not built, because the model has no option
       for it.
   * - R4
     - The short profile terminated reads with its halved pull-down code, 120 ohm.
     - Serious
     - A separate odt_code, the long profile's calibrated pull-down code, is used whenever tx_pod
       terminates.
     - Bench cal measures cal.odt_ohm with odt_code on both profiles at every corner, and bench
       logic's short-profile case checks that tx_pod terminates with odt_code.
   * - R5
     - Launching d3 and d2 on ph1 left 125 ps less the launch delay before d2's window.
     - Serious
     - d3 and d2 launch on the rising and d1 and d0 on the falling edge of ph0.
     - Bench lane drives tx_mux4 from sources timed by a kit flip-flop deck clocked that way. The
       flow's slack rows are not built.
   * - R6
     - Calibration at 125 MHz with 15 votes, closed on transistors for every seed, costs hours.
     - Serious
     - cal_comp runs at 1 GHz with one vote a step on transistors, and bench cal closes the loop
       once a corner. The mismatch bench is to run cal_engine on the model.
     - Bench cal prints its CPU time, and bench model prints model.training_us. The mismatch
       bench is not built.
   * - R7
     - With a 4 mm route and 128 ohm, the short-channel eye at ss is 147 mV against 150 mV.
     - Serious
     - Route of 3 mm (bench/channel_short.sp), short codes halved and rounded.
     - Rows short_eye_mv and short_eye_ui (bench model). Bench model prints the short eye with a 66 ohm
       calibration halved, and the review of the second landing found its width under 0.6 UI at every corner
       (0.587, 0.555 and 0.577 UI at tt, ss and ff), so this case is open and listed in signoff/pending.
   * - R8
     - A truncating SAR at ff, where a code step is 4.8 %, gives 67.4 ohm.
     - Serious
     - Each SAR ends on the nearer of codes k and k+1.
     - Rows cal_pullup_ohm and cal_pulldown_ohm (bench cal) at every corner, and the
       tests/test_cal_engine.py case that picks the nearer code.
   * - R9
     - A coarse step of up to 18 fine steps, moving with wire load while the fine load does not,
       gives reversals or large boundary steps.
     - Serious
     - Each fine unit of dcdl is the same gate input and wire load as a coarse node.
     - Bench dcdl at every corner and both wire loads, and the swapped fine-weight fault.
   * - C1
     - The receive path's insertion delay exceeds half a UI, so with a static preamble bit 0 of
       a read burst has no sampling edge, and a realigning PRBS check hides the loss.
     - Serious
     - The DRAM model's read preamble ends with one full strobe toggle. The lane maps each
       decision to a bit by the computed eye centres and counts a missing bit as an error.
     - Bench lane (read bursts compared without realignment, bit 0 included).
   * - C2
     - The read gate cannot close between the last capture and the end of the postamble, so an
       open gate on an idle bus writes false words.
     - Serious
     - The lane closes the gate in the postamble, before the DRAM releases the strobe, and
       resets rx_div one nanosecond later, after the last sampling edge has left the delay line.
       des4to8 and rx_fifo must follow the same order.
     - Bench lane for the analog order, and bench logic for des4to8 and rx_fifo.
   * - C3
     - The write strobe always toggles and only en frames it, so the first stored bit depends on
       tx_delay and a realigning check hides a one-bit slip.
     - Serious
     - The strobe serialiser is fed a framed pattern (low preamble, 1010 for the burst, low
       postamble) started early by the whole UIs of the strobe's lag, and en is held until the
       delayed postamble ends.
     - Bench lane (the DRAM sampler counts crossings from the first and stored bits are compared
       without realignment).
   * - C4
     - Each receive phase drives eight DQs' slicers, but benches loaded it with one.
     - Serious
     - rx_div has phase buffers sized for eight slicer clocks and the deserialiser's clock pins.
     - Bench divider and the lane load each phase with one slicer and the clock pins of seven
       more (bench/slicer_clock_load.sp, within 0.3 ps of seven slicers at tt, ss, ff and tt with
       wires doubled), and rclk with two flop clock pins.
   * - L1
     - rx_div carried balance loads on rph0 and rph2 for capture flops that the lane did not have,
       so its phases were 119.9 and 130.2 ps apart with the lane's load at tt.
     - Serious
     - The balance devices are gone, every phase carries the same load, and rclk for des4to8
       comes from its own buffer off the master latch.
     - Bench divider at every corner and wire load (phase error 0.75 ps or less) and at the four
       crossed corners. The lane prints its read phase spacing, which still alternates by about
       10 ps at tt because of the receive strobe's duty error (signoff/pending).
   * - L2
     - With the short switches closed, rx_gain kept driving the slicer inputs, 10.7 mV across
       them at tt, which the null trimmed as slicer offset.
     - Serious
     - rx_preamp's tail is off while short is high, and rx_gain stays on.
     - Two spice tests in tests/test_receiver.py at tt. With short high and 0.2 V of either sign
       across rx_preamp's inputs, rx_gain's outputs differ by less than 0.1 mV
       (test_short_removes_the_drive_ahead_of_rx_gain). Through dq_read with the pad at 0 V and
       at 0.4 V, the slicer inputs differ by less than 0.1 mV
       (test_dq_read_short_nulls_the_slicer_inputs). Bench receiver, which sign-off does not run,
       prints the null residual with the pad low and high at every corner. The mismatch bench,
       which is to measure the offset after a null with the chain powered, is not built.
   * - L3
     - Bench receiver loaded rx_gain with 0.3 fF a slicer input, and four real clocked slicers cut
       the gain at 4 GHz to about 3.9 at ss.
     - Serious
     - rx_gain's tail is 90 uA with its devices scaled by 1.5, and rx_preamp's pair is 96 fins a
       side.
     - Bench receiver with four clocked rx_slicers: gain at 4 GHz 4.66 at ss (8.08 at tt). The
       preamplifier's 6 GHz gain at ss_passives_low (1.87) misses its budget of 2.
   * - L4
     - cal_comp's input floated in idle and reset, so the loop had no operating point at ff and
       stopped at tt with wires doubled.
     - Serious
     - NOR(up, down) drives the reference switch, so the input takes VDDQ/2 whenever no phase
       selects it. The loop runs with XSPICE's default truncation tolerance (xtrtol=7).
     - Bench cal at tt, ss and ff with wires 1 and 2 and at the four crossed corners, all within
       54 to 66 ohm.
   * - L5
     - 2 Mohm keepers held disconnected fine units near mid-supply, 42.7 uA a unit, and a unit
       took 10 ns to settle.
     - Moderate
     - A one-fin PMOS keeper parks each disconnected unit at VDD.
     - Bench dcdl prints the line's supply current at fine 0 and 15 (1.2 and 3.7 uA at tt).
   * - L6
     - The lane fed each amplifier from its own ideal 20 uA source.
     - Moderate
     - rx_bias mirrors one 20 uA reference to every amplifier of the byte.
     - Bench receiver and the lane have one bench reference through rx_bias. Bench model's block
       decks and bench vref still feed their amplifiers from their own sources.
   * - L7
     - vref_dac settled with a 2 ns time constant and carried 6.1 mV of the data.
     - Moderate
     - 650 fF at the output behind a widened tree; no .ic on VREF in any deck.
     - Bench vref (kickback 0.76 to 1.17 mV, settling 7.0 to 13.4 ns at tt, ss, ff and the
       crossed corners), measured there rather than in bench receiver.
   * - L8
     - The delay-line probe's first edge came inside the start-up at ss with wires doubled.
     - Minor
     - Each code is held one unmeasured period before its measured edge, and a coarse change
       650 ps ahead of it.
     - Bench dcdl at every corner and wire load.
   * - L10
     - The lane cost 9.6 CPU s a compared bit, and the whole run would have taken 500 to 630 CPU
       minutes.
     - Serious
     - The lane takes its codes from the logic trained on the model, bench sources are tanh edges
       with no breakpoints, the launch flops are sources timed by a kit-flop deck, bench dcdl is a
       plain deck at a 2 ps step with several codes a deck.
     - The lane prints CPU s a compared bit, bench model its block CPU, every bench its CPU, and
       .ci/run each stage's time and each bench's CPU.
   * - L11
     - The write strobe's crossings at the DRAM pad alternated 150.4 and 99.5 ps at ss.
     - Serious
     - Equal phase loads in every bench, tx_mux4 retuned, a 6-fin pass-gate pull-up in the split,
       and a size step between back0 and the delay line's fine buffer.
     - The lane prints write_strobe_duty_ps and bench dcdl its output duty error (1.45 to
       1.93 ps). Bench strobe still finds the strobe at the DRAM pad over the 3 ps budget at tt
       and ss, from the delay line's share in the slice.
   * - A1
     - With rx_gain's tail off, the slicers would be nulled 0.2 V above their read common mode.
     - Serious
     - rx_gain stays on during the null and rx_preamp's tail is off.
     - Bench receiver prints rx_gain's common mode in the null against its balanced operating
       point (within 8.6 mV). The mismatch bench is not built.
   * - A2
     - The lane's CPU budget was unreachable as stated.
     - Serious
     - The budget is stated per deck and per block measurement, with phase loads as clock-pin
       replicas.
     - The lane prints both figures. The whole sign-off run's CPU is printed by .ci/run.
   * - A3
     - A linear 120 ohm driver overstates the short eye.
     - Serious
     - The model's driver is its measured I-V, and the short pad node is integrated with the
       pad capacitance and the driver's own capacitance, measured at the corner. tx_pod's
       falling edge was brought level with its rising edge on the unterminated route.
     - Project rows short_agree_height and short_agree_width (lane at ss against the model).
       Design note "Late falling edge on the short profile".
   * - A4
     - One read VREF for eight DQs leaves the outer DQs 11 to 17 mV off centre.
     - Moderate
     - vref_read is a code a DQ, set from that DQ's VREF edges.
     - Bench logic's case with eight DQs of different chain offsets.
   * - L9
     - The read margin was the distance to the nearest crossing of the slicer input, so a sample
       past its crossing counted as margin and 2.96 ps was printed with 4 bits wrong.
     - Serious
     - The margin is signed inside the bit's own eye, negative where the slicer input has the
       wrong sign for the bit sent.
     - tests/test_lane.py (a sample past its edge, on either side, and a flipped bit).
   * - S1
     - The DRAM's VREF was never trained, so the short write eye at the logic's own codes was
       0.37 UI at every corner.
     - Serious
     - train_seq walks the DRAM's VREF mode register at the write centre through FIFO read-back,
       takes the middle of the range that every DQ passes, and centres tx_delay again there. The
       DRAM model and the lane's DRAM sampler decide against the mode register.
     - Bench logic checks each DQ's DRAM VREF edges one code either side and the re-centred
       tx_delay; tests/test_rtl_train.py on a hand-built write eye. Bench model judges
       short_eye_mv and short_eye_ui at the logic's codes at tt, ss and ff. Passes.
   * - S2
     - The model's rows came from a second training in Python, and the SystemVerilog model's
       short profile was a linear step.
     - Serious
     - The Python training is removed. The SystemVerilog model integrates the short pad against
       the driver's I-V table and adds seeded noise and jitter, and the Python side computes eyes,
       the bathtub and error counts at the logic's codes.
     - Bench model and tests/test_short_pad.py. Open in part: the SystemVerilog model has no
       aggressors, and the chain offsets are kept out of the training (signoff/pending rows
       model_sums_in_python and logic_chain_offsets).
   * - S3
     - The DRAM's strobe crossing sat about 20 ps before the write eye's centre on transistors.
     - Serious
     - Both models time the write strobe by a settled 1010 pattern's crossing instead of a lone
       step's half-way point (note "The model timed the write strobe by a lone step, 20 ps
       late"), and the lane decides at the trained VREF.
     - Project rows write_centre, write_centre_x2 and short_write_centre (lane.write_centre_ps
       within 6 ps). Where they miss they stand in signoff/pending with their figures.
   * - S4
     - The lane cannot see word alignment.
     - Serious
     - Not built in this landing.
     - Not built.
   * - S5
     - The read gate stayed open 19 UI after the DRAM released the strobe.
     - Serious
     - read_gate closes on a count of the burst's 18 strobe edges or on a deadline 22 UI after the
       opening; the DRAM model releases the strobe with toggles.
     - Bench logic's release case (no extra word) and tests/test_rtl_read_gate.py. Passes on the
       model. The transistor DRAM has no release toggles (signoff/pending row
       dram_release_transistors).
   * - S6
     - No phase distribution across the byte.
     - Serious
     - Not built in this landing.
     - Not built.
   * - S7
     - The write strobe's duty error at the DRAM pad was over 3 ps at ss.
     - Moderate
     - Bench dcdl loads the line as the slice does.
     - Bench dcdl's duty error and the lane's write_strobe_duty_ps. The residual stands in
       signoff/pending row review_residuals.
   * - S8
     - The first read burst ran on an unsettled VREF.
     - Moderate
     - vref_dac's start-up precharge.
     - The lane prints read_vref_error_first_mv and read_vref_error_second_mv at every corner.
   * - S9
     - Sign-off did not fit the machine.
     - Serious
     - A CPU table by bench, every bench within a third of its time-out.
     - .ci/run prints each bench's CPU against the table. The table is missed (signoff/pending
       row signoff_cpu).
   * - S10
     - Documents and tests claimed too much.
     - Moderate
     - Each figure from one named run; copies of sign-off rows removed; a missing tool fails.
     - Repeated at each landing. Not audited in full in this landing.
   * - P1
     - A gate closed by its count dropped the burst's last word.
     - Serious
     - des4to8 and rx_fifo are qualified by the divider's run state, not by the gate.
     - Bench logic: two words a burst at both ends of the passing receive window (codes 138 and
       202). Passes.
   * - P2
     - The edge count had no deadline.
     - Serious
     - A deadline in clk_word closes the gate and resets rx_div and des4to8, and a gate point
       passes only if its count ended first.
     - Bench logic: openings 4 UI early, 4 UI late and after the burst, and a burst short of its
       last edge (FAIL 0x10). Passes.
   * - P3
     - The phase tree's insertion delay has no budget.
     - Serious
     - Not built in this landing.
     - Not built.
   * - P4
     - The DRAM's VREF did not follow a profile change.
     - Serious
     - A profile change and every exit from write training write the DRAM's VREF and termination
       mode registers from the profile and wait 256 cycles for VREF to settle.
     - Bench logic switches long to short and back with no retraining, with no error. Passes.
   * - P5
     - The CPU budget was below the run's cost.
     - Serious
     - The table set from the clean-clone run with named cuts.
     - .ci/run prints each bench's CPU against the table. Missed (signoff/pending row
       signoff_cpu).
