# dcdl coarse and fine ratio over corners

The first sizing (lvt NAND2 with 3 and 4 fins, an lvt inverter buffer of 11 and 14 fins, two-fin switches) gave 16.3 fine steps a coarse step at tt, but 15.7 with wires doubled and about 3.8 % more at ss than at tt, so ss with single wires and ff with doubled wires would have left the window of 15.3 to 16.7. Larger switches made the process drift worse (14 % with eight fins a unit), because the channel of an on switch adds load that shrinks at ss. The fix keeps two-fin switches, makes the buffer a stacked rvt NAND so that it slows at ss a little more than the lvt elements and cancels the remaining drift, and sizes the unit's gate input (8 and 9 fins) so that its wire share is close to a coarse node's. Four-code probes at tt, ss and ff with single and doubled wires (the probe runs in the dcdl run folder) showed the ratio held within about 15.6 to 16.4 after the change.
