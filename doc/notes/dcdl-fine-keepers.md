# dcdl fine units parked by keeper transistors

The first fine stage held each disconnected unit through a 2 Mohm resistor to the fine node. The unit's input then settled near mid-rail while the clock ran, so its inverter drew 42.7 uA and the line 640 uA at fine code 0 at tt, as measured in the design review's section "Review of the first landing" (finding L5). A unit also needed about 10 ns to settle after a code change, and the conducting switches are weak near mid-rail at ss. At ss with wires doubled, the step from code (1, 15) to (2, 0) read 5.3 ps when the fine code led its edge by 85 ps and 2.2 ps settled.

Each resistor is now a p keeper of one fin a unit, gated by the bit's true drive, which parks the disconnected unit at VDD. No unit input sits between the rails at any code, and VDD is the level of the fine node while the line's input rests low, so a unit switched in then does not disturb the line. The line's supply current with the input held is in the results of the delay line's datasheet, at fine codes 15 and 0. Bench dcdl now holds each code for one unmeasured period before it measures one, and its steps at every corner are in the same table.
