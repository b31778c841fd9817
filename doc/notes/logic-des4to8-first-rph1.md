# Read gate accepted openings after the first strobe edge

On the timing stand-in of tests/slice_standin.sv, read-gate training took gate_delay 10 where the first strobe edge arrives between openings 8 and 10, so the gate opened after that edge. Openings 10 and 12 each still delivered two words, which was the step's test.

des4to8 counted the first rph1 after rx_div left reset as a completed nibble, although no rph3 had yet taken q1 and q0, so a burst that had lost its first edges still filled two words with one stale nibble. The first rph1 is now ignored and a nibble completes only on an rph1 that follows an rph3. With 18 strobe edges a burst gives four nibbles, and one lost edge leaves three, so a late opening delivers one word and fails. The gate trains to 6 on the stand-in.
