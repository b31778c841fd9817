# dcdl coarse and fine ratio over corners

The first sizing (lvt NAND2 with 3 and 4 fins, an lvt inverter buffer of 11 and 14 fins, two-fin switches) gave 16.1 to 16.6 fine steps a coarse step at tt with single wires, 15.4 to 16.0 with wires doubled and 15.6 to 16.0 at ff, so ss with single wires and ff with doubled wires were headed out of the window of 15.3 to 16.7. Larger switches made the drift from tt to ss worse (about 14 % with eight fins a unit), because the channel of an on switch adds load that shrinks at ss. The fix keeps two-fin switches, makes the buffer a stacked rvt NAND2 so that it slows at ss slightly more than the lvt elements and cancels most of the drift, and sizes the unit's gate input (8 and 9 fins) so that its share of wire is close to a coarse node's. Four-code probes of the revised sizing gave 16.1 to 16.4 at tt and at ss with single wires. The probes are in the dcdl run folder, and the bench figures at every corner are in doc/dcdl.md.
