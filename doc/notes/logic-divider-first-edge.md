# A divider that starts on the preamble's falling crossing delivers one word

A trial model in which rx_div ignores a rising crossing at the strobe pads as its first edge, since the receive path inverts, was run with the logic at tt on the typical tables (model/ctrl_harness.sv, long and short profiles). Read-gate training saw one word a burst at every opening from 12 to 48 UI and none elsewhere, and failed the gate step (FAIL 0x10) on both profiles.

A burst gives 18 strobe edges, the two preamble edges and one for each of the 16 bits. des4to8 completes a nibble on an rph1 that follows an rph3, and the strobe gives no edge after the burst. Counting the edges from 1, a nibble that starts on rph0 at edge n completes on edge n + 5. With rph0 on the first preamble edge the four nibbles complete on edges 6, 10, 14 and 18, and both words leave. With rph0 on the second preamble edge the fourth nibble would complete on a nineteenth edge that never comes, so only 12 decisions a burst leave des4to8.

The framing therefore needs rx_div's first rising clock edge on the preamble's first pad crossing, which is rising. If the receive path inverts, the strobe pair should be swapped at rx_preamp's input rather than the divider started one edge later. The committed model starts the divider on the first edge, and every result in the logic datasheet is from it.
