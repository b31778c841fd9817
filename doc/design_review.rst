Design review
=============

The plan was reviewed before design work by reading and hand calculation. Findings R1 to R9 came
from the first review and C1 to C4 from a second one. L1 to L11 come from the review of the
first landing, and A1 to A4 from the review of its fixes. S1 to S10 come from the review of the
second landing, and P1 to P5 from the review of its fixes. T1 to T14 come from the review of the
third landing, and U1 to U5 from the review of its fixes. V1 comes from a reading of the
datasheet against the slice. Each row gives the failing case, its
severity, the fix as built, and the test or run that covers it with its status. A run named here
is a bench of signoff/dunstrobe.toml or a pytest test under tests/.

Each row ends with its status. "Passes." means that the test or bench named exists and passed
when it last ran. "Fails:" gives the figure that misses and the run that gave it. "Not built"
means that the part or the check that the case needs does not exist, and names the row of
signoff/pending that keeps the case open, or says that the list has none. The lane, model, cal,
dcdl, divider, logic and mismatch benches last ran in the sign-off run of a clean clone at
b1a8a1d, which passed every row not in signoff/pending and caught all three faults. Its figures
are those of the earlier run at 5f56aa9 but for the read margins and VREF errors, since the lane
now takes DQ 0's slicer trims and the release of vref_dac's precharge from the logic's training.
Bench logic gave 2754 checks and no failure there, as at commit 50adb92, and bench mismatch the
figures of its runs at 07081f8.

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
       logic has a case with a spurious strobe edge before the preamble. Passes.
   * - R2
     - Slicer nulls run before any read, so with no DRAM strobe the slicers are never clocked.
     - Serious
     - The receive delay line has a loopback select (dcdl input alt) fed from the transmit strobe.
     - Bench logic's case with no DRAM strobe during calibration. The slicer nulls run through
       the loopback, and the worst residual on the model is 2.87 mV at commit 50adb92. Passes.
   * - R3
     - A calibration with ZQ open, shorted or at 30 ohm ends on rail codes with no flag.
     - Serious
     - Each SAR phase of cal_engine checks for an end code or a missing flip, sets its fail flag
       and restores the previous codes.
     - The Icarus self-check of cal_engine (tests/test_cal_engine.py) with ZQ open, shorted and at
       30 ohm, and bench logic's cases with ZQ open, 0 ohm and 30 ohm and the comparator stuck
       high and low, pass. The case of an open channel is not built, because the model has no
       option for it. Not built (signoff/pending row logic_open_channel).
   * - R4
     - The short profile terminated reads with its halved pull-down code, 120 ohm.
     - Serious
     - A separate odt_code, the long profile's calibrated pull-down code, is used whenever tx_pod
       terminates.
     - Bench cal measures cal.odt_ohm with odt_code on both profiles at every corner, and bench
       logic's short-profile case checks that tx_pod terminates with odt_code. Passes.
   * - R5
     - Launching d3 and d2 on ph1 left 125 ps less the launch delay before d2's window.
     - Serious
     - d3 and d2 launch on the rising and d1 and d0 on the falling edge of ph0.
     - Bench lane drives tx_mux4 from sources timed by a kit flip-flop deck clocked that way. The
       flow's slack rows are not built. Not built (signoff/pending rows
       dunstrobe:spec:setup_slack_slow, dunstrobe:spec:hold_slack_slow,
       dunstrobe:spec:setup_slack_fast and dunstrobe:spec:hold_slack_fast).
   * - R6
     - Calibration at 125 MHz with 15 votes, closed on transistors for every seed, costs hours.
     - Serious
     - cal_comp runs at 1 GHz with one vote a step on transistors, and bench cal closes the loop
       once a corner. Bench mismatch measures the blocks of each seed on transistors in parallel
       workers, runs cal_engine in Icarus Verilog on those figures, and measures the codes it
       returns.
     - Bench cal prints its CPU time, bench model prints model.training_us, and bench mismatch
       prints its CPU a seed. Bench mismatch at 07081f8 met every mismatch row at tt, ss and ff
       over 32 seeds, at 96 CPU s a seed, 52.8 CPU minutes a corner against the plan's 8. Fails:
       the CPU table (signoff/pending row signoff_cpu).
   * - R7
     - With a 4 mm route and 128 ohm, the short-channel eye at ss is 147 mV against 150 mV.
     - Serious
     - Route of 3 mm (bench/channel_short.sp), short codes halved and rounded.
     - Rows short_eye_mv and short_eye_ui (bench model) at every corner. Bench model prints the
       short eye with a 66 ohm calibration halved, which stays open (signoff/pending row
       short_eye_ui_66_ohm). Fails: short_eye_ui_66_ohm 0.587, 0.555 and 0.577 UI at tt, ss and
       ff (model stage of the lane runs at 04ca931).
   * - R8
     - A truncating SAR at ff, where a code step is 4.8 %, gives 67.4 ohm.
     - Serious
     - Each SAR ends on the nearer of codes k and k+1.
     - Rows cal_pullup_ohm and cal_pulldown_ohm (bench cal) at every corner, and the
       tests/test_cal_engine.py case that picks the nearer code. The driver's datasheet gives the
       leg conductance ratio from ss to ff. Passes.
   * - R9
     - A coarse step of up to 18 fine steps, moving with wire load while the fine load does not,
       gives reversals or large boundary steps.
     - Serious
     - Each fine unit of dcdl is the same gate input and wire load as a coarse node.
     - Bench dcdl at every corner and both wire loads, and the swapped fine-weight fault. Passes.
   * - C1
     - The receive path's insertion delay exceeds half a UI, so with a static preamble bit 0 of
       a read burst has no sampling edge, and a realigning PRBS check hides the loss.
     - Serious
     - The DRAM model's read preamble ends with one full strobe toggle. The lane maps each
       decision to a bit by the computed eye centres and counts a missing bit as an error.
     - Bench lane (read bursts compared without realignment, bit 0 included). Passes.
   * - C2
     - The read gate cannot close between the last capture and the end of the postamble, so an
       open gate on an idle bus writes false words.
     - Serious
     - The lane closes the gate in the postamble, before the DRAM releases the strobe, and
       resets rx_div one nanosecond later, after the last sampling edge has left the delay line.
       des4to8 and rx_fifo must follow the same order.
     - Bench lane for the analog order, and bench logic for des4to8 and rx_fifo. Passes.
   * - C3
     - The write strobe always toggles and only en frames it, so the first stored bit depends on
       tx_delay and a realigning check hides a one-bit slip.
     - Serious
     - The strobe serialiser is fed a framed pattern (low preamble, 1010 for the burst, low
       postamble) started early by the whole UIs of the strobe's lag, and en is held until the
       delayed postamble ends.
     - Bench lane (the DRAM sampler counts crossings from the first and stored bits are compared
       without realignment). Passes.
   * - C4
     - Each receive phase drives eight DQs' slicers, but benches loaded it with one.
     - Serious
     - rx_div has phase buffers sized for eight slicer clocks and the deserialiser's clock pins.
     - Bench divider and the lane load each phase with one slicer and the clock pins of seven
       more (bench/slicer_clock_load.sp), and rclk with two flop clock pins. Passes.
   * - L1
     - rx_div carried balance loads on rph0 and rph2 for capture flops that the lane did not have,
       so its phases were 119.9 and 130.2 ps apart with the lane's load at tt.
     - Serious
     - The balance devices are gone, every phase carries the same load, and rclk for des4to8
       comes from its own buffer off the master latch.
     - Bench divider at every corner and wire load meets its phase error rows. The lane prints its
       read phase spacing, whose first interval in each burst follows the read preamble's first
       pulse at the controller's pads (signoff/pending row review_residuals). Fails: sampling
       edges 102 to 136 ps apart at tt against 125 (sign-off run at bff1408).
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
       prints the null residual with the pad low and high at every corner. The offset after a
       null with the chain powered is bench mismatch's, under A1. Passes.
   * - L3
     - Bench receiver loaded rx_gain with 0.3 fF a slicer input, and four real clocked slicers cut
       the gain at 4 GHz to about 3.9 at ss.
     - Serious
     - rx_gain's tail is 90 uA with its devices scaled by 1.5, and rx_preamp's pair is 96 fins a
       side.
     - Bench receiver with four clocked rx_slicers, which sign-off does not run, meets the chain's
       gain budget at 4 GHz at tt, ss and ff. rx_preamp's gain at 6 GHz misses its budget of 2 at
       a crossed corner (signoff/pending row review_residuals). Fails: 1.87 at ss_passives_low
       (bench receiver, run once outside sign-off, doc/receiver.md).
   * - L4
     - cal_comp's input floated in idle and reset, so the loop had no operating point at ff and
       stopped at tt with wires doubled.
     - Serious
     - NOR(up, down) drives the reference switch, so the input takes VDDQ/2 whenever no phase
       selects it. The loop runs with XSPICE's default truncation tolerance (xtrtol=7).
     - Bench cal at tt, ss and ff within 54 to 66 ohm. The runs with wires doubled and at the
       four crossed corners in doc/calibration.md were made once, outside sign-off. Passes.
   * - L5
     - 2 Mohm keepers held disconnected fine units near mid-supply, 42.7 uA a unit, and a unit
       took 10 ns to settle.
     - Moderate
     - A one-fin PMOS keeper parks each disconnected unit at VDD.
     - Bench dcdl prints the line's supply current at fine 0 and 15, and holds dcdl_max_step at
       ss with wires doubled. Passes.
   * - L6
     - The lane fed each amplifier from its own ideal 20 uA source.
     - Moderate
     - rx_bias mirrors one 20 uA reference to every amplifier of the byte.
     - Bench receiver and the lane have one bench reference through rx_bias. Bench model's
       receive deck and bench vref still feed their amplifiers from their own sources. Passes.
   * - L7
     - vref_dac settled with a 2 ns time constant and carried 6.1 mV of the data.
     - Moderate
     - 650 fF at the output, split into a binary-weighted capacitor array that holds it against
       the data and precharges it at start-up. No deck sets an initial condition on VREF.
     - Bench vref, which sign-off does not run, meets the kickback budget of 2 mV and the settling
       budget of 20 ns at tt, ss and ff (doc/vref_dac.md). It has not run at the crossed corners
       for this design. Passes.
   * - L8
     - The delay-line probe's first edge came inside the start-up at ss with wires doubled.
     - Minor
     - Each code is held one unmeasured period before its measured edge, and a coarse change
       650 ps ahead of it.
     - Bench dcdl at every corner and wire load. Passes.
   * - L9
     - The read margin was the distance to the nearest crossing of the slicer input, so a sample
       past its crossing counted as margin and 2.96 ps was printed with 4 bits wrong.
     - Serious
     - The margin is signed inside the bit's own eye, negative where the slicer input has the
       wrong sign for the bit sent.
     - tests/test_lane.py (a sample past its edge, on either side, and a flipped bit). Passes.
   * - L10
     - The lane cost 9.6 CPU s a compared bit, and the whole run would have taken 500 to 630 CPU
       minutes.
     - Serious
     - The lane takes its codes from the logic trained on the model, bench sources are tanh edges
       with no breakpoints, the launch flops are sources timed by a kit-flop deck, bench dcdl is a
       plain deck at a 2 ps step with several codes a deck.
     - The lane prints CPU s a compared bit, bench model its block CPU, every bench its CPU, and
       .ci/run each stage's time and each bench's CPU (signoff/pending row signoff_cpu). The
       lane's 2.40, 2.18 and 2.55 CPU s a compared bit at tt, ss and ff meet 3 in the sign-off run
       at b1a8a1d, on a machine about 40 % faster than the one that gave 3.70, 3.32 and 3.86 at
       5f56aa9. Passes on this machine.
   * - L11
     - The write strobe's crossings at the DRAM pad alternated 150.4 and 99.5 ps at ss.
     - Serious
     - Equal phase loads in every bench, tx_mux4 retuned, a 6-fin pass-gate pull-up in the split,
       and a size step between back0 and the delay line's fine buffer.
     - The lane prints write_strobe_duty_ps, and bench dcdl prints its output duty error over the
       codes at its own load. What remains at the DRAM pad comes from the delay line's share in
       the slice (S7, signoff/pending row review_residuals). Fails:
       write_strobe_duty_ps 3.4 ps at ss against 3 (sign-off run at 5f56aa9).
   * - A1
     - With rx_gain's tail off, the slicers would be nulled 0.2 V above their read common mode.
     - Serious
     - rx_gain stays on during the null and rx_preamp's tail is off.
     - Bench receiver, which sign-off does not run, puts rx_gain's common mode in the null within
       20 mV of its balanced operating point at every corner (doc/receiver.md). Bench mismatch
       nulls each seed's slicers with rx_gain powered and measures their offsets after the null:
       7.08, 6.84 and 6.85 mV at worst at tt, ss and ff against 8 (bench mismatch at 07081f8).
       Passes.
   * - A2
     - The lane's CPU budget was unreachable as stated.
     - Serious
     - The budget is stated per deck and per block measurement, with phase loads as clock-pin
       replicas.
     - The lane prints both figures, and .ci/run the whole sign-off run's CPU (signoff/pending
       row signoff_cpu). The lane's figure a compared bit is L10's. Passes: bench model's block
       measurements take 237, 216 and 206 CPU s at tt, ss and ff against 300 (sign-off run at
       b1a8a1d), where they took 377, 338 and 321 at 5f56aa9 on a slower machine.
   * - A3
     - A linear 120 ohm driver overstates the short eye.
     - Serious
     - The model's driver is its measured I-V, and the short pad node is integrated with the
       pad capacitance and the driver's own capacitance, measured at the corner. tx_pod's
       falling edge was brought level with its rising edge on the unterminated route.
     - Project rows short_agree_height and short_agree_width (lane at ss against the model).
       Design note "Late falling edge on the short profile". Passes.
   * - A4
     - One read VREF for eight DQs leaves the outer DQs 11 to 17 mV off centre.
     - Moderate
     - vref_read is a code a DQ, set from that DQ's VREF edges.
     - Bench logic's case with eight DQs of different chain offsets passes, each DQ's read VREF
       following its offset. Bench mismatch prints the chain offset at the pad, 12.35, -14.49 and
       13.45 mV at worst over 32 seeds at tt, ss and ff (bench mismatch at 07081f8). The model's
       chain offset sigma is still stated, not measured from those seeds. Passes.
   * - S1
     - The DRAM's VREF was never trained, so the short write eye at the logic's own codes was
       0.37 UI at every corner.
     - Serious
     - train_seq walks the DRAM's VREF mode register at the write centre through FIFO read-back,
       takes the middle of the range that every DQ passes, and centres tx_delay again there. The
       DRAM model and the lane's DRAM sampler decide against the mode register.
     - Bench logic checks each DQ's DRAM VREF edges one code either side and the re-centred
       tx_delay, and tests/test_rtl_train.py does on a hand-built write eye. Bench model judges
       short_eye_mv and short_eye_ui at the logic's codes at tt, ss and ff. Passes.
   * - S2
     - The model's rows came from a second training in Python, and the SystemVerilog model's
       short profile was a linear step.
     - Serious
     - The Python training is removed. The SystemVerilog model integrates the short pad against
       the driver's I-V table and adds seeded noise and jitter, and the Python side computes eyes,
       the bathtub and error counts at the logic's codes.
     - Bench model and tests/test_short_pad.py pass. The SystemVerilog model has no aggressors,
       and the chain offsets are kept out of the training. Not built (signoff/pending rows
       model_sums_in_python and logic_chain_offsets).
   * - S3
     - The DRAM's strobe crossing sat about 20 ps before the write eye's centre on transistors.
     - Serious
     - Both models time the write strobe by a settled 1010 pattern's crossing instead of a lone
       step's half-way point (note "The model timed the write strobe by a lone step, 20 ps
       late"), and the lane decides at the trained VREF.
     - Project rows write_centre, write_centre_x2 and short_write_centre (lane.write_centre_ps
       within 6 ps), which stand in signoff/pending. Fails: 6.36 and 7.66 ps at ss and ff, 7.28
       and 8.30 ps at tt and ff with wires doubled, and 10.52 ps on the short profile at tt
       (sign-off run at b1a8a1d).
   * - S4
     - The lane cannot see word alignment.
     - Serious
     - Not built. The lane still times the gate and rx_div's reset from the known burst start.
     - Lane read errors counted on words, and a test that a rotated divider fails. Not built
       (signoff/pending row lane_word_alignment).
   * - S5
     - The read gate stayed open 19 UI after the DRAM released the strobe.
     - Serious
     - read_gate closes on a count of the burst's 18 strobe edges or on a deadline 22 UI after the
       opening. The DRAM model releases the strobe with toggles.
     - Bench logic's release case (no extra word) and tests/test_rtl_read_gate.py pass on the
       model. The transistor DRAM puts no toggles on the released strobe. Not built
       (signoff/pending row dram_release_transistors).
   * - S6
     - No phase distribution across the byte.
     - Serious
     - Not built.
     - Bench divider's DQ-to-DQ skew over the byte, and the lane at the far tap. Not built
       (signoff/pending row byte_phase_tree).
   * - S7
     - The write strobe's duty error at the DRAM pad was over 3 ps at ss.
     - Moderate
     - Not built. Bench dcdl and the model's delay-line deck still load the line with 1 fF and an
       inverter, not as the slice does (T9), so the repair that this row named was not made.
     - Bench dcdl's duty error at the slice's load. The duty error at the DRAM pad is L11's. Not
       built (signoff/pending row dcdl_slice_load).
   * - S8
     - The first read burst ran on an unsettled VREF.
     - Moderate
     - vref_dac's start-up precharge, released by dunstrobe_ctrl (T7).
     - The lane prints read_vref_error_first_mv and read_vref_error_second_mv at every corner.
       Passes.
   * - S9
     - Sign-off did not fit the machine.
     - Serious
     - A CPU table by bench, every bench within a third of its time-out.
     - .ci/run prints each bench's CPU and wall time against the table. The table is missed
       (signoff/pending row signoff_cpu). Fails: 330 CPU minutes with the tests against 124, and
       bench model at tt ended at 916 s, over a third of its 2400 s time-out, which is now 3000 s
       (sign-off run at b1a8a1d).
   * - S10
     - Documents and tests claimed too much.
     - Moderate
     - Each figure from one named run, copies of sign-off rows removed, and a missing tool fails.
     - The audit at each review. Fails: the review of the third landing found the documents of
       T12.
   * - P1
     - A gate closed by its count dropped the burst's last word.
     - Serious
     - des4to8 and rx_fifo are qualified by the divider's run state, not by the gate.
     - Bench logic returns two words a burst at both ends of the passing receive window, codes
       136 and 212 at commit 50adb92. Passes.
   * - P2
     - The edge count had no deadline.
     - Serious
     - A deadline in clk_word closes the gate and resets rx_div and des4to8, and a gate point
       passes only if its count ended first.
     - Bench logic's openings 4 UI early, 4 UI late and after the burst, and a burst short of its
       last edge (FAIL 0x10). Passes.
   * - P3
     - The phase tree's insertion delay has no budget.
     - Serious
     - Not built.
     - Bench model's receive path at the far tap, and the lane's read at ss with wires doubled.
       Not built (signoff/pending row receive_clock_path).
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
     - .ci/run prints each bench's CPU against the table (signoff/pending row signoff_cpu).
       Fails: mismatch 154.7 CPU minutes against 24, lane 89.2 against 48 and dcdl 45.4 against
       12 (sign-off run at b1a8a1d).
   * - T1
     - The write strobe leaves a static low preamble, so its first crossings reach the DRAM off
       the settled crossing, and a burst that starts 1, 0 keeps far less timing margin on bit 0
       than on settled bits. Both models time every crossing as settled, and the lane's PRBS7
       opens with six zeros, so no figure shows it.
     - Serious
     - Not built.
     - The lane and the model print bit 0's timing margin and the first data crossing's offset
       from the settled crossing, long and short. Not built (signoff/pending row write_preamble).
   * - T2
     - The lane measures the write eye and its centre over all 128 bits at the real crossings,
       the model over settled bits at ideal crossings, so part of the lane's write centre is the
       difference of bits.
     - Serious
     - Not built.
     - lane.write_centre_ps and bench model's own centre on the same settled bits (16 onward),
       at every corner and wire load. Not built (signoff/pending row write_centre_bits).
   * - T3
     - Each step of the DRAM VREF walk launched its burst in the cycle of its mode-register
       write, on a DRAM model that settled at once. With a DRAM whose VREF lags, the walk trains
       a higher VREF with no flag.
     - Serious
     - After each mode-register write of the walk train_seq sends no write command for 100
       cycles when the code moved by one and 256 when it moved by more. The DRAM model's VREF
       follows its mode register through a lag that settles within those times.
     - Bench logic trains each profile with and without the lag, to DRAM VREF 13 on the long
       profile and 40 on the short one both ways. tests/test_rtl_vref_wait_fault.py removes the
       waits from a copy with tests/faults/train_seq_no_vref_wait.patch, and the lagged long
       training there trains 19. tests/test_rtl_train.py checks the waits on the stand-in.
       Passes.
   * - T4
     - Write training reads back at the starting read VREF, because each DQ's read VREF is
       trained last, so a DQ with a large chain offset fails write training.
     - Serious
     - Not built. Bench model trains with every chain offset at zero.
     - Bench logic and bench model with drawn chain offsets of 10 mV sigma over several seeds and
       one DQ at 3 sigma, every DQ trained at tt, ss and ff. Not built (signoff/pending row
       logic_chain_offsets).
   * - T5
     - The SystemVerilog channel carries no aggressors, every DQ's pattern starts from the same
       seed, and the Python evaluation puts every DQ at DQ 0's write offset, so training sees no
       crosstalk.
     - Serious
     - Not built.
     - Model rows at the logic's codes with the aggressors on. Not built (signoff/pending row
       model_sums_in_python).
   * - T6
     - No test tells the byte's DRAM VREF from the middle of the lowest low and the highest high
       edge, because the stand-in's DQs have windows of one width, and no test bounds the walk's
       time-out.
     - Moderate
     - The walk's limit of 13,513 cycles a direction includes its waits. The stand-in's write
       windows are still of one width.
     - In train_tb a walk from code 0 to 62 ends in 13,358 cycles, and a limit one step short
       times out (tests/test_rtl_train.py). The case of unequal windows is not built. Not built
       (signoff/pending row vref_byte_decision).
   * - T7
     - dq_slice carried vref_dac's pre, but dunstrobe_ctrl had no output for it, and every bench
       drove it from a timed source.
     - Moderate
     - dunstrobe_ctrl's output vref_precharge is high in reset and falls on the second rising
       edge of clk_word after reset's release. The lane times pre from that count as the logic
       reports it.
     - The reset test, in tests/test_rtl_dunstrobe_ctrl.py and in bench logic, checks the
       precharge in reset and its fall, and fails a precharge held high after reset. The lane at
       tt at 05c17cd released pre at 2.2 ns and read with VREF 0.31 mV below its tap at the
       first burst and no error. Passes.
   * - T8
     - The lane tied the slicer trims to mid code, and timed the gate's opening and rx_div's
       reset from its own knowledge of the burst start.
     - Moderate
     - The lane takes DQ 0's slicer trims from the logic's training and prints them beside its
       other codes. The gate and reset are still timed from the burst start.
     - The lane prints every code that it applies. At tt at 05c17cd it applied trims 16, 15, 16
       and 15 with no error in 256 bits. Not built for the gate and the reset (signoff/pending row
       lane_gate_timing).
   * - T9
     - Bench dcdl and the model's delay-line deck load the line with 1 fF and an inverter, and the
       model's table that places tx_delay comes from that load. The line in place runs 0.5 to
       5.0 ps faster than the table (note "The model timed the write strobe by a lone step, 20 ps
       late"), which moves the write centre as much.
     - Moderate
     - Not built.
     - Bench dcdl's duty error and delay with the split on the transmit line and rx_div's clock
       input on the receive line. Not built (signoff/pending row dcdl_slice_load).
   * - T10
     - read_gate accepts a read only while closed, so a second read while a burst holds the gate
       gets no gate and no flag.
     - Moderate
     - Not built.
     - A bench logic case of two reads 2 words apart. Not built (signoff/pending row read_refused).
   * - T11
     - The committed typical tables, on which bench logic and the tests train, were written at
       ee6b1f6, before the vref_dac and slice changes.
     - Moderate
     - Not built.
     - A test that fails when the tables' sources changed after them. Not built (signoff/pending
       row model_tables_sources).
   * - T12
     - Documents gave figures that no named run supports, or credited one figure to different
       runs, and this table claimed fixes that were not made.
     - Serious
     - Not built. This table now ends each row with its status and the run that gave it.
     - One committed script that writes the README's results and the datasheet's figure tables
       from one sign-off run's report, and the audit at the next review. Not built
       (signoff/pending row documents_one_run).
   * - T13
     - Unmet figures were missing from signoff/pending, .ci/run swallowed a failure of its CPU
       table, and set-up passed on an Icarus Verilog without the libvvp that bench cal needs.
     - Moderate
     - .ci/run fails when its CPU table can't be read, and set-up checks Icarus Verilog's version
       and its libvvp beside ngspice's ivlng.so. signoff/pending has a row for each unmet figure
       that the audit found: strobe_duty_crossed, short_eye_transistors, lane_gate_timing,
       lane_word_alignment (S4), byte_phase_tree (S6) and receive_clock_path (P3). Bench logic
       took 151 CPU s against its line of 180 in the sign-off run at b1a8a1d. The training time, 18.47 us on the long profile and 21.69 us on the short one with
       the DRAM VREF walk's waits (bench logic at 50adb92), is within the plan's 25 us.
     - CI. make setup passes on this machine, with Icarus Verilog 13 and libvvp. Passes.
   * - T14
     - The delay line's static predecoder and element controls are 368 of its 808 devices, and
       cost CPU in every lane and model deck and in bench dcdl.
     - Moderate
     - Not built.
     - Bench dcdl with the same figures, and CPU by bench. Not built (signoff/pending row
       signoff_cpu).
   * - U1
     - With a toggling write preamble, the DRAM model and the lane's sampler would take the
       preamble's crossings as data, and write training would refuse the shift.
     - Serious
     - Not built.
     - Bench logic's write training with the preamble, and the lane's write errors at every
       corner. Not built (signoff/pending row write_preamble).
   * - U2
     - A read VREF grid as wide as a quarter of the range can miss a read eye that a chain offset
       has moved, so read training fails for the DQ that T4 is meant to rescue.
     - Serious
     - Not built.
     - Bench logic with one DQ at 3 sigma at tt, ss and ff. Not built (signoff/pending row
       logic_chain_offsets).
   * - U3
     - The walk's settling waits lengthen training past its old budget, and a time-out without
       them would end the longest walk.
     - Serious
     - The training budget is 25 us on one profile, from the summed worst case, and each
       time-out includes its waits.
     - Bench logic prints the training time by step, 18.47 us on the long profile and 21.69 us on
       the short one at commit 50adb92. The longest walk is T6's case. Passes.
   * - U4
     - A read VREF trained on a fixed calibration pattern sits below the eye centre of PRBS
       data, by an amount that differs with each DQ's mask bit.
     - Serious
     - Not built. The read VREF is still walked on the PRBS7 VREF burst, since T4's fixed pattern
       is not built either.
     - Model rows at the logic's codes, and bench logic printing both VREFs. Not built
       (signoff/pending row read_vref_prbs_walk).
   * - U5
     - Refusing a read while the gate is busy refuses host reads at the burst spacing of 2 words.
     - Moderate
     - Not built.
     - A bench logic case of reads 2 words apart. Not built (signoff/pending row read_refused).
   * - V1
     - tx_mux4's data timing gave no hold time, and the delay line's largest step was given at
       bench dcdl's load only.
     - Minor
     - Both datasheet sections state their conditions.
     - Bench strobe, outside sign-off, at 7dbac78. Not built (signoff/pending row
       dcdl_slice_load).
