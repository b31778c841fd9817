Design review
=============

The plan was reviewed before design work by reading and hand calculation. Findings R1 to R9 came
from the first review and C1 to C4 from a second one. L9 comes from the review of the first
landing, whose other findings are listed in signoff/pending until they are repaired. Each row gives the failing case, its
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
       tests/test_divider_bench.py check the reset state and the first edge after release. The
       logic bench with a spurious strobe edge is not built.
   * - R2
     - Slicer nulls run before any read, so with no DRAM strobe the slicers are never clocked.
     - Serious
     - The receive delay line has a loopback select (dcdl input alt) fed from the transmit strobe.
     - Not built. The slicer-null phase of cal_engine and its logic and model case are pending.
   * - R3
     - A calibration with ZQ open, shorted or at 30 ohm ends on rail codes with no flag.
     - Serious
     - Each SAR phase of cal_engine checks for an end code or a missing flip, sets its fail flag
       and restores the previous codes.
     - The Icarus self-check of cal_engine (tests/test_cal_engine.py) with ZQ open and ZQ at
       30 ohm. The logic bench around the model is not built.
   * - R4
     - The short profile terminated reads with its halved pull-down code, 120 ohm.
     - Serious
     - A separate odt_code, the long profile's calibrated pull-down code, is used whenever tx_pod
       terminates.
     - Bench cal measures cal.odt_ohm with odt_code on both profiles at every corner.
   * - R5
     - Launching d3 and d2 on ph1 left 125 ps less the launch delay before d2's window.
     - Serious
     - d3 and d2 launch on the rising and d1 and d0 on the falling edge of ph0.
     - Bench lane drives tx_mux4 from kit flip-flops clocked that way. The flow's slack rows are
       not built.
   * - R6
     - Calibration at 125 MHz with 15 votes, closed on transistors for every seed, costs hours.
     - Serious
     - cal_comp runs at 1 GHz with one vote a step on transistors, and bench cal closes the loop
       once a corner. The mismatch bench is to run cal_engine on the model.
     - Bench cal prints its CPU time. The mismatch bench and model.training_us are not built.
   * - R7
     - With a 4 mm route and 128 ohm, the short-channel eye at ss is 147 mV against 150 mV.
     - Serious
     - Route of 3 mm (bench/channel_short.sp), short codes halved and rounded.
     - Rows short_eye_mv and short_eye_ui are model rows and are not built.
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
     - Bench lane for the analog order. des4to8 and rx_fifo are not built.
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
     - Bench divider loads each phase with eight slicers and sixteen flop clock pins. The lane
       carries one DQ and does not yet add the other seven DQs' load.
   * - L9
     - The read margin was the distance to the nearest crossing of the slicer input, so a sample
       past its crossing counted as margin and 2.96 ps was printed with 4 bits wrong.
     - Serious
     - The margin is signed inside the bit's own eye, negative where the slicer input has the
       wrong sign for the bit sent.
     - tests/test_lane.py (a sample past its edge, on either side, and a flipped bit).
