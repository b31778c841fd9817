# dcdl coarse and fine ratio over corners

The first sizing (lvt NAND2 with 3 and 4 fins, an lvt inverter buffer of 11 and 14 fins, two-fin switches) gave 16.1 to 16.6 fine steps a coarse step at tt with single wires, 15.4 to 16.0 with wires doubled and 15.6 to 16.0 at ff, so ss with single wires and ff with doubled wires were headed out of the window of 15.3 to 16.7. Larger switches made the drift from tt to ss worse (about 14 % with eight fins a unit), because the channel of an on switch adds load that shrinks at ss. The fix keeps two-fin switches, makes the buffer a stacked rvt NAND2 so that it slows at ss slightly more than the lvt elements and cancels most of the drift, and sizes the unit's gate input (8 and 9 fins) so that its share of wire is close to a coarse node's. Four-code probes of the revised sizing gave 16.1 to 16.4 at tt and at ss with single wires. The probes are in the dcdl run folder, and the bench figures at every corner are in doc/dcdl.md.

## Settled codes and the second sizing

The first bench held each fine code for 85 ps before its edge, and at ss with wires doubled it read 16.48 to 19.69 fine steps a coarse step, because the units had not settled (see the note on the fine keepers). With keeper transistors and each code held one unmeasured period, the same corner gave 16.53 to 17.37. The excess then came from codes 9 to 23 odd, which read 0.9 ps slow, because the turn control of element 8 falls through its footer with a time constant of about 230 ps (0.30 V 350 ps after the change, 0.10 V after 600 ps) and the bench allowed 150 ps. With 650 ps the corner gave 16.53 to 16.73 and coarse steps of 21.90 to 22.16 ps. Settled codes therefore removed most of the old excess, but the ratio still crossed 16.7 at ss with wires doubled, and ten-code runs gave 15.43 to 15.49 at ff with 100 C and 0.665 V, so the drift over the corners nearly filled the window.

The switches' resistance shields the units, and it is the larger part of the drift. Seven-code runs at ss with wires doubled and at ff with 100 C and 0.665 V gave these ratios.

| fine stage | ss, wires 2 | ff, 100 C, 0.665 V |
|---|---|---|
| lvt switches, 8 n and 9 p fin units, stack 32 and 32 | 16.52 to 16.64 | 15.43 to 15.49 |
| one-fin lvt switches a unit | 25.9 | 23.3 |
| slvt switches | 14.9 | 14.0 to 14.1 |
| slvt switches, 7 n and 8 p fin units | 15.7 to 15.8 | 15.0 |
| slvt switches, 6 n and 7 p fin units, stack 35 and 29 | 16.5 to 16.6 | 16.1 |
| slvt switches, 6 n and 7 p fin units, stack 38 and 26 | 16.0 to 16.2 | 15.6 to 15.7 |

The last row is the design. Its bench figures at every corner and wire load are in the delay line's datasheet, and the trial runs are in the dcdl run folder.
