# dcdl fine switches driven too slowly

Bench dcdl changes the fine code between clock edges, and its first full runs at tt reported 16.2 to 19.0 fine steps a coarse step and a largest step of 3.1 ps, against about 16.2 and 1.1 ps from static codes. The fine step into code 8 was 0.57 ps and the next one 1.5 ps, so a load switched in shortly before an edge was not yet fully on. One 1-fin inverter drove the p gates of up to 16 switch fins, and the n gates hung on the code pins, so the switches of the upper bits turned on over tens of picoseconds. Each fine bit now has an inverter pair of 2^k fins inside the block, which drives both gates of its switches, and the bench applies each fine code 85 ps ahead of the edge it is for. Raising the unit keepers from 200 kohm to 2 Mohm had been tried first and did not help. The runs that showed it are bench dcdl at tt with single wires before and after the change, in the dcdl run folder.
