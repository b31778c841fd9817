# Write strobe duty error

In the sign-off run's ss write the strobe's differential crossings at the DRAM pad alternated 150.4 and 99.5 ps, against 122.6 and 127.6 ps at tt. Opposite errors on the two legs placed the cause ahead of the split.

Bench strobe reproduced the path alone. With the delay line of 84dd19d, at tt and tx_delay 0, the duty error (high less low) was 2.2 ps at the mux output, 13.2 ps at the delay line's output, 14.6 ps after the split, 16.0 ps at the pads and 22.1 ps at the DRAM pad. The split's complement edges took 12.6 ps rising and 8.9 ps falling against 5.7 and 5.0 ps on the true leg.

Four causes were found, and three are fixed in this part.

- The lane's launch flops took their clocks from phase0_b and phase2_b only, so ph0 and ph2 arrived late, and the mux's output duty swung with the framing of the 1010 pattern. The launch stimulus of dunstrobe/launch.py loads no phase, and bench strobe's two framings now differ by under 0.13 ps at the mux output.
- tx_mux4 had been tuned to the unequal phases. Its window stacks' middle device went from 7 to 6 fins, which moves the rising data edge, and its NAND4 was doubled so that the wire load moves it less (the design note "tx_mux4 duty error from the window select ratio" gives the sweep). The mux output now reads 0.19 to 1.16 ps at tt, ss and ff and 0.60 ps at ss with wires 2.
- The complement leg's 2-fin pass-gate PMOS made a slow rising edge, and each tx_pod input turned the two legs' different edges into different delays. A sweep of the split alone into both drivers, with a 15 ps input edge, gave the change from the split's input to the pads for pass-gate PMOS widths of 2, 4 and 6 fins.

| pass-gate PMOS | tt | ss | ff |
|---|---|---|---|
| 2 fins (ps) | 2.1 | 4.2 | not run |
| 4 fins (ps) | 0.3 | 1.5 | −0.2 |
| 6 fins (ps) | −0.3 | 0.7 | −0.6 |

The 6-fin PMOS has the smallest worst case, and tx_pod's input was left as it is because with balanced legs the split and drivers move the error by −1.2 to +1.4 ps in bench strobe. The fourth cause is the delay line, which still adds 2.1 to 7.7 ps at its output in f12db3f and is owned by the delay line's design. The lossy channel multiplies the pads' error by about 1.4 at the DRAM pad, so the pads must stay near 2 ps for the DRAM pad to meet 3 ps.
