# Calibration loop at ff

In the sign-off run of the first landing, the calibration loop (bench cal, and the first step of bench lane) stopped at ff before its first time point. Gmin and source stepping failed, and ngspice reported singular nodes inside the trim varactors of cal_comp. The same loop with `.options rshunt=1e9` reached its operating point but then stopped on a time step too small at tt, so the loop ran without rshunt and only tt and ss closed.

The cause was the comparator's positive input. Before the start and after reset the engine holds null, up and down low, so all three input switches of cal_slice were off and inp rested on the leakage of their channels, which at 0 C leaves the node without a defined level. The reference switch is now driven by NOR(up, down) instead of null, so inp takes VDDQ/2 in nulling, idle and reset alike, and only the pull-up and pull-down phases select another node. The gate's pull-up is two 2-fin PMOS in series and its pull-down two 1-fin NMOS, which switches the reference within a tenth of a clock period and loads up and down with one more gate each.

With this change bench cal at ff found its operating point on the first dynamic gmin pass and closed at the 10 ps step with codes 40, 25 and 26 (61.08 ohm pull-up, 60.24 ohm pull-down), and tt gave the same codes and impedances as before (61.03 and 61.34 ohm).

The crossed corner ss_cold (ss devices at 0 C and 0.665 V) then failed its operating point the same way, with dynamic and true gmin stepping and source stepping all failing on singular varactor nodes of cal_comp. With the reference selected in reset, both comparator inputs sat at VDDQ/2 exactly, since the DAC's reset code 31 is the reference tap, and the bench clock started low, which holds the comparator in evaluation at time zero. A balanced regenerative latch passes through a point of zero loop conductance as gmin or the sources are stepped, and there the matrix is singular. The bench clock now starts high, so the comparator is in precharge at the operating point, with its latch nodes held at VDD and the regeneration off. The engine's edges keep the same relation to the comparator's, half a period apart.

The figures at every corner are in the calibration section of the datasheet.
