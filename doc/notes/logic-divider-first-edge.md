# A divider that starts on the preamble's falling crossing delivers one word

A trial model in which rx_div ignores a rising crossing at the strobe pads as its first edge, since the receive path inverts, was run with the logic at tt on the typical tables (model/ctrl_harness.sv, long and short profiles). Read-gate training saw one word a burst at every opening from 12 to 48 UI and none elsewhere, and failed the gate step (FAIL 0x10) on both profiles.

A burst gives 18 strobe edges, the two preamble edges and one for each of the 16 bits. des4to8 completes a nibble on an rph1 that follows an rph3, and the strobe gives no edge after the burst. Counting the edges from 1, a nibble that starts on rph0 at edge n completes on edge n + 5. With rph0 on the first preamble edge the four nibbles complete on edges 6, 10, 14 and 18, and both words leave. With rph0 on the second preamble edge the fourth nibble would complete on a nineteenth edge that never comes, so only 12 decisions a burst leave des4to8.

The framing therefore needs rx_div's first rising clock edge on the preamble's first pad crossing, which is rising. Bench model has since measured that the receive path inverts (first_bit_phase 1), and the model now starts the divider one edge later, so the logic fails the gate step on the committed typical tables (bench logic, 990 failed checks of 1431). No rclk edge follows the missing decisions.

With the same tables and first_bit_phase set to 2, as a strobe pair swapped at rx_preamp's input would give, the ctrl harness trains both profiles at tt with no fail flag and 0 read errors of 8192. The fix is that swap in the strobe's receive path.

A trial logic that took the burst's last word after the gate had closed, from q0 to q2 held on the last rph3 and q3 held by slicer 3, whose rph3 stays high in rx_div's reset, trained the long profile on the committed tables (rx_delay 38, 0 read errors). The short profile still failed (FAIL 0x20) at 3.9 us, in the read sweep, since with rph0 on the second preamble edge the short channel's eye needs about 1 UI less receive delay and begins at code 0. The trial was not kept, because it depends on the slicers' hold in reset and still leaves the short profile to the swap.
