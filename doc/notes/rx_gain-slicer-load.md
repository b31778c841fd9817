# Receive chain gain short at ss with real slicer loads

The first bench receiver loaded rx_gain with 0.3 fF for each slicer input. Four real rx_slicers, clocked on four 2 GHz phases as in a read, cut the chain's gain at 4 GHz from 9.7 to 7.8 at tt, and scaling gave about 3.9 at ss against the budget of 4. Bench receiver now carries the four clocked slicers and measures the gain with a 4 GHz tone. With the first sizes (rx_gain's tail at 60 uA, a 64-fin rx_preamp pair) it gave 4.27 at ss, lowest at 0.10 V input common mode, which left 7 % of margin. With rx_gain's reference diode widened to 8 fins for rx_bias it gave 4.28 at ss but 3.59 at ss_passives_low (rscale and cscale 0.85), and the preamplifier's gain at 6 GHz and 0.45 V input common mode was 1.70 at ss_cold.

Two changes restore the margin. rx_gain's tail went from 60 to 90 uA with its pair, diode and cross-coupled loads scaled by 1.5, which keeps every current density and so the output common mode, and raises the gain at 4 GHz by about 10 %, since four slicer inputs dominate the output capacitance. rx_preamp's pair went from 64 to 96 fins a side. Near weak inversion that lowers its source-gate voltage by about 20 mV, which the tail needs at 0.45 V input common mode. A 128-fin pair gained more at 0.45 V but pushed the pair towards triode at 0.10 V, where the preamplifier gain at 6 GHz fell to 1.98 at ss.

Bench receiver (`python3 bench/receiver.py --corner ss`) now gives a chain gain of 4.66 or more at 4 GHz, lowest at 0.10 V, and a preamplifier gain of 2.10 or more at 6 GHz. Over the crossed corners the chain gain is 4.60 or more. The preamplifier's gain at 6 GHz and 0.45 V input common mode is still 1.87 at ss_passives_low, where the load resistors are 15 % low. The gain there is set by the tail current, which falls as the tail runs out of headroom at 0.45 V input common mode, so the next attempt is a wider tail mirrored at a lower current density.
