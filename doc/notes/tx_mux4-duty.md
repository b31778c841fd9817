# tx_mux4 duty error from the window select ratio

The first tx_mux4 used 3-fin stacks against 2-fin pull-ups in its window select NAND3 gates, and its strobe output (1010) was high for 116.8 ps and low for 133.2 ps at tt, a duty error of 16 ps against the 3 ps budget. A rising data edge is timed by a NAND3 stack turning on at the rising edge of the next phase, while a falling data edge is timed by a NAND3 pull-up turning on at the falling edge of the phase before, so the two edges meet different devices and different phase edges. Because the phases reach the mux through kit inverters with edges of several picoseconds, the duty error moved by about 10 ps for each unit of the stack to pull-up fin ratio. A ratio of 7 fins to 3 fins put the error at 0.0 ps at tt, 0.6 ps at ss and 0.5 ps at ff in a sweep of the mux driving tx_pod at each corner, and scaling both devices together did not move it. The tx_pod pull-down request gate was trimmed from 24 to 20 fins in the same sweep, which brought the pad duty error at tt from 1.7 ps to 0.0 ps.

## Retune for equal phase loads and doubled wires

With four equally loaded phases from smooth sources through kit inverters, the 7:3 mux read 2.2 ps at its output into the delay line at tt (bench strobe, tx_delay 0). A middle stack device of 6 fins brought tt, ss and ff under 0.3 ps, but bench strobe at ss with wires 2 then read −4.1 ps at the mux output. The NAND4's 2-fin stacks each carry three inner wire loads, so their falling edge slowed with the wires.

The NAND4 was doubled to 4-fin stacks and 6-fin pull-ups, which outweigh the wire loads. A sweep of the mux alone into the delay line's input, with static 1010 on two muxes sharing the phases, then gave these duty errors with the 6-fin middle device.

| corner | wires 1 (ps) | wires 2 (ps) |
|---|---|---|
| tt | 0.19 | −0.09 |
| ss | 1.53 | 1.02 |
| ff | −0.72 | −0.90 |

An earlier sweep changed the fin counts without the junction areas and read 4 ps high at ss, so a size sweep must scale asej, adej, psej and pdej with the fins.
