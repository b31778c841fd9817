# The model timed the write strobe by a lone step, 20 ps late

Both models put the DRAM's strobe crossing at the strobe's launch, plus the transmit delay line, plus the time for the strobe channel's step response to reach half its final value. The lane at tt (`python3 bench/lane.py --corner tt`, schematic, wires 1, at commit fe815a4, before the fix, whose logic did not train the DRAM's VREF) sampled its writes 20.15 ps before the centre of the write eye at the DRAM's VREF on the long profile and 18.70 ps before it on the short one, where the model put the crossing 0.53 ps after and 10.00 ps after the centre.

A toggling strobe does not cross where a lone step does. Each edge starts from a level that the previous edge left short of the rail, so the crossings of a settled 1010 pattern come earlier than a step's half-way point. From the step tables of bench model at tt, the long strobe channel's step reaches half its final value 302.7 ps after its edge, and a 1010 pattern crosses its mid level 281.4 ps after each edge. On the short route the two are 78.2 and 49.6 ps. Timed from the lane's own waveforms against the phases that launched them, the strobe crossed 22.5 ps ahead of the step's figure and the data 19.8 ps ahead, where the model's superposed data crosses 17.0 ps ahead, so the strobe was the term that the model missed. The delay line at code 116 gave 157.3 ps in the lane against 159.8 ps in the model's table.

Both models now time the write strobe with the settled 1010 crossing, computed from the same step table (clock_delay in dunstrobe/model.py, clock_time in model/model_tables.sv, which agree within 0.2 ps on the committed tables). At the lane's codes above the model's write centre moves to -21.9 ps, 1.7 ps from the transistors'. Trained on the corrected model, the logic's tx_delay at tt moves from 116 to 142 on the long profile.

The read strobe is timed the same way, and the same lane run shows the model's read strobe crossing at the controller's pad 19.7 ps late against its data. The read sampling instants, whose receive path is measured from the strobe's real pad crossing, sit 10 ps early of the centre of the slicer input's eye in that run (48.8 ps after the previous crossing and 68.9 ps before the next, mean over the burst's single-UI bits), so the read side carries a second term that this does not explain. The read strobe keeps the step's half-way point until it is found.

## What is left

With the fix the logic trains on the corrected model, and the lane's write centre moved from about -20 ps to the figures below (`python3 bench/lane.py --corner X [--wires 2] --folder F` at commit 04ca931, schematic). The model's own figure at the same codes is beside it. The project's rows hold the lane's figure within 6 ps.

| corner | long, wires 1 | long, wires 2 | short | model, long wires 1 |
|---|---|---|---|---|
| tt | 5.76 ps | 7.28 ps | 10.52 ps | 0.68 ps |
| ss | 6.36 ps | 5.75 ps | -1.59 ps | 3.47 ps |
| ff | 7.66 ps | 8.30 ps | not run | 0.67 ps |

Timed against the phases that launched them in the same runs, the strobe's crossings at the DRAM lie within 3 ps of the model's at every corner and wire load, and the delay line in place runs 0.5 to 5.0 ps faster than the model's table at the trained code. The DQ's crossings of the trained VREF come 2.7 to 4.3 ps earlier on transistors than in the model at every run, which leaves the eye's centre that much earlier and is most of what remains. Its cause has not been found. The launch is measured into 50 ohm with no pad capacitance, and the channel's step starts from an ideal source with a linear edge at the driver's chord impedance, so the driver's own nonlinear edge into 200 fF and the line is where to look next.
